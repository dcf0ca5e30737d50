#include "measure/crossing.h"

#include <cmath>
#include <cstdio>

#include "core/error.h"

namespace gbw::measure {
namespace {

double lagrange(const double* x, const double* y, int n, double at) {
  double s = 0;
  for (int i = 0; i < n; ++i) {
    double p = y[i];
    for (int j = 0; j < n; ++j)
      if (j != i) p *= (at - x[j]) / (x[i] - x[j]);
    s += p;
  }
  return s;
}

std::string fmt(double v) {
  char b[48];
  std::snprintf(b, sizeof b, "%.6g", v);
  return b;
}

// Value of the waveform at time tt (linear between samples).
double valueAt(const std::vector<double>& t, const std::vector<double>& v, double tt) {
  if (tt <= t.front()) return v.front();
  if (tt >= t.back()) return v.back();
  std::size_t lo = 0, hi = t.size() - 1;
  while (hi - lo > 1) {
    const std::size_t mid = (lo + hi) / 2;
    (t[mid] <= tt ? lo : hi) = mid;
  }
  const double f = (tt - t[lo]) / (t[hi] - t[lo]);
  return v[lo] + f * (v[hi] - v[lo]);
}

}  // namespace

bool crossing(const std::vector<double>& t, const std::vector<double>& v, double level, bool rising,
              double t_from, double t_to, Interp interp, double* at) {
  if (t.size() != v.size() || t.size() < 2) return false;
  for (std::size_t k = 1; k < t.size(); ++k) {
    if (t[k] < t_from) continue;
    if (t[k - 1] > t_to) break;
    const double a = v[k - 1] - level, b = v[k] - level;
    const bool cross = rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
    if (!cross) continue;
    double x = t[k - 1] + (t[k] - t[k - 1]) * (a / (a - b));  // linear
    if (interp == Interp::cubic && k >= 2 && k + 1 < t.size()) {
      const double xs[4] = {t[k - 2], t[k - 1], t[k], t[k + 1]};
      const double ys[4] = {v[k - 2] - level, v[k - 1] - level, v[k] - level, v[k + 1] - level};
      // The cubic equals the samples at t[k-1] and t[k], so it changes sign in between:
      // bisection finds its root there.
      double lo = t[k - 1], hi = t[k];
      double flo = ys[1];
      for (int it = 0; it < 80; ++it) {
        const double mid = 0.5 * (lo + hi);
        const double fm = lagrange(xs, ys, 4, mid);
        if ((fm < 0) == (flo < 0)) {
          lo = mid;
          flo = fm;
        } else {
          hi = mid;
        }
      }
      x = 0.5 * (lo + hi);
    }
    if (x < t_from || x > t_to) continue;
    *at = x;
    return true;
  }
  return false;
}

EdgeResult measureEdge(const std::vector<double>& t, const std::vector<double>& vin,
                       const std::vector<double>& vout, const EdgeWindow& w, const EdgeLevels& lv,
                       const std::string& where) {
  const std::string edge = std::string(w.output_rising ? "rise" : "fall") + " edge";
  const double vdd = lv.supply;
  // Output settled at its starting rail when the input edge starts, and at its final rail when
  // the window ends.
  const double v0 = valueAt(t, vout, w.t_from), v1 = valueAt(t, vout, w.t_to);
  const double start_rail = w.output_rising ? 0.0 : vdd, end_rail = w.output_rising ? vdd : 0.0;
  if (std::fabs(v0 - start_rail) > lv.settle * vdd)
    throw Error(where + ", " + edge + ": output at " + fmt(v0) + " V when the input edge starts (rail " + fmt(start_rail) + " V): not settled");
  if (lv.end_level >= 0) {
    // Past the stop level toward the final rail (a tolerance of 1e-3 of the supply for the
    // sample on which the run stopped).
    const double level = lv.end_level * vdd;
    const bool past = w.output_rising ? v1 >= level - 1e-3 * vdd : v1 <= level + 1e-3 * vdd;
    if (!past)
      throw Error(where + ", " + edge + ": output at " + fmt(v1) + " V at the end of the run, short of its stop level " + fmt(level) + " V: the edge is incomplete");
  } else if (std::fabs(v1 - end_rail) > lv.settle * vdd) {
    throw Error(where + ", " + edge + ": output at " + fmt(v1) + " V at the end of the edge's window (rail " + fmt(end_rail) + " V): not settled");
  }
  double tin = 0, tout = 0, ta = 0, tb = 0;
  if (!crossing(t, vin, lv.input_threshold * vdd, w.input_rising, w.t_from, w.t_to, Interp::linear, &tin))
    throw Error(where + ", " + edge + ": input never crossed its threshold " + fmt(lv.input_threshold * vdd) + " V");
  if (!crossing(t, vout, lv.output_threshold * vdd, w.output_rising, w.t_from, w.t_to, Interp::cubic, &tout))
    throw Error(where + ", " + edge + ": output never crossed its threshold " + fmt(lv.output_threshold * vdd) + " V");
  const double first = w.output_rising ? lv.slew_lower : lv.slew_upper;
  const double second = w.output_rising ? lv.slew_upper : lv.slew_lower;
  if (!crossing(t, vout, first * vdd, w.output_rising, w.t_from, w.t_to, Interp::cubic, &ta))
    throw Error(where + ", " + edge + ": output never crossed " + fmt(first * vdd) + " V");
  if (!crossing(t, vout, second * vdd, w.output_rising, ta, w.t_to, Interp::cubic, &tb))
    throw Error(where + ", " + edge + ": output never crossed " + fmt(second * vdd) + " V");
  EdgeResult r;
  r.delay_ns = (tout - tin) * 1e9;
  r.transition_ns = (tb - ta) * 1e9 / lv.derate;
  return r;
}

}  // namespace gbw::measure
