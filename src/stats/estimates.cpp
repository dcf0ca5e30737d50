#include "stats/estimates.h"

#include <cmath>

#include "core/error.h"

namespace gbw::stats {

double mean(const std::vector<double>& x) {
  if (x.empty()) throw Error("mean of an empty set");
  double s = 0;
  for (double v : x) s += v;
  return s / static_cast<double>(x.size());
}

double stddev(const std::vector<double>& x) {
  if (x.size() < 2) throw Error("standard deviation needs at least 2 values");
  const double m = mean(x);
  double s = 0;
  for (double v : x) s += (v - m) * (v - m);
  return std::sqrt(s / static_cast<double>(x.size() - 1));
}

double skewness(const std::vector<double>& x) {
  if (x.size() < 3) throw Error("skewness needs at least 3 values");
  const double m = mean(x);
  double m2 = 0, m3 = 0;
  for (double v : x) {
    const double d = v - m;
    m2 += d * d;
    m3 += d * d * d;
  }
  m2 /= static_cast<double>(x.size());
  m3 /= static_cast<double>(x.size());
  if (m2 <= 0) throw Error("skewness of a set with no spread");
  return m3 / std::pow(m2, 1.5);
}

}  // namespace gbw::stats
