#include "signoff/gates/gates.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "core/error.h"

namespace gbw::signoff {
namespace {

std::string ps(double v) {
  char b[48];
  std::snprintf(b, sizeof b, "%.4f ps", v);
  return b;
}
std::string pct(double v) {
  char b[48];
  std::snprintf(b, sizeof b, "%.2f %%", v * 100);
  return b;
}

Verdict make(const char* gate, const std::string& item, bool pass, const std::string& measured, const std::string& limit) {
  return makeVerdict(gate, item, pass, measured, limit);
}

bool finite(double a, double b) { return std::isfinite(a) && std::isfinite(b); }

}  // namespace

double valueDenominatorPs(double value_ps) {
  return std::fabs(value_ps) < kZ1NearZeroPs ? kZ1NearZeroPs : std::fabs(value_ps);
}

Verdict gateL1(const std::string& item, double w, double ind) {
  const double d = std::fabs(w - ind) * 1e3, ref = std::fabs(ind) * 1e3;
  const bool ok = finite(w, ind) && w >= 0 && d <= kL1SigmaAbsPs && d <= kL1SigmaRel * ref;
  return make("L1", item, ok,
              "|" + ps(w * 1e3) + " - " + ps(ind * 1e3) + "| = " + ps(d) + " (" + (ref > 0 ? pct(d / ref) : std::string("inf %")) + " of the independent sigma)",
              ps(kL1SigmaAbsPs) + " and " + pct(kL1SigmaRel) + ", both");
}

Verdict gateL2(const std::string& item, double w, double ind) {
  const double d = std::fabs(w - ind) * 1e3;
  const double lim = std::max(kL2MeanRel * valueDenominatorPs(ind * 1e3), kL2MeanAbsPs);
  return make("L2", item, finite(w, ind) && d <= lim,
              "|" + ps(w * 1e3) + " - " + ps(ind * 1e3) + "| = " + ps(d),
              pct(kL2MeanRel) + " of the value or " + ps(kL2MeanAbsPs) + ", whichever is larger: " + ps(lim));
}

Verdict gateL3Mean(const std::string& item, double w, double ind) {
  const double d = std::fabs(w - ind) * 1e3;
  const double lim = std::max(kL3MeanAbsPs, kL3MeanRel * valueDenominatorPs(ind * 1e3));
  return make("L3", item, finite(w, ind) && d <= lim,
              "mean |" + ps(w * 1e3) + " - " + ps(ind * 1e3) + "| = " + ps(d),
              ps(kL3MeanAbsPs) + " or " + pct(kL3MeanRel) + " of the value, whichever is larger: " + ps(lim));
}

Verdict gateL3Sigma(const std::string& item, double w, double ind) {
  const double d = std::fabs(w - ind) * 1e3, ref = std::fabs(ind) * 1e3;
  const bool ok = finite(w, ind) && w >= 0 && d <= kL3SigmaAbsPs && d <= kL3SigmaRel * ref;
  return make("L3", item, ok,
              "sigma |" + ps(w * 1e3) + " - " + ps(ind * 1e3) + "| = " + ps(d) + " (" + (ref > 0 ? pct(d / ref) : std::string("inf %")) + " of the independent sigma)",
              ps(kL3SigmaAbsPs) + " and " + pct(kL3SigmaRel) + ", both");
}

Verdict gateL5(const std::string& item, const std::vector<std::pair<double, double>>& pairs,
               const std::vector<std::string>& labels) {
  if (pairs.empty()) return make("L5", item, false, "no values", pct(kL5MedianRel));
  const bool named = labels.size() == pairs.size();
  std::vector<std::pair<double, std::size_t>> err;  // error, index of the pair
  for (std::size_t k = 0; k < pairs.size(); ++k) {
    const auto& [w, s] = pairs[k];
    if (!finite(w, s))
      return make("L5", item, false, "a value is not a number" + (named ? " (" + labels[k] + ")" : std::string()), pct(kL5MedianRel));
    const double den = std::max(std::fabs(s) * 1e3, kL5FloorPs);
    err.emplace_back(std::fabs(w - s) * 1e3 / den, k);
  }
  std::sort(err.begin(), err.end());
  const std::size_t n = err.size();
  const double med = n % 2 ? err[n / 2].first : 0.5 * (err[n / 2 - 1].first + err[n / 2].first);
  auto at = [&](const std::pair<double, std::size_t>& e) {
    return pct(e.first) + (named ? " (" + labels[e.second] + ")" : std::string());
  };
  std::string m = "median " + pct(med) + " over " + std::to_string(n) + " values";
  if (n % 2 == 0 && n >= 2)
    m += " (mean of the middle two, " + pct(err[n / 2 - 1].first) + " and " + pct(err[n / 2].first) + ")";
  m += " (least " + at(err.front()) + ", greatest " + at(err.back()) + ")";
  return make("L5", item, med <= kL5MedianRel, m, pct(kL5MedianRel));
}

Verdict gateA1(const std::string& item, double v, double h) {
  const double d = std::fabs(v - h) * 1e3;
  return make("A1", item, finite(v, h) && d <= kA1ConvergencePs, "|" + ps(v * 1e3) + " - " + ps(h * 1e3) + "| = " + ps(d),
              ps(kA1ConvergencePs));
}

Verdict gateDeckLoads(const std::string& item, int most, int records) {
  const bool pass = records >= 1 && most == 1;
  return make("S8", item, pass,
              records < 1 ? std::string("no deck-load record") :
                            std::to_string(most) + " loads in one worker (" + std::to_string(records) + " workers recorded)",
              "1 load per worker");
}

std::vector<CheckPoint> checkPoints(const std::vector<double>& s, const std::vector<double>& c) {
  if (s.size() != 7 || c.size() != 7)
    throw Error("check points need 7x7 index grids, got " + std::to_string(s.size()) + "x" + std::to_string(c.size()));
  for (std::size_t k = 1; k < 7; ++k)
    if (!(s[k] > s[k - 1]) || !(c[k] > c[k - 1]) || s[0] <= 0 || c[0] <= 0)
      throw Error("check points need positive, strictly increasing index grids");
  std::vector<CheckPoint> out;
  const int grid[9][2] = {{0, 0}, {1, 1}, {2, 2}, {3, 3}, {4, 4}, {5, 5}, {6, 6}, {0, 6}, {6, 0}};
  for (const auto& g : grid) {
    CheckPoint p;
    p.name = "g" + std::to_string(g[0]) + "_" + std::to_string(g[1]);
    p.kind = "grid";
    p.i = g[0];
    p.j = g[1];
    p.slew_ns = s[g[0]];
    p.load_pf = c[g[1]];
    out.push_back(p);
  }
  const int off[3][4] = {{1, 2, 2, 3}, {3, 4, 4, 5}, {5, 6, 5, 6}};
  for (int k = 0; k < 3; ++k) {
    CheckPoint p;
    p.name = "o" + std::to_string(k + 1);
    p.kind = "offgrid";
    p.slew_ns = std::sqrt(s[off[k][0]] * s[off[k][1]]);
    p.load_pf = std::sqrt(c[off[k][2]] * c[off[k][3]]);
    out.push_back(p);
  }
  return out;
}

}  // namespace gbw::signoff
