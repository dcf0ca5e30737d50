// The parent side of the workers: starts W worker processes (this program with the `worker`
// command), each in its own run folder, shows progress, and replaces a worker that ended on a
// controlled exit or a signal (at most `max_replacements` times in all, a limit by count).
#pragma once
#include <string>
#include <vector>

#include "spice/worker.h"

namespace gbw::spice {

// One worker process: a deck (its job file) and the samples k with k % stride == offset, in its
// own folder. A task whose results file already holds all its samples is not started (a resumed
// run loses nothing and simulates nothing twice).
struct PoolTask {
  std::string job;       // job file of the deck
  std::string dir;       // the worker's folder (made if missing)
  std::size_t offset = 0, stride = 1;
  std::string label;     // for progress and messages ("group 3, samples 1 mod 2")
};

struct PoolOptions {
  std::string program;   // path of the gbw executable
  std::size_t samples = 0;
  int max_replacements = 4;
  bool progress = true;
  // Either tasks (run `parallel` at a time, in the order given), or one job split over `workers`
  // tasks (offset k, stride workers; worker k in <run_dir>/worker_<k>).
  std::vector<PoolTask> tasks;
  std::size_t parallel = 0;  // 0: `workers`
  std::string job;       // job.tsv
  std::string run_dir;
  std::size_t workers = 1;
};

struct PoolReport {
  std::vector<PointResult> results;
  int replacements = 0;
  int deck_loads = 0;            // summed over the workers' timing records
  std::size_t tasks_started = 0; // worker processes started, replacements included
  int most_loads_in_a_worker = 0; // the largest deck-load count a worker's session reported
  double deck_load_s = 0;        // summed
  double alter_s = 0, transient_s = 0, measure_s = 0;  // summed over samples
  std::size_t timed_samples = 0;
};

// Runs the workers to the end. Throws gbw::Error with the failing worker's message when a worker
// fails (a failed transient or measurement names its sample and grid point).
PoolReport runPool(const PoolOptions& o);

}  // namespace gbw::spice
