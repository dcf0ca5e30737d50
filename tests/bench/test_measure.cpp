// Crossing and edge measurement.
#include <gtest/gtest.h>

#include <cmath>

#include "core/error.h"
#include "measure/crossing.h"

using namespace gbw::measure;

TEST(Crossing, LinearAndCubicOnKnownWaveforms) {
  std::vector<double> t, v, s;
  for (int k = 0; k <= 100; ++k) {
    t.push_back(k * 0.1);
    v.push_back(0.3 * k * 0.1);                  // ramp: 0.9 crossed at t = 3
    s.push_back(1.0 - std::exp(-k * 0.1 / 2.0)); // smooth rise: 0.5 at t = 2 ln 2
  }
  double at = 0;
  ASSERT_TRUE(crossing(t, v, 0.9, true, 0, 10, Interp::linear, &at));
  EXPECT_NEAR(at, 3.0, 1e-12);
  ASSERT_TRUE(crossing(t, s, 0.5, true, 0, 10, Interp::cubic, &at));
  EXPECT_NEAR(at, 2 * std::log(2.0), 1e-5);
  double lin = 0;
  ASSERT_TRUE(crossing(t, s, 0.5, true, 0, 10, Interp::linear, &lin));
  EXPECT_GT(std::fabs(lin - 2 * std::log(2.0)), std::fabs(at - 2 * std::log(2.0)));  // cubic is closer
  EXPECT_FALSE(crossing(t, s, 0.5, false, 0, 10, Interp::cubic, &at));  // no falling crossing
  EXPECT_FALSE(crossing(t, s, 0.5, true, 2, 10, Interp::cubic, &at));   // outside the window
}

namespace {
// Input ramp 1..2 ns, output 0 -> 1.8 V delayed by 0.5 ns, 0.4 ns linear edge.
void edge(std::vector<double>& t, std::vector<double>& vin, std::vector<double>& vout, bool settle = true) {
  for (int k = 0; k <= 6000; ++k) {
    const double x = k * 1e-12;
    t.push_back(x);
    vin.push_back(x < 1e-9 ? 0 : x > 2e-9 ? 1.8 : 1.8 * (x - 1e-9) / 1e-9);
    const double o0 = 1.5e-9 + 0.3e-9, o1 = o0 + 0.4e-9;  // starts 1.8 ns, ends 2.2 ns
    double o = x < o0 ? 0 : x > o1 ? 1.8 : 1.8 * (x - o0) / 0.4e-9;
    if (!settle) o = std::min(o, 1.0);
    vout.push_back(o);
  }
}
EdgeLevels levels(double derate) { return EdgeLevels{1.8, 0.5, 0.5, 0.2, 0.8, derate}; }
}  // namespace

TEST(MeasureEdge, DelayAndTransitionWithDerate) {
  std::vector<double> t, vin, vout;
  edge(t, vin, vout);
  const EdgeWindow w{0.5e-9, 6e-9, true, true};
  const auto r = measureEdge(t, vin, vout, w, levels(1.0), "test");
  EXPECT_NEAR(r.delay_ns, 2.0 - 1.5, 1e-6);
  EXPECT_NEAR(r.transition_ns, 0.24, 1e-6);
  const auto r2 = measureEdge(t, vin, vout, w, levels(0.75), "test");
  EXPECT_NEAR(r2.transition_ns, 0.24 / 0.75, 1e-6);
  EXPECT_NEAR(r2.delay_ns, r.delay_ns, 1e-12);
}

TEST(MeasureEdge, MissingCrossingOrUnsettledOutputThrowsNamingWhere) {
  std::vector<double> t, vin, vout;
  edge(t, vin, vout, false);
  const EdgeWindow w{0.5e-9, 6e-9, true, true};
  try {
    measureEdge(t, vin, vout, w, levels(1.0), "sample 7, grid point (2, 3)");
    FAIL() << "no error";
  } catch (const gbw::Error& e) {
    EXPECT_NE(std::string(e.what()).find("sample 7, grid point (2, 3)"), std::string::npos);
  }
  std::vector<double> t2, vin2, vout2;
  edge(t2, vin2, vout2);
  // Wrong direction: the output never falls.
  EXPECT_THROW(measureEdge(t2, vin2, vout2, EdgeWindow{0.5e-9, 6e-9, true, false}, levels(1.0), "x"), gbw::Error);
}
