// The grouping rule of the bench's decks (specification, section 4: the grid points are spread
// over a few decks grouped by time scale, because the copies of one deck share one time axis).
// Stated in docs/grouping.md; the rule is derived per arc and corner from a nominal pilot run,
// never typed in for one cell:
//  1. pilot: the arc's single deck (every copy) runs once at z = 0; each copy's output transition
//     and the time its output crosses its stop level are measured;
//  2. clusters: the copies, sorted by output transition, are cut into at most `max_groups` runs
//     of neighbours that minimize the estimated cost sum over groups of
//     copies x (latest stop time - ramp start) / (fastest output transition) (clusterCopies);
//  3. settings: each group deck takes the first entry of the step ladder, searched from the entry
//     its fastest edge suggests, whose nominal run differs from its own A1 reference (a quarter of
//     the largest step, a tenth of reltol) by at most `margin_ps` on every delay and transition
//     (searchLadder).
#pragma once
#include <cstddef>
#include <functional>
#include <string>
#include <vector>

#include "decks/arc_deck.h"

namespace gbw::decks {

// One copy's nominal pilot figures.
struct PilotCopy {
  Copy copy;
  double transition_ns = 0;  // output transition between the slew thresholds (as measured)
  double stop_ns = 0;        // time its output crossed its stop level
};

// Cuts the copies into at most max_groups groups (fewer only when there are fewer copies), each
// a run of neighbours in the order of output transition (ties by copy), minimizing
//   sum over groups of n_g * (max stop_ns - ramp_start_ns) / (min transition_ns)
// by dynamic programming (exact for contiguous runs). Groups come out fastest first; copies in
// each group in the order of allCopies. Throws for no copies, a non-positive transition or a
// stop time not after the ramp start.
std::vector<std::vector<Copy>> clusterCopies(const std::vector<PilotCopy>& pilot, std::size_t max_groups,
                                             double ramp_start_ns);

// One entry of the step ladder.
struct LadderStep {
  double tmax_ps = 0;
  double reltol = 0;
};
// The ladder, from the coarsest (cheapest) setting to the finest: largest steps 8, 6, 4, 3, 2,
// 1.5, 1, 0.75, 0.5, 0.35, 0.25 ps, each at reltol 1e-4 and then at 1e-5.
const std::vector<LadderStep>& stepLadder();
// The A1 reference of a setting: step x step_ratio, reltol x reltol_ratio (specification,
// section 5: a quarter and a tenth).
LadderStep referenceOf(const LadderStep& s, double step_ratio, double reltol_ratio);
// The ladder entry the search starts from: the first (coarsest) at reltol 1e-4 whose largest step
// is at most the fastest output transition / kStartEdgeOverStep.
inline constexpr double kStartEdgeOverStep = 10.0;
std::size_t ladderStart(double fastest_transition_ns);

struct LadderTrial {
  std::size_t index = 0;
  double largest_diff_ps = 0;
  bool pass = false;
};
// Searches the ladder from `start`: when that entry passes (largest difference from its
// reference at most margin_ps), coarser entries are tried while they pass and the coarsest
// passing one is returned; when it fails, finer entries are tried until one passes. A failed
// trial at the finest entry throws gbw::Error (the group cannot be resolved by the ladder).
// `trial(index)` returns the largest difference in ps (it runs the group at the entry and at its
// reference). Every trial is appended to `trials`.
std::size_t searchLadder(std::size_t start, const std::function<double(std::size_t)>& trial, double margin_ps,
                         std::vector<LadderTrial>* trials);

// A group deck's plan, as written to groups.tsv in the run folder.
struct GroupPlan {
  std::size_t id = 0;
  std::vector<Copy> copies;
  LadderStep setting;
  double tstop_ns = 0;        // bound of the autostopped run
  double pilot_stop_ns = 0;   // latest stop-level crossing of its copies in the pilot
  double pilot_edge_ns = 0;   // fastest output transition of its copies in the pilot
  double cost = 0;            // its nominal run's time points x copies at its setting
  std::vector<LadderTrial> trials;
};
// A group's pilot figures: the latest stop-level crossing (the largest stop_ns) and the fastest
// output transition (the smallest transition_ns) over its copies, whatever their order. Throws
// when a copy has no pilot row.
struct GroupPilotFigures {
  double latest_stop_ns = 0, fastest_edge_ns = 0;
};
GroupPilotFigures groupPilotFigures(const std::vector<Copy>& copies, const std::vector<PilotCopy>& pilot);

// The stop time bound of a group from its pilot: ramp start + 2 x (latest stop crossing - ramp
// start) + 1 ns. The run ends at its own last crossing (autostop); this only bounds it, and a
// copy that has not crossed by then is a failed measurement, never a cut-off edge.
double groupStopBoundNs(double pilot_stop_ns, double ramp_start_ns);

void writeGroups(const std::string& path, const std::vector<GroupPlan>& groups, const std::string& header);
std::vector<GroupPlan> readGroups(const std::string& path);  // throws gbw::Error on a malformed file

}  // namespace gbw::decks
