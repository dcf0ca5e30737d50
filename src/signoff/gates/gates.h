// Accuracy gates of the specification, section 7: L1, L2, L3 (written Liberty vs the independent
// Monte Carlo) and L5 (mean delay vs the shipped tables). Each gate takes the measured values,
// applies the specification's limit and returns a verdict that says both.
#pragma once
#include <string>
#include <utility>
#include <vector>

#include "signoff/gate.h"

namespace gbw::signoff {

// Limits (the GuardbandWatch specification, section 7; the same values as limits.tsv).
constexpr double kL1SigmaAbsPs = 2.0;    // L1 sigma_offgrid_abs
constexpr double kL1SigmaRel = 0.25;     // L1 sigma_offgrid_rel (both terms must hold)
constexpr double kL2MeanRel = 0.02;      // L2 mean_offgrid_rel
constexpr double kL2MeanAbsPs = 2.0;     // L2 mean_offgrid_abs (whichever is larger)
constexpr double kL3MeanAbsPs = 1.0;     // L3 mean_grid_abs
constexpr double kL3MeanRel = 0.002;     // L3 mean_grid_rel (whichever is larger)
constexpr double kL3SigmaAbsPs = 1.0;    // L3 sigma_grid_abs
constexpr double kL3SigmaRel = 0.10;     // L3 sigma_grid_rel (both terms must hold)
constexpr double kL5MedianRel = 0.25;    // L5 kit_median_rel_plain
constexpr double kL5FloorPs = 10.0;      // L5 kit_median_floor
constexpr double kZ1NearZeroPs = 10.0;   // Z1: relative terms of values within this of zero

// Denominator of a relative term for a delay or transition value (Z1): |v|, or 10 ps where the
// value is within 10 ps of zero. Sigma values are not delays: their relative terms use the
// independent sigma itself (specification, section 7: "transition sigmas of a few tenths of a
// picosecond are why L1, L3 and L8 carry a relative term").
double valueDenominatorPs(double value_ps);

// L1: sigma at an off-grid point, written (interpolated) vs independent. Values in ns.
Verdict gateL1(const std::string& item, double written_sigma_ns, double independent_sigma_ns);
// L2: mean at an off-grid point.
Verdict gateL2(const std::string& item, double written_mean_ns, double independent_mean_ns);
// L3: mean and sigma at a grid point.
Verdict gateL3Mean(const std::string& item, double written_mean_ns, double independent_mean_ns);
Verdict gateL3Sigma(const std::string& item, double written_sigma_ns, double independent_sigma_ns);

// L5: median over all pairs (written mean, shipped value) of |written - shipped| / denominator,
// with shipped values within 10 ps of zero using 10 ps. For an even count (98 in production: 49
// cell_rise and 49 cell_fall points) the median is the mean of the two middle values. An empty
// population or a value that is not a number fails. `labels`, when given one per pair, name the
// point of the least and the greatest error in the measured text ("cell_fall g6_0").
Verdict gateL5(const std::string& item, const std::vector<std::pair<double, double>>& written_and_shipped_ns,
               const std::vector<std::string>& labels = {});

// A1 (specification, section 5): a value of a run at the bench's settings vs the same value of
// the reference run, whose largest step is kA1StepRatio and whose reltol is kA1ReltolRatio of the
// bench's. Values in ns; limit 0.05 ps.
constexpr double kA1ConvergencePs = 0.05;   // A1 convergence_max
constexpr double kA1StepRatio = 0.25;       // A1 convergence_step_ratio
constexpr double kA1ReltolRatio = 0.1;      // A1 convergence_reltol_ratio
Verdict gateA1(const std::string& item, double value_ns, double reference_value_ns);

// The deck-load count of the specification, section 8: models are parsed at most once per worker
// and deck. `records` deck-load records of the run's workers, the largest load count a worker's
// session reported among them. Passes only when there is at least one record and every worker
// loaded its deck exactly once; no record means the count could not be made, and fails.
Verdict gateDeckLoads(const std::string& item, int most_loads_in_a_worker, int records);

// Check points of the specification, section 7 (S2, S3), from a table's index grids.
struct CheckPoint {
  std::string name;   // "g3_3", "o1"
  std::string kind;   // "grid" or "offgrid"
  int i = -1, j = -1; // grid indexes of a grid point
  double slew_ns = 0, load_pf = 0;
};
// Throws gbw::Error unless both grids have 7 values (the 7x7 tables of the set).
std::vector<CheckPoint> checkPoints(const std::vector<double>& index1, const std::vector<double>& index2);

}  // namespace gbw::signoff
