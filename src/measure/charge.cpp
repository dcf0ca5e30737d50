#include "measure/charge.h"

#include <cmath>
#include <cstdio>

#include "core/error.h"

namespace gbw::measure {
namespace {

std::string fmt(double v) {
  char b[48];
  std::snprintf(b, sizeof b, "%.9g", v);
  return b;
}

}  // namespace

double integrate(const std::vector<double>& t, const std::vector<double>& i, double t0, double t1, const std::string& where) {
  if (t.size() != i.size()) throw Error(where + ": the time and current vectors differ in length");
  if (t.size() < 2) throw Error(where + ": fewer than two time points to integrate over");
  if (!std::isfinite(t0) || !std::isfinite(t1) || !(t1 > t0))
    throw Error(where + ": the integration window " + fmt(t0) + " s to " + fmt(t1) + " s is empty");
  if (t0 < t.front() || t1 > t.back())
    throw Error(where + ": the integration window " + fmt(t0) + " s to " + fmt(t1) + " s reaches outside the run (" +
                fmt(t.front()) + " s to " + fmt(t.back()) + " s)");
  for (std::size_t k = 0; k < t.size(); ++k) {
    if (!std::isfinite(t[k]) || !std::isfinite(i[k])) throw Error(where + ": a time point or current that is not finite");
    if (k && !(t[k] > t[k - 1])) throw Error(where + ": the time points do not increase at point " + std::to_string(k));
  }
  // The current at time x, linear inside the interval [t[k], t[k+1]].
  auto at = [&](std::size_t k, double x) { return i[k] + (i[k + 1] - i[k]) * (x - t[k]) / (t[k + 1] - t[k]); };
  double q = 0;
  for (std::size_t k = 0; k + 1 < t.size(); ++k) {
    const double a = std::max(t[k], t0), b = std::min(t[k + 1], t1);
    if (!(b > a)) continue;
    q += 0.5 * (at(k, a) + at(k, b)) * (b - a);
  }
  return q;
}

double capacitancePf(double charge_c, double supply_v) {
  if (!(supply_v > 0) || !std::isfinite(supply_v)) throw Error("pin capacitance: the supply must be positive");
  if (!std::isfinite(charge_c)) throw Error("pin capacitance: the charge is not finite");
  return std::fabs(charge_c) / supply_v * 1e12;
}

}  // namespace gbw::measure
