// Runs of gbw-independent on the committed made-up cell (tests/cases/independent: tiny_cell.cdl,
// tiny_cell.lib, tiny_samples.tsv) with a stand-in for ngspice, so that neither the kit nor ngspice
// is needed and nothing depends on time: a shell script that prints a `.meas` result line for every
// `.meas tran` of the deck, as ngspice does, and notes each deck it was given in calls.txt. A
// stand-in kit folder (sky130A/libs.tech/combined with a one-line model library and model file)
// serves as --pdk-root; with --kit-devices its model file is never read.
#pragma once
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <sstream>
#include <string>
#include <utility>

#include "test_util.h"

namespace gbw::independent::test {

namespace fakefs = std::filesystem;

inline const std::string kFakeCases = GBW_CASES_DIR;
inline const std::string kFakeRunRoot = GBW_TEST_RUN_DIR;
inline const std::string kFakeBin = GBW_INDEPENDENT_BIN;

inline fakefs::path freshRunDir(const std::string& name) {
  const fakefs::path d = fakefs::path(kFakeRunRoot) / name;
  fakefs::remove_all(d);
  fakefs::create_directories(d);
  return d;
}

// A 7x7 grid like the sign-off's: its check points (the diagonal, the corners (0, 6) and (6, 0),
// and the off-grid points of the specification, section 7) in the sign-off's points.tsv format.
inline const double kGridSlews[7] = {0.01, 0.023, 0.0531, 0.1223, 0.282, 0.6502, 1.5};
inline const double kGridLoads[7] = {0.0005, 0.0013, 0.0035, 0.0094, 0.0249, 0.0662, 0.1758};

inline std::string gridPointsText() {
  std::ostringstream o;
  o.precision(17);
  o << "point\tkind\ti\tj\tslew_ns\tload_pf\n";
  auto grid = [&](int i, int j) {
    o << "g" << i << "_" << j << "\tgrid\t" << i << "\t" << j << "\t" << kGridSlews[i] << "\t"
      << kGridLoads[j] << "\n";
  };
  for (int k = 0; k < 7; ++k) grid(k, k);
  grid(0, 6);
  grid(6, 0);
  const int off[3][2] = {{1, 2}, {3, 4}, {5, 5}};  // lower slew index, lower load index
  for (int k = 0; k < 3; ++k) {
    const int i = off[k][0], j = off[k][1];
    o << "o" << k + 1 << "\toffgrid\t-\t-\t" << std::sqrt(kGridSlews[i] * kGridSlews[i + 1]) << "\t"
      << std::sqrt(kGridLoads[j] * kGridLoads[j + 1]) << "\n";
  }
  return o.str();
}

// groups.tsv in the bench's format (decks::writeGroups) of a made-up plan: one group per copy of
// the 7x7 grid, its setting from `setting(copy tag)`; `leave_out` names a copy left out.
inline std::string benchGroupsText(
    const std::function<std::pair<double, double>(const std::string&)>& setting,
    const std::string& leave_out = "") {
  std::ostringstream o;
  o << "# Group decks of a made-up arc (the grouping rule: docs/grouping.md).\n"
    << "# Columns: ...\n"
    << "group\ttmax_ps\treltol\ttstop_ns\tpilot_stop_ns\tpilot_edge_ns\tcost\ttrials\tcopies\n";
  int id = 0;
  for (int i = 0; i < 7; ++i)
    for (int j = 0; j < 7; ++j)
      for (const char* e : {"r", "f"}) {
        const std::string tag = e + std::to_string(i) + "_" + std::to_string(j);
        if (tag == leave_out) continue;
        const auto [tmax, reltol] = setting(tag);
        char b[200];
        std::snprintf(b, sizeof b, "%d\t%.17g\t%.17g\t1.5\t0.27\t0.014\t2304\t-\t%s\n", id++, tmax,
                      reltol, tag.c_str());
        o << b;
      }
  return o.str();
}

// The stand-in for ngspice: delays 50 ps; output transitions at point index p: rising 10 x (p + 1)
// ps, falling 5 ps more (the tiny cell's arc A->Y is negative_unate: the fall deck, a rising
// output, gets 10 x (p + 1) ps, the rise deck 10 x (p + 1) + 5 ps); every output crossing at
// 0.2 ns.
inline std::string fakeNgspiceScript(const std::string& calls) {
  return "#!/bin/sh\n"
         "# stand-in for ngspice -b DECK (tests of gbw-independent)\n"
         "echo \"$2\" >> '" + calls + "'\n"
         "echo 'Note: Compatibility modes selected: hs a' >&2\n"
         "awk '/^\\.meas tran /{ n=$3; split(n, a, \"_p\"); p=a[2]+0; v=5e-11;\n"
         "  if (n ~ /^rt_/) v=(p+1)*1e-11; if (n ~ /^ft_/) v=(p+1)*1e-11+5e-12;\n"
         "  printf \"%s = %e targ= %e trig= %e\\n\", n, v, 2e-10, 1e-10 }' \"$2\"\n";
}

struct FakeRun {
  fakefs::path dir, points, fake, pdk, groups, calls;
};

// A run folder with the grid's points, the stand-in for ngspice, a stand-in kit and a bench plan
// at 3 ps and reltol 1e-4 for every copy (coarse: every point of the rule passes).
inline FakeRun fakeSetup(const std::string& name) {
  FakeRun f;
  f.dir = freshRunDir(name);
  f.points = f.dir / "points.tsv";
  writeText(f.points.string(), gridPointsText());
  f.calls = f.dir / "calls.txt";
  f.fake = f.dir / "fake-ngspice";
  writeText(f.fake.string(), fakeNgspiceScript(f.calls.string()));
  fakefs::permissions(f.fake, fakefs::perms::owner_all);
  f.pdk = f.dir / "pdk";
  const fakefs::path combined = f.pdk / "sky130A" / "libs.tech" / "combined";
  fakefs::create_directories(combined / "continuous");
  writeText((combined / "sky130.lib.spice").string(), "* stand-in: never read (ngspice is a stand-in)\n");
  writeText((combined / "continuous" / "models_fet.spice").string(), "* stand-in: never read (--kit-devices)\n");
  f.groups = f.dir / "groups.tsv";
  writeText(f.groups.string(), benchGroupsText([](const std::string&) { return std::pair{3.0, 1e-4}; }));
  return f;
}

struct Cli {
  int status = -1;
  std::string log;
};

// The full command line of the stand-in run; `extra` is appended (a later option of the same name
// is refused by the parser, so tests that change a value pass `args` themselves).
inline std::string fakeArgs(const FakeRun& f) {
  return " --library hd --cell tiny_cell --corner tt --related A --output Y --samples " + kFakeCases +
         "/tiny_samples.tsv --points " + f.points.string() + " --pdk-root " + f.pdk.string() +
         " --cdl " + kFakeCases + "/tiny_cell.cdl --liberty " + kFakeCases +
         "/tiny_cell.lib --kit-devices --jobs 2 --ngspice " + f.fake.string() + " --run-dir " +
         (f.dir / "run").string() + " --out " + (f.dir / "independent.tsv").string() +
         " --bench-groups " + f.groups.string();
}

inline Cli runIndependent(const FakeRun& f, const std::string& args) {
  const std::string cmd = kFakeBin + " " + args + " > " + (f.dir / "log.txt").string() + " 2>&1";
  Cli r;
  r.status = std::system(cmd.c_str());
  r.log = readText((f.dir / "log.txt").string());
  return r;
}

inline Cli runFake(const FakeRun& f, const std::string& extra) {
  return runIndependent(f, fakeArgs(f) + " " + extra);
}

// How many decks the stand-in was given.
inline int fakeCalls(const FakeRun& f) {
  if (!fakefs::exists(f.calls)) return 0;
  int n = 0;
  std::istringstream in(readText(f.calls.string()));
  for (std::string l; std::getline(in, l);) n += l.empty() ? 0 : 1;
  return n;
}

}  // namespace gbw::independent::test
