// Measurement of delay and transition from simulated waveforms (specification, section 5):
// delay from the input's input_threshold_pct crossing to the output's output_threshold_pct
// crossing; transition = time between the slew thresholds, divided by slew_derate_from_library.
#pragma once
#include <string>
#include <vector>

namespace gbw::measure {

// The time the waveform (t, v) crosses `level` in the given direction, first crossing inside
// [t_from, t_to]. Linear interpolation (exact for the ideal ramp of an input) or, for outputs, a
// cubic through the four samples around the crossing, solved inside the bracketing interval.
// Returns false when there is no such crossing.
enum class Interp { linear, cubic };
bool crossing(const std::vector<double>& t, const std::vector<double>& v, double level, bool rising,
              double t_from, double t_to, Interp interp, double* at);

struct EdgeWindow {
  double t_from, t_to;  // s: the input edge starts at t_from; the next edge (or tstop) is t_to
  bool input_rising;
  bool output_rising;
};

struct EdgeLevels {
  double supply;                       // V
  double input_threshold;              // fraction of supply
  double output_threshold;             // fraction
  double slew_lower, slew_upper;       // fractions
  double derate;                       // slew_derate_from_library
  double settle = 0.02;                // the output must be within this fraction of its rail at
                                       // the start of the window, and at its end unless end_level
                                       // is set
  // A run that ends itself at the output's stop-level crossing (decks with autostop): the output
  // must have passed this level (fraction of supply, toward its final rail) at the window's end,
  // in place of the settled-rail check there. Negative: not set.
  double end_level = -1;
};

struct EdgeResult {
  double delay_ns;
  double transition_ns;  // threshold-to-threshold time / derate, as Liberty holds it
};

// Throws gbw::Error naming `where` (sample and grid point) for a missing crossing or an output
// that has not settled: a failed measurement never gets a default.
EdgeResult measureEdge(const std::vector<double>& t, const std::vector<double>& vin,
                       const std::vector<double>& vout, const EdgeWindow& w, const EdgeLevels& lv,
                       const std::string& where);

}  // namespace gbw::measure
