// Gate L12 (GuardbandWatch specification, section 7): the pure comparison on numbers (cases just
// past 10 % on each side of each term and edge, one edge failing while the other passes, fewer
// than 400 direct samples), the direct results' reader, the limits against limits.tsv, and the
// whole check on the committed case library and made-up direct results (a garbled or missing
// OpenSTA report and a missing direct result fail).
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

#include "path_test_util.h"
#include "signoff/path/path.h"

using namespace gbw::signoff;
using namespace gbw::signoff::path;
using namespace gbw::signoff::path::test;

namespace {

// Both sides equal: rise 0.3 ns, sigma 0.01; fall 1.6 ns, sigma 0.02; 400 direct samples.
std::vector<EdgeFigures> equalFigures() {
  std::vector<EdgeFigures> f(2);
  f[0].edge = "rise";
  f[1].edge = "fall";
  const double mean[2] = {0.3, 1.6}, sigma[2] = {0.01, 0.02};
  for (int k = 0; k < 2; ++k) {
    for (SideFigures* s : {&f[k].sta, &f[k].direct}) {
      s->present = true;
      s->mean_ns = mean[k];
      s->sigma_ns = sigma[k];
      s->quantile_ns = mean[k] + 3 * sigma[k];
    }
    f[k].direct.n = 400;
  }
  return f;
}

// Index of a verdict: rise mean, rise mean+3sigma, fall mean, fall mean+3sigma.
int indexOf(int edge, bool quantile) { return 2 * edge + (quantile ? 1 : 0); }

std::map<std::string, std::string> limitsRows(const std::string& id) {
  std::ifstream f(kSrc + "/tests/fixtures/limits.tsv");
  std::map<std::string, std::string> v;
  std::string line;
  while (std::getline(f, line)) {
    std::istringstream in(line);
    std::string i, key, value;
    std::getline(in, i, '\t');
    std::getline(in, key, '\t');
    std::getline(in, value, '\t');
    if (i == id) v[key] = value;
  }
  return v;
}

}  // namespace

TEST(L12Limits, MatchLimitsTable) {
  const auto v = limitsRows("L12");
  ASSERT_EQ(v.size(), 3u) << "tests/fixtures/limits.tsv rows L12";
  EXPECT_EQ(std::stod(v.at("path_mean_rel")), kPathMeanRel);
  EXPECT_EQ(std::stod(v.at("path_quantile_rel")), kPathQuantileRel);
  EXPECT_EQ(std::stod(v.at("path_direct_samples_min")), static_cast<double>(kPathDirectSamplesMin));
  const auto t = limitsRows("T5");
  ASSERT_EQ(t.size(), 1u);
  EXPECT_EQ(std::stod(t.at("pocv_quantile")), kL12Quantile);
}

TEST(L12Gate, EqualFiguresPassWithItemsInOrder) {
  PathSetup s;
  const auto v = judgeL12(s, equalFigures());
  ASSERT_EQ(v.size(), 4u);
  EXPECT_EQ(v[0].item, "path or4_2x3 A>X rise mean");
  EXPECT_EQ(v[1].item, "path or4_2x3 A>X rise mean+3sigma");
  EXPECT_EQ(v[2].item, "path or4_2x3 A>X fall mean");
  EXPECT_EQ(v[3].item, "path or4_2x3 A>X fall mean+3sigma");
  for (const auto& x : v) {
    EXPECT_TRUE(x.pass) << x.text();
    EXPECT_EQ(x.gate, "L12");
    // The path sigma of both sides is in the measured text.
    EXPECT_NE(x.measured.find("path sigma: OpenSTA"), std::string::npos) << x.measured;
    EXPECT_NE(x.measured.find(", direct "), std::string::npos) << x.measured;
  }
  EXPECT_NE(v[2].measured.find("20.000 ps"), std::string::npos) << v[2].measured;
  EXPECT_TRUE(allPass(v));
}

// Each term of each edge just past 10 % above and below the direct value fails, just inside passes;
// the other three verdicts are untouched.
TEST(L12Gate, JustPastTenPercentEachSideEachTermEachEdge) {
  PathSetup s;
  for (int edge = 0; edge < 2; ++edge)
    for (const bool quantile : {false, true})
      for (const double factor : {1.1001, 1.0999, 0.8999, 0.9001}) {
        auto f = equalFigures();
        double& x = quantile ? f[edge].sta.quantile_ns : f[edge].sta.mean_ns;
        const double d = quantile ? f[edge].direct.quantile_ns : f[edge].direct.mean_ns;
        x = d * factor;
        const auto v = judgeL12(s, f);
        ASSERT_EQ(v.size(), 4u);
        const bool inside = factor == 1.0999 || factor == 0.9001;
        for (int k = 0; k < 4; ++k) {
          const bool target = k == indexOf(edge, quantile);
          EXPECT_EQ(v[k].pass, target ? inside : true)
              << "edge " << edge << " quantile " << quantile << " factor " << factor << ": "
              << v[k].text();
        }
      }
}

// The direct side moved instead: the relative error is of the direct value.
TEST(L12Gate, ErrorIsRelativeToDirect) {
  PathSetup s;
  auto f = equalFigures();
  // OpenSTA 0.3, direct 0.3 / 1.1 + a little: |0.3 - d| / d just over 10 %.
  f[0].direct.mean_ns = 0.3 / 1.1001;
  EXPECT_FALSE(judgeL12(s, f)[0].pass);
  f[0].direct.mean_ns = 0.3 / 1.0999;
  EXPECT_TRUE(judgeL12(s, f)[0].pass);
}

TEST(L12Gate, OneEdgeFailsWhileTheOtherPasses) {
  PathSetup s;
  auto f = equalFigures();
  f[1].sta.mean_ns *= 1.2;      // fall mean 20 % late
  f[1].sta.quantile_ns *= 1.2;  // and its mean + 3 sigma
  const auto v = judgeL12(s, f);
  EXPECT_TRUE(v[0].pass) << v[0].text();
  EXPECT_TRUE(v[1].pass) << v[1].text();
  EXPECT_FALSE(v[2].pass) << v[2].text();
  EXPECT_FALSE(v[3].pass) << v[3].text();
  EXPECT_NE(v[2].measured.find("+20.00 %"), std::string::npos) << v[2].measured;
  EXPECT_FALSE(allPass(v));
}

TEST(L12Gate, FewerThan400DirectSamplesFail) {
  PathSetup s;
  auto f = equalFigures();
  f[0].direct.n = 399;
  f[1].direct.n = 399;
  for (const auto& x : judgeL12(s, f)) {
    EXPECT_FALSE(x.pass) << x.text();
    EXPECT_NE(x.measured.find("399 samples, fewer than 400"), std::string::npos) << x.measured;
  }
  f[0].direct.n = 400;
  const auto v = judgeL12(s, f);
  EXPECT_TRUE(v[0].pass);
  EXPECT_TRUE(v[1].pass);
  EXPECT_FALSE(v[2].pass);
}

TEST(L12Gate, MissingEdgeOrBadValueFails) {
  PathSetup s;
  auto f = equalFigures();
  f[0].sta.present = false;
  auto v = judgeL12(s, f);
  EXPECT_FALSE(v[0].pass);
  EXPECT_FALSE(v[1].pass);
  EXPECT_TRUE(v[2].pass);
  f = equalFigures();
  f[1].direct.present = false;
  v = judgeL12(s, f);
  EXPECT_TRUE(v[0].pass);
  EXPECT_FALSE(v[3].pass);
  f = equalFigures();
  f.pop_back();  // no fall figures at all
  v = judgeL12(s, f);
  ASSERT_EQ(v.size(), 4u);
  EXPECT_FALSE(v[2].pass);
  EXPECT_FALSE(v[3].pass);
  f = equalFigures();
  f[0].direct.mean_ns = 0;
  EXPECT_FALSE(judgeL12(s, f)[0].pass);
  f = equalFigures();
  f[0].sta.quantile_ns = NAN;
  EXPECT_FALSE(judgeL12(s, f)[1].pass);
  EXPECT_FALSE(allPass(judgeL12(s, {})));
}

// ---- The direct results -----------------------------------------------------------------------

TEST(L12Direct, ReadsTheCommittedCase) {
  const DirectResults d = readDirectResults(kCases + "gbw_test_path_direct.tsv");
  EXPECT_EQ(d.cell, "gbw_test_or4_2");
  EXPECT_EQ(d.stages, 3);
  EXPECT_EQ(d.corner, "tt");
  EXPECT_EQ(d.samples, 400u);
  EXPECT_EQ(d.seed, "20261212");
  EXPECT_DOUBLE_EQ(d.input_transition_ns, 0.08);
  EXPECT_DOUBLE_EQ(d.load_pf, 0.02);
  ASSERT_TRUE(d.edge("fall"));
  EXPECT_DOUBLE_EQ(d.edge("fall")->sigma_ns, 0.017);
  EXPECT_EQ(d.edge("rise")->n, 400u);
}

TEST(L12Direct, GarbledResultsFail) {
  const std::string good = readText(kCases + "gbw_test_path_direct.tsv");
  auto fails = [&](const std::string& text, const std::string& needle) {
    const std::string w = whatOf([&] { parseDirectResults(text, "case.tsv"); });
    EXPECT_NE(w.find(needle), std::string::npos) << "expected '" << needle << "', got '" << w << "'";
  };
  fails(readText(kCases + "gbw_test_path_direct_garbled.tsv"), "fields");
  fails("", "no run row");
  fails(replaceOnce(good, "run\tseed\t20261212\n", ""), "no run row 'seed'");
  fails(replaceOnce(good, "run\tseed\t20261212\n", "run\tseed\t20261212\nrun\tseed\t1\n"), "twice");
  fails(replaceOnce(good, "rise\t400\t0.4\t0.0075\t0.4225\t0.399\n", ""), "no rise edge row");
  fails(replaceOnce(good, "0.4225", "0.4226"), "is not mean + 3 x sigma");
  fails(replaceOnce(good, "rise\t400", "rise\t399"), "has n 399");
  fails(replaceOnce(good, "0.0075", "-0.0075"), "negative sigma");
  fails(replaceOnce(good, "edge\tn\tmean_ns", "edge\tcount\tmean_ns"), "header");
  fails(replaceOnce(good, "run\tcorner\ttt\n", "run\tcorner\ttt\nrun\tcolour\tred\n"), "unknown run key");
  EXPECT_FALSE(whatOf([] { readDirectResults(kCases + "no_such_file.tsv"); }).empty());
}

// ---- The whole check ---------------------------------------------------------------------------------

TEST(L12Check, CaseLibraryAgainstMadeUpDirectPasses) {
  PathSetup s = caseSetup("check_pass");
  const auto v = checkL12(s);
  ASSERT_EQ(v.size(), 4u);
  for (const auto& x : v) EXPECT_TRUE(x.pass) << x.text();
  EXPECT_EQ(v[0].item, "path gbw_test_or4_2x3 A>X rise mean");
  // OpenSTA's mean 0.398337 ns against the direct 0.4 ns.
  EXPECT_NE(v[0].measured.find("OpenSTA 0.398337 ns, direct 0.400000 ns"), std::string::npos)
      << v[0].measured;
  // The path sigma: (0.419705 - 0.398337) / 3 = 7.123 ps against the direct 7.5 ps.
  EXPECT_NE(v[1].measured.find("path sigma: OpenSTA 7.123 ps, direct 7.500 ps"), std::string::npos)
      << v[1].measured;
}

TEST(L12Check, MissingDirectResultFails) {
  PathSetup s = caseSetup("check_no_direct");
  s.direct_results = kCases + "no_such_direct.tsv";
  const auto v = checkL12(s);
  ASSERT_EQ(v.size(), 4u);
  for (const auto& x : v) {
    EXPECT_FALSE(x.pass);
    EXPECT_NE(x.measured.find("no_such_direct.tsv"), std::string::npos) << x.measured;
  }
  s.direct_results = "";
  EXPECT_FALSE(allPass(checkL12(s)));
}

TEST(L12Check, GarbledDirectResultFails) {
  PathSetup s = caseSetup("check_garbled_direct");
  s.direct_results = kCases + "gbw_test_path_direct_garbled.tsv";
  for (const auto& x : checkL12(s)) EXPECT_FALSE(x.pass) << x.text();
}

TEST(L12Check, FewerThan400DirectSamplesFail) {
  PathSetup s = caseSetup("check_399");
  s.direct_results = kCases + "gbw_test_path_direct_399.tsv";
  const auto v = checkL12(s);
  ASSERT_EQ(v.size(), 4u);
  for (const auto& x : v) {
    EXPECT_FALSE(x.pass) << x.text();
    EXPECT_NE(x.measured.find("399 samples"), std::string::npos) << x.measured;
  }
}

TEST(L12Check, DirectResultOfAnotherPathFails) {
  PathSetup s = caseSetup("check_other_cell");
  s.direct_results = kCases + "gbw_test_path_direct_other_cell.tsv";
  for (const auto& x : checkL12(s)) {
    EXPECT_FALSE(x.pass) << x.text();
    EXPECT_NE(x.measured.find("cell sky130_fd_sc_hd__or4_2"), std::string::npos) << x.measured;
  }
  s = caseSetup("check_other_load");
  s.conditions.output_load_pf = 0.03;  // the direct run was at 0.02 pF
  for (const auto& x : checkL12(s)) EXPECT_FALSE(x.pass) << x.text();
}

// A sample set drawn with another seed is a score, never a gate.
TEST(L12Check, DirectResultOfAnotherSeedFails) {
  PathSetup s = caseSetup("check_other_seed");
  s.direct_results = s.run_dir + "/direct.tsv";
  writeText(s.direct_results, replaceOnce(readText(kCases + "gbw_test_path_direct.tsv"),
                                          "run\tseed\t20261212", "run\tseed\t42"));
  for (const auto& x : checkL12(s)) {
    EXPECT_FALSE(x.pass) << x.text();
    EXPECT_NE(x.measured.find("seed 42, not the fixed seed 20261212"), std::string::npos) << x.measured;
  }
}

TEST(L12Check, MissingOrGarbledOpenStaReportFails) {
  PathSetup s = caseSetup("check_garbled_lib", "gbw_test_or4_2_garbled.lib");
  for (const auto& x : checkL12(s)) EXPECT_FALSE(x.pass) << x.text();
  s = caseSetup("check_missing_lib", "no_such_library.lib");
  for (const auto& x : checkL12(s)) EXPECT_FALSE(x.pass) << x.text();
  // OpenSTA's report garbled (a stand-in prints the expected log with a line changed) or missing.
  s = caseSetup("check_garbled_report");
  writeText(s.run_dir + "/log.txt", replaceOnce(readText(kSrc + "/src/signoff/path/time_path.ok"),
                                                "Path Type: max", "Path Type: mix"));
  s.sta_executable = fakeTool(s.run_dir, "fake_sta", "cat " + s.run_dir + "/log.txt");
  for (const auto& x : checkL12(s)) {
    EXPECT_FALSE(x.pass) << x.text();
    EXPECT_NE(x.measured.find("unparsed line"), std::string::npos) << x.measured;
  }
  s = caseSetup("check_no_report");
  s.sta_executable = fakeTool(s.run_dir, "fake_sta", "echo 'GBW begin time_path'; echo 'GBW end time_path'");
  for (const auto& x : checkL12(s)) EXPECT_FALSE(x.pass) << x.text();
}

// The doubled-sigma library against the same made-up direct results: its mean + 3 sigma moves
// (PathSta.SigmaDoubledMovesMeanPlus3Sigma) but stays within 10 % of these direct figures, so on
// this case L12 alone does not catch it; L1/L3 must (issue 7, item 3).
TEST(L12Check, SigmaDoubledCaseIsNotCaughtByL12Alone) {
  PathSetup s = caseSetup("check_sigma_x2", "gbw_test_or4_2_sigma_x2.lib");
  const auto v = checkL12(s);
  ASSERT_EQ(v.size(), 4u);
  for (const auto& x : v) EXPECT_TRUE(x.pass) << x.text();
  EXPECT_NE(v[1].measured.find("path sigma: OpenSTA 14.245 ps"), std::string::npos) << v[1].measured;
}
