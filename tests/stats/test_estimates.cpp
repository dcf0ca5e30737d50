// Estimates of the GuardbandWatch specification, section 4, on unequal inputs: the sample mean,
// the sample standard deviation (n - 1) and the standardized sample skewness. No ngspice.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <random>
#include <vector>

#include "core/error.h"
#include "stats/estimates.h"
#include "stats/samples.h"

using namespace gbw::stats;

TEST(Estimates, OrderOfTheValuesDoesNotMatter) {
  std::vector<double> x = {0.31, 0.29, 0.35, 0.52, 0.30, 0.33};
  const double m = mean(x), s = stddev(x), g = skewness(x);
  std::reverse(x.begin(), x.end());
  EXPECT_NEAR(mean(x), m, 1e-15);
  EXPECT_NEAR(stddev(x), s, 1e-15);
  EXPECT_NEAR(skewness(x), g, 1e-12);
  std::sort(x.begin(), x.end());
  EXPECT_NEAR(skewness(x), g, 1e-12);
}

// A long right tail gives positive skewness; the mirrored set the negative of it, the same spread.
TEST(Estimates, SkewnessSignFollowsTheTail) {
  const std::vector<double> right = {1, 1, 1, 2, 6};
  std::vector<double> left;
  for (double v : right) left.push_back(-v);
  EXPECT_GT(skewness(right), 0.5);
  EXPECT_NEAR(skewness(left), -skewness(right), 1e-12);
  EXPECT_NEAR(stddev(left), stddev(right), 1e-15);
  // m2 = (1.2^2*3 + 0.2^2 + 3.8^2)/5 = 3.76, m3 = (-1.728*3 - 0.008 + 54.872)/5 = 9.936
  EXPECT_NEAR(skewness(right), 9.936 / std::pow(3.76, 1.5), 1e-12);
}

// n - 1, not n: two values a and b give |a - b| / sqrt(2).
TEST(Estimates, StddevUsesNMinusOne) {
  EXPECT_NEAR(stddev({0.1, 0.4}), 0.3 / std::sqrt(2.0), 1e-15);
  EXPECT_NEAR(stddev({0.4, 0.1}), 0.3 / std::sqrt(2.0), 1e-15);
  EXPECT_NEAR(stddev({0.2, 0.2, 0.2}), 0.0, 1e-16);
}

TEST(Estimates, TooFewValuesOrNoSpreadThrow) {
  EXPECT_THROW(mean({}), gbw::Error);
  EXPECT_THROW(stddev({}), gbw::Error);
  EXPECT_THROW(stddev({1.0}), gbw::Error);
  EXPECT_THROW(skewness({1.0, 2.0}), gbw::Error);
  EXPECT_THROW(skewness({3.0, 3.0, 3.0}), gbw::Error);
}

// The stated generator: the first draws of seed 1, computed in the test from the Box-Muller formula.
TEST(Samples, FirstDrawsFollowTheStatedGenerator) {
  std::mt19937_64 g(1);
  const double u1 = (static_cast<double>(g() >> 11) + 0.5) * 0x1.0p-53;
  const double u2 = (static_cast<double>(g() >> 11) + 0.5) * 0x1.0p-53;
  const double r = std::sqrt(-2.0 * std::log(u1));
  const auto s = drawSamples(1, 1, {"XA", "XB"}, "c");
  EXPECT_EQ(s.z[0][0], r * std::cos(6.283185307179586476925286766559 * u2));
  EXPECT_EQ(s.z[0][1], r * std::sin(6.283185307179586476925286766559 * u2));
  // Sample-major: sample 1 continues the same stream.
  const auto t = drawSamples(1, 2, {"XA", "XB"}, "c");
  EXPECT_EQ(t.z[0], s.z[0]);
  EXPECT_THROW(drawSamples(1, 1, {}, "c"), gbw::Error);
}
