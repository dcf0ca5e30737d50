// Sign-off of a written library: every gate of the spine, each a named function with the
// specification's limit (src/signoff/*), run on the library read back through the project's
// Liberty reader. A check that cannot run is a failed verdict, never a pass or a skip.
#pragma once
#include <string>
#include <vector>

#include <map>

#include "bench/characterize.h"
#include "liberty/model.h"
#include "signoff/gate.h"
#include "signoff/gates/gates.h"

namespace gbw::bench {

struct SignOffInputs {
  std::string liberty_path;     // the written library
  std::string run_dir;          // the characterization's run folder (samples.tsv, netlist)
  std::string independent_tsv;  // reuse these independent results when set (writer-only faults)
};

// Results of the independent check (independent.tsv): (point, table) -> n, mean, sigma.
struct IndependentRow {
  double mean_ns = 0, sigma_ns = 0;
  std::size_t n = 0;
};
using IndependentRows = std::map<std::pair<std::string, std::string>, IndependentRow>;
// Throws gbw::Error naming the file and line on a missing file, header or unparsed line.
IndependentRows readIndependent(const std::string& path);

// L1 and L2 at the off-grid points, L3 at the grid points, on each of the eight tables of a
// written timing group, against the independent results. A missing result or table is a failed
// verdict.
std::vector<signoff::Verdict> independentVerdicts(const std::string& item, const liberty::TimingGroup& written,
                                                  const std::vector<signoff::CheckPoint>& points,
                                                  const IndependentRows& rows);

// The specification, section 6: a cell whose model misses a limit of section 7 on any arc is left
// out of the corner's written library whole. Returns the library without every cell named by a
// failed verdict of gates L1-L11 (a failed verdict naming no cell, such as a header unit, counts
// for every cell), and one line per left-out cell and failed verdict in `left_out`
// (cell, gate, item, measured, limit).
liberty::Library withoutFailedCells(const liberty::Library& lib, const std::vector<signoff::Verdict>& verdicts,
                                    std::vector<std::string>* left_out);

// Runs the gates: L9 (header), L4 (OpenSTA), Yosys, L10 (LVS), L1-L3 (independent check), L5
// (shipped tables). Prints every verdict, writes a short report when report_path is set, and
// returns the verdicts.
std::vector<signoff::Verdict> signOff(const Options& o, const SignOffInputs& in, const std::string& report_path);

}  // namespace gbw::bench
