// The project's corner table, limits, check points, sample count and time-step limit against
// the specification's values in tests/fixtures/limits.tsv (a copy of the shared limits.tsv;
// .ci/run fails when the copy differs).
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

#include "bench/characterize.h"
#include "decks/arc_deck.h"
#include "kit/kit.h"
#include "liberty/model.h"
#include "signoff/gates/gates.h"
#include "signoff/sta/sta.h"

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
