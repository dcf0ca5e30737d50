// The arc decks: SPICE decks holding grid-point copies of the arcs of one cell (every copy of one
// arc, or one group of copies of several arcs), rendered from the template arc_deck.sp.tmpl
// (specification, sections 4 and 5).
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace gbw::decks {

// Characterization conditions of the specification, section 5, read from the shipped Liberty.
struct Thresholds {
  double input_rise = 0.5, input_fall = 0.5;    // fractions of supply
  double output_rise = 0.5, output_fall = 0.5;
  double slew_lower_rise = 0.2, slew_upper_rise = 0.8;
  double slew_lower_fall = 0.2, slew_upper_fall = 0.8;
  double derate = 1.0;                          // slew_derate_from_library
};

struct ArcSpec {
  std::string related_pin, output_pin;
  // ".pos" or ".neg" when the related pin has several shipped timing groups to the output (one
  // per sense: mux2 S, xor2 A and B), else empty.
  std::string name_suffix;
  std::string name() const { return related_pin + ">" + output_pin + name_suffix; }  // "A>X", "S>X.neg"
  std::string timing_sense;                     // positive_unate or negative_unate
  // Other input pins held at 0 or 1: the vector of the copies whose related pin rises, and of those
  // whose related pin falls unless side_inputs_falling gives theirs (the worst vector of a group
  // with several candidates may differ per output edge: specification, section 5).
  std::map<std::string, int> side_inputs;
  std::optional<std::map<std::string, int>> side_inputs_falling;
  const std::map<std::string, int>& sideInputs(bool input_rise) const {
    return !input_rise && side_inputs_falling ? *side_inputs_falling : side_inputs;
  }
  std::vector<std::string> power_pins{"VPWR", "VPB"};
  std::vector<std::string> ground_pins{"VGND", "VNB"};
  std::vector<double> slews_ns, loads_pf;       // the index grids of the arc's tables
  Thresholds thr;
};

// The simulator's settings of one deck. The bench's decks take theirs from the grouping rule
// (decks/groups.h): each group deck its own largest step and reltol, validated by the
// convergence test of the specification, section 5 (A1; gate signoff::gateA1).
struct TimeSteps {
  double tstep_ps = 1.0;   // ngspice's print step (the first .tran argument); the cap is tmax_ps
  double tmax_ps = 2.0;    // the largest allowed step
  double reltol = 1e-4;    // Newton tolerance
  // A ramp shorter than this is written as `ramp_segments` equal linear pieces: each corner is a
  // breakpoint, so ngspice puts a time point on it and a fast edge is resolved finely without a
  // small step everywhere. The input stays one straight ramp.
  double fine_ramp_ps = 100.0;
  int ramp_segments = 8;
};
// The spine's settings of one deck holding every copy (2 ps, reltol 1e-4, fast ramps in 32
// pieces): the single deck of the benchmark's figure (a) and the pilot's deck.
TimeSteps singleDeckTimeSteps();
// The settings of the grouping rule's pilot run of the single deck (largest step 4 ps, reltol
// 1e-4, fast ramps in 8 pieces): it only has to rank the copies by output transition and tell
// when each one ends.
TimeSteps pilotTimeSteps();

// Edge times of one slew's stimulus, in ns.
struct Stimulus {
  double ramp_ns;      // 0-100 % time = slew * derate / (upper - lower)
  double t1, t2;       // related pin rising (copies a<k>r): ramp from t1 to t2
  double t3, t4;       // related pin falling (copies a<k>f): ramp from t3 to t4
};

// One copy of the cell in a deck: arc k of the deck set (its index among the arcs the deck set
// characterizes), grid point (i, j) of that arc's grids, the related pin rising or falling. The
// arc comes last so that {i, j, rise} names a copy of arc 0.
struct Copy {
  std::size_t i = 0, j = 0;
  bool input_rise = true;
  std::size_t arc = 0;
  // "a0r3_4", "a2f0_6" (docs/formats.md, "Copies"): names X<tag>, out<tag>, Cload<tag>, stop_<tag>
  std::string tag() const;
  bool operator<(const Copy& o) const;
  bool operator==(const Copy& o) const { return arc == o.arc && i == o.i && j == o.j && input_rise == o.input_rise; }
};
// Every copy of an n_slews x n_loads grid of arc `arc`, both edges, in a fixed order.
std::vector<Copy> allCopies(std::size_t n_slews, std::size_t n_loads, std::size_t arc = 0);
// Every copy of every arc of a deck set, arc by arc.
std::vector<Copy> allCopies(const std::vector<ArcSpec>& arcs);
// Parses a tag ("a0r3_4"); throws gbw::Error on anything else.
Copy parseCopy(const std::string& tag);

// Input pin capacitance (docs/pincap.md): the copies at slew
// index 3 and load index 3 of every arc carry a zero-volt source in series with their related
// pin, `Vpin<tag>`, whose current the worker integrates over the input ramp.
inline constexpr std::size_t kPinCapSlewIndex = 3;
inline constexpr std::size_t kPinCapLoadIndex = 3;
bool measuresPinCap(const Copy& c);
// The source's name in the deck ("Vpina0r3_3") and its current vector as ngspice names it
// ("vpina0r3_3#branch": positive from the arc's input node into the copy's related pin).
std::string pinCapSource(const Copy& c);
std::string pinCapVector(const Copy& c);

// The end of the latest input ramp among `copies` (ns): the largest of their ramp ends (t2 for a
// rising related pin, t4 for a falling one; stimulus[arc][slew index]), never less than
// `floor_ns`. A deck's stop time must lie beyond it, so the largest is taken, whatever the order
// of the copies.
double latestRampEndNs(const std::vector<std::vector<Stimulus>>& stimulus, const std::vector<Copy>& copies, double floor_ns);

// The level (fraction of supply) at which a copy's run may stop: past the output's last slew
// threshold by half the distance left to the rail (0.9 for a rising output with 20/80 % slew
// thresholds, 0.1 for a falling one), so that the measured edge is complete with time points
// beyond its last threshold.
double stopLevel(const Thresholds& t, bool output_rising);

// How a deck ends. autostop: each copy carries `.meas tran stop_<tag> when v(out<tag>)=level`
// and the deck `.option autostop`, so ngspice ends the run at the last copy's stop-level crossing
// of that very run (a Monte-Carlo sample that is slower runs longer; nothing is cut off); tstop_ns
// only bounds it. Without autostop the run goes to tstop_ns.
struct DeckEnd {
  bool autostop = true;
  double tstop_ns = 0;  // 0: ramp start + the longest ramp of the deck + settle_ns
  double settle_ns = 3.0;
};

struct ArcDeck {
  std::vector<std::string> lines;                // the rendered deck, one line per entry
  std::vector<std::vector<Stimulus>> stimulus;   // per arc of the deck set, per slew index of its grid
  std::vector<Copy> copies;                      // the copies in the deck
  double tstop_ns = 0;
  bool autostop = false;
  double stop_rise = 0, stop_fall = 0;           // stop levels (fractions) of rising and falling outputs
  static std::string inputNode(const Copy& c);   // "ina0r3": the arc's ramp of the copy's slew and edge
  std::string inputVector(const Copy& c) const;  // "v(ina0r3)"
  std::string outputVector(const Copy& c) const; // "v(outa0r3_4)"
  std::string instancePath(const Copy& c) const; // "xa0r3_4"
};

// Renders a deck holding `copies` of the deck set's `arcs` (empty: every copy of every arc).
// Every arc shares the thresholds and the derate (they are the library's) and the output's load
// grid of its own; each copy's related pin is driven by its arc's ramp and its side inputs are
// held at its arc's vector of the copy's input edge (ArcSpec::sideInputs). `contents` is a one-line description written into the deck's comment.
ArcDeck buildArcDeck(const std::vector<ArcSpec>& arcs, const kit::Netlist& netlist, const std::string& model_lib,
                     const kit::Corner& corner, const TimeSteps& ts, const std::vector<Copy>& copies = {},
                     const DeckEnd& end = DeckEnd{}, const std::string& contents = "");
// A deck of one arc (arc 0).
ArcDeck buildArcDeck(const ArcSpec& arc, const kit::Netlist& netlist, const std::string& model_lib,
                     const kit::Corner& corner, const TimeSteps& ts, const std::vector<Copy>& copies = {},
                     const DeckEnd& end = DeckEnd{}, const std::string& contents = "");

// The template text compiled into the program from src/decks/arc_deck.sp.tmpl.
const char* arcDeckTemplate();

}  // namespace gbw::decks
