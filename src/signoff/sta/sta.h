// OpenSTA sign-off of a written Liberty (gate L4 of the GuardbandWatch specification, section 7):
// one cell arc timed by OpenSTA with POCV under the conditions of section 12, its reported delay
// and output slew (mean and sigma, both output edges) against the bench's own interpolation of
// the written tables at the same input transition and output load.
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "liberty/model.h"
#include "signoff/gate.h"
#include "signoff/sta/sdc.h"

namespace gbw::signoff::sta {

// L4: |OpenSTA - bench| for each edge and quantity, in ps.
inline constexpr double kStaVsBenchAbsPs = 0.01;

// The conditions the .sdc and the POCV settings are written from (section 12 by default).
struct Conditions {
  std::string clock_name = kClockName;
  double clock_period_ns = kClockPeriodNs;
  double input_delay_ns = kInputDelayNs;
  double output_delay_ns = kOutputDelayNs;
  double input_transition_ns = kInputTransitionNs;
  double output_load_pf = kOutputLoadPf;
  std::string pocv_mode = kPocvMode;
  double pocv_quantile = kPocvQuantile;
};

// One arc to time: the cell's pins become the ports of a one-instance netlist (instance u1).
struct ArcSetup {
  std::string liberty_path;
  std::string cell;
  std::vector<std::string> inputs;   // every input pin of the cell, in netlist port order
  std::vector<std::string> outputs;  // every output pin of the cell
  std::string related_pin;           // arc start (an input)
  std::string output_pin;            // arc end (an output)
  // The timing_sense of the group timed (positive_unate or negative_unate) when the related pin
  // has several groups to the output (hd mux2_1 S>X, xor2_1 A>X and B>X: arcs "S>X.pos" and
  // "S>X.neg"); empty for a pin with one group, whose sense OpenSTA's arc shows. The script times
  // OpenSTA's arc of this sense (time_arc.tcl) and the bench's values are read from this group.
  std::string timing_sense;
  std::map<std::string, int> side_inputs;  // pin -> 0 or 1, held by set_case_analysis
  // The side inputs of the cell_fall table when they are not those of the cell_rise table (the
  // bench's worst vector per OUTPUT edge, run record side_inputs_rise:/side_inputs_fall:). When
  // set, checkL4 runs two sessions, run_dir/rise holding side_inputs and run_dir/fall holding
  // these, and takes each output edge's values from its own session.
  std::optional<std::map<std::string, int>> side_inputs_fall;
  Conditions conditions;
  std::string run_dir;                 // folder for the netlist, .sdc, script and log
  std::string sta_executable = "sta";  // found on PATH unless it holds a '/'
};

// The instance name used in the netlist.
inline constexpr const char* kInstance = "u1";
inline constexpr const char* kTopModule = "gbw_sta_top";

// What the script printed for one output edge (rise: output rising, as cell_rise). ns.
struct EdgeResult {
  std::string edge;       // "rise" or "fall" (output transition)
  std::string from_edge;  // input transition
  double delay_mean = 0, delay_sigma_early = 0, delay_sigma_late = 0;
  double slew_mean = 0, slew_sigma_early = 0, slew_sigma_late = 0;
  double slew_index = 0, load_index = 0;  // table indexes report_dcalc showed
};

struct TimeArcResult {
  std::string pocv_mode;
  double pocv_quantile = 0;
  std::string arc_from, arc_to;  // instance pins, "u1/A", "u1/X"
  std::string sense;             // the "Arc sense" of the arc timed (report_dcalc)
  std::vector<EdgeResult> edges;
  std::string log;  // OpenSTA's whole output
  const EdgeResult* edge(const std::string& name) const;
};

// Texts written to the run folder.
std::string renderNetlist(const ArcSetup& s);
std::string renderSdc(const ArcSetup& s);
std::string timeArcScript();  // the repository's time_arc.tcl, built into the library

// Shortest text that reads back as the same double ("0.08", "5").
std::string formatNumber(double v);

// Parse the result section ("GBW begin time_arc" .. "GBW end time_arc") of the script's output.
// Throws gbw::Error on a missing or repeated section, an unparsed line in it, a missing or repeated
// edge, or a number that does not read.
TimeArcResult parseTimeArcOutput(const std::string& text);

// Lines of OpenSTA's output that start with "Warning" or "Error" (about the library's groups,
// the netlist or the constraints).
std::vector<std::string> staDiagnostics(const std::string& text);

// The item name of the setup's arc: "<cell> A>X", with ".pos"/".neg" for a timing_sense given
// ("<cell> S>X.neg").
std::string arcName(const ArcSetup& s);

// Write the netlist, .sdc and script to setup.run_dir, run OpenSTA there and parse its output
// (side_inputs held for both edges; side_inputs_fall is checkL4's). Throws gbw::Error when sta is
// missing, exits non-zero or crashes, prints a warning or an error, or its output does not parse
// or does not match the setup (mode, quantile, arc, its sense when timing_sense is given, an input
// edge that does not fit the sense, table indexes).
TimeArcResult runTimeArc(const ArcSetup& setup);

// ---- L4 (needs the Liberty reader) ----

// Fill inputs/outputs from the cell's pins (direction input/output) of a read library.
ArcSetup arcSetupFromLibrary(const liberty::Library& lib, const std::string& liberty_path,
                             const std::string& cell, const std::string& related_pin,
                             const std::string& output_pin, const std::string& run_dir);

// The bench's value of one table of the arc at the setup's input transition and output load (ns),
// read by the table's own lu_table_template and the library's time and capacitance units
// (liberty::TimingTable).
double benchValue(const liberty::Library& lib, const ArcSetup& setup, const std::string& table);

// One verdict per edge (rise, fall) x quantity (delay_mean, delay_sigma, slew_mean, slew_sigma),
// gate "L4". A sigma verdict judges the larger of the early and late deviations. A table that is
// missing or cannot be interpolated makes that verdict fail with the error as its measured text.
std::vector<Verdict> gateL4(const liberty::Library& lib, const ArcSetup& setup,
                            const TimeArcResult& result);

// Read setup.liberty_path, run OpenSTA and judge (one session, or one per output edge when
// side_inputs_fall is set). Any error (unreadable library, sta missing or failing, unparsed
// output) gives the eight verdicts, each failing with the error text.
std::vector<Verdict> checkL4(const ArcSetup& setup);

}  // namespace gbw::signoff::sta
