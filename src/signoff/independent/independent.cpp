// The independent Monte Carlo check (GuardbandWatch specification, section 7). See independent.h.
#include "signoff/independent/independent.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <array>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "core/error.h"
#include "signoff/independent/cdl.h"
#include "signoff/independent/liberty_scan.h"

#include "signoff/independent/textio.h"

namespace gbw::independent {

namespace fs = std::filesystem;

namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::string trim(const std::string& s) {
  const auto b = s.find_first_not_of(" \t\r\n");
  if (b == std::string::npos) return "";
  const auto e = s.find_last_not_of(" \t\r\n");
  return s.substr(b, e - b + 1);
}

std::vector<std::string> splitWs(const std::string& s) {
  std::vector<std::string> out;
  std::istringstream is(s);
  std::string t;
  while (is >> t) out.push_back(t);
  return out;
}

std::vector<std::string> splitChar(const std::string& s, char sep) {
  std::vector<std::string> out;
  std::string cur;
  for (char c : s) {
    if (c == sep) {
      out.push_back(cur);
      cur.clear();
    } else if (c != '\r') {
      cur += c;
    }
  }
  out.push_back(cur);
  return out;
}

std::vector<std::string> lines(const std::string& text) {
  std::vector<std::string> out;
  std::string cur;
  for (char c : text) {
    if (c == '\n') {
      out.push_back(cur);
      cur.clear();
    } else {
      cur += c;
    }
  }
  if (!cur.empty()) out.push_back(cur);
  return out;
}

// A finite number that is the whole of `s`; throws naming `what`.
double parseNumber(const std::string& s, const std::string& what) {
  const std::string t = trim(s);
  if (t.empty()) throw Error(what + ": empty where a number was expected");
  char* end = nullptr;
  errno = 0;
  const double v = std::strtod(t.c_str(), &end);
  if (end != t.c_str() + t.size() || errno == ERANGE || !std::isfinite(v))
    throw Error(what + ": '" + t + "' is not a finite number");
  return v;
}

// A fraction as a percentage for the reader (10 significant digits: 0.55 prints 55).
std::string pct(double fraction) {
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.10g", fraction * 100);
  return buf;
}

bool isComment(const std::string& line) {
  const std::string t = trim(line);
  return t.empty() || t[0] == '#';
}

}  // namespace

// ---- Inputs ------------------------------------------------------------------------------------

SampleSet parseSamples(const std::string& text, const std::string& source) {
  SampleSet s;
  bool header = false;
  int no = 0;
  for (const auto& l : lines(text)) {
    ++no;
    if (l.rfind("# generator:", 0) == 0) {
      // "# generator: <name and parameters>, seed <N>": the digits after the last ", seed ".
      const auto k = l.rfind(", seed ");
      const std::string where = source + " line " + std::to_string(no);
      if (k == std::string::npos) throw Error(where + ": the generator line names no seed (', seed N')");
      const std::string n = trim(l.substr(k + 7));
      if (n.empty() || n.size() > 20 || n.find_first_not_of("0123456789") != std::string::npos)
        throw Error(where + ": the seed '" + n + "' is not a whole number");
      if (!s.seed.empty()) throw Error(where + ": a second generator line");
      s.seed = n;
      continue;
    }
    if (isComment(l)) continue;
    const auto f = splitChar(l, '\t');
    const std::string where = source + " line " + std::to_string(no);
    if (!header) {
      if (f.size() < 2 || trim(f[0]) != "sample")
        throw Error(where + ": header 'sample<TAB><device>...' expected");
      for (std::size_t i = 1; i < f.size(); ++i) {
        const std::string d = trim(f[i]);
        if (d.empty()) throw Error(where + ": empty device column name");
        for (const auto& o : s.devices)
          if (lower(o) == lower(d)) throw Error(where + ": device column " + d + " twice");
        s.devices.push_back(d);
      }
      header = true;
      continue;
    }
    if (f.size() != s.devices.size() + 1)
      throw Error(where + ": " + std::to_string(f.size()) + " fields, expected " +
                  std::to_string(s.devices.size() + 1));
    const std::string id = trim(f[0]);
    if (id.empty()) throw Error(where + ": empty sample id");
    for (const auto& o : s.ids)
      if (o == id) throw Error(where + ": sample " + id + " twice");
    std::vector<double> z;
    for (std::size_t i = 1; i < f.size(); ++i)
      z.push_back(parseNumber(f[i], where + " sample " + id + " device " + s.devices[i - 1]));
    s.ids.push_back(id);
    s.z.push_back(std::move(z));
  }
  if (!header) throw Error(source + ": no header line 'sample<TAB>...'");
  if (s.ids.empty()) throw Error(source + ": no samples");
  return s;
}

std::string fnv1a64(const std::string& bytes) {
  std::uint64_t h = 0xcbf29ce484222325ull;
  for (const char c : bytes) {
    h ^= static_cast<std::uint64_t>(static_cast<unsigned char>(c));
    h *= 0x100000001b3ull;
  }
  char buf[32];
  std::snprintf(buf, sizeof buf, "fnv1a64:%016llx", static_cast<unsigned long long>(h));
  return buf;
}

std::vector<Point> parsePoints(const std::string& text, const std::string& source) {
  std::vector<Point> pts;
  int c_point = -1, c_kind = -1, c_slew = -1, c_load = -1, c_i = -1, c_j = -1;
  std::size_t ncol = 0;
  bool header = false;
  int no = 0;
  for (const auto& l : lines(text)) {
    ++no;
    if (isComment(l)) continue;
    const auto f = splitChar(l, '\t');
    const std::string where = source + " line " + std::to_string(no);
    if (!header) {
      for (std::size_t i = 0; i < f.size(); ++i) {
        const std::string h = trim(f[i]);
        if (h == "point") c_point = static_cast<int>(i);
        if (h == "kind") c_kind = static_cast<int>(i);
        if (h == "slew_ns") c_slew = static_cast<int>(i);
        if (h == "load_pf") c_load = static_cast<int>(i);
        if (h == "i") c_i = static_cast<int>(i);
        if (h == "j") c_j = static_cast<int>(i);
      }
      if (c_point < 0 || c_slew < 0 || c_load < 0)
        throw Error(where + ": header with columns point, slew_ns and load_pf expected");
      ncol = f.size();
      header = true;
      continue;
    }
    if (f.size() != ncol)
      throw Error(where + ": " + std::to_string(f.size()) + " fields, expected " +
                  std::to_string(ncol));
    Point p;
    p.name = trim(f[c_point]);
    if (p.name.empty()) throw Error(where + ": empty point name");
    for (const auto& o : pts)
      if (o.name == p.name) throw Error(where + ": point " + p.name + " twice");
    if (c_kind >= 0) p.kind = trim(f[c_kind]);
    p.slew_ns = parseNumber(f[c_slew], where + " point " + p.name + " slew_ns");
    p.load_pf = parseNumber(f[c_load], where + " point " + p.name + " load_pf");
    if (!(p.slew_ns > 0)) throw Error(where + ": point " + p.name + " slew_ns must be > 0");
    if (p.load_pf < 0) throw Error(where + ": point " + p.name + " load_pf must be >= 0");
    // Grid indexes: a whole number >= 0, or "-" (an off-grid point).
    auto index = [&](int c, const char* what) {
      if (c < 0) return -1;
      const std::string t = trim(f[c]);
      if (t == "-") return -1;
      if (t.empty() || t.size() > 4 || t.find_first_not_of("0123456789") != std::string::npos)
        throw Error(where + ": point " + p.name + " " + what + " '" + t +
                    "' is not a grid index or '-'");
      return std::stoi(t);
    };
    p.i = index(c_i, "i");
    p.j = index(c_j, "j");
    if ((p.i < 0) != (p.j < 0))
      throw Error(where + ": point " + p.name + " has one grid index only");
    pts.push_back(p);
  }
  if (!header) throw Error(source + ": no header line with point, slew_ns, load_pf");
  if (pts.empty()) throw Error(source + ": no points");
  return pts;
}

// ---- Device copies -----------------------------------------------------------------------------

std::string makeDeviceCopy(const std::string& models_fet_text, const std::string& kit_name,
                           const std::string& copy_name) {
  const auto ls = lines(models_fet_text);
  std::size_t begin = ls.size(), end = ls.size();
  for (std::size_t i = 0; i < ls.size(); ++i) {
    const auto t = splitWs(ls[i]);
    if (t.size() >= 2 && lower(t[0]) == ".subckt" && lower(t[1]) == lower(kit_name)) {
      if (begin != ls.size())
        throw Error("models_fet.spice: subcircuit " + kit_name + " defined twice");
      begin = i;
    }
  }
  if (begin == ls.size()) throw Error("models_fet.spice: no '.subckt " + kit_name + "' found");
  for (std::size_t i = begin + 1; i < ls.size(); ++i) {
    const auto t = splitWs(ls[i]);
    if (!t.empty() && lower(t[0]) == ".subckt")
      throw Error("models_fet.spice: subcircuit " + kit_name + " has no .ends before the next .subckt");
    if (!t.empty() && lower(t[0]) == ".ends") {
      end = i;
      break;
    }
  }
  if (end == ls.size()) throw Error("models_fet.spice: subcircuit " + kit_name + " has no .ends");

  std::string out;
  int replaced = 0;
  const std::string term = kMismatchTerm;
  for (std::size_t i = begin; i <= end; ++i) {
    std::string l = ls[i];
    if (!l.empty() && l.back() == '\r') l.pop_back();
    if (i == begin || i == end) {
      const auto p = lower(l).find(lower(kit_name));
      if (p != std::string::npos) l.replace(p, kit_name.size(), copy_name);
      if (i == begin) l += " mmz=0";
    } else {
      const std::string t = trim(l);
      if (!t.empty() && t[0] != '*') {
        for (std::size_t p = l.find(term); p != std::string::npos; p = l.find(term, p + 3)) {
          l.replace(p, term.size(), "mmz");
          ++replaced;
        }
      }
    }
    out += l + "\n";
  }
  if (replaced != 1)
    throw Error("models_fet.spice: subcircuit " + kit_name + " has " + std::to_string(replaced) +
                " uncommented '" + term + "' terms, expected exactly 1");
  return out;
}

// ---- Decks -------------------------------------------------------------------------------------

Sense parseSense(const std::string& s) {
  if (s == "positive_unate") return Sense::positive_unate;
  if (s == "negative_unate") return Sense::negative_unate;
  throw Error("timing sense '" + s + "' is not positive_unate or negative_unate");
}

const char* tableName(Table t) {
  switch (t) {
    case Table::cell_rise: return "cell_rise";
    case Table::cell_fall: return "cell_fall";
    case Table::rise_transition: return "rise_transition";
    case Table::fall_transition: return "fall_transition";
  }
  return "?";
}

const char* edgeName(Edge e) { return e == Edge::rise ? "rise" : "fall"; }

namespace {
// The output rises on a rising input of a positive-unate arc and on a falling input of a
// negative-unate one.
bool outputRises(Edge e, Sense s) { return (s == Sense::positive_unate) == (e == Edge::rise); }
}  // namespace

Table delayTableOf(Edge e, Sense s) { return outputRises(e, s) ? Table::cell_rise : Table::cell_fall; }
Table transitionTableOf(Edge e, Sense s) {
  return outputRises(e, s) ? Table::rise_transition : Table::fall_transition;
}

namespace {
const char* tableTag(Table t) {
  switch (t) {
    case Table::cell_rise: return "cr";
    case Table::cell_fall: return "cf";
    case Table::rise_transition: return "rt";
    case Table::fall_transition: return "ft";
  }
  return "?";
}
}  // namespace

double rampTimeNs(double slew_ns, double derate, double lower, double upper) {
  if (!(upper > lower) || lower < 0 || upper > 1)
    throw Error("slew thresholds must satisfy 0 <= lower < upper <= 1 (got " + num(lower) + ", " +
                num(upper) + ")");
  if (!(derate > 0)) throw Error("slew derate must be > 0 (got " + num(derate) + ")");
  return slew_ns * derate / (upper - lower);
}

double deckStopTimeNs(const std::vector<Point>& points, const DeckOptions& o) {
  if (o.tstop_ns > 0) return o.tstop_ns;
  double ramp = 0, load = 0;
  for (const auto& p : points) {
    for (const EdgeThresholds* e : {&o.thresholds.rise, &o.thresholds.fall})
      ramp = std::max(ramp, rampTimeNs(p.slew_ns, o.derate, e->slew_lower, e->slew_upper));
    load = std::max(load, p.load_pf);
  }
  return kRampStartNs + ramp + kStopMarginNs + kStopMarginNsPerPf * load;
}

StopRule parseStopRule(const std::string& s) {
  if (s == "pilot") return StopRule::pilot;
  if (s == "formula") return StopRule::formula;
  throw Error("stop rule '" + s + "' is not pilot or formula");
}

double pilotStopTimeNs(double crossing_ns) {
  if (!(crossing_ns > kRampStartNs) || !std::isfinite(crossing_ns))
    throw Error("pilot output crossing at " + num(crossing_ns) + " ns, not after the ramp start " +
                num(kRampStartNs) + " ns");
  return crossing_ns + kPilotMarginFactor * (crossing_ns - kRampStartNs) + kPilotMarginNs;
}

double stepOfTransitionPs(double transition_ns) {
  if (!(transition_ns > 0) || !std::isfinite(transition_ns))
    throw Error("output transition " + num(transition_ns) +
                " ns: a time step needs a finite transition > 0");
  const double raw = transition_ns * 1e3 / kEdgeOverStep;
  // Rounded down to whole kStepResolutionPs: k / 1000 is the double nearest the decimal, so it
  // prints short; the min keeps it at or below `raw` where raw x 1000 rounded up to k.
  const double perPs = std::round(1.0 / kStepResolutionPs);
  const double down = std::min(std::floor(raw * perPs) / perPs, raw);
  return std::clamp(down, kStepMinPs, kStepMaxPs);
}

StepSetting stepFromTransition(double transition_ns) {
  StepSetting s;
  s.tmax_ps = stepOfTransitionPs(transition_ns);
  s.reltol = kStepReltol;
  s.source = StepSource::pilot_transition;
  s.transition_ns = transition_ns;
  return s;
}

StepSetting fixedStep() {
  StepSetting s;
  s.tmax_ps = kFixedStepPs;
  s.reltol = kStepReltol;
  s.source = StepSource::fixed;
  return s;
}

PointSteps bothEdges(const StepSetting& s) { return PointSteps{s, s}; }

StepSetting pilotDeckStep() {
  StepSetting s;
  s.tmax_ps = kPilotDeckStepPs;
  s.reltol = kPilotDeckReltol;
  s.source = StepSource::pilot_deck;
  return s;
}

namespace {
// A transition in ps for the reader: 7 significant digits, as ngspice prints its .meas results.
std::string ps7(double ns) {
  char b[40];
  std::snprintf(b, sizeof b, "%.7g", ns * 1e3);
  return b;
}
}  // namespace

std::string describeStep(const StepSetting& s) {
  const std::string set = "largest step " + num(s.tmax_ps) + " ps, reltol " + num(s.reltol);
  switch (s.source) {
    case StepSource::pilot_transition: {
      const double raw = s.transition_ns * 1e3 / kEdgeOverStep;
      return set + " (the pilot's output transition " + ps7(s.transition_ns) +
             " ps / " + num(kEdgeOverStep) +
             (raw < kStepMinPs   ? ", clamped to " + num(kStepMinPs) + " ps"
              : raw > kStepMaxPs ? ", clamped to " + num(kStepMaxPs) + " ps"
                                 : std::string()) +
             ")";
    }
    case StepSource::fixed:
      return set + " (fixed: no pilot)";
    case StepSource::pilot_deck:
      return set + " (the pilot deck's own)";
  }
  return set;
}

std::string formatSteps(const std::vector<Point>& points, const std::vector<PointSteps>& steps) {
  if (steps.size() != points.size())
    throw Error("time steps: " + std::to_string(steps.size()) + " settings for " +
                std::to_string(points.size()) + " points");
  std::ostringstream o;
  o << "# GuardbandWatch independent check: time step and tolerance of each point and input "
       "edge (the point's rise deck and fall deck)\n"
    << "# rule: largest step = clamp(t / " << num(kEdgeOverStep) << ", " << num(kStepMinPs)
    << " ps, " << num(kStepMaxPs) << " ps), reltol " << num(kStepReltol)
    << ", t = the pilot's output transition of the point on that input edge (between the slew "
       "thresholds, as measured); without the pilot "
    << num(kFixedStepPs) << " ps and reltol " << num(kStepReltol)
    << "; the step rounded down to whole " << num(kStepResolutionPs) << " ps\n"
    << "point\tedge\ttmax_ps\treltol\tpilot_transition_ps\n";
  for (std::size_t p = 0; p < points.size(); ++p)
    for (const Edge e : {Edge::rise, Edge::fall}) {
      const StepSetting& st = steps[p].of(e);
      o << points[p].name << "\t" << edgeName(e) << "\t" << num(st.tmax_ps) << "\t"
        << num(st.reltol) << "\t"
        << (st.source == StepSource::pilot_transition ? ps7(st.transition_ns) : std::string("-"))
        << "\n";
    }
  return o.str();
}

Grouping parseGrouping(const std::string& s) {
  if (s == "point") return Grouping::by_point;
  if (s == "sample") return Grouping::by_sample;
  throw Error("deck grouping '" + s + "' is not point or sample");
}

const char* groupingName(Grouping g) { return g == Grouping::by_point ? "point" : "sample"; }

std::vector<DeckPlan> planDecks(std::size_t n_samples, std::size_t n_points, Grouping g,
                                std::size_t batch) {
  if (n_samples == 0) throw Error("deck plan with no samples");
  if (n_points == 0) throw Error("deck plan with no points");
  const std::size_t k = batch == 0 ? n_samples : batch;
  std::vector<DeckPlan> plan;
  if (g == Grouping::by_point) {
    for (std::size_t p = 0; p < n_points; ++p)
      for (const Edge e : {Edge::rise, Edge::fall})
        for (std::size_t first = 0; first < n_samples; first += k)
          plan.push_back({first, std::min(k, n_samples - first), {p}, e});
  } else {
    std::vector<std::size_t> all(n_points);
    for (std::size_t p = 0; p < n_points; ++p) all[p] = p;
    for (std::size_t first = 0; first < n_samples; first += k)
      for (const Edge e : {Edge::rise, Edge::fall})
        plan.push_back({first, std::min(k, n_samples - first), all, e});
  }
  return plan;
}

Deck writeDeck(const CellNetlist& cell, const SampleSet& samples, std::size_t first,
               std::size_t count, const std::vector<Point>& points, const DeckOptions& o) {
  std::vector<std::size_t> all(points.size());
  for (std::size_t p = 0; p < points.size(); ++p) all[p] = p;
  return writeDeck(cell, samples, first, count, points, all, o);
}

Deck writeDeck(const CellNetlist& cell, const SampleSet& samples, std::size_t first,
               std::size_t count, const std::vector<Point>& points,
               const std::vector<std::size_t>& which, const DeckOptions& o, double stop_ns,
               const std::string& stop_rule, const std::vector<PointSteps>& steps,
               const std::vector<Edge>& edges) {
  if (count == 0 || first + count > samples.ids.size())
    throw Error("deck of samples " + std::to_string(first) + ".." +
                std::to_string(first + count) + " outside the sample set of " +
                std::to_string(samples.ids.size()));
  if (points.empty() || which.empty()) throw Error("deck with no points");
  std::vector<Point> here;
  for (std::size_t i = 0; i < which.size(); ++i) {
    if (which[i] >= points.size())
      throw Error("deck point index " + std::to_string(which[i]) + " outside the " +
                  std::to_string(points.size()) + " points");
    for (std::size_t j = 0; j < i; ++j)
      if (which[j] == which[i]) throw Error("deck holds point " + points[which[i]].name + " twice");
    here.push_back(points[which[i]]);
  }
  if (edges.empty()) throw Error("deck with no input edge");
  if (edges.size() > 2 || (edges.size() == 2 && edges[0] == edges[1]))
    throw Error("deck holds an input edge twice");
  if (!steps.empty() && steps.size() != points.size())
    throw Error("deck time steps: " + std::to_string(steps.size()) + " settings for " +
                std::to_string(points.size()) + " points");
  // The deck's setting: the finest of its points' on its edges.
  struct Here {
    std::size_t point;
    Edge edge;
    StepSetting step;
  };
  std::vector<Here> stepOf;
  std::vector<StepSetting> stepHere;
  for (const std::size_t p : which)
    for (const Edge e : edges) {
      stepOf.push_back({p, e, steps.empty() ? fixedStep() : steps[p].of(e)});
      stepHere.push_back(stepOf.back().step);
    }
  double tmax = stepHere[0].tmax_ps, reltol = stepHere[0].reltol;
  for (const auto& st : stepHere) {
    if (!(st.tmax_ps > 0) || !std::isfinite(st.tmax_ps) || !(st.reltol > 0) ||
        !std::isfinite(st.reltol))
      throw Error("deck time step " + num(st.tmax_ps) + " ps, reltol " + num(st.reltol) +
                  ": both must be finite and > 0");
    tmax = std::min(tmax, st.tmax_ps);
    reltol = std::min(reltol, st.reltol);
  }
  if (!(o.vdd > 0)) throw Error("supply must be > 0 V");
  for (const EdgeThresholds* e : {&o.thresholds.rise, &o.thresholds.fall}) {
    for (double th : {e->input, e->output})
      if (!(th > 0 && th < 1)) throw Error("delay threshold " + num(th) + " outside (0, 1)");
    rampTimeNs(1.0, o.derate, e->slew_lower, e->slew_upper);  // throws for bad slew thresholds
  }
  const std::string sec = lower(o.section);
  if (sec.empty() || sec.find("_mm") != std::string::npos || sec == "mc")
    throw Error("model section '" + o.section + "' is not a nominal section of the kit's library");
  std::vector<std::string> paths{o.model_lib};
  if (!o.kit_devices) {
    paths.push_back(o.nfet_copy_path);
    paths.push_back(o.pfet_copy_path);
  }
  for (const auto& pth : paths)
    if (pth.empty() || pth.find_first_of(" \t\n") != std::string::npos)
      throw Error("deck include path '" + pth + "' is empty or holds white space");

  // Every port of the cell is connected exactly once, on each input edge (its own side inputs
  // where they differ: DeckOptions::split_ties).
  std::map<std::string, std::string> portNodeOf[2];  // per input edge: lower-case port -> node
  for (const Edge e : {Edge::rise, Edge::fall}) {
    std::map<std::string, std::string>& portNode = portNodeOf[static_cast<int>(e)];
    auto assign = [&](const std::string& pin, const std::string& node, const std::string& role) {
      bool found = false;
      for (const auto& p : cell.ports)
        if (lower(p) == lower(pin)) found = true;
      if (!found) throw Error(role + " pin '" + pin + "' is not a port of " + cell.name);
      if (!portNode.emplace(lower(pin), node).second)
        throw Error("pin '" + pin + "' of " + cell.name + " is given two roles");
    };
    assign(o.related, "IN", "related");
    assign(o.output, "OUT", "output");
    for (const auto& [pin, lvl] : o.tiesOf(e)) {
      if (lvl != 0 && lvl != 1) throw Error("tie of pin '" + pin + "' must be 0 or 1");
      assign(pin, lvl ? "vdd" : "0", "tied");
    }
    for (const auto& p : o.power) assign(p, "vdd", "power");
    for (const auto& p : o.ground) assign(p, "0", "ground");
    for (const auto& p : cell.ports)
      if (!portNode.count(lower(p)))
        throw Error("port '" + p + "' of " + cell.name +
                    " is not connected (give it as related, output, tie, power or ground)" +
                    (o.split_ties ? std::string(" on the ") + edgeName(e) + " input edge" : std::string()));
  }

  // Every device of the cell has a z column and every column a device.
  std::vector<std::size_t> col(cell.devices.size());
  for (std::size_t i = 0; i < cell.devices.size(); ++i) {
    std::size_t c = samples.devices.size();
    for (std::size_t k = 0; k < samples.devices.size(); ++k)
      if (lower(samples.devices[k]) == lower(cell.devices[i].name)) c = k;
    if (c == samples.devices.size())
      throw Error("sample set has no column for device " + cell.devices[i].name + " of " +
                  cell.name);
    col[i] = c;
  }
  if (samples.devices.size() != cell.devices.size())
    throw Error("sample set has " + std::to_string(samples.devices.size()) +
                " device columns, " + cell.name + " has " +
                std::to_string(cell.devices.size()) + " devices");

  Deck deck;
  if (o.tstop_ns > 0) {
    deck.tstop_ns = o.tstop_ns;
    deck.stop_rule = "given, --tstop-ns";
  } else if (stop_ns > 0) {
    deck.tstop_ns = stop_ns;
    deck.stop_rule = stop_rule.empty() ? "given" : stop_rule;
  } else {
    deck.tstop_ns = deckStopTimeNs(here, o);
    deck.stop_rule = "ramp start + ramp + margin";
  }
  std::ostringstream d;
  d << "* GuardbandWatch independent check: " << cell.name << " " << o.related << "->" << o.output
    << (o.sense == Sense::positive_unate ? " positive_unate" : " negative_unate") << ", samples "
    << samples.ids[first] << ".." << samples.ids[first + count - 1] << ", ";
  if (here.size() == 1)
    d << "point " << here[0].name << " (slew " << num(here[0].slew_ns) << " ns, load "
      << num(here[0].load_pf) << " pF)";
  else
    d << here.size() << " points";
  if (edges.size() == 2)
    d << ", both edges\n";
  else
    d << ", input " << edgeName(edges[0]) << " only (the " << edgeName(edges[0]) << " deck)\n";
  deck.tmax_ps = tmax;
  deck.reltol = reltol;
  deck.edges = edges;
  d << "* Time step: .tran " << num(tmax / 2) << "p <tstop> 0 " << num(tmax)
    << "p (print step half the largest internal step " << num(tmax)
    << " ps); Newton tolerance .options reltol=" << num(reltol) << ".\n";
  if (stepHere.size() > 1)
    d << "* The deck takes the finest setting of its points" << (edges.size() == 2 ? " and edges" : "")
      << ":\n";
  for (const auto& h : stepOf)
    d << "*   point " << points[h.point].name << ", input " << edgeName(h.edge) << ": "
      << describeStep(h.step) << "\n";
  if (stepOf[0].step.source == StepSource::pilot_transition)
    d << "* Step rule: largest step = clamp(t / " << num(kEdgeOverStep) << ", " << num(kStepMinPs)
      << " ps, " << num(kStepMaxPs) << " ps), t = the pilot's output transition of the point on "
      << "the input edge; reltol " << num(kStepReltol) << ".\n";
  if (o.tstop_ns > 0)
    d << "* Stop time: " << num(deck.tstop_ns) << " ns, given (--tstop-ns).\n";
  else if (stop_ns > 0 && stop_rule == "pilot")
    d << "* Stop time: " << num(deck.tstop_ns) << " ns from the pilot's last output crossing t: t + "
      << num(kPilotMarginFactor) << " x (t - ramp start " << num(kRampStartNs) << " ns) + "
      << num(kPilotMarginNs) << " ns.\n";
  else if (stop_ns > 0)
    d << "* Stop time: " << num(deck.tstop_ns) << " ns, " << deck.stop_rule << ".\n";
  else
    d << "* Stop time: ramp start " << num(kRampStartNs) << " ns + "
      << (here.size() == 1 ? "ramp" : "longest ramp") << " + " << num(kStopMarginNs) << " ns + "
      << num(kStopMarginNsPerPf) << " ns/pF x " << (here.size() == 1 ? "load" : "largest load")
      << " = " << num(deck.tstop_ns) << " ns.\n";
  {
    auto tiesText = [](const std::vector<std::pair<std::string, int>>& t) {
      std::string x;
      for (const auto& [pin, lvl] : t) x += (x.empty() ? "" : " ") + pin + "=" + std::to_string(lvl);
      return x.empty() ? std::string("none") : x;
    };
    if (o.split_ties)
      d << "* Side inputs per input edge: rise " << tiesText(o.tiesOf(Edge::rise)) << " (output "
        << (outputRises(Edge::rise, o.sense) ? "rise" : "fall") << "), fall "
        << tiesText(o.tiesOf(Edge::fall)) << " (output "
        << (outputRises(Edge::fall, o.sense) ? "rise" : "fall") << ").\n";
    else
      d << "* Side inputs: " << tiesText(o.ties) << ".\n";
  }
  d << ".lib " << o.model_lib << " " << o.section << "\n";
  if (!o.kit_devices) {
    d << "* Copies of the kit's device subcircuits with the mismatch draw as parameter mmz.\n";
    d << ".include " << o.nfet_copy_path << "\n";
    d << ".include " << o.pfet_copy_path << "\n";
  } else {
    d << "* The kit's own device subcircuits, no mismatch draw (test of the copies at z = 0).\n";
  }
  {
    auto pc = [](double x) { return pct(x); };
    const auto& r = o.thresholds.rise;
    const auto& f = o.thresholds.fall;
    d << "* Thresholds (% of the supply; a rising edge uses the _rise ones, a falling edge the _fall "
         "ones): rise: input "
      << pc(r.input) << ", output " << pc(r.output) << ", slew " << pc(r.slew_lower) << "-"
      << pc(r.slew_upper) << "; fall: input " << pc(f.input) << ", output " << pc(f.output)
      << ", slew " << pc(f.slew_lower) << "-" << pc(f.slew_upper) << "; slew derate "
      << num(o.derate) << ".\n";
  }
  d << ".temp " << num(o.temp_c) << "\n";
  d << "Vdd vdd 0 " << num(o.vdd) << "\n";

  for (std::size_t s = first; s < first + count; ++s) {
    d << "\n* sample " << samples.ids[s] << "\n";
    d << ".subckt " << cell.name << "__s" << s;
    for (const auto& p : cell.ports) d << " " << p;
    d << "\n";
    for (std::size_t i = 0; i < cell.devices.size(); ++i) {
      const auto& dv = cell.devices[i];
      const bool n = dv.model == kNfet;
      d << dv.name << " " << dv.d << " " << dv.g << " " << dv.s << " " << dv.b << " "
        << (o.kit_devices ? dv.model : (n ? kNfetCopy : kPfetHvtCopy));
      for (const auto& [k, v] : dv.params) d << " " << k << "=" << v;
      if (!o.kit_devices) d << " mmz=" << num(samples.z[s][col[i]]);
      d << "\n";
    }
    d << ".ends " << cell.name << "__s" << s << "\n";
  }

  std::ostringstream saves, meas;
  d << "\n* One instance per sample, point and input edge; ideal PWL ramp from "
    << num(kRampStartNs) << " ns, load capacitor at the output.\n";
  for (std::size_t s = first; s < first + count; ++s) {
    for (const std::size_t p : which) {
      for (const Edge edge : edges) {
        const int inRise = edge == Edge::rise ? 1 : 0;
        // The input edge's own thresholds (its ramp and its delay crossing) and the output edge's
        // (its delay crossing and its transition).
        const bool outRising = outputRises(edge, o.sense);
        const EdgeThresholds& ti = o.thresholds.of(inRise != 0);
        const EdgeThresholds& to = o.thresholds.of(outRising);
        const double ramp = rampTimeNs(points[p].slew_ns, o.derate, ti.slew_lower, ti.slew_upper);
        const double vin = ti.input * o.vdd, vout = to.output * o.vdd;
        const double vlo = to.slew_lower * o.vdd, vhi = to.slew_upper * o.vdd;
        const std::string tag = "s" + std::to_string(s) + "_p" + std::to_string(p) + "_" +
                                (inRise ? "r" : "f");
        const std::string in = "i_" + tag, out = "o_" + tag;
        d << "X" << tag;
        for (const auto& port : cell.ports) {
          const std::string& node = portNodeOf[inRise ? 0 : 1][lower(port)];
          d << " " << (node == "IN" ? in : node == "OUT" ? out : node);
        }
        d << " " << cell.name << "__s" << s << "\n";
        const double v0 = inRise ? 0.0 : o.vdd, v1 = inRise ? o.vdd : 0.0;
        d << "V" << tag << " " << in << " 0 PWL(0 " << num(v0) << " " << num(kRampStartNs)
          << "n " << num(v0) << " " << num(kRampStartNs + ramp) << "n " << num(v1) << ")\n";
        d << "C" << tag << " " << out << " 0 " << num(points[p].load_pf) << "p\n";
        saves << ".save v(" << in << ") v(" << out << ")\n";
        const bool outRise = outputRises(edge, o.sense);
        const Table delay = delayTableOf(edge, o.sense);
        const Table trans = transitionTableOf(edge, o.sense);
        const std::string ie = inRise ? "RISE=1" : "FALL=1", oe = outRise ? "RISE=1" : "FALL=1";
        const std::string base = "_s" + std::to_string(s) + "_p" + std::to_string(p);
        const std::string dn = std::string(tableTag(delay)) + base;
        const std::string tn = std::string(tableTag(trans)) + base;
        meas << ".meas tran " << dn << " TRIG v(" << in << ") VAL=" << num(vin) << " " << ie
             << " TARG v(" << out << ") VAL=" << num(vout) << " " << oe << "\n";
        meas << ".meas tran " << tn << " TRIG v(" << out << ") VAL=" << num(outRise ? vlo : vhi)
             << " " << oe << " TARG v(" << out << ") VAL=" << num(outRise ? vhi : vlo) << " " << oe
             << "\n";
        deck.meas.push_back({dn, s, p, delay, edge});
        deck.meas.push_back({tn, s, p, trans, edge});
      }
    }
  }
  d << "\n" << saves.str() << "\n" << meas.str() << "\n";
  // Time step: the points' setting (StepSetting; the rule at kEdgeOverStep). Before the rule, every
  // deck ran .tran 1p <tstop> 0 2p (largest internal step 2 ps; hd or4_2 tt took about
  // tstop / 2 ps steps) at reltol 1e-4, as the pilot deck still does; the figures below are of
  // those settings. Against .tran 0.25p <tstop> 0 0.5p on or4_2 A->X (2 samples, slews
  // 0.0123 and 1.5 ns) every delay and transition was within 0.37 ps (cell_fall at 1.5 ns), and the
  // two samples' errors differed by 0.055 ps. One deck of 10 samples x 12 points (or4_2, tt, tstop
  // 10.3 ns) took 269 s on one core and 1.9 GB: about 2.2 s per sample per point.
  // Newton tolerance: .options reltol=1e-4. In a deck of one point no other instance's fast edge
  // forces extra Newton iterations, and at ngspice's default reltol (1e-3) the slow-input points
  // of or4_2 (g6_6, o3: 100 samples per deck) came out 0.23 ps late in cell_fall against a
  // reference run (reltol 1e-6, .tran 0.25p <tstop> 0 0.5p); with reltol 1e-4 every delay and
  // transition of 10 samples at those points was within 0.004 ps of it, as in decks of every point
  // at reltol 1e-3, for 7 % more Newton iterations at the same time points.
  d << ".options reltol=" << num(reltol) << "\n";
  d << ".tran " << num(tmax / 2) << "p " << num(deck.tstop_ns) << "n 0 " << num(tmax)
    << "p\n.end\n";
  deck.text = d.str();
  return deck;
}

// ---- Results -----------------------------------------------------------------------------------

double latestTargetS(const std::string& stdout_text, const std::vector<MeasKey>& keys) {
  std::set<std::string> names;
  for (const auto& k : keys) names.insert(lower(k.name));
  bool any = false;
  double latest = 0;
  for (const auto& raw : lines(stdout_text)) {
    const std::string l = lower(trim(raw));
    const auto eq = l.find('=');
    if (eq == std::string::npos || !names.count(trim(l.substr(0, eq)))) continue;
    const auto t = l.find("targ=", eq + 1);
    if (t == std::string::npos) continue;
    const auto f = splitWs(l.substr(t + 5));
    if (f.empty()) throw Error("independent run: no time after 'targ=' in '" + trim(raw) + "'");
    const double v = parseNumber(f[0], "independent run: targ= time of '" + trim(raw) + "'");
    latest = any ? std::max(latest, v) : v;
    any = true;
  }
  if (!any) throw Error("independent run: no .meas result with a targ= time in ngspice's output");
  return latest;
}

std::vector<double> parseMeasOutput(const std::string& stdout_text, const std::string& stderr_text,
                                    const std::vector<MeasKey>& keys, const SampleSet& samples,
                                    const std::vector<Point>& points) {
  std::map<std::string, std::size_t> index;
  for (std::size_t i = 0; i < keys.size(); ++i) index[lower(keys[i].name)] = i;
  auto named = [&](const MeasKey& k) {
    const std::string sid = k.sample < samples.ids.size() ? samples.ids[k.sample] : "?";
    const std::string pid = k.point < points.size() ? points[k.point].name : "?";
    return "sample " + sid + ", point " + pid + ", " + tableName(k.table) + " (.meas " + k.name +
           ")";
  };
  auto deckScope = [&]() {
    std::set<std::size_t> ss, pp;
    for (const auto& k : keys) {
      ss.insert(k.sample);
      pp.insert(k.point);
    }
    std::string s = "samples";
    for (auto i : ss) s += " " + (i < samples.ids.size() ? samples.ids[i] : "?");
    s += ", points";
    for (auto i : pp) s += " " + (i < points.size() ? points[i].name : "?");
    return s;
  };
  // A line that names a measurement of this deck, or npos.
  auto keyIn = [&](const std::string& lowerLine) -> std::size_t {
    std::string cleaned = lowerLine;
    for (auto& c : cleaned)
      if (c == '=' || c == ':' || c == '(' || c == ')' || c == ',') c = ' ';
    for (const auto& t : splitWs(cleaned)) {
      auto it = index.find(t);
      if (it != index.end()) return it->second;
    }
    return std::string::npos;
  };

  // Errors first: a failed measurement or an ngspice error anywhere in the output.
  for (const std::string* text : {&stderr_text, &stdout_text}) {
    for (const auto& raw : lines(*text)) {
      const std::string l = lower(trim(raw));
      if (l.empty()) continue;
      const bool failed = l.find("failed") != std::string::npos;
      const bool error = l.rfind("error", 0) == 0 || l.find("timestep too small") != std::string::npos ||
                         l.find("aborted") != std::string::npos ||
                         l.find("singular matrix") != std::string::npos;
      if (!failed && !error) continue;
      const std::size_t k = keyIn(l);
      if (k != std::string::npos)
        throw Error("independent run: " + named(keys[k]) + ": ngspice reported '" + trim(raw) + "'");
      throw Error("independent run (" + deckScope() + "): ngspice reported '" + trim(raw) + "'");
    }
  }

  std::vector<double> values(keys.size(), 0.0);
  std::vector<bool> seen(keys.size(), false);
  for (const auto& raw : lines(stdout_text)) {
    const std::string l = trim(raw);
    const auto eq = l.find('=');
    if (eq == std::string::npos) continue;
    const std::string name = lower(trim(l.substr(0, eq)));
    auto it = index.find(name);
    if (it == index.end()) continue;
    const std::size_t k = it->second;
    const auto rest = splitWs(l.substr(eq + 1));
    if (rest.empty()) throw Error("independent run: " + named(keys[k]) + ": no value in '" + l + "'");
    if (seen[k]) throw Error("independent run: " + named(keys[k]) + ": reported twice");
    values[k] = parseNumber(rest[0], "independent run: " + named(keys[k]));
    seen[k] = true;
  }
  for (std::size_t k = 0; k < keys.size(); ++k)
    if (!seen[k]) throw Error("independent run: " + named(keys[k]) + ": no result in ngspice's output");
  return values;
}

std::pair<double, double> meanSigma(const std::vector<double>& v) {
  if (v.size() < 2)
    throw Error("a sample standard deviation needs at least 2 values, got " +
                std::to_string(v.size()));
  // Shifted by the first value: equal values give exactly their value and a sigma of 0.
  const double x0 = v[0];
  double sum = 0;
  for (double x : v) sum += x - x0;
  const double dm = sum / static_cast<double>(v.size());
  double ss = 0;
  for (double x : v) ss += (x - x0 - dm) * (x - x0 - dm);
  return {x0 + dm, std::sqrt(ss / static_cast<double>(v.size() - 1))};
}

std::string formatResults(const std::vector<Row>& rows) {
  std::ostringstream o;
  o << "point\ttable\tn\tmean_ns\tsigma_ns\n";
  for (const auto& r : rows) {
    char buf[128];
    std::snprintf(buf, sizeof buf, "%.12g\t%.12g", r.mean_ns, r.sigma_ns);
    o << r.point << "\t" << tableName(r.table) << "\t" << r.n << "\t" << buf << "\n";
  }
  return o.str();
}

// ---- Finer than the bench ----------------------------------------------------------------------

std::string BenchCopy::tag() const {
  return std::string(rise ? "r" : "f") + std::to_string(i) + "_" + std::to_string(j);
}

namespace {

// "r<i>_<j>" or "f<i>_<j>", indexes whole numbers of at most 4 digits; throws naming `where`.
BenchCopy parseBenchCopy(const std::string& tag, const std::string& where) {
  const std::string t = trim(tag);
  const auto us = t.find('_');
  auto digits = [](const std::string& x) {
    return !x.empty() && x.size() <= 4 && x.find_first_not_of("0123456789") == std::string::npos;
  };
  if (t.size() < 4 || (t[0] != 'r' && t[0] != 'f') || us == std::string::npos ||
      !digits(t.substr(1, us - 1)) || !digits(t.substr(us + 1)))
    throw Error(where + ": '" + t + "' is not a copy tag r<i>_<j> or f<i>_<j>");
  BenchCopy c;
  c.rise = t[0] == 'r';
  c.i = std::stoi(t.substr(1, us - 1));
  c.j = std::stoi(t.substr(us + 1));
  return c;
}

}  // namespace

std::vector<BenchGroup> parseBenchGroups(const std::string& text, const std::string& source) {
  std::vector<BenchGroup> out;
  int c_group = -1, c_tmax = -1, c_reltol = -1, c_copies = -1;
  std::size_t ncol = 0;
  bool header = false;
  std::set<std::string> seen;
  int no = 0;
  for (const auto& l : lines(text)) {
    ++no;
    if (isComment(l)) continue;
    const auto f = splitChar(l, '\t');
    const std::string where = source + " line " + std::to_string(no);
    if (!header) {
      for (std::size_t i = 0; i < f.size(); ++i) {
        const std::string h = trim(f[i]);
        int* c = h == "group" ? &c_group : h == "tmax_ps" ? &c_tmax : h == "reltol" ? &c_reltol
                 : h == "copies" ? &c_copies : nullptr;
        if (!c) continue;
        if (*c >= 0) throw Error(where + ": column " + h + " twice");
        *c = static_cast<int>(i);
      }
      if (c_group < 0 || c_tmax < 0 || c_reltol < 0 || c_copies < 0)
        throw Error(where + ": header with columns group, tmax_ps, reltol and copies expected");
      ncol = f.size();
      header = true;
      continue;
    }
    if (f.size() != ncol)
      throw Error(where + ": " + std::to_string(f.size()) + " fields, expected " +
                  std::to_string(ncol));
    BenchGroup g;
    g.id = trim(f[c_group]);
    if (g.id.empty()) throw Error(where + ": empty group name");
    for (const auto& o : out)
      if (o.id == g.id) throw Error(where + ": group " + g.id + " twice");
    g.tmax_ps = parseNumber(f[c_tmax], where + " group " + g.id + " tmax_ps");
    g.reltol = parseNumber(f[c_reltol], where + " group " + g.id + " reltol");
    if (!(g.tmax_ps > 0) || !(g.reltol > 0))
      throw Error(where + ": group " + g.id + ": tmax_ps and reltol must be > 0");
    for (const auto& t : splitChar(f[c_copies], ',')) {
      const BenchCopy c = parseBenchCopy(t, where + " group " + g.id);
      if (!seen.insert(c.tag()).second)
        throw Error(where + ": copy " + c.tag() + " is in two groups");
      g.copies.push_back(c);
    }
    out.push_back(std::move(g));
  }
  if (!header) throw Error(source + ": no header line with group, tmax_ps, reltol, copies");
  if (out.empty()) throw Error(source + ": no groups");
  return out;
}

std::vector<BenchGroup> readBenchGroups(const std::string& path) {
  return parseBenchGroups(readFile(path, "bench groups (--bench-groups)"), path);
}

std::vector<std::vector<BenchCopy>> benchCopiesOf(const std::vector<Point>& points) {
  // The grid values known from the grid points: slew of index i, load of index j.
  std::map<int, double> slew, load;
  for (const auto& p : points) {
    if (p.i < 0) continue;
    for (auto [axis, k, v, what] : {std::tuple{&slew, p.i, p.slew_ns, "slew index"},
                                    std::tuple{&load, p.j, p.load_pf, "load index"}}) {
      const auto [it, fresh] = axis->emplace(k, v);
      if (!fresh && it->second != v)
        throw Error(std::string("check points: ") + what + " " + std::to_string(k) + " is " +
                    num(it->second) + " and " + num(v) + " (point " + p.name + ")");
    }
  }
  // The lower index of the two neighbouring known grid values around v.
  auto bracket = [](const std::map<int, double>& axis, double v, const Point& p,
                    const char* what) {
    for (auto it = axis.begin(); it != axis.end(); ++it) {
      const auto nx = std::next(it);
      if (nx == axis.end()) break;
      if (it->second < v && v < nx->second) {
        if (nx->first != it->first + 1)
          throw Error("off-grid point " + p.name + ": its " + what + " " + num(v) +
                      " lies between grid indexes " + std::to_string(it->first) + " and " +
                      std::to_string(nx->first) + ", which are not neighbours (the grid points "
                      "of the points file do not give the indexes between)");
        return it->first;
      }
    }
    throw Error("off-grid point " + p.name + ": its " + what + " " + num(v) +
                " does not lie strictly between two grid values of the points file");
  };
  std::vector<std::vector<BenchCopy>> out;
  for (const auto& p : points) {
    std::vector<BenchCopy> c;
    if (p.i >= 0) {
      c = {{p.i, p.j, true}, {p.i, p.j, false}};
    } else {
      const int i = bracket(slew, p.slew_ns, p, "slew");
      const int j = bracket(load, p.load_pf, p, "load");
      for (int di = 0; di <= 1; ++di)
        for (int dj = 0; dj <= 1; ++dj)
          for (bool rise : {true, false}) c.push_back({i + di, j + dj, rise});
    }
    out.push_back(std::move(c));
  }
  return out;
}

std::vector<BenchCheck> checkFinerThanBench(const std::vector<Point>& points,
                                            const std::vector<PointSteps>& steps,
                                            const std::vector<BenchGroup>& groups) {
  if (steps.size() != points.size())
    throw Error("finer-than-bench check: " + std::to_string(steps.size()) + " settings for " +
                std::to_string(points.size()) + " points");
  std::map<std::string, const BenchGroup*> groupOf;
  for (const auto& g : groups)
    for (const auto& c : g.copies) groupOf[c.tag()] = &g;
  const auto copies = benchCopiesOf(points);
  std::vector<BenchCheck> out;
  for (std::size_t p = 0; p < points.size(); ++p) {
    for (const Edge e : {Edge::rise, Edge::fall}) {
      BenchCheck k;
      k.point = points[p].name;
      k.edge = e;
      for (const auto& c : copies[p])
        if (c.rise == (e == Edge::rise)) k.copies.push_back(c);
      if (k.copies.empty())
        throw Error("finer-than-bench check: point " + k.point + ": no bench copy of input " +
                    edgeName(e));
      k.tmax_ps = steps[p].of(e).tmax_ps;
      k.reltol = steps[p].of(e).reltol;
      bool first = true;
      for (const auto& c : k.copies) {
        const auto it = groupOf.find(c.tag());
        if (it == groupOf.end())
          throw Error("finer-than-bench check: point " + k.point + ": bench copy " + c.tag() +
                      " is in no group of the bench's groups file");
        k.bench_tmax_ps =
            first ? it->second->tmax_ps : std::min(k.bench_tmax_ps, it->second->tmax_ps);
        k.bench_reltol = first ? it->second->reltol : std::min(k.bench_reltol, it->second->reltol);
        first = false;
      }
      // At most half of each (doubling is exact in floating point).
      k.pass = 2 * k.tmax_ps <= k.bench_tmax_ps && 2 * k.reltol <= k.bench_reltol;
      out.push_back(std::move(k));
    }
  }
  return out;
}

std::string formatBenchCheck(const BenchCheck& c) {
  std::string copies;
  for (const auto& x : c.copies) copies += (copies.empty() ? "" : ",") + x.tag();
  return "point " + c.point + ", " + edgeName(c.edge) + " deck: independent largest step " +
         num(c.tmax_ps) + " ps, reltol " +
         num(c.reltol) + "; bench (" + copies + ") smallest largest step " +
         num(c.bench_tmax_ps) + " ps, smallest reltol " + num(c.bench_reltol) + ": " +
         (c.pass ? "finer"
                 : "NOT finer (needs a largest step and a reltol each at most half of the "
                   "bench's)");
}

// ---- The run -----------------------------------------------------------------------------------

struct Running {
  pid_t pid = -1;
  std::size_t deck = 0, slot = 0;
  std::chrono::steady_clock::time_point start;
};

pid_t startNgspice(const std::string& program, const std::string& dir, const std::string& deck) {
  const std::string out = deck.substr(0, deck.size() - 3) + ".out";
  const std::string err = deck.substr(0, deck.size() - 3) + ".err";
  const pid_t pid = fork();
  if (pid < 0) throw Error("cannot start ngspice: fork failed: " + std::string(std::strerror(errno)));
  if (pid == 0) {
    if (chdir(dir.c_str()) != 0) _exit(126);
    const int fo = open(out.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    const int fe = open(err.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    const int fi = open("/dev/null", O_RDONLY);
    if (fo < 0 || fe < 0 || fi < 0) _exit(126);
    dup2(fi, 0);
    dup2(fo, 1);
    dup2(fe, 2);
    execlp(program.c_str(), program.c_str(), "-b", deck.c_str(), static_cast<char*>(nullptr));
    _exit(127);
  }
  return pid;
}

DeckRunner::DeckRunner(const std::string& program, const std::string& root, std::size_t n_slots,
                       const std::vector<Point>& points, std::ostream& progress)
    : ngspice(program), slots(n_slots), pointsOf(&points), out(&progress) {
  slotDir.resize(slots);
  for (std::size_t j = 0; j < slots; ++j) {
    slotDir[j] = (fs::path(root) / ("job" + std::to_string(j))).string();
    fs::create_directories(slotDir[j]);
    writeFile((fs::path(slotDir[j]) / ".spiceinit").string(),
              "* GuardbandWatch independent check: settings read by ngspice at start\n"
              "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n");
  }
}

void DeckRunner::run(const std::vector<Deck>& list, const SampleSet& set,
                     const std::function<std::string(std::size_t)>& name, const std::string& what,
                     const std::function<void(std::size_t, const std::string&, const std::vector<double>&)>& take) {
    const std::vector<Point>& points = *pointsOf;
    std::ostream& progress = *out;
    std::vector<std::size_t> order(list.size());
    for (std::size_t k = 0; k < order.size(); ++k) order[k] = k;
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
      return list[a].tstop_ns > list[b].tstop_ns;
    });
    std::vector<Running> running;
    std::vector<std::size_t> freeSlots;
    for (std::size_t j = std::min(slots, list.size()); j-- > 0;) freeSlots.push_back(j);
    std::size_t next = 0, done = 0;
    try {
      while (done < list.size()) {
        while (next < list.size() && !freeSlots.empty()) {
          const std::size_t slot = freeSlots.back();
          freeSlots.pop_back();
          const std::size_t k = order[next];
          writeFile((fs::path(slotDir[slot]) / (name(k) + ".sp")).string(), list[k].text);
          Running r;
          r.pid = startNgspice(ngspice, slotDir[slot], name(k) + ".sp");
          r.deck = k;
          r.slot = slot;
          r.start = std::chrono::steady_clock::now();
          running.push_back(r);
          ++next;
        }
        int st = 0;
        const pid_t pid = waitpid(-1, &st, 0);
        if (pid < 0) {
          if (errno == EINTR) continue;
          throw Error("waiting for ngspice failed: " + std::string(std::strerror(errno)));
        }
        auto it = std::find_if(running.begin(), running.end(),
                               [&](const Running& r) { return r.pid == pid; });
        if (it == running.end()) continue;
        const Running r = *it;
        running.erase(it);
        freeSlots.push_back(r.slot);
        const Deck& dk = list[r.deck];
        const fs::path base = fs::path(slotDir[r.slot]) / name(r.deck);
        const std::string outText = readFile(base.string() + ".out", "ngspice output");
        const std::string errText = readFile(base.string() + ".err", "ngspice error output");
        if (!WIFEXITED(st) || WEXITSTATUS(st) != 0) {
          std::string scope, pts;
          {
            std::set<std::size_t> ss, pp;
            for (const auto& k : dk.meas) {
              ss.insert(k.sample);
              pp.insert(k.point);
            }
            for (auto s : ss) scope += " " + set.ids[s];
            for (auto p : pp) pts += " " + points[p].name;
          }
          std::string why = WIFEXITED(st) ? "exit status " + std::to_string(WEXITSTATUS(st))
                                          : "signal " + std::to_string(WTERMSIG(st));
          if (WIFEXITED(st) && WEXITSTATUS(st) == 127)
            why += " (program '" + ngspice + "' not found)";
          std::string edges;
          for (const Edge e : dk.edges) edges += std::string(" ") + edgeName(e);
          throw Error("independent run: ngspice -b " + base.string() + ".sp (samples" + scope +
                      ", points" + pts + ", input" + edges + ") ended with " + why + "; see " +
                      base.string() + ".err");
        }
        // ngspice notes the compatibility mode set by the job folder's .spiceinit.
        if (lower(errText + outText).find("compatibility modes selected: hs a") == std::string::npos)
          throw Error("independent run: ngspice -b " + base.string() +
                      ".sp did not report the compatibility mode 'hs a' of the job folder's "
                      ".spiceinit (settings not read)");
        std::vector<double> v;
        try {
          v = parseMeasOutput(outText, errText, dk.meas, set, points);
        } catch (const Error& e) {
          throw Error(std::string(e.what()) + " [deck " + base.string() + ".sp, stop time " +
                      num(dk.tstop_ns) + " ns (" + dk.stop_rule +
                      "); an output that has not crossed by then fails: see --stop and --tstop-ns]");
        }
        take(r.deck, outText, v);
        ++done;
        const double latest = latestTargetS(outText, dk.meas) * 1e9;
        const double secs =
            std::chrono::duration<double>(std::chrono::steady_clock::now() - r.start).count();
        const double total =
            std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        char buf[240];
        std::snprintf(buf, sizeof buf,
                      "gbw-independent: %s done %zu/%zu (%s: %.1f s, last output crossing "
                      "%.4g ns of stop time %.4g ns, elapsed %.1f s)\n",
                      what.c_str(), done, list.size(), name(r.deck).c_str(), secs, latest,
                      dk.tstop_ns, total);
        progress << buf << std::flush;
      }
    } catch (...) {
      for (auto& r : running) {
        kill(r.pid, SIGTERM);
        int st = 0;
        waitpid(r.pid, &st, 0);
      }
      throw;
    }
}

std::vector<std::vector<std::array<double, 2>>> runPilots(
    DeckRunner& runner, const CellNetlist& cell, const std::vector<std::string>& devices,
    const std::vector<Point>& points, const std::vector<DeckOptions>& options,
    std::vector<std::vector<PointSteps>>& steps, const std::vector<std::string>& names) {
  if (names.size() != options.size()) throw Error("pilots: a name per deck expected");
  std::ostream& progress = *runner.out;
  SampleSet nominal;
  nominal.devices = devices;
  nominal.ids = {"nominal"};
  nominal.z = {std::vector<double>(devices.size(), 0.0)};
  std::vector<std::size_t> all(points.size());
  for (std::size_t p = 0; p < points.size(); ++p) all[p] = p;
  std::vector<Deck> pd;
  for (const auto& o : options)
    pd.push_back(writeDeck(cell, nominal, 0, 1, points, all, o, 0, "",
                           std::vector<PointSteps>(points.size(), bothEdges(pilotDeckStep()))));
  // stopOf[option][point][edge]
  std::vector<std::vector<std::array<double, 2>>> stopOf(
      options.size(), std::vector<std::array<double, 2>>(points.size(), {0, 0}));
  steps.assign(options.size(), std::vector<PointSteps>(points.size(), bothEdges(fixedStep())));
  runner.run(pd, nominal, [&](std::size_t d) { return names[d]; },
             options.size() == 1 ? "pilot deck" : "pilot decks",
             [&](std::size_t d, const std::string& out, const std::vector<double>& v) {
               for (std::size_t p = 0; p < points.size(); ++p) {
                 for (const Edge e : {Edge::rise, Edge::fall}) {
                   std::vector<MeasKey> keys;
                   double transition = 0;
                   int found = 0;
                   for (std::size_t k = 0; k < pd[d].meas.size(); ++k) {
                     const auto& key = pd[d].meas[k];
                     if (key.point != p || key.edge != e) continue;
                     keys.push_back(key);
                     if (key.table == transitionTableOf(e, options[d].sense)) {
                       transition = v[k];
                       ++found;
                     }
                   }
                   const std::string where = names[d] + ": point " + points[p].name + ", input " + edgeName(e);
                   if (found != 1) throw Error("pilot: no output transition at " + where);
                   stopOf[d][p][static_cast<int>(e)] = pilotStopTimeNs(latestTargetS(out, keys) * 1e9);
                   try {
                     steps[d][p].of(e) = stepFromTransition(transition * 1e9);
                   } catch (const Error& ex) {
                     throw Error("pilot: " + where + ": " + ex.what());
                   }
                 }
               }
             });
  for (std::size_t d = 0; d < options.size(); ++d) {
    std::string note = "gbw-independent: stop times from the " + names[d] + " (rise deck / fall deck):";
    for (std::size_t p = 0; p < points.size(); ++p)
      note += " " + points[p].name + " " + num(stopOf[d][p][0]) + " / " + num(stopOf[d][p][1]) + " ns";
    progress << note << "\n";
  }
  progress << std::flush;
  return stopOf;
}

Prepared prepare(const Config& c) {
  Prepared p;
  const IndepCorner& corner = cornerOf(c.corner);
  p.corner = corner.name;
  p.full_cell = fullCellName(c.library, c.cell);
  p.files = findKitFiles(c.pdk_root, c.library, corner, c.cdl, c.liberty);
  p.cell = convertCdlCell(readFile(p.files.cdl, "CDL"), p.full_cell, p.files.cdl);
  const ShippedArc arc = scanShippedLiberty(readLibertyFile(p.files.liberty), p.files.liberty,
                                            p.full_cell, c.related, c.output);
  const ArcSides side = chooseArcSides(arc, c.sense, c.has_sides ? &c.side_rise : nullptr,
                                      c.has_sides ? &c.side_fall : nullptr);
  p.arc = side.name;
  p.side_inputs_rise = side.rise.text();
  p.side_inputs_fall = side.fall.text();
  p.side_inputs = side.rise == side.fall
                      ? p.side_inputs_rise
                      : "cell_rise " + p.side_inputs_rise + "; cell_fall " + p.side_inputs_fall;
  p.candidates = side.candidates.size();
  p.candidate_list = listVectors(side.candidates);
  p.side_reason = side.reason;
  for (const auto& t : arc.timing) p.shipped_sense += (p.shipped_sense.empty() ? "" : ",") + t.timing_sense;
  p.time_unit = arc.time_unit;
  p.cap_unit = arc.cap_unit;
  DeckOptions& o = p.deck;
  o.model_lib = p.files.model_lib;
  o.section = corner.section;
  o.temp_c = corner.temp_c;
  o.vdd = corner.vdd;
  o.related = c.related;
  o.output = c.output;
  o.sense = side.sense;
  // The instances of each input edge take the vector of the output edge they measure.
  o.ties = side.ofInputEdge(true).ties;
  if (side.rise != side.fall) {
    o.split_ties = true;
    o.fall_ties = side.ofInputEdge(false).ties;
  }
  // Supply pins by the shipped pg_type: the supply and the n-well to vdd, ground and p-well to 0.
  for (const auto& [pin, type] : arc.pg_pins) {
    if (type == "primary_power" || type == "nwell")
      o.power.push_back(pin);
    else if (type == "primary_ground" || type == "pwell")
      o.ground.push_back(pin);
    else
      throw Error(p.files.liberty + ": pg_pin " + pin + " of " + p.full_cell + " has pg_type '" +
                  type + "' (known: primary_power, nwell, primary_ground, pwell)");
  }
  o.thresholds = arc.thresholds;
  o.derate = arc.derate;
  o.kit_devices = c.kit_devices;
  o.tstop_ns = c.tstop_ns;
  const std::string bytes = readFile(c.samples, "sample set (--samples)");
  p.sample_set_hash = fnv1a64(bytes);
  p.samples = parseSamples(bytes, c.samples);
  if (p.samples.seed.empty())
    throw Error("sample set " + c.samples +
                " has no comment line '# generator: ..., seed N': the results name the seed");
  if (p.samples.ids.size() < 2)
    throw Error("sample set " + c.samples + " has " + std::to_string(p.samples.ids.size()) +
                " sample(s); a sigma needs at least 2");
  p.points = parsePoints(readFile(c.points, "check points (--points)"), c.points);
  return p;
}

std::string formatRunRows(const Prepared& p) {
  std::string t;
  for (const auto& [k, v] : std::vector<std::pair<std::string, std::string>>{
           {"cell", p.full_cell},
           {"arc", p.arc},
           {"corner", p.corner},
           {"samples", std::to_string(p.samples.ids.size())},
           {"seed", p.samples.seed},
           {"sample_set", p.sample_set_hash},
           {"side_inputs", p.side_inputs},
           {"sense", p.deck.sense == Sense::positive_unate ? "positive_unate" : "negative_unate"},
           {"side_inputs_rise", p.side_inputs_rise},
           {"side_inputs_fall", p.side_inputs_fall}})
    t += "run\t" + k + "\t" + v + "\n";
  return t;
}

std::vector<Row> run(const Config& c, std::ostream& progress) {
  if (c.jobs < 1) throw Error("--jobs must be at least 1");
  if (c.run_dir.empty()) throw Error("no run folder given (--run-dir)");
  if (c.out.empty()) throw Error("no output file given (--out)");
  if (c.bench_groups.empty())
    throw Error("no bench groups given (--bench-groups): the check that every point runs finer "
                "than the bench cannot be made");
  const Prepared prep = prepare(c);
  const CellNetlist& cell = prep.cell;
  const SampleSet& samples = prep.samples;
  const std::vector<Point>& points = prep.points;
  progress << "gbw-independent: " << prep.full_cell << " " << prep.arc << " at "
           << prep.corner << ": " << cell.devices.size() << " devices converted from the CDL "
           << shownPath(prep.files.cdl, c.pdk_root) << "; side inputs " << prep.side_inputs
           << " (" << prep.side_reason << "), "
           << (prep.deck.sense == Sense::positive_unate ? "positive_unate" : "negative_unate")
           << " from the function of " << shownPath(prep.files.liberty, c.pdk_root) << "\n"
           << std::flush;
  // The bench's plan is read before any run (a missing or garbled file, or a check point whose
  // copies are in no group, fails here); it is compared only after the run.
  const std::vector<BenchGroup> bench = readBenchGroups(c.bench_groups);
  checkFinerThanBench(points, std::vector<PointSteps>(points.size(), bothEdges(fixedStep())), bench);

  fs::create_directories(c.run_dir);
  const fs::path root = fs::absolute(c.run_dir);
  DeckOptions o = prep.deck;
  o.model_lib = fs::absolute(o.model_lib).string();
  if (!o.kit_devices) {
    const std::string models = readFile(prep.files.models_fet, "kit device models");
    o.nfet_copy_path = (root / (std::string(kNfetCopy) + ".spice")).string();
    o.pfet_copy_path = (root / (std::string(kPfetHvtCopy) + ".spice")).string();
    writeFile(o.nfet_copy_path, makeDeviceCopy(models, kNfet, kNfetCopy));
    writeFile(o.pfet_copy_path, makeDeviceCopy(models, kPfetHvt, kPfetHvtCopy));
  }

  // Every input error shows before any run: the plan's decks are written once with the
  // explicit stop time before the pilot.
  const std::size_t n = samples.ids.size();
  const std::vector<DeckPlan> plan = planDecks(n, points.size(), c.grouping, c.batch);
  std::vector<Deck> decks;
  for (const auto& pl : plan)
    decks.push_back(
        writeDeck(cell, samples, pl.first, pl.count, points, pl.points, o, 0, "", {}, {pl.edge}));
  const bool pilot = o.tstop_ns <= 0 && c.stop == StopRule::pilot;
  // Time step and reltol of each point and input edge: from the pilot's output transition of
  // that edge, else fixed.
  std::vector<PointSteps> steps(points.size(), bothEdges(fixedStep()));

  const std::size_t slots = std::min<std::size_t>(static_cast<std::size_t>(c.jobs), decks.size());
  DeckRunner runner(c.ngspice, root.string(), slots, points, progress);
  auto runDecks = [&](const std::vector<Deck>& list, const SampleSet& set,
                      const std::function<std::string(std::size_t)>& name, const std::string& what,
                      const std::function<void(std::size_t, const std::string&,
                                               const std::vector<double>&)>& take) {
    runner.run(list, set, name, what, take);
  };

  if (pilot) {
    std::vector<std::vector<PointSteps>> pilotSteps;
    const auto stopOf = runPilots(runner, cell, samples.devices, points, {o}, pilotSteps, {"pilot"})[0];
    steps = pilotSteps[0];
    decks.clear();
    for (const auto& pl : plan) {
      double stop = 0;
      for (auto p : pl.points) stop = std::max(stop, stopOf[p][static_cast<int>(pl.edge)]);
      decks.push_back(writeDeck(cell, samples, pl.first, pl.count, points, pl.points, o, stop,
                                "pilot", steps, {pl.edge}));
    }
  }
  writeFile((root / "steps.tsv").string(), formatSteps(points, steps));
  for (std::size_t p = 0; p < points.size(); ++p)
    for (const Edge e : {Edge::rise, Edge::fall})
      progress << "gbw-independent: time step of " << points[p].name << " " << edgeName(e)
               << ": " << describeStep(steps[p].of(e)) << "\n";
  progress << std::flush;

  // values[sample][point][table]
  std::vector<std::vector<std::vector<double>>> values(
      n, std::vector<std::vector<double>>(points.size(), std::vector<double>(4, NAN)));
  runDecks(decks, samples, [](std::size_t k) { return "deck" + std::to_string(k); }, "decks",
           [&](std::size_t d, const std::string&, const std::vector<double>& v) {
             for (std::size_t k = 0; k < decks[d].meas.size(); ++k) {
               const auto& key = decks[d].meas[k];
               const bool trans =
                   key.table == Table::rise_transition || key.table == Table::fall_transition;
               values[key.sample][key.point][static_cast<int>(key.table)] =
                   v[k] * 1e9 / (trans ? o.derate : 1.0);
             }
           });

  std::vector<Row> rows;
  const Table tableOrder[] = {Table::cell_rise, Table::cell_fall, Table::rise_transition,
                              Table::fall_transition};
  for (std::size_t p = 0; p < points.size(); ++p) {
    for (Table t : tableOrder) {
      std::vector<double> v;
      for (std::size_t s = 0; s < n; ++s) {
        const double x = values[s][p][static_cast<int>(t)];
        if (std::isnan(x))
          throw Error("independent run: sample " + samples.ids[s] + ", point " + points[p].name +
                      ", " + tableName(t) + ": no value measured");
        v.push_back(x);
      }
      const auto [m, sd] = meanSigma(v);
      rows.push_back({points[p].name, t, n, m, sd});
    }
  }
  // Finer than the bench: every point's setting on each edge against its bench copies' groups
  // of that edge.
  {
    std::string failed;
    for (const auto& k : checkFinerThanBench(points, steps, bench)) {
      progress << "gbw-independent: finer than the bench: " << formatBenchCheck(k) << "\n";
      if (!k.pass) failed += (failed.empty() ? "" : "; ") + formatBenchCheck(k);
    }
    progress << std::flush;
    if (!failed.empty())
      throw Error("the independent check is not finer than the bench (" + c.bench_groups +
                  "): " + failed + "; no results written");
  }

  std::string text = "# GuardbandWatch independent results\n# cell: " + cell.name + " " +
                     o.related + "->" + o.output + " " +
                     (o.sense == Sense::positive_unate ? "positive_unate" : "negative_unate") +
                     ", section " + o.section + ", " + num(o.temp_c) + " C, " + num(o.vdd) +
                     " V, derate " + num(o.derate) +
                     (o.kit_devices ? ", kit devices (no mismatch)" : "") + "\n" +
                     "# kit: " + shownPath(prep.files.cdl, c.pdk_root) + " (converted by the "
                     "independent check), " + shownPath(prep.files.liberty, c.pdk_root) +
                     " (time_unit " + prep.time_unit + ", capacitive_load_unit " + prep.cap_unit +
                     "), " + shownPath(prep.files.model_lib, c.pdk_root) + " section " + o.section +
                     "\n# arc " + prep.arc + ": side inputs of the output edges: rise (cell_rise, "
                     "rise_transition) " + prep.side_inputs_rise + ", fall (cell_fall, "
                     "fall_transition) " + prep.side_inputs_fall + "; candidates of the group (" +
                     std::to_string(prep.candidates) + "): " + prep.candidate_list +
                     "\n# side inputs " + prep.side_inputs + ": " + prep.side_reason +
                     "; the shipped timing_sense: " + (prep.shipped_sense.empty() ? "-" : prep.shipped_sense) +
                     "\n# thresholds (% of the supply): rise: input " + pct(o.thresholds.rise.input) +
                     ", output " + pct(o.thresholds.rise.output) + ", slew " +
                     pct(o.thresholds.rise.slew_lower) + "-" + pct(o.thresholds.rise.slew_upper) +
                     "; fall: input " + pct(o.thresholds.fall.input) + ", output " +
                     pct(o.thresholds.fall.output) + ", slew " +
                     pct(o.thresholds.fall.slew_lower) + "-" + pct(o.thresholds.fall.slew_upper) +
                     "\n# decks: " +
                     std::to_string(decks.size()) + ", grouped by " + groupingName(c.grouping) +
                     " and input edge (a rise deck and a fall deck), " +
                     (c.batch == 0 ? std::string("all samples") : std::to_string(c.batch) + " samples") +
                     " per deck, stop times " +
                     (o.tstop_ns > 0 ? "given" : pilot ? "from the pilot" : "ramp + margin") + "\n";
  text += "# time steps (steps.tsv of the run folder): ";
  text += pilot ? "largest step = clamp(t / " + num(kEdgeOverStep) + ", " + num(kStepMinPs) +
                      " ps, " + num(kStepMaxPs) + " ps), t = the pilot's output transition of "
                      "the point on the deck's input edge; reltol " + num(kStepReltol) + "\n"
                : "fixed " + num(kFixedStepPs) + " ps, reltol " + num(kStepReltol) +
                      " (no pilot)\n";
  for (std::size_t p = 0; p < points.size(); ++p)
    for (const Edge e : {Edge::rise, Edge::fall})
      text += "# step " + points[p].name + " " + edgeName(e) + ": " + describeStep(steps[p].of(e)) +
              "\n";
  for (std::size_t k = 0; k < decks.size(); ++k) {
    std::string pts;
    for (auto p : plan[k].points) pts += (pts.empty() ? "" : ",") + points[p].name;
    text += "# deck" + std::to_string(k) + ": samples " + samples.ids[plan[k].first] + ".." +
            samples.ids[plan[k].first + plan[k].count - 1] + ", point" +
            (plan[k].points.size() > 1 ? "s " : " ") + pts + ", input " + edgeName(plan[k].edge) +
            ", largest step " + num(decks[k].tmax_ps) + " ps, reltol " + num(decks[k].reltol) +
            ", stop time " + num(decks[k].tstop_ns) + " ns (" + decks[k].stop_rule + ")\n";
  }
  text += "# finer-than-bench check: passed at every point and edge (largest step and reltol each "
          "at most half of the bench's) against " + fs::path(c.bench_groups).filename().string() +
          " (--bench-groups)\n";
  writeFile(c.out, text + formatRunRows(prep) + formatResults(rows));
  return rows;
}

}  // namespace gbw::independent
