// A1 over a characterization's group decks (specification, section 5): the file a1.tsv written by
// `gbw converge` (bench/convergence.h) read back, and one verdict per value. Every row is one
// value (delay or transition of one copy) of one run (the nominal run or one Monte-Carlo sample)
// at the group deck's own settings and at its reference (a quarter of the largest step, a tenth
// of reltol).
#pragma once
#include <cstddef>
#include <string>
#include <vector>

#include "signoff/gate.h"

namespace gbw::signoff {

struct ConvergenceRow {
  std::string group, run, copy, quantity;  // "3", "nominal" or "sample 0", "r3_4", "delay" or "transition"
  double value_ns = 0, reference_ns = 0;
  double tmax_ps = 0, reltol = 0, ref_tmax_ps = 0, ref_reltol = 0;
};

// Reads a1.tsv; throws gbw::Error naming the file and line for a missing file, a missing header,
// a line with the wrong field count, an unparsed number, an unknown run or quantity, or no rows.
std::vector<ConvergenceRow> readConvergence(const std::string& path);

// The index of the row whose |value - reference| is the largest (the first of equal ones; a row
// that is not a number counts as the largest). Throws gbw::Error on no rows.
std::size_t largestDifference(const std::vector<ConvergenceRow>& rows);

// One A1 verdict per row (gateA1), plus one failed verdict per row whose reference settings are
// not kA1StepRatio and kA1ReltolRatio of the bench's, and one coverage verdict that fails when the
// rows do not cover exactly `copies` copies x {nominal, one sample} x {delay, transition} (each
// once); its measured text also names the largest difference and its row.
std::vector<Verdict> convergenceVerdicts(const std::vector<ConvergenceRow>& rows, std::size_t copies);

}  // namespace gbw::signoff
