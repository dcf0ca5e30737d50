// Gates L1, L2, L3, L5: a case just past each limit on each side and each term fails, just
// inside passes; one failing point among passing ones; garbled input fails. Then sign-off's own
// pieces on the small libraries of tests/cases/signoff (made by make_cases.py there): the run
// record and the independent results tied to it, tables read by their template and units, the
// template comparison of L9, L5 by the written units, the sense check F8sense, and L10's inputs.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "bench/signoff.h"
#include "core/error.h"
#include "liberty/axes.h"
#include "liberty/model.h"
#include "signoff/gates/gates.h"
#include "signoff/header/l9.h"
#include "signoff/record/run_record.h"

using namespace gbw::signoff;

namespace {
constexpr double ps = 1e-3;  // ns
}

TEST(GateL1, AbsoluteTermEachSide) {
  // independent sigma 20 ps: relative term 5 ps, so the 2 ps absolute term decides.
  EXPECT_TRUE(gateL1("x", 20 * ps + 1.99 * ps, 20 * ps).pass);
  EXPECT_TRUE(gateL1("x", 20 * ps - 1.99 * ps, 20 * ps).pass);
  EXPECT_FALSE(gateL1("x", 20 * ps + 2.01 * ps, 20 * ps).pass);
  EXPECT_FALSE(gateL1("x", 20 * ps - 2.01 * ps, 20 * ps).pass);
}

TEST(GateL1, RelativeTermEachSide) {
  // independent sigma 4 ps: relative term 1 ps decides.
  EXPECT_TRUE(gateL1("x", 4.99 * ps, 4 * ps).pass);
  EXPECT_TRUE(gateL1("x", 3.01 * ps, 4 * ps).pass);
  EXPECT_FALSE(gateL1("x", 5.01 * ps, 4 * ps).pass);
  EXPECT_FALSE(gateL1("x", 2.99 * ps, 4 * ps).pass);
}

TEST(GateL1, FactorTwoAndVarianceFail) {
  EXPECT_FALSE(gateL1("x", 2 * 0.6 * ps, 0.6 * ps).pass);      // factor 2 on a small sigma
  EXPECT_FALSE(gateL1("x", 0.010 * 0.010, 0.010).pass);        // variance (ns^2) for a 10 ps sigma
  EXPECT_FALSE(gateL1("x", -1 * ps, 1 * ps).pass);             // negative sigma
  EXPECT_FALSE(gateL1("x", NAN, 1 * ps).pass);
}

TEST(GateL2, EachSideOfBothTerms) {
  // 0.5 ns mean: 2 % = 10 ps decides.
  EXPECT_TRUE(gateL2("x", 0.5 + 9.9 * ps, 0.5).pass);
  EXPECT_TRUE(gateL2("x", 0.5 - 9.9 * ps, 0.5).pass);
  EXPECT_FALSE(gateL2("x", 0.5 + 10.1 * ps, 0.5).pass);
  EXPECT_FALSE(gateL2("x", 0.5 - 10.1 * ps, 0.5).pass);
  // 50 ps mean: 2 % = 1 ps < 2 ps floor, so 2 ps decides.
  EXPECT_TRUE(gateL2("x", 0.05 + 1.99 * ps, 0.05).pass);
  EXPECT_FALSE(gateL2("x", 0.05 + 2.01 * ps, 0.05).pass);
  EXPECT_FALSE(gateL2("x", 0.05 - 2.01 * ps, 0.05).pass);
}

TEST(GateL3, MeanEachSideOfBothTerms) {
  // 1 ns: 0.2 % = 2 ps decides.
  EXPECT_TRUE(gateL3Mean("x", 1.0 + 1.99 * ps, 1.0).pass);
  EXPECT_FALSE(gateL3Mean("x", 1.0 + 2.01 * ps, 1.0).pass);
  EXPECT_FALSE(gateL3Mean("x", 1.0 - 2.01 * ps, 1.0).pass);
  // 100 ps: 0.2 ps < 1 ps, so 1 ps decides.
  EXPECT_TRUE(gateL3Mean("x", 0.1 - 0.99 * ps, 0.1).pass);
  EXPECT_FALSE(gateL3Mean("x", 0.1 + 1.01 * ps, 0.1).pass);
  EXPECT_FALSE(gateL3Mean("x", 0.1 - 1.01 * ps, 0.1).pass);
}

TEST(GateL3, SigmaEachSideOfBothTerms) {
  // 20 ps sigma: 10 % = 2 ps, so the 1 ps absolute term decides.
  EXPECT_TRUE(gateL3Sigma("x", 20.99 * ps, 20 * ps).pass);
  EXPECT_FALSE(gateL3Sigma("x", 21.01 * ps, 20 * ps).pass);
  EXPECT_FALSE(gateL3Sigma("x", 18.99 * ps, 20 * ps).pass);
  // 5 ps sigma: 10 % = 0.5 ps decides.
  EXPECT_TRUE(gateL3Sigma("x", 5.49 * ps, 5 * ps).pass);
  EXPECT_FALSE(gateL3Sigma("x", 5.51 * ps, 5 * ps).pass);
  EXPECT_FALSE(gateL3Sigma("x", 4.49 * ps, 5 * ps).pass);
}

TEST(GateZ1, NearZeroValuesUseTenPs) {
  EXPECT_DOUBLE_EQ(valueDenominatorPs(3.0), 10.0);
  EXPECT_DOUBLE_EQ(valueDenominatorPs(-3.0), 10.0);
  EXPECT_DOUBLE_EQ(valueDenominatorPs(30.0), 30.0);
  EXPECT_DOUBLE_EQ(valueDenominatorPs(-30.0), 30.0);
}

TEST(GateL5, MedianEachSide) {
  // 5 pairs; errors 10 %, 20 %, 24.9 %, 50 %, 60 %: median 24.9 % passes.
  std::vector<std::pair<double, double>> p = {{1.10, 1.0}, {1.20, 1.0}, {1.249, 1.0}, {1.5, 1.0}, {0.4, 1.0}};
  EXPECT_TRUE(gateL5("x", p).pass);
  p[2] = {1.251, 1.0};
  EXPECT_FALSE(gateL5("x", p).pass);
  p[2] = {0.749, 1.0};  // the other side
  EXPECT_FALSE(gateL5("x", p).pass);
  p[2] = {0.751, 1.0};
  EXPECT_TRUE(gateL5("x", p).pass);
}

TEST(GateL5, ShippedNearZeroUsesTenPs) {
  // shipped 2 ps, written 4 ps: 2 ps / 10 ps = 20 % passes; 5 ps / 10 ps = 50 % fails.
  EXPECT_TRUE(gateL5("x", {{0.004, 0.002}}).pass);
  EXPECT_FALSE(gateL5("x", {{0.007, 0.002}}).pass);
}

TEST(GateL5, EmptyOrGarbledFails) {
  EXPECT_FALSE(gateL5("x", {}).pass);
  EXPECT_FALSE(gateL5("x", {{NAN, 1.0}}).pass);
}

TEST(GateL5, ReportsLeastAndGreatestInBothOrders) {
  const auto a = gateL5("x", {{1.1, 1.0}, {1.5, 1.0}, {1.2, 1.0}});
  const auto b = gateL5("x", {{1.5, 1.0}, {1.2, 1.0}, {1.1, 1.0}});
  for (const auto& v : {a, b}) {
    EXPECT_NE(v.measured.find("least 10.00 %"), std::string::npos) << v.measured;
    EXPECT_NE(v.measured.find("greatest 50.00 %"), std::string::npos) << v.measured;
    EXPECT_NE(v.measured.find("median 20.00 %"), std::string::npos) << v.measured;
  }
}

TEST(CheckPoints, GridAndOffGridPoints) {
  const std::vector<double> s = {1, 2, 4, 8, 16, 32, 64}, c = {1, 3, 9, 27, 81, 243, 729};
  const auto p = checkPoints(s, c);
  ASSERT_EQ(p.size(), 12u);
  EXPECT_EQ(p[7].name, "g0_6");
  EXPECT_DOUBLE_EQ(p[7].load_pf, 729);
  EXPECT_EQ(p[8].name, "g6_0");
  EXPECT_DOUBLE_EQ(p[8].slew_ns, 64);
  EXPECT_DOUBLE_EQ(p[9].slew_ns, std::sqrt(2.0 * 4));
  EXPECT_DOUBLE_EQ(p[9].load_pf, std::sqrt(9.0 * 27));
  EXPECT_DOUBLE_EQ(p[10].slew_ns, std::sqrt(8.0 * 16));
  EXPECT_DOUBLE_EQ(p[10].load_pf, std::sqrt(81.0 * 243));
  EXPECT_DOUBLE_EQ(p[11].slew_ns, std::sqrt(32.0 * 64));  // last interval of both axes
  EXPECT_DOUBLE_EQ(p[11].load_pf, std::sqrt(243.0 * 729));
}

TEST(CheckPoints, BadGridsThrow) {
  EXPECT_THROW(checkPoints({1, 2, 3}, {1, 2, 3}), gbw::Error);
  EXPECT_THROW(checkPoints({1, 2, 4, 3, 16, 32, 64}, {1, 2, 3, 4, 5, 6, 7}), gbw::Error);
}

TEST(GateA1, EachSide) {
  EXPECT_TRUE(gateA1("x", 0.5, 0.5 + 0.049 * ps).pass);
  EXPECT_TRUE(gateA1("x", 0.5, 0.5 - 0.049 * ps).pass);
  EXPECT_FALSE(gateA1("x", 0.5, 0.5 + 0.051 * ps).pass);
  EXPECT_FALSE(gateA1("x", 0.5, 0.5 - 0.051 * ps).pass);
  EXPECT_FALSE(gateA1("x", NAN, 0.5).pass);
}

// The deck-load count (specification, section 8): one load per worker passes; two in one worker
// fail; no record at all (the count could not be made) fails.
TEST(GateDeckLoads, OneLoadPerWorkerOnly) {
  EXPECT_TRUE(gateDeckLoads("x", 1, 18).pass);
  EXPECT_TRUE(gateDeckLoads("x", 1, 1).pass);
  EXPECT_FALSE(gateDeckLoads("x", 2, 18).pass);
  EXPECT_FALSE(gateDeckLoads("x", 0, 18).pass);
  EXPECT_FALSE(gateDeckLoads("x", 0, 0).pass);
  EXPECT_FALSE(gateDeckLoads("x", 1, 0).pass);
  EXPECT_NE(gateDeckLoads("x", 2, 18).text().find("2 loads in one worker"), std::string::npos);
  EXPECT_NE(gateDeckLoads("x", 0, 0).text().find("no deck-load record"), std::string::npos);
}

// ---- Single items just past each term of L1-L3 and L5 (issue 6, item 7) -----------------------

// L1's absolute term alone: independent sigma 12 ps, written 2.01 ps away on either side. The
// relative term (25 % = 3 ps) holds, so only the 2 ps term fails it; 1.99 ps passes.
TEST(GateL1, AbsoluteTermAloneJustPastEachSide) {
  for (double sign : {+1.0, -1.0}) {
    const auto past = gateL1("x", (12 + sign * 2.01) * ps, 12 * ps);
    EXPECT_FALSE(past.pass) << past.text();
    EXPECT_LE(2.01 / 12, kL1SigmaRel);  // the relative term holds
    EXPECT_NE(past.measured.find("2.0100 ps"), std::string::npos) << past.text();
    EXPECT_NE(past.limit.find("2.0000 ps"), std::string::npos) << past.text();
    EXPECT_TRUE(gateL1("x", (12 + sign * 1.99) * ps, 12 * ps).pass);
  }
}

// L2's plus side where the relative term decides (0.5 ns: 10 ps), and its 2 ps floor (a 50 ps
// mean: 2 % is 1 ps, the floor 2 ps decides) on the plus side and the minus side.
TEST(GateL2, PlusSideAndTheTwoPsFloor) {
  const auto plus = gateL2("x", 0.5 + 10.05 * ps, 0.5);
  EXPECT_FALSE(plus.pass) << plus.text();
  EXPECT_NE(plus.limit.find("10.0000 ps"), std::string::npos) << plus.text();
  EXPECT_TRUE(gateL2("x", 0.5 + 9.95 * ps, 0.5).pass);
  for (double sign : {+1.0, -1.0}) {
    const auto f = gateL2("x", 0.05 + sign * 2.01 * ps, 0.05);
    EXPECT_FALSE(f.pass) << f.text();
    EXPECT_NE(f.limit.find(": 2.0000 ps"), std::string::npos) << f.text();  // the floor, not 1 ps
    EXPECT_TRUE(gateL2("x", 0.05 + sign * 1.99 * ps, 0.05).pass);
    // Just above the floor by the relative term: 2 % of 1 ns is 20 ps.
    EXPECT_TRUE(gateL2("x", 1.0 + sign * 19.9 * ps, 1.0).pass);
    EXPECT_FALSE(gateL2("x", 1.0 + sign * 20.1 * ps, 1.0).pass);
  }
}

// L3's mean relative term (0.2 % of 2 ns = 4 ps beats 1 ps) on each side.
TEST(GateL3, MeanRelativeTermEachSide) {
  for (double sign : {+1.0, -1.0}) {
    const auto f = gateL3Mean("x", 2.0 + sign * 4.02 * ps, 2.0);
    EXPECT_FALSE(f.pass) << f.text();
    EXPECT_NE(f.limit.find(": 4.0000 ps"), std::string::npos) << f.text();
    EXPECT_TRUE(gateL3Mean("x", 2.0 + sign * 3.98 * ps, 2.0).pass);
  }
}

// L3's sigma relative term (10 % of 4 ps = 0.4 ps beats 1 ps): plus side and minus side.
TEST(GateL3, SigmaRelativeTermAndMinusSide) {
  for (double sign : {+1.0, -1.0}) {
    const auto f = gateL3Sigma("x", (4 + sign * 0.41) * ps, 4 * ps);
    EXPECT_FALSE(f.pass) << f.text();
    EXPECT_NE(f.measured.find("0.4100 ps"), std::string::npos) << f.text();
    EXPECT_TRUE(gateL3Sigma("x", (4 + sign * 0.39) * ps, 4 * ps).pass);
  }
  // The minus side of the absolute term (20 ps sigma: 10 % = 2 ps, 1 ps decides).
  EXPECT_FALSE(gateL3Sigma("x", 18.99 * ps, 20 * ps).pass);
  EXPECT_TRUE(gateL3Sigma("x", 19.01 * ps, 20 * ps).pass);
}

// L5's median over an even count (98 in production: 49 cell_rise and 49 cell_fall) is the mean of
// the two middle values. Two cases where taking one middle value alone flips the verdict.
TEST(GateL5, EvenCountMedianIsTheMeanOfTheMiddleTwo) {
  // 48 errors of 5 %, the middle two, 48 errors of 60 %.
  auto population = [](double lower_mid, double upper_mid) {
    std::vector<std::pair<double, double>> p;
    for (int k = 0; k < 48; ++k) p.push_back({1.05, 1.0});
    p.push_back({1.0 + lower_mid, 1.0});
    p.push_back({1.0 + upper_mid, 1.0});
    for (int k = 0; k < 48; ++k) p.push_back({1.60, 1.0});
    return p;
  };
  // Lower middle 20 % would pass; the mean (20 + 32) / 2 = 26 % fails.
  const auto a = gateL5("x", population(0.20, 0.32));
  EXPECT_FALSE(a.pass) << a.text();
  EXPECT_NE(a.measured.find("median 26.00 % over 98 values"), std::string::npos) << a.text();
  EXPECT_NE(a.measured.find("20.00 % and 32.00 %"), std::string::npos) << a.text();
  // Upper middle 30 % would fail; the mean (18 + 30) / 2 = 24 % passes.
  const auto b = gateL5("x", population(0.18, 0.30));
  EXPECT_TRUE(b.pass) << b.text();
  EXPECT_NE(b.measured.find("median 24.00 % over 98 values"), std::string::npos) << b.text();
  // The order of the input does not matter.
  auto rev = population(0.18, 0.30);
  std::reverse(rev.begin(), rev.end());
  EXPECT_TRUE(gateL5("x", rev).pass);
}

// L5's 10 ps floor on both sides of it: a shipped value just below 10 ps is judged against 10 ps
// (2.49 ps off is 24.9 %, where 9.9 ps would give 25.2 %); one just above against itself
// (2.515 ps off 10.1 ps is 24.9 %, where 10 ps would give 25.15 %). Negative shipped values too.
TEST(GateL5, FloorOnBothSides) {
  for (double sign : {+1.0, -1.0}) {
    EXPECT_TRUE(gateL5("x", {{sign * (9.9 + 2.49) * ps, sign * 9.9 * ps}}).pass);
    EXPECT_FALSE(gateL5("x", {{sign * (9.9 + 2.51) * ps, sign * 9.9 * ps}}).pass);
    EXPECT_TRUE(gateL5("x", {{sign * (10.1 + 2.515) * ps, sign * 10.1 * ps}}).pass);
    EXPECT_FALSE(gateL5("x", {{sign * (10.1 + 2.53) * ps, sign * 10.1 * ps}}).pass);
  }
}

// The least and greatest errors are named by their point, whichever order they come in.
TEST(GateL5, LeastAndGreatestNamedByPointInBothOrders) {
  const std::vector<std::pair<double, double>> p = {{1.1, 1.0}, {1.5, 1.0}, {1.2, 1.0}};
  const std::vector<std::string> l = {"cell_rise g0_0", "cell_fall g6_0", "cell_rise g1_1"};
  for (int order = 0; order < 2; ++order) {
    auto pp = p;
    auto ll = l;
    if (order) {
      std::reverse(pp.begin(), pp.end());
      std::reverse(ll.begin(), ll.end());
    }
    const auto v = gateL5("x", pp, ll);
    EXPECT_NE(v.measured.find("least 10.00 % (cell_rise g0_0)"), std::string::npos) << v.text();
    EXPECT_NE(v.measured.find("greatest 50.00 % (cell_fall g6_0)"), std::string::npos) << v.text();
  }
}

// ---- Sign-off on the small libraries of tests/cases/signoff -----------------------------------

namespace {

std::string caseFile(const std::string& name) { return std::string(GBW_SOURCE_DIR) + "/tests/cases/signoff/" + name; }

gbw::liberty::Library readCase(const std::string& name) { return gbw::liberty::readLibraryFile(caseFile(name)); }

const char* kCell = "sky130_fd_sc_hd__or4_2";
const char* kItem = "sky130_fd_sc_hd__or4_2 A>X tt";

// The coefficients of make_cases.py: value = a + b*s + d*c + e*s*c (ns; s in ns, c in pF).
struct Coef {
  const char* table;
  double a, b, d, e;
};
const Coef kCoef[] = {{"cell_rise", 0.05, 0.15, 3.5, 0.2},
                      {"cell_fall", 0.6, 0.3, 2.0, 0.5},
                      {"rise_transition", 0.02, 0.5, 5.0, 0.3},
                      {"fall_transition", 0.03, 0.45, 3.0, 0.2},
                      {"ocv_sigma_cell_rise", 0.011, 0.01, 0.05, 0.02},
                      {"ocv_sigma_cell_fall", 0.02, 0.02, 0.06, 0.01},
                      {"ocv_sigma_rise_transition", 0.0015, 0.004, 0.01, 0.002},
                      {"ocv_sigma_fall_transition", 0.0012, 0.003, 0.008, 0.003}};

double formula(const std::string& table, double s, double c) {
  for (const auto& k : kCoef)
    if (table == k.table) return k.a + k.b * s + k.d * c + k.e * s * c;
  throw gbw::Error("no table " + table);
}

const gbw::liberty::TimingGroup& groupOf(const gbw::liberty::Library& lib) {
  const auto* c = lib.cell(kCell);
  if (!c || !c->pin("X") || c->pin("X")->timing.size() != 1) throw gbw::Error("the case library has no A>X group");
  return c->pin("X")->timing[0];
}

// The check points of the correct library (the ones an independent run of it ran at).
std::vector<CheckPoint> basePoints() {
  const auto lib = readCase("base.lib");
  return gbw::bench::writtenCheckPoints(lib, groupOf(lib));
}

// Independent results of the run in run.tsv, at the points of the correct library, from the
// formula itself (not from the reader).
gbw::bench::IndependentResults exactIndependent() {
  gbw::bench::IndependentResults r;
  r.path = "independent.tsv";
  r.run = {{"cell", kCell},         {"arc", "A>X"},
           {"corner", "tt"},        {"samples", "100"},
           {"seed", "20261217"},    {"sample_set", "fnv1a64:0123456789abcdef"},
           {"side_inputs", "B=0 C=0 D=0"}, {"sense", "positive_unate"}};
  for (const auto& p : basePoints())
    for (const char* t : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
      r.rows[{p.name, t}] = {formula(t, p.slew_ns, p.load_pf), formula(std::string("ocv_sigma_") + t, p.slew_ns, p.load_pf), 100};
  return r;
}

RunRecord caseRecord() { return readRunRecord(caseFile("run.tsv")); }

// L1-L3 on a case library with the given independent results, its points as sign-off computes
// them and the correct library's points as the ones the independent check ran.
std::vector<Verdict> l123(const gbw::liberty::Library& lib, const gbw::bench::IndependentResults& ind,
                          const RunRecord& rec) {
  return gbw::bench::independentGates(kItem, lib, groupOf(lib), gbw::bench::writtenCheckPoints(lib, groupOf(lib)), basePoints(),
                                      ind, rec, kCell, "A>X", "tt");
}

std::vector<Verdict> failuresOf(const std::vector<Verdict>& v) {
  std::vector<Verdict> f;
  for (const auto& x : v)
    if (!x.pass) f.push_back(x);
  return f;
}

std::string texts(const std::vector<Verdict>& v) {
  std::string s;
  for (const auto& x : v) s += x.text() + "\n";
  return s;
}

bool has(const std::string& s, const std::string& part) { return s.find(part) != std::string::npos; }

// Failed verdicts of a gate judged on a measured value (not "could not run").
std::vector<Verdict> measuredFailures(const std::vector<Verdict>& v, const std::string& gate) {
  std::vector<Verdict> f;
  for (const auto& x : v)
    if (!x.pass && x.gate == gate && x.measured.rfind("could not run", 0) != 0) f.push_back(x);
  return f;
}

}  // namespace

TEST(SignoffCases, CorrectLibraryPassesL1ToL3L5L9AndTheSenseCheck) {
  const auto lib = readCase("base.lib");
  const auto v = l123(lib, exactIndependent(), caseRecord());
  EXPECT_EQ(v.size(), 12u + 4u * 12u * 2u);  // 12 point verdicts, 4 tables x 12 points x (mean, sigma)
  EXPECT_TRUE(allPass(v)) << texts(failuresOf(v));
  const auto l5 = gbw::bench::l5Verdict("hd tt", lib, groupOf(lib), lib, groupOf(lib));
  EXPECT_TRUE(l5.pass) << l5.text();
  EXPECT_NE(l5.measured.find("over 98 values"), std::string::npos) << l5.text();
  const auto l9 = checkHeader(lib, lib);
  EXPECT_TRUE(allPass(l9)) << texts(failuresOf(l9));
  const auto sense = gbw::bench::senseVerdicts(*lib.cell(kCell), "tt", caseRecord());
  ASSERT_EQ(sense.size(), 1u);
  EXPECT_TRUE(sense[0].pass) << sense[0].text();
  EXPECT_EQ(sense[0].gate, "F8sense");
  EXPECT_EQ(sense[0].item, "sky130_fd_sc_hd__or4_2 A>X tt timing_sense");
}

// The template's variables swapped (indexes and values kept): OpenSTA then reads index_1 as the
// load. L9 fails on the template, and L2 on the values at the off-grid points (read by the file's
// own template), L3 at the corners (0, 6) and (6, 0).
TEST(SignoffCases, SwappedTemplateVariablesFailL9AndL2) {
  const auto lib = readCase("swapped_variables.lib");
  const auto l9 = failuresOf(checkHeader(lib, readCase("base.lib")));
  ASSERT_EQ(l9.size(), 1u) << texts(l9);
  EXPECT_EQ(l9[0].gate, "L9");
  EXPECT_EQ(l9[0].item, "gbw_signoff_test lu_table_template del_1_7_7");
  EXPECT_TRUE(has(l9[0].measured, "variable_1 \"total_output_net_capacitance\", variable_2 \"input_net_transition\"")) << l9[0].text();
  EXPECT_TRUE(has(l9[0].limit, "variable_1 \"input_net_transition\", variable_2 \"total_output_net_capacitance\"")) << l9[0].text();

  const auto v = l123(lib, exactIndependent(), caseRecord());
  const auto l2 = measuredFailures(v, "L2");
  std::cout << l9[0].text() << "\n" << texts(l2);
  bool value_at_o1 = false;
  for (const auto& x : l2) value_at_o1 = value_at_o1 || x.item == std::string(kItem) + " cell_rise o1";
  EXPECT_TRUE(value_at_o1) << texts(l2);
  bool corner = false;
  for (const auto& x : measuredFailures(v, "L3")) corner = corner || x.item == std::string(kItem) + " cell_fall g0_6";
  EXPECT_TRUE(corner) << texts(failuresOf(v));
  // The last interval of both axes reads the same point either way round (a bilinear surface):
  // the value verdicts there pass, and the point verdict names the moved coordinates.
  for (const auto& x : v) {
    if (x.item == std::string(kItem) + " cell_rise o3") {
      EXPECT_TRUE(x.pass) << x.text();
    }
  }
  bool point_o1 = false;
  for (const auto& x : v) point_o1 = point_o1 || (x.item == std::string(kItem) + " point o1" && !x.pass);
  EXPECT_TRUE(point_o1) << texts(failuresOf(v));
}

// F12: time_unit "1ps" while the values stay in ns. The written file read with its own units is
// 1000 times too fast: L2 and L3 (and L1) fail by value; L9 fails on time_unit.
TEST(SignoffCases, TimeUnitPsWithValuesInNsFailsL2L3AndL9) {
  const auto lib = readCase("time_unit_ps.lib");
  const auto v = l123(lib, exactIndependent(), caseRecord());
  const auto l2 = measuredFailures(v, "L2"), l3 = measuredFailures(v, "L3"), l1 = measuredFailures(v, "L1");
  bool l2_value = false;
  for (const auto& x : l2)
    if (x.item == std::string(kItem) + " cell_rise o1") {
      l2_value = true;
      std::cout << x.text() << "\n";
    }
  EXPECT_TRUE(l2_value) << texts(l2);
  EXPECT_FALSE(l2.empty());
  EXPECT_FALSE(l3.empty());
  EXPECT_FALSE(l1.empty());
  bool named = false;
  for (const auto& x : l3)
    if (x.item == std::string(kItem) + " cell_fall g3_3") {
      named = true;
      // The written value read as ps: 0.64... ns becomes 0.00064... ns.
      EXPECT_TRUE(has(x.measured, "mean |0.6")) << x.text();
    }
  EXPECT_TRUE(named) << texts(l3);
  const auto l9 = failuresOf(checkHeader(lib, readCase("base.lib")));
  ASSERT_EQ(l9.size(), 1u) << texts(l9);
  EXPECT_EQ(l9[0].item, "gbw_signoff_test time_unit");
  // L5 against the shipped tables in ns: the written grid in ns is not the shipped one.
  EXPECT_FALSE(gbw::bench::l5Verdict("hd tt", lib, groupOf(lib), readCase("base.lib"), groupOf(readCase("base.lib"))).pass);
}

// capacitive_load_unit ff with the loads written in fF: the same physical library. L1-L3 and L5
// pass (the reader scales the loads to pF); L9 fails on the unit, which differs from the shipped.
TEST(SignoffCases, CapacitanceInFfReadAsPf) {
  const auto lib = readCase("cap_unit_ff.lib");
  const auto v = l123(lib, exactIndependent(), caseRecord());
  EXPECT_TRUE(allPass(v)) << texts(failuresOf(v));
  const auto base = readCase("base.lib");
  const auto l5 = gbw::bench::l5Verdict("hd tt", lib, groupOf(lib), base, groupOf(base));
  EXPECT_TRUE(l5.pass) << l5.text();
  bool unit = false;
  for (const auto& x : failuresOf(checkHeader(lib, base))) unit = unit || x.item == "gbw_signoff_test capacitive_load_unit";
  EXPECT_TRUE(unit);
}

// capacitive_load_unit ff while the loads stay in pF: the points move to loads 1000 times
// smaller. L2 and L3 fail on the point the independent check ran, L5 on the grid.
TEST(SignoffCases, CapacitanceUnitFfWithLoadsInPfFails) {
  const auto lib = readCase("cap_unit_ff_values_in_pf.lib");
  const auto v = l123(lib, exactIndependent(), caseRecord());
  bool o2 = false;
  for (const auto& x : failuresOf(v)) o2 = o2 || (x.gate == "L2" && x.item == std::string(kItem) + " point o2");
  EXPECT_TRUE(o2) << texts(failuresOf(v));
  const auto base = readCase("base.lib");
  const auto l5 = gbw::bench::l5Verdict("hd tt", lib, groupOf(lib), base, groupOf(base));
  EXPECT_FALSE(l5.pass);
  // A grid that is not the shipped one fails by its values (the first load that differs), never as
  // a check that could not run: the fault harness counts only measured values as catches.
  EXPECT_EQ(l5.measured.rfind("could not run", 0), std::string::npos) << l5.text();
  EXPECT_NE(l5.measured.find("load index 0: written 5e-07 pF, shipped 0.0005 pF"), std::string::npos) << l5.text();
}

// A time_unit no reader knows: no point can be placed and no table read; every table verdict
// fails naming the unit.
TEST(SignoffCases, UnknownTimeUnitFails) {
  const auto lib = readCase("unknown_time_unit.lib");
  EXPECT_THROW(gbw::bench::writtenCheckPoints(lib, groupOf(lib)), gbw::Error);
  const auto v = gbw::bench::independentVerdicts(kItem, lib, groupOf(lib), basePoints(), exactIndependent().rows, 100);
  ASSERT_EQ(v.size(), 96u);
  for (const auto& x : v) {
    EXPECT_FALSE(x.pass);
    EXPECT_TRUE(has(x.measured, "time_unit \"1xs\"")) << x.text();
  }
  const auto base = readCase("base.lib");
  EXPECT_FALSE(gbw::bench::l5Verdict("hd tt", lib, groupOf(lib), base, groupOf(base)).pass);
}

// F8: negative_unate written on or4_2 A->X fails L9 (no shipped group of that sense) and the
// sense the bench's own simulation shows (F8sense).
TEST(SignoffCases, NegativeUnateOnOr4FailsL9AndTheSenseCheck) {
  const auto lib = readCase("negative_unate.lib");
  const auto l9 = failuresOf(checkHeader(lib, readCase("base.lib")));
  ASSERT_FALSE(l9.empty());
  EXPECT_TRUE(has(l9[0].item, "A>X combinational negative_unate")) << texts(l9);
  const auto s = gbw::bench::senseVerdicts(*lib.cell(kCell), "tt", caseRecord());
  ASSERT_EQ(s.size(), 1u);
  EXPECT_FALSE(s[0].pass);
  EXPECT_EQ(s[0].gate, "F8sense");
  EXPECT_EQ(s[0].item, "sky130_fd_sc_hd__or4_2 A>X tt timing_sense");
  EXPECT_TRUE(has(s[0].measured, "written negative_unate, simulated positive_unate")) << s[0].text();
}

// L5 over every written arc together (issue 7: one median per library and corner over the four
// arcs' 4 x 98 cell_rise and cell_fall values). Arcs written 5 %, 5 %, 30 % and 30 % off pass with
// the median between them (17.5 %), in any order of the arcs; the two far arcs alone fail; the
// greatest value names its arc; a grid that differs fails naming the arc.
TEST(SignoffCases, L5OverSeveralArcsTakesOneMedianOfAllTheirValues) {
  const auto base = readCase("base.lib");
  const auto& sg = groupOf(base);
  auto scaled = [&](double f) {
    gbw::liberty::TimingGroup g = sg;
    for (auto& t : g.tables)
      if (t.name == "cell_rise" || t.name == "cell_fall")
        for (auto& x : t.values) x *= f;
    return g;
  };
  const auto a = scaled(1.05), b = scaled(0.95), c = scaled(1.30), d = scaled(0.70);
  using gbw::bench::L5Arc;
  const std::vector<L5Arc> arcs = {{"A>X", &a, &sg}, {"B>X", &b, &sg}, {"C>X", &c, &sg}, {"D>X", &d, &sg}};
  for (const auto& order : {arcs, std::vector<L5Arc>{arcs[3], arcs[2], arcs[1], arcs[0]}, std::vector<L5Arc>{arcs[2], arcs[0], arcs[3], arcs[1]}}) {
    const auto v = gbw::bench::l5Verdict("hd tt (or4_2)", base, order, base);
    EXPECT_TRUE(v.pass) << v.text();
    EXPECT_TRUE(has(v.measured, "over 392 values")) << v.text();
    EXPECT_TRUE(has(v.measured, "median 17.5")) << v.text();
    EXPECT_TRUE(has(v.measured, "greatest 30") && (has(v.measured, "C>X cell_") || has(v.measured, "D>X cell_"))) << v.text();
  }
  const auto far = gbw::bench::l5Verdict("hd tt (or4_2)", base, {arcs[2], arcs[3]}, base);
  EXPECT_FALSE(far.pass) << far.text();
  EXPECT_TRUE(has(far.measured, "over 196 values")) << far.text();
  const auto near = gbw::bench::l5Verdict("hd tt (or4_2)", base, {arcs[1], arcs[0]}, base);
  EXPECT_TRUE(near.pass) << near.text();
  // One arc on another grid: the verdict fails by the grid, naming that arc's table.
  auto moved = a;
  for (auto& t : moved.tables) t.index2[0] *= 2;
  const auto g = gbw::bench::l5Verdict("hd tt (or4_2)", base, {arcs[0], L5Arc{"B>X", &moved, &sg}, arcs[2]}, base);
  EXPECT_FALSE(g.pass);
  EXPECT_TRUE(has(g.measured, "B>X cell_rise load index 0")) << g.text();
  EXPECT_EQ(g.measured.rfind("could not run", 0), std::string::npos) << g.text();
  // An arc without its shipped group cannot be judged: a failed verdict naming it.
  const auto missing = gbw::bench::l5Verdict("hd tt (or4_2)", base, {arcs[0], L5Arc{"D>X", &d, nullptr}}, base);
  EXPECT_FALSE(missing.pass);
  EXPECT_TRUE(has(missing.measured, "D>X")) << missing.text();
  EXPECT_FALSE(gbw::bench::l5Verdict("hd tt (or4_2)", base, std::vector<L5Arc>{}, base).pass);
}

// The sense check without its record, with a record of another arc or a garbled one: fails. The
// sense is read from the arc's own key, observed_sense:<arc> (issue 7); the former one-arc form
// "observed_sense A>X positive_unate" is not read.
TEST(SignoffCases, SenseCheckWithoutARecordFails) {
  const auto lib = readCase("base.lib");
  const std::string head = "key\tvalue\ncell\tsky130_fd_sc_hd__or4_2\n";
  for (const std::string& extra :
       {std::string(""), std::string("observed_sense:B>X\tpositive_unate\n"), std::string("observed_sense:A>X\tA>X positive_unate\n"),
        std::string("observed_sense:A>X\t\n"), std::string("observed_sense:A>X\tpositive\n"), std::string("observed_sense\tA>X positive_unate\n"),
        std::string("observed_sense:A>Y\tpositive_unate\n")}) {
    const auto rec = parseRunRecord(head + extra, "run.tsv");
    const auto s = gbw::bench::senseVerdicts(*lib.cell(kCell), "tt", rec);
    ASSERT_EQ(s.size(), 1u);
    EXPECT_FALSE(s[0].pass) << extra;
    EXPECT_EQ(s[0].gate, "F8sense");
    EXPECT_EQ(s[0].measured.rfind("could not run", 0), std::string::npos) << s[0].text();
  }
  // The arc's own key, whatever the other arcs' keys say.
  const auto rec = parseRunRecord(head + "observed_sense:B>X\tnegative_unate\nobserved_sense:A>X\tpositive_unate\n", "run.tsv");
  const auto s = gbw::bench::senseVerdicts(*lib.cell(kCell), "tt", rec);
  ASSERT_EQ(s.size(), 1u);
  EXPECT_TRUE(s[0].pass) << s[0].text();
}

// Every arc of a written cell is judged against its own observed sense: four groups, one of them
// written negative, fails that one alone, naming its arc (the other three pass).
TEST(SignoffCases, SenseCheckPerArcOfAFourArcCell) {
  gbw::liberty::Cell c;
  c.name = kCell;
  gbw::liberty::Pin x;
  x.name = "X";
  x.direction = "output";
  for (const char* pin : {"A", "B", "C", "D"}) {
    gbw::liberty::TimingGroup g;
    g.related_pin = pin;
    g.timing_sense = std::string(pin) == "C" ? "negative_unate" : "positive_unate";
    g.timing_type = "combinational";
    x.timing.push_back(g);
  }
  c.pins.push_back(x);
  std::string text = "key\tvalue\n";
  for (const char* pin : {"A", "B", "C", "D"}) text += std::string("observed_sense:") + pin + ">X\tpositive_unate\n";
  const auto v = gbw::bench::senseVerdicts(c, "tt", parseRunRecord(text, "run.tsv"));
  ASSERT_EQ(v.size(), 4u);
  for (std::size_t k = 0; k < 4; ++k) {
    const std::string arc = std::string(1, static_cast<char>('A' + k)) + ">X";
    EXPECT_EQ(v[k].item, std::string(kCell) + " " + arc + " tt timing_sense");
    EXPECT_EQ(v[k].pass, k != 2) << v[k].text();
  }
  EXPECT_TRUE(has(v[2].measured, "written negative_unate, simulated positive_unate")) << v[2].text();
  // The record's sense negative and the written one positive: the other way round fails too.
  text = "key\tvalue\n";
  for (const char* pin : {"A", "B", "C", "D"}) text += std::string("observed_sense:") + pin + ">X\t" + (std::string(pin) == "B" ? "negative" : "positive") + "_unate\n";
  const auto w = gbw::bench::senseVerdicts(c, "tt", parseRunRecord(text, "run.tsv"));
  ASSERT_EQ(w.size(), 4u);
  EXPECT_TRUE(w[0].pass);
  EXPECT_FALSE(w[1].pass);
  EXPECT_FALSE(w[2].pass);
  EXPECT_TRUE(w[3].pass);
}

// L1-L3 refuse independent results of another run: each field alone, naming it and both values.
TEST(SignoffCases, IndependentResultsOfAnotherRunAreRefusedNamingTheField) {
  const auto lib = readCase("base.lib");
  const std::pair<const char*, const char*> changes[] = {{"cell", "sky130_fd_sc_hd__nor4_2"},
                                                         {"arc", "B>X"},
                                                         {"corner", "ss"},
                                                         {"samples", "99"},
                                                         {"seed", "20261218"},
                                                         {"sample_set", "fnv1a64:0123456789abcdee"}};
  for (const auto& [field, value] : changes) {
    auto ind = exactIndependent();
    const std::string run_value = ind.run[field];
    ind.run[field] = value;
    const auto v = l123(lib, ind, caseRecord());
    ASSERT_EQ(v.size(), 3u) << field << "\n" << texts(v);
    for (const auto& x : v) {
      EXPECT_FALSE(x.pass);
      EXPECT_EQ(x.item, std::string(kItem) + " independent " + field);
      EXPECT_EQ(x.measured, std::string("independent ") + field + " " + value + ", run " + run_value);
    }
    EXPECT_EQ(v[0].gate, "L1");
    EXPECT_EQ(v[1].gate, "L2");
    EXPECT_EQ(v[2].gate, "L3");
    // The same field missing from the file.
    ind.run.erase(field);
    const auto m = l123(lib, ind, caseRecord());
    ASSERT_EQ(m.size(), 3u);
    EXPECT_EQ(m[0].measured, std::string("independent ") + field + " (missing), run " + run_value);
  }
  // A run record of another cell than the sign-off's.
  const auto rec = parseRunRecord("key\tvalue\ncell\tsky130_fd_sc_hd__nor4_2\narcs\tA>X B>X\ncorner\ttt\nsamples\t100\nseed\t20261217\n"
                                  "sample_set\tfnv1a64:0123456789abcdef\n",
                                  "run.tsv");
  const auto r = l123(lib, exactIndependent(), rec);
  ASSERT_FALSE(r.empty());
  EXPECT_TRUE(has(r[0].measured, "run record cell sky130_fd_sc_hd__nor4_2, sign-off sky130_fd_sc_hd__or4_2")) << r[0].text();
  // A run record whose arcs do not name the signed-off arc (the independent file's arc agrees
  // with the sign-off, and is refused as not the run's), or that has no arcs.
  for (const std::string& arcs : {std::string("arcs\tB>X C>X D>X\n"), std::string(""), std::string("arcs\tA>X A>X\n")}) {
    const auto other = parseRunRecord("key\tvalue\ncell\tsky130_fd_sc_hd__or4_2\n" + arcs +
                                          "corner\ttt\nsamples\t100\nseed\t20261217\nsample_set\tfnv1a64:0123456789abcdef\n",
                                      "run.tsv");
    const auto f = failuresOf(l123(lib, exactIndependent(), other));
    ASSERT_EQ(f.size(), 6u) << arcs << texts(f);
    EXPECT_EQ(f[0].item, std::string(kItem) + " run record arcs");
    EXPECT_TRUE(has(f[0].measured, ", sign-off A>X")) << f[0].text();
    EXPECT_EQ(f[3].item, std::string(kItem) + " independent arc");
    EXPECT_EQ(f[3].measured, "independent arc A>X, run (missing)");
  }
  // The same independent file against a four-arc record of its run passes (its arc is one of them).
  const auto four = parseRunRecord("key\tvalue\ncell\tsky130_fd_sc_hd__or4_2\narcs\tA>X B>X C>X D>X\ncorner\ttt\nsamples\t100\n"
                                   "seed\t20261217\nsample_set\tfnv1a64:0123456789abcdef\n",
                                   "run.tsv");
  EXPECT_TRUE(allPass(l123(lib, exactIndependent(), four)));
}

// One row whose n is not the run's sample count: that point's two verdicts fail, naming n.
TEST(SignoffCases, RowWithAnotherSampleCountFailsAlone) {
  const auto lib = readCase("base.lib");
  auto ind = exactIndependent();
  ind.rows[{"g2_2", "rise_transition"}].n = 99;
  const auto f = failuresOf(l123(lib, ind, caseRecord()));
  ASSERT_EQ(f.size(), 2u) << texts(f);
  EXPECT_EQ(f[0].item, std::string(kItem) + " rise_transition g2_2");
  EXPECT_EQ(f[1].item, std::string(kItem) + " ocv_sigma_rise_transition g2_2");
  for (const auto& x : f) EXPECT_EQ(x.measured, "independent n 99, run 100");
}

// Single items just past the limit among 96 passing ones, through the written file, its template
// and its units: the failing verdict names the gate, the table and the point and carries both
// values (what the fault harness asserts).
TEST(SignoffCases, SingleItemsJustPastEachTermFailAlone) {
  const auto lib = readCase("base.lib");
  const auto pts = basePoints();
  auto written = [&](const std::string& table, const std::string& point) {
    for (const auto& p : pts)
      if (p.name == point) return formula(table, p.slew_ns, p.load_pf);
    throw gbw::Error("no point " + point);
  };
  // The written values the plants sit beside (ps), and why each term decides there.
  const double s_o1 = written("ocv_sigma_cell_rise", "o1") * 1e3;        // about 11.4 ps
  const double m_o1 = written("cell_rise", "o1") * 1e3;                  // about 83 ps
  const double m_g55 = written("cell_fall", "g5_5") * 1e3;               // about 1040 ps
  const double s_g11 = written("ocv_sigma_rise_transition", "g1_1") * 1e3;  // about 1.6 ps
  ASSERT_LT(2.01 / (s_o1 - 2.01), kL1SigmaRel);  // L1: the relative term holds at 2.01 ps
  ASSERT_LT(kL2MeanRel * (m_o1 + 2.01), kL2MeanAbsPs);  // L2: the 2 ps floor decides
  ASSERT_GT(kL3MeanRel * m_g55, kL3MeanAbsPs);   // L3 mean: the relative term decides
  ASSERT_LT(0.11 * s_g11, kL3SigmaAbsPs);        // L3 sigma: the relative term decides
  struct Plant {
    const char* point;
    const char* table;  // the mean table of the row
    bool sigma;
    double past_ns, inside_ns;  // the independent value just past and just inside the limit
    const char* gate;
    const char* item;
  };
  const Plant plants[] = {
      // L1's absolute term, written above and below the independent sigma.
      {"o1", "cell_rise", true, (s_o1 - 2.01) * 1e-3, (s_o1 - 1.99) * 1e-3, "L1", "ocv_sigma_cell_rise o1"},
      {"o1", "cell_rise", true, (s_o1 + 2.01) * 1e-3, (s_o1 + 1.99) * 1e-3, "L1", "ocv_sigma_cell_rise o1"},
      // L2's plus side (written above) and minus side at its 2 ps floor.
      {"o1", "cell_rise", false, (m_o1 - 2.01) * 1e-3, (m_o1 - 1.99) * 1e-3, "L2", "cell_rise o1"},
      {"o1", "cell_rise", false, (m_o1 + 2.01) * 1e-3, (m_o1 + 1.99) * 1e-3, "L2", "cell_rise o1"},
      // L3's mean relative term, each side: |written - ind| = 0.201 % (0.199 %) of ind.
      {"g5_5", "cell_fall", false, m_g55 / 1.00201 * 1e-3, m_g55 / 1.00199 * 1e-3, "L3", "cell_fall g5_5"},
      {"g5_5", "cell_fall", false, m_g55 / (1 - 0.00201) * 1e-3, m_g55 / (1 - 0.00199) * 1e-3, "L3", "cell_fall g5_5"},
      // L3's sigma relative term, plus side and minus side: 10.1 % (9.9 %) of ind.
      {"g1_1", "rise_transition", true, s_g11 / 1.101 * 1e-3, s_g11 / 1.099 * 1e-3, "L3", "ocv_sigma_rise_transition g1_1"},
      {"g1_1", "rise_transition", true, s_g11 / (1 - 0.101) * 1e-3, s_g11 / (1 - 0.099) * 1e-3, "L3",
       "ocv_sigma_rise_transition g1_1"},
  };
  for (const auto& pl : plants) {
    for (const bool past : {true, false}) {
      auto ind = exactIndependent();
      auto& r = ind.rows[{pl.point, pl.table}];
      (pl.sigma ? r.sigma_ns : r.mean_ns) = past ? pl.past_ns : pl.inside_ns;
      const auto f = failuresOf(l123(lib, ind, caseRecord()));
      if (!past) {
        EXPECT_TRUE(f.empty()) << pl.item << " just inside\n" << texts(f);
        continue;
      }
      ASSERT_EQ(f.size(), 1u) << pl.item << "\n" << texts(f);
      EXPECT_EQ(f[0].gate, pl.gate);
      EXPECT_EQ(f[0].item, std::string(kItem) + " " + pl.item);
      EXPECT_TRUE(has(f[0].measured, " ps")) << f[0].text();
      EXPECT_TRUE(has(f[0].limit, " ps")) << f[0].text();
      EXPECT_FALSE(has(f[0].measured, "could not run")) << f[0].text();
    }
  }
}

// ---- The run record, the independent file and L10's inputs -------------------------------------

TEST(RunRecord, ReadsTheInterfaceFormat) {
  const auto r = caseRecord();
  EXPECT_EQ(r.need("cell"), kCell);
  EXPECT_EQ(r.need("side_inputs:A>X"), "B=0 C=0 D=0");
  EXPECT_EQ(r.need("observed_sense:A>X"), "positive_unate");
  EXPECT_EQ(r.get("a_key_no_reader_knows").value_or(""), "ignored");
  EXPECT_FALSE(r.get("no_such_key").has_value());
  EXPECT_THROW(r.need("no_such_key"), gbw::Error);
  std::string sense;
  EXPECT_TRUE(observedSense(r, "A>X", &sense));
  EXPECT_EQ(sense, "positive_unate");
  EXPECT_FALSE(observedSense(r, "B>X", &sense));
  EXPECT_EQ(recordArcs(r), (std::vector<std::string>{"A>X"}));
  auto rec = [](const std::string& rows) { return parseRunRecord("key\tvalue\n" + rows, "run.tsv"); };
  EXPECT_TRUE(observedSense(rec("observed_sense:B>X\tnegative_unate\n"), "B>X", &sense));
  EXPECT_EQ(sense, "negative_unate");
  for (const std::string bad : {"", "positive", "positive_unate extra", "A>X positive_unate"}) {
    try {
      observedSense(rec("observed_sense:A>X\t" + bad + "\n"), "A>X", &sense);
      ADD_FAILURE() << "'" << bad << "' read as a sense";
    } catch (const gbw::Error& e) {
      EXPECT_TRUE(has(e.what(), "run.tsv:2: observed_sense:A>X '" + bad + "' is not a sense")) << e.what();
    }
  }
  EXPECT_EQ(recordArcs(rec("arcs\tA>X B>X C>X D>X\n")), (std::vector<std::string>{"A>X", "B>X", "C>X", "D>X"}));
  EXPECT_EQ(recordArcs(rec("arcs\tD>X A>X\n")), (std::vector<std::string>{"D>X", "A>X"}));
  for (const std::string bad : {"arcs\t\n", "arcs\tA>X A>X\n", "arcs\tAX\n", "arcs\t>X\n", "arcs\tA>\n", "arcs\tA>X>Y\n", "cell\tx\n"})
    EXPECT_THROW(recordArcs(rec(bad)), gbw::Error) << bad;
}

TEST(RunRecord, GarbledOrMissingFails) {
  auto errorOf = [](const std::string& text) {
    try {
      parseRunRecord(text, "run.tsv");
    } catch (const gbw::Error& e) {
      return std::string(e.what());
    }
    return std::string("no error");
  };
  EXPECT_TRUE(has(errorOf("cell\tx\n"), "run.tsv:1: the run record's header row")) << errorOf("cell\tx\n");
  EXPECT_TRUE(has(errorOf(""), "no header row"));
  EXPECT_TRUE(has(errorOf("# only a comment\n"), "no header row"));
  EXPECT_TRUE(has(errorOf("key\tvalue\ncell\tx\textra\n"), "run.tsv:2: 3 fields"));
  EXPECT_TRUE(has(errorOf("key\tvalue\ncell\n"), "run.tsv:2: 1 fields"));
  EXPECT_TRUE(has(errorOf("key\tvalue\ncell\tx\nseed\t1\ncell\ty\n"), "run.tsv:4: key 'cell' given again (first at line 2)"));
  EXPECT_TRUE(has(errorOf("key\tvalue\n\tx\n"), "run.tsv:2: empty key"));
  EXPECT_THROW(readRunRecord(caseFile("no_such_run.tsv")), gbw::Error);
}

// FNV-1a 64 of the sample-set hash (docs/formats.md): the published test values of the algorithm.
TEST(RunRecord, Fnv1a64) {
  EXPECT_EQ(fnv1a64(""), "fnv1a64:cbf29ce484222325");
  EXPECT_EQ(fnv1a64("a"), "fnv1a64:af63dc4c8601ec8c");
  EXPECT_EQ(fnv1a64("foobar"), "fnv1a64:85944171f73967e8");
  EXPECT_EQ(fnv1a64File(caseFile("garbled_netlist.sp")), fnv1a64([] {
              std::ifstream f(caseFile("garbled_netlist.sp"), std::ios::binary);
              std::stringstream s;
              s << f.rdbuf();
              return s.str();
            }()));
  EXPECT_THROW(fnv1a64File(caseFile("no_such_file")), gbw::Error);
}

TEST(IndependentFile, ReadsRunRowsAndPoints) {
  const auto r = gbw::bench::readIndependent(caseFile("independent.tsv"));
  EXPECT_EQ(r.run.size(), 8u);
  EXPECT_EQ(r.run.at("sample_set"), "fnv1a64:0123456789abcdef");
  EXPECT_EQ(r.run.at("side_inputs"), "B=0 C=0 D=0");
  ASSERT_EQ(r.rows.size(), 2u);
  EXPECT_DOUBLE_EQ(r.rows.at({"o1", "cell_fall"}).sigma_ns, 0.0201);
  EXPECT_EQ(r.rows.at({"g0_0", "cell_rise"}).n, 100u);
}

TEST(IndependentFile, GarbledFails) {
  const std::string p = ::testing::TempDir() + "/gbw_indep_garbled.tsv";
  const std::string head = "point\ttable\tn\tmean_ns\tsigma_ns\n";
  const std::string row = "g0_0\tcell_rise\t100\t0.1\t0.01\n";
  for (const std::string& text :
       {head + row + "run\tseed\t1\n",                       // a run row after the header
        "run\tseed\t1\nrun\tseed\t1\n" + head + row,         // a run key given twice
        "run\tseed\n" + head + row,                          // two fields
        head + row + row,                                    // a (point, table) twice
        head,                                                // no point rows
        head + "g0_0\tcell_rise\t-100\t0.1\t0.01\n",         // n not a count
        head + "g0_0\tcell_rise\t100\tnan\t0.01\n",          // not a finite number
        head + "g0_0\tcell_rise\t100\t0.1\t0.01\textra\n"}) {
    std::ofstream(p) << text;
    EXPECT_THROW(gbw::bench::readIndependent(p), gbw::Error) << text;
  }
}

TEST(IndependentFile, PointsFileReadAndCompared) {
  const std::string p = ::testing::TempDir() + "/gbw_points.tsv";
  std::ofstream(p) << "point\tkind\ti\tj\tslew_ns\tload_pf\ng3_3\tgrid\t3\t3\t0.122474\t0.0124574\no1\toffgrid\t-\t-\t0.03\t0.007\n";
  const auto ran = gbw::bench::readPoints(p);
  ASSERT_EQ(ran.size(), 2u);
  EXPECT_EQ(ran[0].i, 3);
  EXPECT_EQ(ran[1].i, -1);
  auto w = ran;
  EXPECT_TRUE(allPass(gbw::bench::pointVerdicts(kItem, w, ran)));
  for (double f : {1 + 2e-9, 1 - 2e-9}) {
    w = ran;
    w[1].load_pf *= f;
    const auto v = failuresOf(gbw::bench::pointVerdicts(kItem, w, ran));
    ASSERT_EQ(v.size(), 1u);
    EXPECT_EQ(v[0].gate, "L2");
    EXPECT_EQ(v[0].item, std::string(kItem) + " point o1");
  }
  w = ran;
  w[0].name = "g4_4";
  EXPECT_EQ(failuresOf(gbw::bench::pointVerdicts(kItem, w, ran)).size(), 1u);
  for (const std::string& text : {std::string("point\tkind\ti\tj\tslew_ns\n"), std::string("point\tkind\ti\tj\tslew_ns\tload_pf\n"),
                                 std::string("point\tkind\ti\tj\tslew_ns\tload_pf\ng3_3\tgrid\t-\t3\t0.1\t0.01\n"),
                                 std::string("point\tkind\ti\tj\tslew_ns\tload_pf\no1\tedge\t-\t-\t0.1\t0.01\n")}) {
    std::ofstream(p) << text;
    EXPECT_THROW(gbw::bench::readPoints(p), gbw::Error) << text;
  }
}

namespace {

// A run folder in the test's temporary folder holding `netlist` under the name the record gives.
std::string runFolderWith(const std::string& tag, const std::string& netlist_text, std::string* hash) {
  const std::string d = ::testing::TempDir() + "/gbw_l10_" + tag;
  std::filesystem::remove_all(d);
  std::filesystem::create_directories(d);
  std::ofstream(d + "/sky130_fd_sc_hd__or4_2.sp", std::ios::binary) << netlist_text;
  *hash = fnv1a64(netlist_text);
  return d;
}

bool haveKit() {
  const char* p = std::getenv("PDK_ROOT");
  return p && *p;
}

}  // namespace

// L10's inputs from the run record: the netlist key, its hash, the file. Each case fails before
// Magic or netgen would run.
TEST(L10Inputs, MissingGarbledOrChangedNetlistFails) {
  ASSERT_TRUE(haveKit()) << "$PDK_ROOT is not set: L10 needs the kit's cell names";
  const auto kt = gbw::kit::Kit::find();
  std::string text;
  {
    std::ifstream f(caseFile("garbled_netlist.sp"), std::ios::binary);
    std::stringstream s;
    s << f.rdbuf();
    text = s.str();
  }
  std::string hash;
  const std::string dir = runFolderWith("garbled", text, &hash);
  auto record = [&](const std::string& netlist, const std::string& h) {
    return parseRunRecord("key\tvalue\nnetlist\t" + netlist + "\nnetlist_hash\t" + h + "\n", dir + "/run.tsv");
  };
  // Garbled (hash right): the parse fails, naming the file and line.
  auto v = gbw::bench::l10OnRunNetlist(dir + "/lvs", kt, gbw::kit::CellLibrary::hd, "or4_2", dir, record("sky130_fd_sc_hd__or4_2.sp", hash));
  EXPECT_FALSE(v.pass);
  EXPECT_EQ(v.gate, "L10");
  EXPECT_TRUE(has(v.measured, "sky130_fd_sc_hd__or4_2.sp:3: unparsed line")) << v.text();
  // The file changed since the run (hash differs).
  v = gbw::bench::l10OnRunNetlist(dir + "/lvs", kt, gbw::kit::CellLibrary::hd, "or4_2", dir, record("sky130_fd_sc_hd__or4_2.sp", fnv1a64("x")));
  EXPECT_FALSE(v.pass);
  EXPECT_TRUE(has(v.measured, "hashes to " + hash)) << v.text();
  // Removed, escaping, absolute, or not in the record.
  v = gbw::bench::l10OnRunNetlist(dir + "/lvs", kt, gbw::kit::CellLibrary::hd, "or4_2", dir, record("gone.sp", hash));
  EXPECT_FALSE(v.pass);
  EXPECT_TRUE(has(v.measured, "cannot be read")) << v.text();
  for (const std::string& bad : {std::string("../x.sp"), dir + "/sky130_fd_sc_hd__or4_2.sp"}) {
    v = gbw::bench::l10OnRunNetlist(dir + "/lvs", kt, gbw::kit::CellLibrary::hd, "or4_2", dir, record(bad, hash));
    EXPECT_FALSE(v.pass) << bad;
  }
  v = gbw::bench::l10OnRunNetlist(dir + "/lvs", kt, gbw::kit::CellLibrary::hd, "or4_2", dir,
                                  parseRunRecord("key\tvalue\nnetlist_hash\t" + hash + "\n", "run.tsv"));
  EXPECT_FALSE(v.pass);
  EXPECT_TRUE(has(v.measured, "no key 'netlist'")) << v.text();
}
