// Sign-off of a written library: every gate of the spine, each a named function with the
// specification's limit (src/signoff/*), run on the library read back through the project's
// Liberty reader. A check that cannot run is a failed verdict, never a pass or a skip.
#pragma once
#include <string>
#include <vector>

#include "bench/characterize.h"
#include "signoff/gate.h"

namespace gbw::bench {

struct SignOffInputs {
  std::string liberty_path;     // the written library
  std::string run_dir;          // the characterization's run folder (samples.tsv, netlist)
  std::string independent_tsv;  // reuse these independent results when set (writer-only faults)
};

// Runs the gates: L9 (header), L4 (OpenSTA), Yosys, L10 (LVS), L1-L3 (independent check), L5
// (shipped tables). Prints every verdict, writes a short report when report_path is set, and
// returns the verdicts.
std::vector<signoff::Verdict> signOff(const Options& o, const SignOffInputs& in, const std::string& report_path);

}  // namespace gbw::bench
