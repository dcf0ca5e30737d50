#include "bench/cellgates.h"

#include <fstream>
#include <set>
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

std::vector<std::string> pinSideArgs(const std::string& pincap_tsv) {
  std::ifstream in(pincap_tsv);
  if (!in) throw Error("cannot read the bench's pin capacitance " + pincap_tsv + " (its side_inputs column)");
  std::vector<std::string> args;
  std::set<std::pair<std::string, std::string>> seen;
  std::size_t side_col = 0;
  bool header = false;
  int lineno = 0;
  for (std::string l; std::getline(in, l);) {
    ++lineno;
    if (!l.empty() && l.back() == '\r') l.pop_back();
    if (l.empty() || l[0] == '#') continue;
    const std::string where = pincap_tsv + ":" + std::to_string(lineno);
    std::vector<std::string> c;
    for (std::size_t a = 0;;) {
      const auto b = l.find('\t', a);
      c.push_back(l.substr(a, b == std::string::npos ? std::string::npos : b - a));
      if (b == std::string::npos) break;
      a = b + 1;
    }
    if (!header) {
      if (c.size() < 3 || c[0] != "pin" || c[1] != "edge") throw Error(where + ": no header row 'pin edge ...'");
      for (std::size_t k = 0; k < c.size(); ++k)
        if (c[k] == "side_inputs") side_col = k;
      if (!side_col) throw Error(where + ": the header has no side_inputs column");
      header = true;
      continue;
    }
    if (c.size() <= side_col || c[0].empty() || (c[1] != "rise" && c[1] != "fall") || c[side_col].empty())
      throw Error(where + ": a row of pin, rise|fall and side inputs expected");
    if (!seen.insert({c[0], c[1]}).second) throw Error(where + ": pin " + c[0] + " " + c[1] + " given twice");
    args.push_back("--pin-side");
    args.push_back(c[0] + " " + c[1] + " " + c[side_col]);
  }
  if (!header) throw Error(pincap_tsv + ": no header row 'pin edge ...'");
  if (args.empty()) throw Error(pincap_tsv + ": no pin rows");
  for (const auto& [pin, edge] : seen)
    if (!seen.count({pin, edge == "rise" ? "fall" : "rise"})) throw Error(pincap_tsv + ": pin " + pin + " lacks an edge");
  return args;
}

bool runsOr4Path(const CellGateSetup& s) { return s.library == "hd" && s.cell_short == "or4_2"; }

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
      std::vector<std::string> args = {"--pin-cap", "--library", s.library, "--cell", s.cell_short, "--corner", s.corner,
                                       "--samples", s.run_dir + "/samples.tsv", "--run-dir", dir, "--out", results,
                                       "--jobs", std::to_string(s.jobs < 1 ? 1 : s.jobs), "--batch", "50"};
      // The side inputs the bench measured each pin and input edge at (pincap.tsv's side_inputs
      // column; gbw-independent checks each sensitizes the pin).
      for (auto& a : pinSideArgs(s.run_dir + "/pincap.tsv")) args.push_back(a);
      std::cerr << "independent pin capacitance: " << s.program_dir << "/gbw-independent --pin-cap\n";
      runProgram(s.program_dir + "/gbw-independent", args, dir, "independent_pincap.log");
    }
    return signoff::pinCapVerdicts(written, s.cell, signoff::readPinCapResults(results), *record);
  } catch (const std::exception& e) {
    return {couldNotRun("L11", item, e.what())};
  }
}

std::vector<Verdict> pathGates(const CellGateSetup& s) {
  // The path of three or4_2 is hd or4_2's (specification, section 12). Until issue 8 this step ran
  // it for any cell: the direct Monte Carlo of the or4_2 path (400 samples) and OpenSTA on a path
  // of the signed-off cell with or4_2's pins, a check of nothing that cell owns. Another cell's
  // L12 is the second path's, a library-level gate (gbw library).
  if (!runsOr4Path(s)) return {};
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
