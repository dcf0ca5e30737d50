#include "decks/groups.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>

#include "core/error.h"
#include "core/text.h"

namespace gbw::decks {
namespace {

std::string num(double v) { return exactNumber(v); }

double toDouble(const std::string& s, const std::string& where) { return parseNumber(s, where); }

std::vector<std::string> split(const std::string& line, char sep) {
  std::vector<std::string> out;
  std::istringstream f(line);
  for (std::string t; std::getline(f, t, sep);) out.push_back(t);
  return out;
}

}  // namespace

std::vector<std::vector<Copy>> clusterCopies(const std::vector<PilotCopy>& pilot, std::size_t max_groups,
                                             double ramp_start_ns) {
  if (pilot.empty()) throw Error("grouping: no pilot copies");
  if (max_groups == 0) throw Error("grouping: at least one group is needed");
  {
    std::set<Copy> seen;
    for (const auto& p : pilot) {
      if (!(p.transition_ns > 0) || !std::isfinite(p.transition_ns))
        throw Error("grouping: copy " + p.copy.tag() + " has no positive output transition in the pilot");
      if (!(p.stop_ns > ramp_start_ns) || !std::isfinite(p.stop_ns))
        throw Error("grouping: copy " + p.copy.tag() + " stops before the ramps start in the pilot");
      if (!seen.insert(p.copy).second) throw Error("grouping: copy " + p.copy.tag() + " twice in the pilot");
    }
  }
  std::vector<PilotCopy> s = pilot;
  std::sort(s.begin(), s.end(), [](const PilotCopy& a, const PilotCopy& b) {
    if (a.transition_ns != b.transition_ns) return a.transition_ns < b.transition_ns;
    return a.copy < b.copy;
  });
  const std::size_t n = s.size();
  const std::size_t g = std::min(max_groups, n);
  // cost of the group s[a..b): its copies x (latest stop - ramp start) / fastest edge (s[a], sorted).
  // For each end b the starts a are visited from b - 1 down, carrying the latest stop along, so
  // the search is O(groups x copies^2) (four arcs of 98 copies each: 392 copies).
  const double inf = std::numeric_limits<double>::infinity();
  // best[k][b]: least cost of s[0..b) in k groups; cut[k][b]: start of the last group.
  std::vector<std::vector<double>> best(g + 1, std::vector<double>(n + 1, inf));
  std::vector<std::vector<std::size_t>> cut(g + 1, std::vector<std::size_t>(n + 1, 0));
  best[0][0] = 0;
  for (std::size_t k = 1; k <= g; ++k)
    for (std::size_t b = k; b <= n; ++b) {
      double stop = 0;
      for (std::size_t a = b; a-- > k - 1;) {
        stop = std::max(stop, s[a].stop_ns);
        if (best[k - 1][a] == inf) continue;
        const double c = best[k - 1][a] + static_cast<double>(b - a) * (stop - ramp_start_ns) / s[a].transition_ns;
        if (c <= best[k][b]) {  // ties: the earliest start, as an ascending search with < would take
          best[k][b] = c;
          cut[k][b] = a;
        }
      }
    }
  // Exactly g groups: more groups never cost more in this model.
  std::vector<std::vector<Copy>> groups(g);
  std::size_t b = n;
  for (std::size_t k = g; k >= 1; --k) {
    const std::size_t a = cut[k][b];
    for (std::size_t q = a; q < b; ++q) groups[k - 1].push_back(s[q].copy);
    std::sort(groups[k - 1].begin(), groups[k - 1].end());
    b = a;
  }
  return groups;
}

const std::vector<LadderStep>& stepLadder() {
  static const std::vector<LadderStep> ladder = [] {
    std::vector<LadderStep> l;
    for (double s : {8.0, 6.0, 4.0, 3.0, 2.0, 1.5, 1.0, 0.75, 0.5, 0.35, 0.25})
      for (double r : {1e-4, 1e-5}) l.push_back({s, r});
    return l;
  }();
  return ladder;
}

LadderStep referenceOf(const LadderStep& s, double step_ratio, double reltol_ratio) {
  return LadderStep{s.tmax_ps * step_ratio, s.reltol * reltol_ratio};
}

std::size_t ladderStart(double fastest_transition_ns) {
  if (!(fastest_transition_ns > 0)) throw Error("ladder: the fastest transition must be positive");
  const auto& l = stepLadder();
  const double want_ps = fastest_transition_ns * 1e3 / kStartEdgeOverStep;
  std::size_t last = 0;
  for (std::size_t k = 0; k < l.size(); ++k) {
    if (l[k].reltol != 1e-4) continue;
    last = k;
    if (l[k].tmax_ps <= want_ps) return k;
  }
  return last;
}

std::size_t searchLadder(std::size_t start, const std::function<double(std::size_t)>& trial, double margin_ps,
                         std::vector<LadderTrial>* trials) {
  const auto& l = stepLadder();
  if (start >= l.size()) throw Error("ladder: start entry outside the ladder");
  auto run = [&](std::size_t k) {
    const double d = trial(k);
    if (!std::isfinite(d)) throw Error("ladder: the trial at entry " + std::to_string(k) + " gave no difference");
    const bool pass = d <= margin_ps;
    if (trials) trials->push_back({k, d, pass});
    return pass;
  };
  if (run(start)) {
    std::size_t ok = start;
    while (ok > 0 && run(ok - 1)) --ok;
    return ok;
  }
  for (std::size_t k = start + 1; k < l.size(); ++k)
    if (run(k)) return k;
  char b[160];
  std::snprintf(b, sizeof b, "ladder: no entry down to %g ps, reltol %g, is within %g ps of its reference", l.back().tmax_ps,
                l.back().reltol, margin_ps);
  throw Error(b);
}

GroupPilotFigures groupPilotFigures(const std::vector<Copy>& copies, const std::vector<PilotCopy>& pilot) {
  if (copies.empty()) throw Error("grouping: a group without copies");
  GroupPilotFigures f;
  f.fastest_edge_ns = std::numeric_limits<double>::infinity();
  for (const auto& c : copies) {
    const PilotCopy* p = nullptr;
    for (const auto& q : pilot)
      if (q.copy == c) p = &q;
    if (!p) throw Error("grouping: copy " + c.tag() + " has no pilot row");
    f.latest_stop_ns = std::max(f.latest_stop_ns, p->stop_ns);
    f.fastest_edge_ns = std::min(f.fastest_edge_ns, p->transition_ns);
  }
  return f;
}

double groupStopBoundNs(double pilot_stop_ns, double ramp_start_ns) {
  return ramp_start_ns + 2.0 * (pilot_stop_ns - ramp_start_ns) + 1.0;
}

void writeGroups(const std::string& path, const std::vector<GroupPlan>& groups, const std::string& header) {
  std::ofstream o(path);
  if (!o) throw Error("cannot write " + path);
  std::istringstream h(header);
  for (std::string l; std::getline(h, l);) o << "# " << l << '\n';
  o << "group\ttmax_ps\treltol\ttstop_ns\tpilot_stop_ns\tpilot_edge_ns\tcost\ttrials\tcopies\n";
  for (const auto& g : groups) {
    std::string trials, copies;
    for (const auto& t : g.trials)
      trials += (trials.empty() ? "" : ";") + num(stepLadder().at(t.index).tmax_ps) + "/" + num(stepLadder().at(t.index).reltol) +
                ":" + num(t.largest_diff_ps) + (t.pass ? ":pass" : ":fail");
    for (const auto& c : g.copies) copies += (copies.empty() ? "" : ",") + c.tag();
    o << g.id << '\t' << num(g.setting.tmax_ps) << '\t' << num(g.setting.reltol) << '\t' << num(g.tstop_ns) << '\t'
      << num(g.pilot_stop_ns) << '\t' << num(g.pilot_edge_ns) << '\t' << num(g.cost) << '\t' << (trials.empty() ? "-" : trials)
      << '\t' << copies << '\n';
  }
  if (!o) throw Error("write failed: " + path);
}

std::vector<GroupPlan> readGroups(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read " + path);
  std::vector<GroupPlan> out;
  bool header = false;
  int lineno = 0;
  std::set<Copy> seen;
  for (std::string line; std::getline(in, line);) {
    ++lineno;
    if (line.empty() || line[0] == '#') continue;
    const std::string where = path + ":" + std::to_string(lineno);
    if (!header) {
      if (line.rfind("group\ttmax_ps\treltol\ttstop_ns", 0) != 0) throw Error(where + ": not a groups header");
      header = true;
      continue;
    }
    auto c = split(line, '\t');
    if (c.size() == 8 && !line.empty() && line.back() == '\t') c.push_back("");  // an empty copy list
    if (c.size() != 9) throw Error(where + ": 9 fields expected, " + std::to_string(c.size()) + " found");
    if (c[8].empty()) throw Error(where + ": a group without copies");
    GroupPlan g;
    g.id = static_cast<std::size_t>(toDouble(c[0], where));
    g.setting = {toDouble(c[1], where), toDouble(c[2], where)};
    g.tstop_ns = toDouble(c[3], where);
    g.pilot_stop_ns = toDouble(c[4], where);
    g.pilot_edge_ns = toDouble(c[5], where);
    g.cost = toDouble(c[6], where);
    if (!(g.setting.tmax_ps > 0) || !(g.setting.reltol > 0) || !(g.tstop_ns > 0)) throw Error(where + ": settings must be positive");
    if (c[7] != "-") {
      for (const auto& t : split(c[7], ';')) {
        const auto parts = split(t, ':');
        const auto sr = parts.empty() ? std::vector<std::string>{} : split(parts[0], '/');
        if (parts.size() != 3 || sr.size() != 2 || (parts[2] != "pass" && parts[2] != "fail"))
          throw Error(where + ": trial '" + t + "' is not step/reltol:difference:pass|fail");
        const double step = toDouble(sr[0], where), rel = toDouble(sr[1], where);
        const auto& l = stepLadder();
        std::size_t k = 0;
        while (k < l.size() && !(l[k].tmax_ps == step && l[k].reltol == rel)) ++k;
        if (k == l.size()) throw Error(where + ": trial '" + t + "' is not at an entry of the step ladder");
        g.trials.push_back({k, toDouble(parts[1], where), parts[2] == "pass"});
      }
    }
    for (const auto& t : split(c[8], ',')) {
      g.copies.push_back(parseCopy(t));
      if (!seen.insert(g.copies.back()).second) throw Error(where + ": copy " + t + " is in two groups");
    }
    if (g.copies.empty()) throw Error(where + ": a group without copies");
    out.push_back(std::move(g));
  }
  if (!header) throw Error(path + ": no groups header");
  if (out.empty()) throw Error(path + ": no groups");
  return out;
}

}  // namespace gbw::decks
