// Units and template axes of a written table (axes.h).
#include "liberty/axes.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>

#include "core/error.h"

namespace gbw::liberty {
namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::string trim(const std::string& s) {
  const auto a = s.find_first_not_of(" \t\r\n");
  if (a == std::string::npos) return "";
  const auto b = s.find_last_not_of(" \t\r\n");
  return s.substr(a, b - a + 1);
}

// A positive finite number at the start of s; `rest` gets what follows it (trimmed).
bool leadingNumber(const std::string& s, double& v, std::string& rest) {
  const std::string t = trim(s);
  const char* b = t.c_str();
  char* end = nullptr;
  errno = 0;
  v = std::strtod(b, &end);
  if (end == b || errno == ERANGE || !std::isfinite(v) || !(v > 0)) return false;
  rest = trim(std::string(end));
  return true;
}

}  // namespace

Units readUnits(const Library& lib) {
  Units u;
  int time_count = 0;
  for (const auto& a : lib.attrs)
    if (a.first == "time_unit") {
      ++time_count;
      u.time_text = a.second;
    }
  if (time_count == 0) throw Error("Liberty " + lib.name + ": no time_unit");
  if (time_count > 1) throw Error("Liberty " + lib.name + ": time_unit given " + std::to_string(time_count) + " times");
  {
    double v = 0;
    std::string unit;
    if (!leadingNumber(u.time_text, v, unit)) throw Error("Liberty " + lib.name + ": time_unit \"" + u.time_text + "\" is not understood");
    unit = lower(unit);
    double ns = 0;
    if (unit == "ps")
      ns = 1e-3;
    else if (unit == "ns")
      ns = 1.0;
    else if (unit == "us")
      ns = 1e3;
    else
      throw Error("Liberty " + lib.name + ": time_unit \"" + u.time_text + "\" has an unknown unit (ps, ns or us expected)");
    u.ns_per_time_unit = v * ns;
  }
  int cap_count = 0;
  std::vector<std::string> cap;
  for (const auto& c : lib.complex_attrs)
    if (c.first == "capacitive_load_unit") {
      ++cap_count;
      cap = c.second;
    }
  if (cap_count == 0) throw Error("Liberty " + lib.name + ": no capacitive_load_unit");
  if (cap_count > 1)
    throw Error("Liberty " + lib.name + ": capacitive_load_unit given " + std::to_string(cap_count) + " times");
  for (std::size_t k = 0; k < cap.size(); ++k) u.cap_text += (k ? ", " : "") + cap[k];
  if (cap.size() != 2) throw Error("Liberty " + lib.name + ": capacitive_load_unit (" + u.cap_text + ") is not (number, unit)");
  double v = 0;
  std::string rest;
  if (!leadingNumber(cap[0], v, rest) || !rest.empty())
    throw Error("Liberty " + lib.name + ": capacitive_load_unit (" + u.cap_text + ") does not start with a positive number");
  const std::string unit = lower(trim(cap[1]));
  if (unit == "pf")
    u.pf_per_cap_unit = v;
  else if (unit == "ff")
    u.pf_per_cap_unit = v * 1e-3;
  else
    throw Error("Liberty " + lib.name + ": capacitive_load_unit (" + u.cap_text + ") has an unknown unit (pf or ff expected)");
  return u;
}

const TableTemplate& templateOf(const Library& lib, const Table& t) {
  const std::string where = "Liberty " + lib.name + ": table " + t.name + " (line " + std::to_string(t.line) + ")";
  if (t.template_name.empty()) throw Error(where + " names no lu_table_template");
  const TableTemplate* found = nullptr;
  int n = 0;
  for (const auto& tp : lib.templates)
    if (tp.name == t.template_name) {
      found = &tp;
      ++n;
    }
  if (!found) throw Error(where + " uses template '" + t.template_name + "', not an lu_table_template of the library");
  if (n > 1) throw Error(where + ": the library holds " + std::to_string(n) + " lu_table_template groups named '" + t.template_name + "'");
  return *found;
}

TimingTable::TimingTable(const Library& lib, const Table& t) : t_(&t), units_(readUnits(lib)) {
  const std::string where = "Liberty " + lib.name + ": table " + t.name + " (line " + std::to_string(t.line) + ")";
  const TableTemplate& tp = templateOf(lib, t);
  if (tp.variable_1 == kSlewVariable && tp.variable_2 == kLoadVariable)
    slew_first_ = true;
  else if (tp.variable_1 == kLoadVariable && tp.variable_2 == kSlewVariable)
    slew_first_ = false;
  else
    throw Error(where + ": template " + tp.name + " has variables '" + tp.variable_1 + "', '" + tp.variable_2 + "', not " +
                kSlewVariable + " and " + kLoadVariable);
  if (t.index1.empty() || t.index2.empty())
    throw Error(where + " is not a 2-D table (index_1 " + std::to_string(t.index1.size()) + ", index_2 " +
                std::to_string(t.index2.size()) + " values)");
  if (t.values.size() != t.index1.size() * t.index2.size())
    throw Error(where + " holds " + std::to_string(t.values.size()) + " values, its indexes give " +
                std::to_string(t.index1.size() * t.index2.size()));
}

std::vector<double> TimingTable::slewsNs() const {
  std::vector<double> out;
  for (double x : slew_first_ ? t_->index1 : t_->index2) out.push_back(x * units_.ns_per_time_unit);
  return out;
}

std::vector<double> TimingTable::loadsPf() const {
  std::vector<double> out;
  for (double x : slew_first_ ? t_->index2 : t_->index1) out.push_back(x * units_.pf_per_cap_unit);
  return out;
}

double TimingTable::valueNs(std::size_t i, std::size_t j) const {
  return (slew_first_ ? t_->at(i, j) : t_->at(j, i)) * units_.ns_per_time_unit;
}

double TimingTable::interpolateNs(double slew_ns, double load_pf) const {
  const double s = slew_ns / units_.ns_per_time_unit, c = load_pf / units_.pf_per_cap_unit;
  return (slew_first_ ? interpolate(*t_, s, c) : interpolate(*t_, c, s)) * units_.ns_per_time_unit;
}

}  // namespace gbw::liberty
