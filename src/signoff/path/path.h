// Gate L12 of the GuardbandWatch specification (sections 7 and 12): the timed path of three hd
// or4_2 in a row (input port -> U1.A, U1.X -> U2.A, U2.X -> U3.A, U3.X -> output port; B, C, D
// of each tied low), timed by OpenSTA on the written library (and nothing else) with POCV on, in
// two sessions (sta_pocv_quantile 0: the path's mean arrival; 3: its mean + 3 sigma arrival, both
// from report_checks), against the direct transistor-level Monte Carlo of the same path
// (direct.h, `ngspice -b`). Per output edge two verdicts, each |OpenSTA - direct| / direct within
// 10 % (limits.tsv L12 path_mean_rel, path_quantile_rel); the path sigma of both sides is reported
// in the verdict's measured text.
//
// Split so that the judging is a pure function of numbers (judgeL12), the report parsing a pure
// function of OpenSTA's text (parseTimePathOutput), and only runTimePath / checkL12 run tools.
#pragma once
#include <cstddef>
#include <string>
#include <vector>

#include "signoff/gate.h"
#include "signoff/path/chain.h"
#include "signoff/sta/sdc.h"
#include "signoff/sta/sta.h"

namespace gbw::signoff::path {

// ---- Limits (limits.tsv, rows L12; a test compares them with tests/fixtures/limits.tsv) --------
inline constexpr double kPathMeanRel = 0.10;       // L12 path_mean_rel
inline constexpr double kPathQuantileRel = 0.10;   // L12 path_quantile_rel
inline constexpr std::size_t kPathDirectSamplesMin = 400;  // L12 path_direct_samples_min
// The quantile of the gated "mean + 3 sigma" term: the specification's POCV quantile (T5).
inline constexpr double kL12Quantile = 3.0;
static_assert(kL12Quantile == sta::kPocvQuantile, "L12's mean + 3 sigma is the POCV quantile of T5");

// ---- The path -----------------------------------------------------------------------------------

inline constexpr const char* kPathTop = "gbw_path_top";
inline constexpr const char* kPathIn = "path_in";    // input port
inline constexpr const char* kPathOut = "path_out";  // output port

// What checkL12 is given. The defaults are the specification's path: three hd or4_2, A to X,
// B, C, D low, at tt, under the SDC of section 12 (src/signoff/sta/sdc.h).
struct PathSetup {
  std::string liberty_path;  // the written library: OpenSTA reads it and nothing else
  std::string cell = "sky130_fd_sc_hd__or4_2";
  std::string related_pin = "A";   // each stage's input on the path
  std::string output_pin = "X";    // each stage's output on the path
  std::vector<std::string> tied_low = {"B", "C", "D"};  // tied to 1'b0 in the netlist
  int stages = 3;                  // instances U1 .. U<stages>
  std::string corner = "tt";       // compared with the direct results' corner
  sta::Conditions conditions;      // section 12; pocv_quantile is not used (sessions 0 and 3)
  std::string direct_results;      // path_direct.tsv of the direct run (gbw-path direct)
  std::string run_dir;             // OpenSTA's two sessions run in run_dir/q0 and run_dir/q3
  std::string sta_executable = "sta";
  // A chain of different cells (chain.h; --path read_port): when it has stages, it is the path and
  // cell, related_pin, output_pin, tied_low and stages above are not used.
  ChainSpec chain;
  // Which side inputs a chain's netlist ties: "" those common to both path output edges (an error
  // when a stage's vector differs between them), "rise" or "fall" those of that path OUTPUT edge.
  std::string netlist_edge;
};

// Whether the chain's netlist differs between the path's output edges (a stage whose side inputs
// differ between the output edges the path gives it): then each quantile runs one session per
// output edge (runTimePathSessions). False for the single-cell path.
bool netlistPerEdge(const PathSetup& s);

// "or4_2x3": the cell's name after its library prefix ("sky130_fd_sc_hd__"), times the stages; a
// chain's name ("read_port").
std::string pathName(const PathSetup& s);
// "path or4_2x3 A>X rise mean"; term "mean" or "mean+3sigma". A chain: "path read_port rise mean",
// the edge the path's OUTPUT edge (edgeChainText of chain.h says which edge each stage has).
std::string verdictItem(const PathSetup& s, const std::string& edge, const std::string& term);

// Texts written to a session's folder.
std::string renderPathNetlist(const PathSetup& s);
std::string renderPathSdc(const PathSetup& s);
std::string timePathScript();  // the repository's time_path.tcl, built into the library

// ---- OpenSTA's report ---------------------------------------------------------------------------

// A pin of the path as report_checks prints it: "U1/A (sky130_fd_sc_hd__or4_2)", the ports with
// their direction, "path_in (in)", "path_out (out)".
struct ExpectedPin {
  std::string pin, what;
  bool inverted = false;  // the pin's edge is the opposite of the path's output edge
};
// The pins of the setup's path in order: the input port, U1/A, U1/X, ..., U<stages>/X, the output
// port; a chain's pins with each stage's cell and its pins on the path, `inverted` from the
// stages' declared senses (the or4_2 path: none inverted).
std::vector<ExpectedPin> expectedPins(const PathSetup& s);

// One pin line of report_checks (full format, fields cap slew input_pin, ns and pF).
struct ReportPin {
  std::string pin;    // "path_in", "U1/A", ..., "path_out"
  std::string what;   // the text in parentheses: a cell name, or the port's own name
  std::string edge;   // "rise" or "fall"
  bool has_cap = false;
  double cap = 0, slew = 0, delay = 0, time = 0;
};

// One report_checks report of the path to one output edge.
struct PathReport {
  std::string edge;      // output edge asked for: "rise" or "fall"
  std::string startpoint, endpoint;
  std::vector<ReportPin> pins;  // in path order
  double input_time = 0;  // arrival at the input port (the input delay)
  double arrival = 0;     // "data arrival time"
  double required = 0;    // "data required time"
  double slack = 0;
  double path_arrival() const { return arrival - input_time; }
};

// report_arrival -report_variance of the output port: "(vclk ^) r m[s]:m[s] f m[s]:m[s]"
// (early:late). The path is a max path: the late values are the ones compared.
struct ArrivalVariance {
  double rise_early_mean = 0, rise_early_sigma = 0, rise_late_mean = 0, rise_late_sigma = 0;
  double fall_early_mean = 0, fall_early_sigma = 0, fall_late_mean = 0, fall_late_sigma = 0;
};

// One OpenSTA session of time_path.tcl.
struct TimePathResult {
  std::string pocv_mode;
  double pocv_quantile = 0;
  std::string from, to;  // ports
  std::vector<PathReport> reports;  // rise, fall
  ArrivalVariance variance;
  std::string log;  // OpenSTA's whole output
  const PathReport* report(const std::string& edge) const;
};

// Parse one report_checks text (between the script's markers) of the path to output edge `edge`,
// expecting the pins `expected_pins` in order (expectedPins).
// Every line must be one report_checks prints for such a path (header, column titles, clock and
// external delay lines, pin lines, arrival, required, slack); an unparsed line, a missing or
// repeated part, a pin out of order or with an edge other than the one its `inverted` gives for
// the output edge `edge`, a number not in a column, or arithmetic that does not hold (arrival = the last pin's time, slack = required -
// arrival) throws gbw::Error naming the line.
PathReport parsePathReport(const std::string& text, const std::string& edge,
                           const std::vector<ExpectedPin>& expected_pins);
ArrivalVariance parseArrivalVariance(const std::string& text);


// Parse the script's whole output: the section "GBW begin time_path" .. "GBW end time_path" with
// its units, pocv, path, both report_checks and the report_arrival. Throws gbw::Error on a missing
// or repeated section or part, an unparsed line, a missing edge, or a report_checks arrival that
// is not report_arrival's late mean + quantile x late sigma (to the printed digits).
TimePathResult parseTimePathOutput(const std::string& text,
                                   const std::vector<ExpectedPin>& expected_pins);

// One session: write the netlist, .sdc and script to `dir`, run OpenSTA with quantile `quantile`
// and parse. Throws gbw::Error when sta is missing, fails, prints a warning or an error, or its
// output does not parse or does not match the setup (mode, quantile, ports, the input transition
// and load OpenSTA shows at the path's ends).
TimePathResult runTimePath(const PathSetup& setup, double quantile, const std::string& dir);

// runTimePath, or for a chain whose netlist differs per output edge (netlistPerEdge) two sessions
// in dir/out_rise and dir/out_fall (netlist_edge rise and fall), merged: the rise report and
// report_arrival's rise values from the first, the fall ones from the second, both logs.
TimePathResult runTimePathSessions(const PathSetup& setup, double quantile, const std::string& dir);

// ---- The direct results (path_direct.tsv, written by gbw-path direct) ---------------------------

struct DirectEdge {
  std::string edge;  // output edge
  std::size_t n = 0;
  double mean_ns = 0, sigma_ns = 0;
  double nominal_ns = 0;  // the path at z = 0
};
struct DirectResults {
  std::string cell, path, corner, seed, sample_set;
  std::string side_inputs;  // `run side_inputs` (a chain's results; "" where not given)
  int stages = 0;
  double input_transition_ns = 0, load_pf = 0;
  std::size_t samples = 0;
  std::vector<DirectEdge> edges;
  const DirectEdge* edge(const std::string& e) const;
};
// Throws gbw::Error naming `source` and the line for a missing, repeated or garbled row.
DirectResults parseDirectResults(const std::string& text, const std::string& source);
DirectResults readDirectResults(const std::string& path);

// ---- The gate -----------------------------------------------------------------------------------

// The figures of one output edge on one side.
struct SideFigures {
  bool present = false;
  double mean_ns = 0;      // the path's mean arrival
  double quantile_ns = 0;  // its mean + 3 sigma arrival
  double sigma_ns = 0;     // its sigma
  std::size_t n = 0;       // samples (direct side only)
};
struct EdgeFigures {
  std::string edge;  // output edge: "rise" or "fall"
  SideFigures sta, direct;
};

// The pure comparison: per edge (rise, then fall) a "mean" and a "mean+3sigma" verdict, gate L12,
// pass when |sta - direct| <= rel x direct (kPathMeanRel, kPathQuantileRel). A verdict fails
// when either side lacks the edge, when the direct side has fewer than kPathDirectSamplesMin
// samples, or when a value is not finite or the direct value is not > 0. The measured text gives
// both values, the signed error and both sides' path sigma; `edges` missing "rise" or "fall"
// gives that edge's two verdicts failing.
std::vector<Verdict> judgeL12(const PathSetup& setup, const std::vector<EdgeFigures>& edges);

// The figures from two OpenSTA sessions (quantile 0 and 3) and the direct results: OpenSTA's mean
// = the quantile-0 arrival, mean + 3 sigma = the quantile-3 arrival, sigma = their difference / 3;
// the direct side's mean, sigma (n - 1) and mean + 3 sigma. Throws gbw::Error when the sessions'
// quantiles are not 0 and 3, they disagree on report_arrival's means and sigmas, or the direct
// results are of another path (cell, stages, corner, input transition, load; a chain: its cells,
// arcs and side inputs, run rows cell, path and side_inputs) or of a seed other
// than the fixed one (direct.h, kPathSeed: a new seed is a score, never a gate).
std::vector<EdgeFigures> figuresOf(const PathSetup& setup, const TimePathResult& q0,
                                   const TimePathResult& q3, const DirectResults& direct);

// Read the direct results, run OpenSTA's two sessions and judge. Any error (direct results missing
// or garbled, sta missing or failing, a report that does not parse) gives the four verdicts, each
// failing with the error as its measured text.
std::vector<Verdict> checkL12(const PathSetup& setup);

}  // namespace gbw::signoff::path
