// The convergence runs of A1 (specification, section 5) over a characterized run folder: every
// group deck of its groups.tsv, loaded once in a served worker, runs the nominal draws and one
// Monte-Carlo sample, each at the deck's own settings and at its reference (the largest step
// times kA1StepRatio, reltol times kA1ReltolRatio). The values go to a1.tsv, which
// signoff::readConvergence reads and signoff::convergenceVerdicts judges.
#pragma once
#include <cstddef>
#include <string>

namespace gbw::bench {

// A1 compares "the nominal run or one Monte-Carlo sample" (specification, section 5): the
// Monte-Carlo samples run beside the nominal one (tests/cases/bench/project_limits.tsv).
constexpr std::size_t kA1MonteCarloSamples = 1;

// Runs the nominal draws and kA1MonteCarloSamples samples from `sample` on. Returns the number of
// rows written. `parallel` group decks run at a time.
std::size_t convergenceRuns(const std::string& program, const std::string& run_dir, std::size_t sample,
                            std::size_t parallel, const std::string& out_tsv);

}  // namespace gbw::bench
