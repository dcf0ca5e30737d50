// The benchmark of the cost per Monte-Carlo sample (`gbw bench`): on one machine, in one run, the
// CPU seconds of one sample of the cell's arcs (every shipped arc by default) by
//   (a) the spine's single deck of the first arc alone: every copy of that arc in one deck
//       (largest step 2 ps, reltol 1e-4, fast ramps in 32 pieces, run to its stop time), loaded
//       once, `alter` per sample (one arc against (b)'s all: the per-arc ratio is printed too);
//   (b) the group decks of the grouping rule over every copy of every arc, each loaded once in its
//       own worker, `alter` per sample, each run ending at its last output's stop level;
//   (c) a per-grid-point characterizer: one `ngspice -b` process per grid point, edge and arc that
//       loads the kit's model library each time, applies the sample's threshold shifts with
//       `alter` in a .control block, and measures with `.meas` (each deck at its group's settings);
// repeated, alternating (a), (b), (c) in every repetition, with the median of each and the ratios
// (b)/(a) and (c)/(b). Deck loads of (a) and (b) happen once and are reported apart; (c) pays its
// loads in every sample by design. No figure is a gate: speed is measured here, never by a test.
#pragma once
#include <cstddef>
#include <string>

#include "bench/characterize.h"

namespace gbw::bench {

struct BenchOptions {
  std::size_t repeats = 3;  // at least 3
  std::size_t sample = 0;   // the sample simulated in every repetition
  std::string ngspice = "ngspice";
  std::string out_tsv;      // the figures, one row per repetition and kind (default <run>/bench.tsv)
  std::string figures = "abc";  // which figures run (b always: the others are compared with it)
};

// Prepares and plans the arc of `o` (o.run_dir, o.workers as the parallelism), runs the benchmark
// and prints its figures to stdout. Returns 0, or throws gbw::Error when a run fails.
int runBenchmark(const Options& o, const BenchOptions& b);

}  // namespace gbw::bench
