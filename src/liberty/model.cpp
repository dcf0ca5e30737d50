// Accessors of the typed Liberty model and table interpolation.
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <string>

#include "core/error.h"
#include "liberty/model.h"

namespace gbw::liberty {

const Table* TimingGroup::table(const std::string& n) const {
  for (const auto& t : tables)
    if (t.name == n) return &t;
  return nullptr;
}

Table* TimingGroup::table(const std::string& n) {
  for (auto& t : tables)
    if (t.name == n) return &t;
  return nullptr;
}

const Pin* Cell::pin(const std::string& n) const {
  for (const auto& p : pins)
    if (p.name == n) return &p;
  return nullptr;
}

const Cell* Library::cell(const std::string& n) const {
  for (const auto& c : cells)
    if (c.name == n) return &c;
  return nullptr;
}

std::optional<std::string> Library::attr(const std::string& n) const {
  for (const auto& a : attrs)
    if (a.first == n) return a.second;
  return std::nullopt;
}

std::optional<double> Library::number(const std::string& n) const {
  auto a = attr(n);
  if (!a) return std::nullopt;
  const char* s = a->c_str();
  char* end = nullptr;
  errno = 0;
  double v = std::strtod(s, &end);
  if (end == s) return std::nullopt;
  while (*end == ' ' || *end == '\t') ++end;
  if (*end != '\0' || errno == ERANGE) return std::nullopt;
  return v;
}

namespace {

// Index of the interval [axis[i], axis[i+1]] used for x: inside the axis the interval holding x,
// below it the first interval and above it the last (linear extrapolation, as OpenSTA's
// findAxisIndex does).
std::size_t intervalOf(const std::vector<double>& axis, double x) {
  const std::size_t n = axis.size();
  if (n < 2) return 0;
  if (x <= axis[0]) return 0;
  if (x >= axis[n - 1]) return n - 2;
  std::size_t lo = 0, hi = n - 1;  // axis[lo] <= x < axis[hi]
  while (hi - lo > 1) {
    std::size_t mid = (lo + hi) / 2;
    if (x >= axis[mid])
      lo = mid;
    else
      hi = mid;
  }
  return lo;
}

void checkAxis(const Table& t, const std::vector<double>& axis, const char* which) {
  for (std::size_t i = 1; i < axis.size(); ++i)
    if (!(axis[i] > axis[i - 1]))
      throw Error("Liberty table " + t.name + " (line " + std::to_string(t.line) + "): " + which +
                  " is not strictly increasing at position " + std::to_string(i));
}

}  // namespace

double interpolate(const Table& t, double x1, double x2) {
  const std::size_t n1 = t.index1.size(), n2 = t.index2.size();
  const std::string where = "Liberty table " + t.name + " (line " + std::to_string(t.line) + ")";
  if (n1 == 0 && n2 == 0) {
    if (t.values.size() != 1)
      throw Error(where + ": scalar table holds " + std::to_string(t.values.size()) +
                  " values, expected 1");
    return t.values[0];
  }
  if (n1 == 0) throw Error(where + ": index_2 without index_1");
  checkAxis(t, t.index1, "index_1");
  checkAxis(t, t.index2, "index_2");
  if (n2 == 0) {
    // One-dimensional table on index_1.
    if (t.values.size() != n1)
      throw Error(where + ": holds " + std::to_string(t.values.size()) + " values, index_1 has " +
                  std::to_string(n1));
    if (n1 == 1) return t.values[0];
    const std::size_t i = intervalOf(t.index1, x1);
    const double d = (x1 - t.index1[i]) / (t.index1[i + 1] - t.index1[i]);
    return (1.0 - d) * t.values[i] + d * t.values[i + 1];
  }
  if (t.values.size() != n1 * n2)
    throw Error(where + ": holds " + std::to_string(t.values.size()) + " values, indexes give " +
                std::to_string(n1) + " x " + std::to_string(n2));
  if (n1 == 1 && n2 == 1) return t.values[0];
  if (n1 == 1) {
    const std::size_t j = intervalOf(t.index2, x2);
    const double d = (x2 - t.index2[j]) / (t.index2[j + 1] - t.index2[j]);
    return (1.0 - d) * t.values[j] + d * t.values[j + 1];
  }
  if (n2 == 1) {
    const std::size_t i = intervalOf(t.index1, x1);
    const double d = (x1 - t.index1[i]) / (t.index1[i + 1] - t.index1[i]);
    return (1.0 - d) * t.values[i] + d * t.values[i + 1];
  }
  const std::size_t i = intervalOf(t.index1, x1);
  const std::size_t j = intervalOf(t.index2, x2);
  const double d1 = (x1 - t.index1[i]) / (t.index1[i + 1] - t.index1[i]);
  const double d2 = (x2 - t.index2[j]) / (t.index2[j + 1] - t.index2[j]);
  const double y00 = t.at(i, j), y01 = t.at(i, j + 1);
  const double y10 = t.at(i + 1, j), y11 = t.at(i + 1, j + 1);
  return (1.0 - d1) * (1.0 - d2) * y00 + d1 * (1.0 - d2) * y10 + d1 * d2 * y11 +
         (1.0 - d1) * d2 * y01;
}

}  // namespace gbw::liberty
