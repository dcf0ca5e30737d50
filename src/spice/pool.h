// The parent side of the workers: starts W worker processes (this program with the `worker`
// command), each in its own run folder, shows progress, and replaces a worker that ended on a
// controlled exit or a signal (at most `max_replacements` times in all, a limit by count).
#pragma once
#include <string>
#include <vector>

#include "spice/worker.h"

namespace gbw::spice {

struct PoolOptions {
  std::string program;   // path of the gbw executable
  std::string job;       // job.tsv
  std::string run_dir;   // the run folder; worker k uses <run_dir>/worker_<k>
  std::size_t workers = 1;
  std::size_t samples = 0;
  int max_replacements = 4;
  bool progress = true;
};

struct PoolReport {
  std::vector<PointResult> results;
  int replacements = 0;
  int deck_loads = 0;            // summed over the workers' timing records
  double deck_load_s = 0;        // summed
  double alter_s = 0, transient_s = 0, measure_s = 0;  // summed over samples
  std::size_t timed_samples = 0;
};

// Runs the workers to the end. Throws gbw::Error with the failing worker's message when a worker
// fails (a failed transient or measurement names its sample and grid point).
PoolReport runPool(const PoolOptions& o);

}  // namespace gbw::spice
