// L1-L3 over a whole written timing group: every table at every check point against the
// independent results. One point of one table just past its limit fails while the rest pass, on
// each side; a missing or garbled input fails.
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>

#include "bench/signoff.h"
#include "core/error.h"

using namespace gbw;

namespace {

const char* kTables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// A 7x7 group whose corners all differ: mean = 0.1 + 0.2 s + 3 c (ns), sigma = 0.01 + 0.02 s + 0.1 c,
// different per table.
liberty::TimingGroup group(std::vector<double>& s, std::vector<double>& c) {
  s = {0.01, 0.02, 0.05, 0.12, 0.28, 0.65, 1.5};
  c = {0.0005, 0.0015, 0.0043, 0.0125, 0.0364, 0.1063, 0.3104};
  liberty::TimingGroup g;
  int k = 0;
  for (const char* t : kTables) {
    ++k;
    liberty::Table m, q;
    m.name = t;
    q.name = std::string("ocv_sigma_") + t;
    for (auto* x : {&m, &q}) {
      x->index1 = s;
      x->index2 = c;
    }
    for (double a : s)
      for (double b : c) {
        m.values.push_back(k * (0.1 + 0.2 * a + 3 * b));
        q.values.push_back(k * (0.01 + 0.02 * a + 0.1 * b));
      }
    g.tables.push_back(m);
    g.tables.push_back(q);
  }
  return g;
}

// The group in a library that names its units (1 ns, 1 pF) and its template (index_1 the input
// transition, index_2 the output load), as sign-off reads every written table.
liberty::Library libraryOf(liberty::TimingGroup& g) {
  liberty::Library lib;
  lib.name = "accuracy_test";
  lib.attrs = {{"time_unit", "1ns"}};
  lib.complex_attrs = {{"capacitive_load_unit", {"1", "pf"}}};
  liberty::TableTemplate t;
  t.name = "t7";
  t.variable_1 = "input_net_transition";
  t.variable_2 = "total_output_net_capacitance";
  lib.templates = {t};
  for (auto& x : g.tables) x.template_name = "t7";
  return lib;
}

std::vector<signoff::Verdict> verdicts(const std::string& item, liberty::TimingGroup g,
                                       const std::vector<signoff::CheckPoint>& pts, const bench::IndependentRows& rows) {
  const liberty::Library lib = libraryOf(g);
  return bench::independentVerdicts(item, lib, g, pts, rows, 100);
}

bench::IndependentRows exactRows(const liberty::TimingGroup& g, const std::vector<signoff::CheckPoint>& pts) {
  bench::IndependentRows r;
  for (const char* t : kTables)
    for (const auto& p : pts) {
      const auto* m = g.table(t);
      const auto* q = g.table(std::string("ocv_sigma_") + t);
      r[{p.name, t}] = {liberty::interpolate(*m, p.slew_ns, p.load_pf), liberty::interpolate(*q, p.slew_ns, p.load_pf), 100};
    }
  return r;
}

int failures(const std::vector<signoff::Verdict>& v, std::string* which = nullptr) {
  int n = 0;
  for (const auto& x : v)
    if (!x.pass) {
      ++n;
      if (which) *which = x.gate + " " + x.item;
    }
  return n;
}

}  // namespace

TEST(Accuracy, AllPassOnExactRows) {
  std::vector<double> s, c;
  const auto g = group(s, c);
  const auto pts = signoff::checkPoints(s, c);
  const auto v = verdicts("x", g, pts, exactRows(g, pts));
  EXPECT_EQ(v.size(), 4u * 12u * 2u);
  EXPECT_EQ(failures(v), 0);
}

TEST(Accuracy, OneOffGridSigmaJustPastL1FailsAloneEachSide) {
  std::vector<double> s, c;
  const auto g = group(s, c);
  const auto pts = signoff::checkPoints(s, c);
  for (double sign : {+1.0, -1.0}) {
    auto rows = exactRows(g, pts);
    auto& r = rows[{"o2", "fall_transition"}];
    // independent sigma chosen so that the written value is 25.2 % away (the relative term).
    r.sigma_ns = r.sigma_ns / (1 + sign * 0.252);
    std::string which;
    const auto v = verdicts("x", g, pts, rows);
    EXPECT_EQ(failures(v, &which), 1) << sign;
    EXPECT_NE(which.find("L1 x ocv_sigma_fall_transition o2"), std::string::npos) << which;
  }
}

TEST(Accuracy, OneGridMeanJustPastL3FailsAloneEachSide) {
  std::vector<double> s, c;
  const auto g = group(s, c);
  const auto pts = signoff::checkPoints(s, c);
  for (double sign : {+1.0, -1.0}) {
    auto rows = exactRows(g, pts);
    auto& r = rows[{"g4_4", "cell_rise"}];
    const double lim = std::max(1e-3, 0.002 * std::fabs(r.mean_ns));
    r.mean_ns += sign * lim * 1.01;
    std::string which;
    EXPECT_EQ(failures(verdicts("x", g, pts, rows), &which), 1);
    EXPECT_NE(which.find("L3 x cell_rise g4_4"), std::string::npos) << which;
  }
}

TEST(Accuracy, OneOffGridMeanJustPastL2FailsAlone) {
  std::vector<double> s, c;
  const auto g = group(s, c);
  const auto pts = signoff::checkPoints(s, c);
  auto rows = exactRows(g, pts);
  auto& r = rows[{"o3", "cell_fall"}];
  const double lim = std::max(2e-3, 0.02 * std::fabs(r.mean_ns));
  r.mean_ns -= lim * 1.01;
  std::string which;
  EXPECT_EQ(failures(verdicts("x", g, pts, rows), &which), 1);
  EXPECT_NE(which.find("L2 x cell_fall o3"), std::string::npos) << which;
}

TEST(Accuracy, OneGridSigmaJustPastTheAbsoluteTermFails) {
  std::vector<double> s, c;
  const auto g = group(s, c);
  const auto pts = signoff::checkPoints(s, c);
  auto rows = exactRows(g, pts);
  // g6_6 of cell_fall has a sigma of 2 * (0.01 + 0.03 + 0.031) = 0.142 ns: 10 % is 14 ps, so
  // the 1 ps absolute term decides.
  rows[{"g6_6", "cell_fall"}].sigma_ns += 1.01e-3;
  std::string which;
  EXPECT_EQ(failures(verdicts("x", g, pts, rows), &which), 1);
  EXPECT_NE(which.find("L3 x ocv_sigma_cell_fall g6_6"), std::string::npos) << which;
}

TEST(Accuracy, MissingRowOrTableFails) {
  std::vector<double> s, c;
  auto g = group(s, c);
  const auto pts = signoff::checkPoints(s, c);
  auto rows = exactRows(g, pts);
  rows.erase({"g2_2", "rise_transition"});
  EXPECT_EQ(failures(verdicts("x", g, pts, rows)), 2);
  rows = exactRows(g, pts);
  g.tables.erase(g.tables.begin());  // cell_rise removed
  EXPECT_EQ(failures(verdicts("x", g, pts, rows)), 12);  // the 12 cell_rise verdicts; its sigma table stands alone
  EXPECT_EQ(failures(verdicts("x", g, {}, rows)), 3);
}

TEST(Accuracy, GarbledOrMissingIndependentFileThrows) {
  EXPECT_THROW(bench::readIndependent("/nonexistent/independent.tsv"), Error);
  const std::string p = ::testing::TempDir() + "/indep_bad.tsv";
  for (const char* text : {"", "point\ttable\tn\tmean_ns\tsigma_ns\ng0_0\tcell_rise\t100\t0.1x\t0.01\n",
                           "point\ttable\tn\tmean_ns\n", "point\ttable\tn\tmean_ns\tsigma_ns\ng0_0\tcell_rise\t100\t0.1\n"}) {
    std::ofstream(p) << text;
    EXPECT_THROW(bench::readIndependent(p), Error) << text;
  }
  std::ofstream(p) << "point\ttable\tn\tmean_ns\tsigma_ns\ng0_0\tcell_rise\t100\t0.1\t0.01\n";
  const auto r = bench::readIndependent(p);
  EXPECT_DOUBLE_EQ(r.rows.at({"g0_0", "cell_rise"}).sigma_ns, 0.01);
}

TEST(LeaveOut, ACellThatMissesALimitIsLeftOutWhole) {
  liberty::Library lib;
  lib.cells.resize(2);
  lib.cells[0].name = "cell_a";
  lib.cells[1].name = "cell_b";
  const std::vector<signoff::Verdict> v = {
      signoff::makeVerdict("L3", "cell_a A>X tt cell_rise g0_0", false, "2 ps", "1 ps"),
      signoff::makeVerdict("L3", "cell_b A>X tt cell_rise g0_0", true, "0.1 ps", "1 ps"),
      signoff::makeVerdict("Yosys", "cell_b read", false, "error", "none")};  // not a limit of section 7
  std::vector<std::string> out;
  const auto kept = bench::withoutFailedCells(lib, v, &out);
  ASSERT_EQ(kept.cells.size(), 1u);
  EXPECT_EQ(kept.cells[0].name, "cell_b");
  ASSERT_EQ(out.size(), 1u);
  EXPECT_EQ(out[0].rfind("cell_a\tL3\t", 0), 0u);
  // A failed verdict naming no cell (a header unit) leaves every cell out.
  const auto none = bench::withoutFailedCells(lib, {signoff::makeVerdict("L9", "library time_unit", false, "1ps", "1ns")}, &out);
  EXPECT_TRUE(none.cells.empty());
  // All pass: both kept.
  EXPECT_EQ(bench::withoutFailedCells(lib, {v[1]}, nullptr).cells.size(), 2u);
}
