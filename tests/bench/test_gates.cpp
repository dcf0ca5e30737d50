// Gates L1, L2, L3, L5: a case just past each limit on each side and each term fails, just
// inside passes; one failing point among passing ones; garbled input fails.
#include <gtest/gtest.h>

#include <cmath>

#include "core/error.h"
#include "signoff/gates/gates.h"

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
