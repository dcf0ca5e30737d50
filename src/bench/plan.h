// The plan of one cell's characterization at one corner, in one place: the arcs (every shipped
// timing group with its candidate side-input vectors: planArcs, characterize.h) -> the pilot of
// every candidate and the pick of the worst vector per output edge -> their copies (7 x 7 grid
// points x 2 input edges each) -> the grouping rule of decks/groups.h over every copy of every arc
// (the chosen vectors' pilot rows, clusters, step search) -> the group decks and their jobs written to the run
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

// One copy of the pilot (pilot/pilot.tsv): its arc's single deck's nominal run at one candidate
// side-input vector.
struct PilotRow {
  std::string tag;                  // "a0r3_4"
  std::string side_inputs;          // the candidate vector of the deck ("A1=0 S=0", "none")
  double delay_ns = 0, transition_ns = 0, stop_ns = 0;
  double out_start_v = 0, out_end_v = 0;  // the output's level at the run's first and last point
};
// Runs the pilot (every pilot deck, Prepared::pilot_decks: each arc's single deck at each of its
// candidate vectors, at z = 0, its own settings, in a served worker in <deck folder>/worker,
// `parallel` at a time) and writes <run>/pilot/pilot.tsv (arc by arc, candidate by candidate).
std::vector<PilotRow> runPilot(const Prepared& pr, std::size_t parallel);
// Reads pilot.tsv; throws gbw::Error naming the file and line on a malformed one. A file of the
// four-column form (written before the output levels were recorded) reads with has_levels false;
// one of the six-column form (before the side_inputs column) with has_sides false and empty
// side_inputs.
std::vector<PilotRow> readPilot(const std::string& path, bool* has_levels, bool* has_sides = nullptr);
// The pilot of a run: <run>/pilot/pilot.tsv read back when it is there in full (its decks are the
// run's: prepare refuses a folder whose decks differ), a file without the side_inputs column only
// when every arc has one candidate vector (its rows take it); else the pilot is run (a file of the
// four-column form must then agree with the new run to its six digits).
std::vector<PilotRow> pilotOf(const Prepared& pr, std::size_t parallel);

// The worst side-input vector (specification, section 5; the interfaces of issue 8).
// A mean delay as vectors.tsv prints it (ns, 6 decimals: 1 fs).
std::string meanDelayText(double ns);
// The index of the largest mean delay as printed (meanDelayText); ties (equal printed values) go to
// the first. Throws on an empty list or a value that is not finite.
std::size_t worstVector(const std::vector<double>& mean_delays_ns);
// Per arc of `arcs`, candidate vector and output edge, the mean nominal delay over the grid
// points from the pilot's rows (output rise: the copies whose related pin rises for a
// positive_unate arc, falls for a negative_unate one); per output edge the worst (worstVector)
// is chosen (ArcWork::choose). Throws gbw::Error naming the arc and vector when a candidate's
// rows are missing, repeated or not of a whole grid, or a row names no arc or candidate.
void pickVectors(std::vector<ArcWork>& arcs, const std::vector<PilotRow>& pilot);
// The pilot rows of the deck set's copies: per copy of every arc, the row of the vector its input
// edge takes (after pickVectors), in the pilot's order. Throws when one is missing.
std::vector<PilotRow> chosenPilotRows(const std::vector<ArcWork>& arcs, const std::vector<PilotRow>& pilot);

// <run>/vectors.tsv: `# comments`, the header `arc edge vector mean_delay_ns points chosen`, one
// row per arc x output edge (rise|fall) x candidate vector, chosen yes|no.
constexpr const char* kVectorsFile = "vectors.tsv";
void writeVectors(const std::string& path, const std::vector<ArcWork>& arcs, const std::vector<std::string>& comments);
struct VectorRow {
  std::string arc, edge, vector;
  double mean_delay_ns = 0;
  std::size_t points = 0;
  bool chosen = false;
};
// Reads vectors.tsv; throws gbw::Error naming the file and line on a missing header, a row of
// other than six fields, an edge other than rise|fall, a chosen other than yes|no, a row given
// twice, or an arc and edge without exactly one chosen row.
std::vector<VectorRow> readVectors(const std::string& path);

struct Plan {
  std::vector<decks::GroupPlan> groups;
  std::vector<PilotRow> pilot;           // every pilot copy of every candidate vector (run or read back)
  std::vector<PilotRow> chosen_pilot;    // the rows of the deck set's copies (chosenPilotRows)
  std::vector<std::string> job_paths;    // per group
  std::string groups_path;               // <run>/groups.tsv
  std::string vectors_path;              // <run>/vectors.tsv
  bool reused = false;                   // groups read back from a resumed run folder
  double wall_s = 0;
};

// The pilot and the pick: pilotOf, pickVectors on pr.arcs (their side inputs then hold the chosen
// vector of each input edge's output edge), <run>/vectors.tsv. Returns the pilot's rows.
std::vector<PilotRow> pilotAndPick(Prepared& pr, std::size_t parallel, std::string* vectors_path = nullptr);

// The pilot and the pick (pilotAndPick), then the grouping rule over the chosen vectors' copies
// (or groups.tsv read back from a resumed run folder whose group jobs are all there): writes
// <run>/group_<k>/{deck.sp, job.tsv} and <run>/groups.tsv. Pilot and search run in served worker
// processes, `parallel` at a time. Progress goes to stderr.
Plan planGroups(Prepared& pr, std::size_t parallel);

// Worker tasks of the plan: each group deck split into chunks of samples (offset, stride) so that
// no chunk's estimated cost (group cost x its samples) is much above the total / parallel, the
// dearest chunks first. Each task is one worker process: one deck load.
std::vector<spice::PoolTask> planTasks(const Plan& plan, const std::string& run_dir, std::size_t samples,
                                       std::size_t parallel);

}  // namespace gbw::bench
