// Gate WV: the bench's worst side-input vector against the independent nominal runs. See
// worst_vector.h.
#include "signoff/gates/worst_vector.h"

#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "core/error.h"
#include "core/text.h"

namespace gbw::signoff {

const char* const kWvCheckPoints[5] = {"0_0", "3_3", "6_6", "0_6", "6_0"};

namespace {

std::string psText(double ns) {
  char b[48];
  std::snprintf(b, sizeof b, "%.4f ps", ns * 1e3);
  return b;
}

std::string setText(const std::set<std::string>& s) {
  std::string t;
  for (const auto& x : s) t += (t.empty() ? "" : ", ") + x;
  return "{" + t + "}";
}

}  // namespace

VectorDelays parseVectorDelays(const std::string& text, const std::string& source) {
  VectorDelays out;
  out.path = source;
  std::istringstream in(text);
  bool header = false;
  int lineno = 0;
  std::size_t rows = 0;
  for (std::string l; std::getline(in, l);) {
    ++lineno;
    if (!l.empty() && l.back() == '\r') l.pop_back();
    if (l.empty() || l[0] == '#') continue;
    const std::string where = source + ":" + std::to_string(lineno);
    const auto c = tabFields(l);
    if (c[0] == "run") {
      if (header) throw Error(where + ": a run row after the header");
      if (c.size() != 3 || c[1].empty()) throw Error(where + ": a run row is 'run<TAB>key<TAB>value'");
      if (!out.run.emplace(c[1], c[2]).second) throw Error(where + ": run key '" + c[1] + "' given again");
      continue;
    }
    if (!header) {
      if (l != "edge\tvector\tpoint\tdelay_ns") throw Error(where + ": no header row 'edge vector point delay_ns'");
      header = true;
      continue;
    }
    if (c.size() != 4) throw Error(where + ": unparsed line (4 fields expected, " + std::to_string(c.size()) + " found)");
    if (c[0] != "rise" && c[0] != "fall") throw Error(where + ": edge '" + c[0] + "' is not rise or fall");
    if (c[1].empty()) throw Error(where + ": empty vector");
    if (c[2].empty()) throw Error(where + ": empty point");
    const double d = parseNumber(c[3], where + ": delay_ns");
    auto& pts = out.delays[c[0]][c[1]];
    if (!pts.emplace(c[2], d).second)
      throw Error(where + ": edge " + c[0] + " vector '" + c[1] + "' point " + c[2] + " given twice");
    bool known = false;
    for (const auto& v : out.order) known = known || v == c[1];
    if (!known) out.order.push_back(c[1]);
    ++rows;
  }
  if (!header) throw Error(source + ": no header row 'edge vector point delay_ns'");
  if (!rows) throw Error(source + ": no delay rows");
  return out;
}

VectorDelays readVectorDelays(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read the independent vector delays " + path);
  std::ostringstream s;
  s << in.rdbuf();
  return parseVectorDelays(s.str(), path);
}

double checkPointMean(const PointDelays& d) {
  std::set<std::string> want(std::begin(kWvCheckPoints), std::end(kWvCheckPoints));
  for (const auto& [p, v] : d)
    if (!want.count(p)) throw Error("point " + p + " is not a check point of the worst-vector check");
  double sum = 0;
  for (const char* p : kWvCheckPoints) {
    const auto it = d.find(p);
    if (it == d.end()) throw Error(std::string("no delay at check point ") + p);
    sum += it->second;
  }
  return sum / static_cast<double>(std::size(kWvCheckPoints));
}

Verdict gateWorstVector(const std::string& item, const std::string& chosen, const std::vector<std::string>& bench_candidates,
                        const std::map<std::string, PointDelays>& independent) {
  char band[64];
  std::snprintf(band, sizeof band, "%g ps", kWvTieBandPs);
  const std::string limit = std::string("the chosen vector's mean independent nominal delay over the check points at least the largest "
                                        "candidate's minus ") +
                            band + " (tie band: L7's floor moved_floor; specification, section 5)";
  auto fail = [&](const std::string& why) { return makeVerdict(kWorstVectorGate, item, false, why, limit); };
  if (bench_candidates.empty()) return fail("could not run: the bench names no candidate vector");
  std::set<std::string> bench(bench_candidates.begin(), bench_candidates.end()), ind;
  if (bench.size() != bench_candidates.size()) return fail("could not run: the bench names a candidate vector twice");
  for (const auto& [v, d] : independent) ind.insert(v);
  if (independent.empty()) return fail("could not run: no independent delay of this edge");
  if (bench != ind)
    return fail("the bench's candidate vectors " + setText(bench) + " are not the independent check's " + setText(ind));
  if (!bench.count(chosen)) return fail("the chosen vector '" + chosen + "' is not a candidate " + setText(bench));
  std::map<std::string, double> mean;
  for (const auto& v : bench_candidates) {
    try {
      mean[v] = checkPointMean(independent.at(v));
    } catch (const std::exception& e) {
      return fail("could not run: vector '" + v + "': " + e.what());
    }
  }
  // The largest mean; ties to the first candidate in the bench's order.
  std::string worst = bench_candidates.front();
  for (const auto& v : bench_candidates)
    if (mean[v] > mean[worst]) worst = v;
  const double short_ps = (mean[worst] - mean[chosen]) * 1e3;
  const bool pass = short_ps <= kWvTieBandPs;  // false for NaN
  char d[64];
  std::snprintf(d, sizeof d, "%.4f ps", short_ps);
  std::string measured = "chosen '" + chosen + "' mean " + psText(mean[chosen]) + ", largest '" + worst + "' mean " +
                         psText(mean[worst]) + " (chosen short by " + d + "; " + std::to_string(bench.size()) +
                         " candidates, " + std::to_string(std::size(kWvCheckPoints)) + " check points)";
  return makeVerdict(kWorstVectorGate, item, pass, measured, limit);
}

}  // namespace gbw::signoff
