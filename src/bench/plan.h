// The plan of one cell's characterization at one corner, in one place: the arcs (every shipped
// timing group with its side-input vector: planArcs, characterize.h) -> their copies (7 x 7 grid
// points x 2 input edges each) -> the grouping rule of decks/groups.h over every copy of every arc
// (each arc's pilot, clusters, step search) -> the group decks and their jobs written to the run
// folder -> the worker tasks that cover every group deck and every sample.
#pragma once
#include <functional>
#include <string>
#include <vector>

#include "bench/characterize.h"
#include "decks/groups.h"
#include "spice/pool.h"

namespace gbw::bench {

// Margin of the step search: half of A1, so that a Monte-Carlo sample, whose edges move a little,
// has room left within A1 (specification, section 5).
double searchMarginPs();

// Runs work(k) for k in [0, n) on `parallel` threads (each typically driving one served worker
// process); the first exception is rethrown after every thread has ended.
void parallelFor(std::size_t n, std::size_t parallel, const std::function<void(std::size_t)>& work);

// One copy of the pilot (pilot/pilot.tsv): its arc's single deck's nominal run.
struct PilotRow {
  std::string tag;                  // "a0r3_4"
  double delay_ns = 0, transition_ns = 0, stop_ns = 0;
  double out_start_v = 0, out_end_v = 0;  // the output's level at the run's first and last point
};
// Runs the pilot (each arc's single deck at z = 0, its own settings, in a served worker in
// <run>/pilot/a<k>/worker, `parallel` at a time) and writes <run>/pilot/pilot.tsv (every arc's
// copies, arc by arc).
std::vector<PilotRow> runPilot(const Prepared& pr, std::size_t parallel);
// Reads pilot.tsv; throws gbw::Error naming the file and line on a malformed one. A file of the
// four-column form (written before the output levels were recorded) reads with has_levels false.
std::vector<PilotRow> readPilot(const std::string& path, bool* has_levels);

struct Plan {
  std::vector<decks::GroupPlan> groups;
  std::vector<PilotRow> pilot;           // the pilot's copies (empty when the plan was read back)
  std::vector<std::string> job_paths;    // per group
  std::string groups_path;               // <run>/groups.tsv
  bool reused = false;                   // read back from a resumed run folder
  double wall_s = 0;
};

// Runs the grouping rule (or reads groups.tsv back from a resumed run folder whose group jobs are
// all there), writes <run>/group_<k>/{deck.sp, job.tsv} and <run>/groups.tsv. Pilot and search
// run in served worker processes, `parallel` at a time. Progress goes to stderr.
Plan planGroups(const Prepared& pr, std::size_t parallel);

// Worker tasks of the plan: each group deck split into chunks of samples (offset, stride) so that
// no chunk's estimated cost (group cost x its samples) is much above the total / parallel, the
// dearest chunks first. Each task is one worker process: one deck load.
std::vector<spice::PoolTask> planTasks(const Plan& plan, const std::string& run_dir, std::size_t samples,
                                       std::size_t parallel);

}  // namespace gbw::bench
