// Estimates of the specification, section 4: sample mean, sample standard deviation (n - 1) and
// the standardized sample skewness.
#pragma once
#include <vector>

namespace gbw::stats {

double mean(const std::vector<double>& x);    // throws gbw::Error on an empty set
double stddev(const std::vector<double>& x);  // n - 1; throws for fewer than 2 values
// g1 = m3 / m2^1.5 with central moments over n (the standardized sample skewness).
double skewness(const std::vector<double>& x);

}  // namespace gbw::stats
