#include "bench/cellgates.h"

#include <fstream>
#include <iostream>

#include "core/error.h"
#include "core/fs.h"
#include "signoff/gates/pincap.h"
#include "signoff/path/path.h"
#include "signoff/sta/process.h"

namespace gbw::bench {
namespace {

using signoff::Verdict;

Verdict couldNotRun(const std::string& gate, const std::string& item, const std::string& why) {
  return signoff::makeVerdict(gate, item, false, "could not run: " + why, "the check runs");
}

// Runs one of the independent programs; throws naming the program, its status and the end of its
// output when it does not exit 0.
void runProgram(const std::string& program, const std::vector<std::string>& args, const std::string& dir,
                const std::string& log) {
  const auto r = signoff::runTool(program, args, dir, {}, log);
  if (!r.ok())
    throw Error(program + " " + r.status() + ": " + r.output.substr(r.output.size() > 600 ? r.output.size() - 600 : 0));
}

}  // namespace

std::vector<Verdict> pinCapGates(const CellGateSetup& s, const liberty::Library& written,
                                 const signoff::RunRecord* record, const std::string& record_error) {
  const std::string item = s.cell + " pin capacitance";
  if (!record) return {couldNotRun("L11", item, "no run record: " + record_error)};
  try {
    std::string results = s.reuse_pincap;
    if (results.empty()) {
      const std::string dir = s.sign_dir + "/pincap";
      makeDirs(dir);
      results = dir + "/independent_pincap.tsv";
      const std::vector<std::string> args = {"--pin-cap", "--library", s.library, "--cell", s.cell_short, "--corner", s.corner,
                                             "--samples", s.run_dir + "/samples.tsv", "--run-dir", dir, "--out", results,
                                             "--jobs", std::to_string(s.jobs < 1 ? 1 : s.jobs), "--batch", "50"};
      std::cerr << "independent pin capacitance: " << s.program_dir << "/gbw-independent --pin-cap\n";
      runProgram(s.program_dir + "/gbw-independent", args, dir, "independent_pincap.log");
    }
    return signoff::pinCapVerdicts(written, s.cell, signoff::readPinCapResults(results), *record);
  } catch (const std::exception& e) {
    return {couldNotRun("L11", item, e.what())};
  }
}

std::vector<Verdict> pathGates(const CellGateSetup& s) {
  signoff::path::PathSetup p;
  p.liberty_path = s.liberty_path;
  p.cell = s.cell;
  p.corner = s.corner;
  p.run_dir = s.sign_dir + "/path/sta";
  try {
    makeDirs(p.run_dir);
    p.direct_results = s.reuse_path_direct;
    if (p.direct_results.empty()) {
      const std::string dir = s.sign_dir + "/path/direct";
      makeDirs(dir);
      p.direct_results = dir + "/path_direct.tsv";
      // The direct Monte Carlo of L12 (its own sample set: 400 samples, its fixed seed; the count is
      // the specification's least, L12 path_direct_samples_min).
      const std::vector<std::string> args = {"direct", "--samples", std::to_string(signoff::path::kPathDirectSamplesMin),
                                             "--jobs", std::to_string(s.jobs < 1 ? 1 : s.jobs), "--run-dir", dir,
                                             "--out", p.direct_results};
      std::cerr << "timed path: " << s.program_dir << "/gbw-path direct (" << signoff::path::kPathDirectSamplesMin << " samples)\n";
      runProgram(s.program_dir + "/gbw-path", args, dir, "path_direct.log");
    }
    return signoff::path::checkL12(p);
  } catch (const std::exception& e) {
    std::vector<Verdict> v;
    for (const char* edge : {"rise", "fall"})
      for (const char* term : {"mean", "mean+3sigma"})
        v.push_back(couldNotRun("L12", signoff::path::verdictItem(p, edge, term), e.what()));
    return v;
  }
}

}  // namespace gbw::bench
