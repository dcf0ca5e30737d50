// The arc deck: one SPICE deck holding every grid point of one arc, both edges, rendered from the
// template arc_deck.sp.tmpl (specification, sections 4 and 5).
#pragma once
#include <map>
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
  std::string timing_sense;                     // positive_unate or negative_unate
  std::map<std::string, int> side_inputs;       // other input pins held at 0 or 1
  std::vector<std::string> power_pins{"VPWR", "VPB"};
  std::vector<std::string> ground_pins{"VGND", "VNB"};
  std::vector<double> slews_ns, loads_pf;       // the index grids of the arc's tables
  Thresholds thr;
};

// The simulator's time-step settings; fixed in the project and validated by the convergence
// test of the specification, section 5 (A1; gate signoff::gateA1, test mainjob.convergence).
struct TimeSteps {
  // The largest allowed step. At 4 ps, halving it moved the rise transitions of or4_2 at small
  // loads by up to 0.15 ps (fast output edges of about 15 ps); see tests/mainjob (A1).
  double tstep_ps = 2.0;
  double tmax_ps = 2.0;
  // A ramp shorter than this is written as `ramp_segments` equal linear pieces: each corner is a
  // breakpoint, so ngspice puts a time point on it and a fast edge is resolved finely without a
  // small step everywhere. The input stays one straight ramp.
  double fine_ramp_ps = 100.0;
  int ramp_segments = 32;
  // Newton tolerance: at ngspice's default 1e-3 the fall delays of or4_2 moved by 0.07 ps at a
  // fixed step; 1e-4 cost 7 % more iterations in a trial run of the or4_2 deck.
  double reltol = 1e-4;
};
TimeSteps benchTimeSteps();

// Edge times of one slew's stimulus, in ns.
struct Stimulus {
  double ramp_ns;      // 0-100 % time = slew * derate / (upper - lower)
  double t1, t2;       // related pin rising (copies r): ramp from t1 to t2
  double t3, t4;       // related pin falling (copies f): ramp from t3 to t4
};

struct ArcDeck {
  std::vector<std::string> lines;                // the rendered deck, one line per entry
  std::vector<Stimulus> stimulus;                // per slew index
  double tstop_ns = 0;
  std::string inputVector(std::size_t i, bool rise) const;                  // "v(inr3)"
  std::string outputVector(std::size_t i, std::size_t j, bool rise) const;  // "v(outr3_4)"
  std::string instancePath(std::size_t i, std::size_t j, bool rise) const;  // "xr3_4"
};

// Renders the deck. settle_ns is the time given to the slowest output to settle after a ramp.
ArcDeck buildArcDeck(const ArcSpec& arc, const kit::Netlist& netlist, const std::string& model_lib,
                     const kit::Corner& corner, const TimeSteps& ts, double settle_ns = 3.0);

// The template text compiled into the program from src/decks/arc_deck.sp.tmpl.
const char* arcDeckTemplate();

}  // namespace gbw::decks
