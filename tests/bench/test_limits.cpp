// The project's corner table, limits, check points, sample count and time-step limit against
// the specification's values in tests/fixtures/limits.tsv (a copy of the shared limits.tsv;
// .ci/run fails when the copy differs).
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <vector>
#include <sstream>

#include "bench/characterize.h"
#include "bench/convergence.h"
#include "bench/plan.h"
#include "decks/arc_deck.h"
#include "kit/kit.h"
#include "liberty/model.h"
#include "signoff/gates/gates.h"
#include "signoff/gates/worst_vector.h"
#include "signoff/sta/sta.h"
#include "signoff/yosys/yosys.h"
#include "spice/bgwait.h"

namespace {

std::map<std::string, std::string> limits() {
  std::ifstream in(std::string(GBW_SOURCE_DIR) + "/tests/fixtures/limits.tsv");
  EXPECT_TRUE(in.good()) << "tests/fixtures/limits.tsv missing";
  std::map<std::string, std::string> m;
  std::string line;
  std::getline(in, line);
  EXPECT_EQ(line.rfind("id\tkey\tvalue", 0), 0u);
  while (std::getline(in, line)) {
    std::istringstream f(line);
    std::string id, key, value;
    std::getline(f, id, '\t');
    std::getline(f, key, '\t');
    std::getline(f, value, '\t');
    m[key] = value;
  }
  return m;
}

double num(const std::map<std::string, std::string>& m, const std::string& k) {
  auto it = m.find(k);
  if (it == m.end()) {
    ADD_FAILURE() << "limits.tsv has no " << k;
    return NAN;
  }
  return std::stod(it->second);
}

}  // namespace

TEST(Limits, AccuracyLimitsEqualTheSpecification) {
  const auto m = limits();
  using namespace gbw::signoff;
  EXPECT_DOUBLE_EQ(kL1SigmaAbsPs, num(m, "sigma_offgrid_abs"));
  EXPECT_DOUBLE_EQ(kL1SigmaRel, num(m, "sigma_offgrid_rel"));
  EXPECT_DOUBLE_EQ(kL2MeanRel, num(m, "mean_offgrid_rel"));
  EXPECT_DOUBLE_EQ(kL2MeanAbsPs, num(m, "mean_offgrid_abs"));
  EXPECT_DOUBLE_EQ(kL3MeanAbsPs, num(m, "mean_grid_abs"));
  EXPECT_DOUBLE_EQ(kL3MeanRel, num(m, "mean_grid_rel"));
  EXPECT_DOUBLE_EQ(kL3SigmaAbsPs, num(m, "sigma_grid_abs"));
  EXPECT_DOUBLE_EQ(kL3SigmaRel, num(m, "sigma_grid_rel"));
  EXPECT_DOUBLE_EQ(gbw::signoff::sta::kStaVsBenchAbsPs, num(m, "sta_vs_bench_abs"));
  EXPECT_DOUBLE_EQ(kL5MedianRel, num(m, "kit_median_rel_plain"));
  EXPECT_DOUBLE_EQ(kL5FloorPs, num(m, "kit_median_floor"));
  EXPECT_DOUBLE_EQ(kZ1NearZeroPs, num(m, "near_zero_denominator"));
  EXPECT_DOUBLE_EQ(kA1ConvergencePs, num(m, "convergence_max"));
  EXPECT_DOUBLE_EQ(kA1StepRatio, num(m, "convergence_step_ratio"));
  EXPECT_DOUBLE_EQ(kA1ReltolRatio, num(m, "convergence_reltol_ratio"));
  EXPECT_DOUBLE_EQ(static_cast<double>(gbw::bench::kCiSamples), num(m, "ci_samples"));
}

TEST(Limits, CornerTableEqualsTheSpecification) {
  const auto m = limits();
  const std::map<std::string, std::string> key = {{"tt", "corner_tt"}, {"ss", "corner_ss"}, {"ff", "corner_ff"}};
  ASSERT_EQ(gbw::kit::corners().size(), 3u);
  for (const auto& c : gbw::kit::corners()) {
    ASSERT_TRUE(key.count(c.name)) << c.name;
    std::istringstream f(m.at(key.at(c.name)));
    std::string section, temp, vdd, suffix;
    std::getline(f, section, ';');
    std::getline(f, temp, ';');
    std::getline(f, vdd, ';');
    std::getline(f, suffix, ';');
    EXPECT_EQ(c.section, section);
    EXPECT_DOUBLE_EQ(c.temperature_c, std::stod(temp));
    EXPECT_DOUBLE_EQ(c.supply_v, std::stod(vdd));
    EXPECT_EQ(c.lib_suffix, suffix);
  }
}

TEST(Limits, CheckPointsEqualTheSpecification) {
  const auto m = limits();
  const std::vector<double> s = {1, 2, 3, 5, 7, 11, 13}, c = {17, 19, 23, 29, 31, 37, 41};
  const auto pts = gbw::signoff::checkPoints(s, c);
  // S3: grid points as "(i,j);..."
  std::string grid;
  for (const auto& p : pts)
    if (p.kind == "grid") grid += (grid.empty() ? "" : ";") + ("(" + std::to_string(p.i) + "," + std::to_string(p.j) + ")");
  EXPECT_EQ(grid, m.at("grid_check_points"));
  // S2: off-grid points "(s1s2,c2c3);(s3s4,c4c5);(s5s6,c5c6)"
  std::istringstream f(m.at("offgrid_points"));
  std::size_t k = 9;
  for (std::string item; std::getline(f, item, ';'); ++k) {
    ASSERT_LT(k, pts.size());
    const int si = item[2] - '0', sj = item[4] - '0', ci = item[7] - '0', cj = item[9] - '0';
    EXPECT_DOUBLE_EQ(pts[k].slew_ns, std::sqrt(s[si] * s[sj])) << item;
    EXPECT_DOUBLE_EQ(pts[k].load_pf, std::sqrt(c[ci] * c[cj])) << item;
  }
  EXPECT_EQ(k, pts.size());
}

TEST(Limits, ShippedDeratesEqualTheSpecification) {
  const auto m = limits();
  const auto kit = gbw::kit::Kit::find("sky130A");
  for (const auto& c : gbw::kit::corners()) {
    const auto hd = gbw::liberty::readLibraryFile(kit.liberty(gbw::kit::CellLibrary::hd, c));
    EXPECT_DOUBLE_EQ(*hd.number("slew_derate_from_library"), num(m, "slew_derate_hd")) << c.name;
  }
  const auto hdll = gbw::liberty::readLibraryFile(kit.liberty(gbw::kit::CellLibrary::hdll, gbw::kit::corner("tt")));
  EXPECT_DOUBLE_EQ(*hdll.number("slew_derate_from_library"), num(m, "slew_derate_hdll"));
}

// R1: every corner's wire RC in timed paths is the specification's pair ("none": wires ideal).
TEST(Limits, CornerRcPairsEqualTheSpecification) {
  const auto m = limits();
  ASSERT_TRUE(m.count("corner_rc_pairs"));
  std::map<std::string, std::string> spec;
  std::istringstream f(m.at("corner_rc_pairs"));
  for (std::string item; std::getline(f, item, ';');) {
    const auto colon = item.find(':');
    ASSERT_NE(colon, std::string::npos) << item;
    spec[item.substr(0, colon)] = item.substr(colon + 1);
  }
  ASSERT_EQ(spec.size(), gbw::kit::corners().size());
  for (const auto& c : gbw::kit::corners()) {
    ASSERT_TRUE(spec.count(c.name)) << c.name;
    EXPECT_EQ(c.wire_rc, spec.at(c.name)) << c.name;
  }
}

// S6: the CI wall-time limit the benchmark projects against.
TEST(Limits, CiMinutesEqualTheSpecification) {
  const auto m = limits();
  EXPECT_DOUBLE_EQ(gbw::bench::kCiMinutes, num(m, "ci_minutes"));
}

// Item 9 of issue 6: every constant that gates or bounds a run stands in the project's table
// tests/cases/bench/project_limits.tsv beside a specification row (limits.tsv) or section; the
// code's values equal the table's, and a row beside limits.tsv equals factor x that row's value.
TEST(Limits, ProjectConstantsEqualTheirTableAndTheSpecification) {
  const auto m = limits();
  const std::map<std::string, double> code = {
      {"bench::kCiSamples", static_cast<double>(gbw::bench::kCiSamples)},
      {"bench::kCiMinutes", gbw::bench::kCiMinutes},
      {"bench::kCiSeed", static_cast<double>(gbw::bench::kCiSeed)},
      {"bench::kA1MonteCarloSamples", static_cast<double>(gbw::bench::kA1MonteCarloSamples)},
      {"bench::searchMarginPs()", gbw::bench::searchMarginPs()},
      {"signoff::yosys::kAreaRel", gbw::signoff::yosys::kAreaRel},
      {"signoff::kWvTieBandPs", gbw::signoff::kWvTieBandPs},
      {"spice::kPointsPerLargestStep", static_cast<double>(gbw::spice::kPointsPerLargestStep)},
      {"spice::kPointAllowance", static_cast<double>(gbw::spice::kPointAllowance)}};
  std::ifstream in(std::string(GBW_SOURCE_DIR) + "/tests/cases/bench/project_limits.tsv");
  ASSERT_TRUE(in.good()) << "tests/cases/bench/project_limits.tsv missing";
  std::set<std::string> seen;
  bool header = false;
  for (std::string line; std::getline(in, line);) {
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> c;
    std::istringstream f(line);
    for (std::string t; std::getline(f, t, '\t');) c.push_back(t);
    ASSERT_EQ(c.size(), 5u) << line;
    if (!header) {
      EXPECT_EQ(line, "constant\tvalue\tbeside\tfactor\tmeaning");
      header = true;
      continue;
    }
    const std::string& name = c[0];
    EXPECT_TRUE(seen.insert(name).second) << name << " twice in the table";
    auto it = code.find(name);
    ASSERT_NE(it, code.end()) << "the table names " << name << ", which this test does not read from the code";
    const double table = std::stod(c[1]);
    EXPECT_DOUBLE_EQ(it->second, table) << name << ": the code has " << it->second << ", the table " << c[1];
    if (c[2].rfind("limits.tsv:", 0) == 0) {
      const double factor = std::stod(c[3]);
      EXPECT_DOUBLE_EQ(table, factor * num(m, c[2].substr(11))) << name << " beside " << c[2];
    } else {
      EXPECT_EQ(c[2].rfind("specification, section ", 0), 0u) << name << ": beside neither limits.tsv nor a section";
      EXPECT_EQ(c[3], "-") << name;
    }
    EXPECT_FALSE(c[4].empty()) << name << " has no meaning written";
  }
  EXPECT_TRUE(header);
  for (const auto& [name, v] : code) EXPECT_TRUE(seen.count(name)) << name << " is not in the project's table";
  // The CI run takes its sample count from S1 itself, not from a number of its own.
  std::ifstream ci(std::string(GBW_SOURCE_DIR) + "/tests/mainjob/ci_run.sh");
  std::ostringstream text;
  text << ci.rdbuf();
  EXPECT_NE(text.str().find("ci_samples"), std::string::npos) << "ci_run.sh does not read S1 ci_samples";
  EXPECT_EQ(text.str().find("--samples 100"), std::string::npos) << "ci_run.sh carries its own sample count";
}
