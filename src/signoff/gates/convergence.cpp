#include "signoff/gates/convergence.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "core/error.h"
#include "core/text.h"
#include "signoff/gates/gates.h"

namespace gbw::signoff {
namespace {

double number(const std::string& s, const std::string& where) { return parseNumber(s, where); }

std::string g(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.6g", v);
  return b;
}

}  // namespace

std::vector<ConvergenceRow> readConvergence(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read the convergence runs " + path);
  const std::string header = "group\trun\tcopy\tquantity\tvalue_ns\treference_ns\ttmax_ps\treltol\tref_tmax_ps\tref_reltol";
  std::vector<ConvergenceRow> out;
  bool seen_header = false;
  int lineno = 0;
  for (std::string line; std::getline(in, line);) {
    ++lineno;
    if (line.empty() || line[0] == '#') continue;
    const std::string where = path + ":" + std::to_string(lineno);
    if (!seen_header) {
      if (line != header) throw Error(where + ": not the convergence header");
      seen_header = true;
      continue;
    }
    std::vector<std::string> f;
    std::istringstream s(line);
    for (std::string t; std::getline(s, t, '\t');) f.push_back(t);
    if (f.size() != 10) throw Error(where + ": 10 fields expected, " + std::to_string(f.size()) + " found");
    ConvergenceRow r;
    r.group = f[0];
    r.run = f[1];
    r.copy = f[2];
    r.quantity = f[3];
    if (r.run != "nominal" && r.run.rfind("sample ", 0) != 0) throw Error(where + ": unknown run '" + r.run + "'");
    if (r.quantity != "delay" && r.quantity != "transition") throw Error(where + ": unknown quantity '" + r.quantity + "'");
    r.value_ns = number(f[4], where);
    r.reference_ns = number(f[5], where);
    r.tmax_ps = number(f[6], where);
    r.reltol = number(f[7], where);
    r.ref_tmax_ps = number(f[8], where);
    r.ref_reltol = number(f[9], where);
    out.push_back(r);
  }
  if (!seen_header) throw Error(path + ": no convergence header");
  if (out.empty()) throw Error(path + ": no convergence rows");
  return out;
}

std::size_t largestDifference(const std::vector<ConvergenceRow>& rows) {
  if (rows.empty()) throw Error("no convergence rows");
  std::size_t at = 0;
  double worst = -1;
  for (std::size_t k = 0; k < rows.size(); ++k) {
    const double d = std::fabs(rows[k].value_ns - rows[k].reference_ns);
    if (std::isnan(d)) return k;
    if (d > worst) {
      worst = d;
      at = k;
    }
  }
  return at;
}

std::vector<Verdict> convergenceVerdicts(const std::vector<ConvergenceRow>& rows, std::size_t copies) {
  std::vector<Verdict> v;
  std::set<std::tuple<std::string, std::string, std::string>> seen;
  std::set<std::string> runs, copy_names;
  std::size_t repeated = 0;
  for (const auto& r : rows) {
    const std::string item = "group " + r.group + " " + r.run + " " + r.copy + " " + r.quantity + " (" + g(r.tmax_ps) + " ps, reltol " +
                             g(r.reltol) + ")";
    v.push_back(gateA1(item, r.value_ns, r.reference_ns));
    const bool step_ok = std::fabs(r.ref_tmax_ps - r.tmax_ps * kA1StepRatio) <= 1e-9 * r.tmax_ps;
    const bool rel_ok = std::fabs(r.ref_reltol - r.reltol * kA1ReltolRatio) <= 1e-9 * r.reltol;
    if (!step_ok || !rel_ok)
      v.push_back(makeVerdict("A1", item + " reference settings", false,
                              g(r.ref_tmax_ps) + " ps, reltol " + g(r.ref_reltol),
                              g(r.tmax_ps * kA1StepRatio) + " ps, reltol " + g(r.reltol * kA1ReltolRatio)));
    if (!seen.insert({r.run, r.copy, r.quantity}).second) ++repeated;
    runs.insert(r.run);
    copy_names.insert(r.copy);
  }
  std::string largest;
  if (!rows.empty()) {
    const auto& r = rows[largestDifference(rows)];
    largest = "; largest difference " + g(std::fabs(r.value_ns - r.reference_ns) * 1e3) + " ps (group " + r.group + " " + r.run + " " +
              r.copy + " " + r.quantity + ")";
  }
  const std::size_t want = copies * 2 * 2;
  const bool complete = repeated == 0 && runs.size() == 2 && runs.count("nominal") == 1 && copy_names.size() == copies &&
                        seen.size() == want;
  v.push_back(makeVerdict("A1", "coverage of the convergence runs", complete,
                          std::to_string(seen.size()) + " values of " + std::to_string(copy_names.size()) + " copies in " +
                              std::to_string(runs.size()) + " runs, " + std::to_string(repeated) + " repeated" + largest,
                          std::to_string(want) + " values: " + std::to_string(copies) +
                              " copies x {nominal, one sample} x {delay, transition}, each once"));
  return v;
}

}  // namespace gbw::signoff
