// Sample set, estimates and the kit's mismatch expression.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>

#include "core/error.h"
#include "kit/kit.h"
#include "stats/estimates.h"
#include "stats/mismatch.h"
#include "stats/samples.h"

using namespace gbw::stats;

TEST(Samples, FixedSeedIsDeterministicAndSeedsDiffer) {
  const auto a = drawSamples(7, 50, {"XA", "XB", "XC"}, "c");
  const auto b = drawSamples(7, 50, {"XA", "XB", "XC"}, "c");
  const auto c = drawSamples(8, 50, {"XA", "XB", "XC"}, "c");
  EXPECT_EQ(a.z, b.z);
  EXPECT_NE(a.z, c.z);
}

TEST(Samples, StandardNormalMoments) {
  const auto s = drawSamples(1, 20000, {"X"}, "c");
  std::vector<double> x;
  for (const auto& r : s.z) x.push_back(r[0]);
  EXPECT_NEAR(mean(x), 0.0, 4.0 / std::sqrt(20000.0));
  EXPECT_NEAR(stddev(x), 1.0, 4.0 / std::sqrt(2.0 * 19999));
}

TEST(Samples, WriteReadRoundTripIsExact) {
  const auto a = drawSamples(3, 5, {"XMMN0", "XMMIN4_1"}, "cell");
  const std::string p = ::testing::TempDir() + "/samples_rt.tsv";
  writeSamples(p, a);
  const auto b = readSamples(p);
  EXPECT_EQ(b.z, a.z);
  EXPECT_EQ(b.devices, a.devices);
  EXPECT_EQ(b.seed, 3u);
}

TEST(Samples, GarbledOrMissingFileThrows) {
  EXPECT_THROW(readSamples("/nonexistent/samples.tsv"), gbw::Error);
  const std::string p = ::testing::TempDir() + "/samples_bad.tsv";
  for (const char* text : {"", "sample\tXA\n", "sample\tXA\n0\tabc\n", "sample\tXA\n0\t1\t2\n", "nothing\n0\t1\n",
                           "sample\tXA\n1\t0.5\n"}) {
    std::ofstream(p) << text;
    EXPECT_THROW(readSamples(p), gbw::Error) << text;
  }
}

TEST(Estimates, MeanStddevSkewness) {
  const std::vector<double> x = {1, 2, 3, 4, 10};
  EXPECT_DOUBLE_EQ(mean(x), 4.0);
  EXPECT_NEAR(stddev(x), std::sqrt((9 + 4 + 1 + 0 + 36) / 4.0), 1e-15);
  // m2 = 50/5 = 10, m3 = (-27 - 8 - 1 + 0 + 216)/5 = 36
  EXPECT_NEAR(skewness(x), 36.0 / std::pow(10.0, 1.5), 1e-12);
  EXPECT_THROW(mean({}), gbw::Error);
  EXPECT_THROW(stddev({1.0}), gbw::Error);
}

namespace {
std::string combinedLib() { return gbw::kit::Kit::find("sky130A").combinedModelLibrary(); }
}  // namespace

TEST(Mismatch, KitExpressionMatchesTheFormulaByHand) {
  const auto m = MismatchModel::load(combinedLib(), "tt");
  // nfet_01v8: sw_mm_vth0 = 3.356e-3, delvto = swx_vth * geometry factors of the kit's subcircuit.
  auto nf = [](double w, double l) {
    return 3.356e-3 / std::sqrt(l * w) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999);
  };
  EXPECT_NEAR(m.coefficient("sky130_fd_pr__nfet_01v8", 0.42, 0.15), nf(0.42, 0.15), 1e-12);
  EXPECT_NEAR(m.coefficient("sky130_fd_pr__nfet_01v8", 0.65, 0.15), nf(0.65, 0.15), 1e-12);
  // pfet_01v8_hvt: 5.5e-3 / sqrt(l w), no geometry factor on the mismatch term.
  EXPECT_NEAR(m.coefficient("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15), 5.5e-3 / std::sqrt(0.063), 1e-12);
  EXPECT_NEAR(m.coefficient("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15), 5.5e-3 / std::sqrt(0.15), 1e-12);
  // Nominal values at tt: nfet 0; pfet_hvt -0.0025/l + 4e-4/(l w).
  EXPECT_NEAR(m.delvto("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 0), 0.0, 1e-15);
  EXPECT_NEAR(m.delvto("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15, 0), -0.0025 / 0.15 + 4e-4 / 0.063, 1e-12);
}

TEST(Mismatch, SectionParametersEnterTheNominal) {
  const auto ss = MismatchModel::load(combinedLib(), "ss");
  const auto ff = MismatchModel::load(combinedLib(), "ff");
  const double g = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.42 + 0.965) * (0.001 * 56 / 0.063 + 0.999);
  EXPECT_NEAR(ss.delvto("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 0), 0.015 * g, 1e-12);
  EXPECT_NEAR(ff.delvto("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 0), -0.015 * g, 1e-12);
}

TEST(Mismatch, UnknownSectionModelOrFileThrows) {
  EXPECT_THROW(MismatchModel::load(combinedLib(), "nosection"), gbw::Error);
  EXPECT_THROW(MismatchModel::load("/nonexistent/sky130.lib.spice", "tt"), gbw::Error);
  const auto m = MismatchModel::load(combinedLib(), "tt");
  EXPECT_THROW(m.delvto("sky130_fd_pr__nfet_g5v0d10v5", 1, 1, 0), gbw::Error);
}

TEST(Mismatch, ExpressionParserErrors) {
  auto none = [](const std::string& n, void*) -> double { throw gbw::Error("unknown " + n); };
  EXPECT_DOUBLE_EQ(Expression::evaluate("{1+2*3}", none, nullptr, 0), 7.0);
  EXPECT_DOUBLE_EQ(Expression::evaluate("-2/4+1u*1e6", none, nullptr, 0), 0.5);
  EXPECT_DOUBLE_EQ(Expression::evaluate("AGAUSS(0,1.0,1)*2", none, nullptr, 0.25), 0.5);
  EXPECT_THROW(Expression::evaluate("1+", none, nullptr, 0), gbw::Error);
  EXPECT_THROW(Expression::evaluate("(1", none, nullptr, 0), gbw::Error);
  EXPECT_THROW(Expression::evaluate("foo(1)", none, nullptr, 0), gbw::Error);
  EXPECT_THROW(Expression::evaluate("x*2", none, nullptr, 0), gbw::Error);
  EXPECT_THROW(Expression::evaluate("1/0", none, nullptr, 0), gbw::Error);
}
