// Crossing and edge measurement.
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <utility>
#include <vector>

#include "core/error.h"
#include "measure/charge.h"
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

namespace {
// An autostopped run: input ramp 1..2 ns (rising or falling), output edge 1.8..2.2 ns in the
// direction asked, the waveform ending at t_end (the run stopped there). 1 ps points.
void cutEdge(std::vector<double>& t, std::vector<double>& vin, std::vector<double>& vout, bool in_rise, bool out_rise,
             double t_end) {
  for (int k = 0; k * 1e-12 <= t_end + 1e-18; ++k) {
    const double x = k * 1e-12;
    const double fin = x < 1e-9 ? 0 : x > 2e-9 ? 1 : (x - 1e-9) / 1e-9;
    const double fout = x < 1.8e-9 ? 0 : x > 2.2e-9 ? 1 : (x - 1.8e-9) / 0.4e-9;
    t.push_back(x);
    vin.push_back(1.8 * (in_rise ? fin : 1 - fin));
    vout.push_back(1.8 * (out_rise ? fout : 1 - fout));
  }
}
}  // namespace

// With end_level set the output must be past its stop level at the window's end (not at its
// rail): 0.9 of the supply rising is reached at 2.16 ns, 0.1 falling likewise.
TEST(MeasureEdge, EndLevelRisingPastItsStopLevelMeasuresShortOfItThrows) {
  EdgeLevels lv = levels(1.0);
  lv.end_level = 0.9;
  {
    std::vector<double> t, vin, vout;
    cutEdge(t, vin, vout, true, true, 2.17e-9);
    const EdgeWindow w{0.5e-9, t.back(), true, true};
    const auto r = measureEdge(t, vin, vout, w, lv, "sample 3, grid point (1, 2)");
    EXPECT_NEAR(r.delay_ns, 2.0 - 1.5, 1e-6);
    EXPECT_NEAR(r.transition_ns, 0.24, 1e-6);
    // The same waveform without end_level: the rail check refuses the unsettled end.
    try {
      measureEdge(t, vin, vout, w, levels(1.0), "sample 3, grid point (1, 2)");
      ADD_FAILURE() << "an autostopped edge passed the settled-rail check";
    } catch (const gbw::Error& e) {
      EXPECT_NE(std::string(e.what()).find("not settled"), std::string::npos) << e.what();
    }
  }
  {
    // Stopped at 2.14 ns: 1.53 V, short of 1.62 V (the 80 % threshold, 2.12 ns, is passed).
    std::vector<double> t, vin, vout;
    cutEdge(t, vin, vout, true, true, 2.14e-9);
    try {
      measureEdge(t, vin, vout, EdgeWindow{0.5e-9, t.back(), true, true}, lv, "sample 3, grid point (1, 2)");
      ADD_FAILURE() << "an edge short of its stop level was measured";
    } catch (const gbw::Error& e) {
      const std::string m = e.what();
      EXPECT_NE(m.find("incomplete"), std::string::npos) << m;
      EXPECT_NE(m.find("sample 3, grid point (1, 2)"), std::string::npos) << m;
      EXPECT_NE(m.find("rise edge"), std::string::npos) << m;
    }
  }
}

TEST(MeasureEdge, EndLevelFallingPastItsStopLevelMeasuresShortOfItThrows) {
  EdgeLevels lv = levels(1.0);
  lv.end_level = 0.1;
  for (const bool in_rise : {true, false}) {  // negative and positive unate
    std::vector<double> t, vin, vout;
    cutEdge(t, vin, vout, in_rise, false, 2.17e-9);
    const auto r = measureEdge(t, vin, vout, EdgeWindow{0.5e-9, t.back(), in_rise, false}, lv, "sample 4, grid point (0, 1)");
    EXPECT_NEAR(r.delay_ns, 0.5, 1e-6) << in_rise;
    EXPECT_NEAR(r.transition_ns, 0.24, 1e-6) << in_rise;
    std::vector<double> t2, vin2, vout2;
    cutEdge(t2, vin2, vout2, in_rise, false, 2.14e-9);  // 0.27 V, above 0.18 V
    try {
      measureEdge(t2, vin2, vout2, EdgeWindow{0.5e-9, t2.back(), in_rise, false}, lv, "sample 4, grid point (0, 1)");
      ADD_FAILURE() << "a falling edge short of its stop level was measured";
    } catch (const gbw::Error& e) {
      const std::string m = e.what();
      EXPECT_NE(m.find("incomplete"), std::string::npos) << m;
      EXPECT_NE(m.find("sample 4, grid point (0, 1)"), std::string::npos) << m;
      EXPECT_NE(m.find("fall edge"), std::string::npos) << m;
    }
  }
  // The level is the falling edge's own: a rising-edge level (0.9) on a falling output that
  // stopped at 0.27 V counts as past it, a level of 0.1 does not (tested above).
  std::vector<double> t, vin, vout;
  cutEdge(t, vin, vout, true, false, 2.14e-9);
  EdgeLevels lv9 = levels(1.0);
  lv9.end_level = 0.9;
  EXPECT_NO_THROW(measureEdge(t, vin, vout, EdgeWindow{0.5e-9, t.back(), true, false}, lv9, "x"));
}

// The tolerance at the stop sample: 1e-3 of the supply short of the level passes, more does not.
TEST(MeasureEdge, EndLevelToleranceIsAThousandthOfTheSupply) {
  std::vector<double> t, vin, vout;
  cutEdge(t, vin, vout, true, true, 2.5e-9);
  EdgeLevels lv = levels(1.0);
  // At 2.16 ns the output is at 1.62 V = 0.9 x 1.8 V.
  const double t_end = 2.16e-9;
  lv.end_level = 0.9 + 0.9e-3;
  EXPECT_NO_THROW(measureEdge(t, vin, vout, EdgeWindow{0.5e-9, t_end, true, true}, lv, "x"));
  lv.end_level = 0.9 + 1.2e-3;
  EXPECT_THROW(measureEdge(t, vin, vout, EdgeWindow{0.5e-9, t_end, true, true}, lv, "x"), gbw::Error);
}

// ---- Input charge (docs/pincap.md) ---------------------------------------------------------------

namespace {
// A piecewise-linear current on unequal time points: the integral of each piece is its trapezoid,
// so the exact charge of any window is known in closed form (pieceCharge below).
struct Pwl {
  std::vector<double> t, i;
};
Pwl knownCurrent() {
  // 0 until 1 ns, up to 2 uA at 1.25 ns, 0.5 uA at 1.6 ns, -1 uA at 2 ns, back to 0 at 2.5 ns.
  return Pwl{{0, 1e-9, 1.25e-9, 1.6e-9, 2e-9, 2.5e-9, 3e-9}, {0, 0, 2e-6, 0.5e-6, -1e-6, 0, 0}};
}
// The exact integral of the piecewise-linear current from a to b (written out per piece).
double pieceCharge(const Pwl& w, double a, double b) {
  double q = 0;
  for (std::size_t k = 0; k + 1 < w.t.size(); ++k) {
    const double lo = std::max(a, w.t[k]), hi = std::min(b, w.t[k + 1]);
    if (!(hi > lo)) continue;
    const double slope = (w.i[k + 1] - w.i[k]) / (w.t[k + 1] - w.t[k]);
    const double ilo = w.i[k] + slope * (lo - w.t[k]), ihi = w.i[k] + slope * (hi - w.t[k]);
    q += 0.5 * (ilo + ihi) * (hi - lo);
  }
  return q;
}
}  // namespace

TEST(InputCharge, KnownWaveformGivesItsExactCharge) {
  const Pwl w = knownCurrent();
  // The whole pulse: 2 uA x 0.25 ns / 2 + (2 + 0.5) uA / 2 x 0.35 ns + (0.5 - 1) uA / 2 x 0.4 ns + -1 uA x 0.5 ns / 2.
  const double whole = 0.25e-15 + 0.4375e-15 - 0.1e-15 - 0.25e-15;
  EXPECT_NEAR(integrate(w.t, w.i, 0, 3e-9, "t"), whole, 1e-30);
  EXPECT_NEAR(integrate(w.t, w.i, 0, 3e-9, "t"), pieceCharge(w, 0, 3e-9), 1e-30);
  // Windows on time points.
  EXPECT_NEAR(integrate(w.t, w.i, 1e-9, 1.25e-9, "t"), 0.25e-15, 1e-30);
  EXPECT_NEAR(integrate(w.t, w.i, 1.25e-9, 1.6e-9, "t"), 0.4375e-15, 1e-30);
  // A constant current: charge = current x time, whatever the time points.
  const std::vector<double> t = {0, 0.1e-9, 0.15e-9, 0.7e-9, 1e-9}, i(5, 3e-6);
  EXPECT_NEAR(integrate(t, i, 0.05e-9, 0.95e-9, "t"), 3e-6 * 0.9e-9, 1e-30);
}

// The window's edges fall inside intervals: each is placed by linear interpolation of the current
// there, so the charge of a window is the exact trapezoid of the piecewise-linear current; edges
// just inside or on a time point agree; a window of two halves adds up to the whole.
TEST(InputCharge, WindowEdgesInsideIntervals) {
  const Pwl w = knownCurrent();
  for (const auto& [a, b] : {std::pair<double, double>{1.1e-9, 1.5e-9}, {1.01e-9, 2.49e-9}, {1.3e-9, 1.31e-9}, {0.5e-9, 1.2e-9},
                             {1.7e-9, 2.8e-9}, {0, 3e-9}})
    EXPECT_NEAR(integrate(w.t, w.i, a, b, "t"), pieceCharge(w, a, b), 1e-30) << a << " to " << b;
  // Only the part of an interval inside the window counts: a window inside one interval.
  // Between 1.0 and 1.25 ns the current rises 8 mA/s... at 1.1 ns 0.8 uA, at 1.2 ns 1.6 uA.
  EXPECT_NEAR(integrate(w.t, w.i, 1.1e-9, 1.2e-9, "t"), 0.5 * (0.8e-6 + 1.6e-6) * 0.1e-9, 1e-30);
  // Additive.
  const double m = 1.77e-9;
  EXPECT_NEAR(integrate(w.t, w.i, 1e-9, m, "t") + integrate(w.t, w.i, m, 2.5e-9, "t"), integrate(w.t, w.i, 1e-9, 2.5e-9, "t"),
              1e-30);
  // The window starts and ends on the run's first and last point.
  EXPECT_NO_THROW(integrate(w.t, w.i, 0, 3e-9, "t"));
  // Outside the run, empty, reversed: errors naming where.
  for (const auto& [a, b] : {std::pair<double, double>{-1e-12, 1e-9}, {1e-9, 3.0001e-9}, {1e-9, 1e-9}, {2e-9, 1e-9}}) {
    try {
      integrate(w.t, w.i, a, b, "sample 3, grid point (3, 3)");
      ADD_FAILURE() << a << " to " << b << " integrated";
    } catch (const gbw::Error& e) {
      EXPECT_NE(std::string(e.what()).find("sample 3, grid point (3, 3)"), std::string::npos) << e.what();
    }
  }
  EXPECT_THROW(integrate({0, 1e-9}, {0}, 0, 1e-9, "t"), gbw::Error);            // lengths differ
  EXPECT_THROW(integrate({0}, {0}, 0, 0, "t"), gbw::Error);                     // one point
  EXPECT_THROW(integrate({0, 1e-9, 1e-9}, {0, 1, 2}, 0, 1e-9, "t"), gbw::Error);  // time does not increase
  EXPECT_THROW(integrate({0, 1e-9}, {0, std::nan("")}, 0, 1e-9, "t"), gbw::Error);
}

// A falling input draws its charge out of the pin: the integral is negative and the capacitance
// is its magnitude over the supply; a rising one the same with a positive charge. Mirror images
// give the same capacitance; the sign is kept by integrate and dropped only by capacitancePf.
TEST(InputCharge, FallingEdgeChargeIsNegativeAndItsMagnitudeIsTheCapacitance) {
  // A capacitor of 1.5 fF driven by a 0.2 ns ramp of 1.8 V: i = C dV/dt = 1.5e-15 x 9e9 A.
  const double c = 1.5e-15, vdd = 1.8, ramp = 0.2e-9;
  std::vector<double> t, rise, fall;
  for (int k = 0; k <= 40; ++k) {
    const double x = k * 0.01e-9;  // 0 .. 0.4 ns
    t.push_back(x);
    const double on = (k > 5 && k < 25) ? c * vdd / ramp : 0.0;  // on from the point after 0.05 ns to the one before 0.25 ns
    rise.push_back(on);
    fall.push_back(-on);
  }
  // Ramp from 0.05 to 0.25 ns; the current steps at the ramp's corners (time points there).
  const double qr = integrate(t, rise, t[5], t[25], "rise"), qf = integrate(t, fall, t[5], t[25], "fall");
  EXPECT_GT(qr, 0);
  EXPECT_LT(qf, 0);
  EXPECT_NEAR(qr, -qf, 1e-30);
  EXPECT_NEAR(capacitancePf(qr, vdd), 1.5e-3 * (0.19 / 0.2), 1e-12);  // the trapezoids at the two steps
  EXPECT_DOUBLE_EQ(capacitancePf(qr, vdd), capacitancePf(qf, vdd));
  EXPECT_DOUBLE_EQ(capacitancePf(-2.7e-15, 1.8), 1.5e-3);
  EXPECT_DOUBLE_EQ(capacitancePf(2.7e-15, 1.8), 1.5e-3);
  EXPECT_THROW(capacitancePf(1e-15, 0), gbw::Error);
  EXPECT_THROW(capacitancePf(1e-15, -1.8), gbw::Error);
  EXPECT_THROW(capacitancePf(std::nan(""), 1.8), gbw::Error);
}
