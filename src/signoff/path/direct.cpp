// The direct transistor-level Monte Carlo of the path of L12. See direct.h.
#include "signoff/path/direct.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

#include "core/error.h"
#include "signoff/independent/cdl.h"
#include "signoff/independent/kit_files.h"
#include "signoff/independent/liberty_scan.h"
#include "signoff/path/path.h"

namespace gbw::signoff::path {

namespace fs = std::filesystem;
using independent::Edge;
using independent::SampleSet;
using independent::edgeName;

namespace {

constexpr double kPi = 3.14159265358979323846;

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::string trim(const std::string& s) {
  const auto b = s.find_first_not_of(" \t\r");
  if (b == std::string::npos) return "";
  const auto e = s.find_last_not_of(" \t\r");
  return s.substr(b, e - b + 1);
}

std::vector<std::string> lines(const std::string& text) {
  std::vector<std::string> out;
  std::string cur;
  std::istringstream in(text);
  while (std::getline(in, cur)) {
    if (!cur.empty() && cur.back() == '\r') cur.pop_back();
    out.push_back(cur);
  }
  return out;
}

std::vector<std::string> splitWs(const std::string& s) {
  std::vector<std::string> w;
  std::istringstream in(s);
  std::string x;
  while (in >> x) w.push_back(x);
  return w;
}

// The shortest text that reads back as the same double.
std::string num(double v) {
  char buf[64];
  for (int prec = 6; prec <= 17; ++prec) {
    std::snprintf(buf, sizeof buf, "%.*g", prec, v);
    if (std::strtod(buf, nullptr) == v) break;
  }
  return buf;
}

std::string g6(double v) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.6g", v);
  return buf;
}

std::string g12(double v) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.12g", v);
  return buf;
}

double parseNumber(const std::string& s, const std::string& what) {
  const std::string t = trim(s);
  char* end = nullptr;
  errno = 0;
  const double v = std::strtod(t.c_str(), &end);
  if (t.empty() || end != t.c_str() + t.size() || errno == ERANGE || !std::isfinite(v))
    throw Error(what + ": '" + t + "' is not a finite number");
  return v;
}

std::string readFile(const std::string& path, const std::string& what) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + what + " '" + path + "'");
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

void writeFile(const std::string& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  if (!out) throw Error("cannot write '" + path + "'");
}

}  // namespace

// ---- The sample set -------------------------------------------------------------------------------

std::vector<double> drawNormals(std::uint64_t seed, std::size_t count) {
  std::uint64_t state = seed;
  auto next = [&]() {
    state += 0x9E3779B97F4A7C15ull;
    std::uint64_t z = state;
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
    return z ^ (z >> 31);
  };
  auto uniform = [&]() { return (static_cast<double>(next() >> 11) + 0.5) * 0x1.0p-53; };
  std::vector<double> z;
  z.reserve(count + 1);
  while (z.size() < count) {
    const double u1 = uniform(), u2 = uniform();
    const double r = std::sqrt(-2.0 * std::log(u1));
    z.push_back(r * std::cos(2.0 * kPi * u2));
    z.push_back(r * std::sin(2.0 * kPi * u2));
  }
  z.resize(count);
  return z;
}

std::vector<std::string> sampleColumns(int stages, const std::vector<std::string>& devices) {
  if (stages < 1) throw Error("sample columns: stages must be at least 1");
  if (devices.empty()) throw Error("sample columns: no devices");
  std::vector<std::string> c;
  for (int k = 1; k <= stages; ++k)
    for (const auto& d : devices) c.push_back("U" + std::to_string(k) + "." + d);
  return c;
}

SampleSet drawPathSamples(std::uint64_t seed, std::size_t n, const std::vector<std::string>& columns) {
  if (n == 0) throw Error("sample set: no samples asked for");
  if (columns.empty()) throw Error("sample set: no columns");
  const std::vector<double> z = drawNormals(seed, n * columns.size());
  SampleSet s;
  s.devices = columns;
  s.seed = std::to_string(seed);
  for (std::size_t i = 0; i < n; ++i) {
    s.ids.push_back(std::to_string(i));
    s.z.emplace_back(z.begin() + static_cast<std::ptrdiff_t>(i * columns.size()),
                     z.begin() + static_cast<std::ptrdiff_t>((i + 1) * columns.size()));
  }
  return s;
}

std::string formatPathSamples(const SampleSet& s, const std::string& generator, std::uint64_t seed,
                              const std::string& cell) {
  std::ostringstream o;
  o << "# GuardbandWatch sample set\n";
  o << "# generator: " << generator << ", seed " << seed << "\n";
  o << "# cell: " << cell << " (the timed path of L12: each column U<k>.<device> is one device of "
       "instance U<k>)\n";
  o << "sample";
  for (const auto& d : s.devices) o << "\t" << d;
  o << "\n";
  for (std::size_t i = 0; i < s.ids.size(); ++i) {
    o << s.ids[i];
    for (double z : s.z[i]) {
      char b[40];
      std::snprintf(b, sizeof b, "%.17g", z);
      o << "\t" << b;
    }
    o << "\n";
  }
  return o.str();
}

// ---- Decks -------------------------------------------------------------------------------------------

double pathRampNs(const PathCircuit& c, Edge e) {
  const auto& t = c.thresholds.of(e == Edge::rise);
  return independent::rampTimeNs(c.input_transition_ns, c.derate, t.slew_lower, t.slew_upper);
}

Edge stageEdge(const PathCircuit& c, Edge e, int k) {
  if (c.sense == independent::Sense::positive_unate) return e;
  return (k % 2 == 1) == (e == Edge::rise) ? Edge::fall : Edge::rise;
}

ChainCircuit chainOf(const PathCircuit& c) {
  if (c.stages < 1) throw Error("path deck: stages must be at least 1");
  ChainCircuit x;
  ChainStageCircuit s;
  s.cell = c.cell;
  s.related = c.related;
  s.output = c.output;
  s.ties_rise = c.ties;
  s.ties_fall = c.ties;
  s.power = c.power;
  s.ground = c.ground;
  s.sense = c.sense;
  x.stages.assign(static_cast<std::size_t>(c.stages), s);
  x.thresholds = c.thresholds;
  x.derate = c.derate;
  x.input_transition_ns = c.input_transition_ns;
  x.load_pf = c.load_pf;
  x.model_lib = c.model_lib;
  x.section = c.section;
  x.temp_c = c.temp_c;
  x.vdd = c.vdd;
  x.nfet_copy_path = c.nfet_copy_path;
  x.pfet_copy_path = c.pfet_copy_path;
  return x;
}

std::vector<std::string> chainSampleColumns(const ChainCircuit& c) {
  if (c.stages.empty()) throw Error("sample columns: stages must be at least 1");
  std::vector<std::string> out;
  for (std::size_t k = 0; k < c.stages.size(); ++k) {
    if (c.stages[k].cell.devices.empty()) throw Error("sample columns: no devices");
    for (const auto& d : c.stages[k].cell.devices)
      out.push_back("U" + std::to_string(k + 1) + "." + d.name);
  }
  return out;
}

double chainRampNs(const ChainCircuit& c, Edge e) {
  const auto& t = c.thresholds.of(e == Edge::rise);
  return independent::rampTimeNs(c.input_transition_ns, c.derate, t.slew_lower, t.slew_upper);
}

Edge chainStageEdge(const ChainCircuit& c, Edge e, int k) {
  if (k < 1 || k > static_cast<int>(c.stages.size()))
    throw Error("path: no stage " + std::to_string(k));
  Edge x = e;
  for (int i = 0; i < k; ++i)
    if (c.stages[static_cast<std::size_t>(i)].sense == independent::Sense::negative_unate)
      x = x == Edge::rise ? Edge::fall : Edge::rise;
  return x;
}

const std::vector<std::pair<std::string, int>>& chainStageTies(const ChainCircuit& c, Edge e, int k) {
  const ChainStageCircuit& s = c.stages.at(static_cast<std::size_t>(k - 1));
  return chainStageEdge(c, e, k) == Edge::rise ? s.ties_rise : s.ties_fall;
}

PathDeck writePathDeck(const PathCircuit& c, const SampleSet& samples, std::size_t first,
                       std::size_t count, Edge e, double tstop_ns, double tmax_ps, double reltol,
                       const std::string& title) {
  return writeChainDeck(chainOf(c), samples, first, count, e, tstop_ns, tmax_ps, reltol, title);
}

PathDeck writeChainDeck(const ChainCircuit& c, const SampleSet& samples, std::size_t first,
                        std::size_t count, Edge e, double tstop_ns, double tmax_ps, double reltol,
                        const std::string& title) {
  if (count == 0 || first + count > samples.ids.size())
    throw Error("path deck of samples " + std::to_string(first) + ".." +
                std::to_string(first + count) + " outside the sample set of " +
                std::to_string(samples.ids.size()));
  if (c.stages.empty() || c.stages.size() > 64) throw Error("path deck: stages must be 1 to 64");
  const int stages = static_cast<int>(c.stages.size());
  // A chain of one cell, its ties the same for both edges: the first path's deck text.
  const bool single = c.name.empty();
  if (!(tstop_ns > 0) || !std::isfinite(tstop_ns)) throw Error("path deck: stop time must be > 0");
  if (!(tmax_ps > 0) || !std::isfinite(tmax_ps) || !(reltol > 0) || !std::isfinite(reltol))
    throw Error("path deck: time step " + num(tmax_ps) + " ps and reltol " + num(reltol) +
                " must be finite and > 0");
  if (!(c.vdd > 0)) throw Error("path deck: supply must be > 0 V");
  if (!(c.load_pf >= 0) || !(c.input_transition_ns > 0))
    throw Error("path deck: load must be >= 0 and input transition > 0");
  const std::string sec = lower(c.section);
  if (sec.empty() || sec.find("_mm") != std::string::npos || sec == "mc")
    throw Error("path deck: model section '" + c.section + "' is not a nominal section");
  for (const auto& p : {c.model_lib, c.nfet_copy_path, c.pfet_copy_path})
    if (p.empty() || p.find_first_of(" \t\n") != std::string::npos)
      throw Error("path deck: include path '" + p + "' is empty or holds white space");

  // Every port of every stage's cell has one role (the side inputs of the stage's output edge).
  std::vector<std::map<std::string, std::string>> roles(c.stages.size());  // lower-case port -> "IN", "OUT", "vdd", "0"
  for (int k = 1; k <= stages; ++k) {
    const ChainStageCircuit& st = c.stages[static_cast<std::size_t>(k - 1)];
    auto& role = roles[static_cast<std::size_t>(k - 1)];
    const std::string at = single ? "" : " (stage U" + std::to_string(k) + ")";
    auto assign = [&](const std::string& pin, const std::string& node, const std::string& what) {
      bool found = false;
      for (const auto& p : st.cell.ports) found = found || lower(p) == lower(pin);
      if (!found)
        throw Error("path deck: " + what + " pin '" + pin + "' is not a port of " + st.cell.name + at);
      if (!role.emplace(lower(pin), node).second)
        throw Error("path deck: pin '" + pin + "' of " + st.cell.name + " is given two roles" + at);
    };
    assign(st.related, "IN", "related");
    assign(st.output, "OUT", "output");
    for (const auto& [pin, lvl] : chainStageTies(c, e, k)) {
      if (lvl != 0 && lvl != 1) throw Error("path deck: tie of pin '" + pin + "' must be 0 or 1" + at);
      assign(pin, lvl ? "vdd" : "0", "tied");
    }
    for (const auto& p : st.power) assign(p, "vdd", "power");
    for (const auto& p : st.ground) assign(p, "0", "ground");
    for (const auto& p : st.cell.ports)
      if (!role.count(lower(p)))
        throw Error("path deck: port '" + p + "' of " + st.cell.name + " is not connected" + at);
  }

  // Every device of every instance has its column, and every column a device.
  const std::vector<std::string> want = chainSampleColumns(c);
  if (samples.devices.size() != want.size()) {
    std::string per;
    if (single) {
      per = std::to_string(stages) + " x " + std::to_string(c.stages[0].cell.devices.size());
    } else {
      for (const auto& st : c.stages)
        per += (per.empty() ? "" : " + ") + std::to_string(st.cell.devices.size());
    }
    throw Error("path deck: the sample set has " + std::to_string(samples.devices.size()) +
                " columns, the path " + std::to_string(want.size()) + " devices (" + per + ")");
  }
  std::vector<std::size_t> col(want.size());
  for (std::size_t i = 0; i < want.size(); ++i) {
    std::size_t k = samples.devices.size();
    for (std::size_t j = 0; j < samples.devices.size(); ++j)
      if (lower(samples.devices[j]) == lower(want[i])) k = j;
    if (k == samples.devices.size())
      throw Error("path deck: the sample set has no column " + want[i]);
    col[i] = k;
  }
  std::vector<std::size_t> offset(c.stages.size(), 0);  // first column index of each stage
  for (std::size_t k = 1; k < c.stages.size(); ++k)
    offset[k] = offset[k - 1] + c.stages[k - 1].cell.devices.size();

  PathDeck deck;
  deck.edge = e;
  deck.first = first;
  deck.count = count;
  deck.tstop_ns = tstop_ns;
  const double ramp = chainRampNs(c, e);
  const auto& ti = c.thresholds.of(e == Edge::rise);
  std::ostringstream d;
  d << "* GuardbandWatch direct Monte Carlo of the timed path of L12 (specification, sections 7 and "
       "12): "
    << title << "\n";
  if (single) {
    const ChainStageCircuit& st = c.stages[0];
    d << "* " << stages << " x " << st.cell.name << " " << st.related << " -> " << st.output
      << ", side inputs";
    for (const auto& [pin, lvl] : st.ties_rise) d << " " << pin << "=" << lvl;
  } else {
    d << "* path " << c.name << ", input " << edgeName(e) << ":";
    for (int k = 1; k <= stages; ++k) {
      const ChainStageCircuit& st = c.stages[static_cast<std::size_t>(k - 1)];
      std::string side;
      for (const auto& [pin, lvl] : chainStageTies(c, e, k))
        side += (side.empty() ? "" : " ") + pin + "=" + std::to_string(lvl);
      d << (k == 1 ? " U" : ", U") << k << " " << st.cell.name << " " << st.related << " -> "
        << st.output << " " << edgeName(chainStageEdge(c, e, k)) << " (side inputs "
        << (side.empty() ? "none" : side) << ")";
    }
  }
  d << "; wires ideal; last output loaded by " << num(c.load_pf) << " pF; input " << edgeName(e)
    << "; samples " << samples.ids[first] << ".." << samples.ids[first + count - 1] << ".\n";
  d << "* Input ramp: " << num(c.input_transition_ns) << " ns between " << num(ti.slew_lower * 100)
    << " and " << num(ti.slew_upper * 100) << " % x derate " << num(c.derate)
    << " = 0-100 % in " << g6(ramp) << " ns from " << num(independent::kRampStartNs)
    << " ns. Arrivals: from the input's " << num(ti.input * 100)
    << " % crossing to each stage output's output-threshold crossing (.meas tran).\n";
  d << "* Time step: .tran " << num(tmax_ps / 2) << "p <tstop> 0 " << num(tmax_ps)
    << "p; .options reltol=" << num(reltol) << "; stop time " << g6(tstop_ns) << " ns.\n";
  d << ".lib " << c.model_lib << " " << c.section << "\n";
  d << "* Copies of the kit's device subcircuits with the mismatch draw as parameter mmz.\n";
  d << ".include " << c.nfet_copy_path << "\n";
  d << ".include " << c.pfet_copy_path << "\n";
  d << ".temp " << num(c.temp_c) << "\n";
  d << "Vdd vdd 0 " << num(c.vdd) << "\n";

  std::ostringstream saves, meas;
  for (std::size_t s = first; s < first + count; ++s) {
    const std::string sx = "s" + std::to_string(s);
    d << "\n* sample " << samples.ids[s] << ": one subcircuit per instance, its devices' z from "
      << "the sample set's columns U<k>.<device>\n";
    for (int k = 1; k <= stages; ++k) {
      const ChainStageCircuit& st = c.stages[static_cast<std::size_t>(k - 1)];
      const std::string sub = "p_" + sx + "_u" + std::to_string(k);
      d << ".subckt " << sub;
      for (const auto& p : st.cell.ports) d << " " << p;
      d << "\n";
      for (std::size_t i = 0; i < st.cell.devices.size(); ++i) {
        const auto& dv = st.cell.devices[i];
        const bool n = dv.model == independent::kNfet;
        if (!n && dv.model != independent::kPfetHvt)
          throw Error("path deck: device " + dv.name + " of " + st.cell.name + " is a " + dv.model +
                      " (known: " + independent::kNfet + ", " + independent::kPfetHvt + ")");
        d << dv.name << " " << dv.d << " " << dv.g << " " << dv.s << " " << dv.b << " "
          << (n ? independent::kNfetCopy : independent::kPfetHvtCopy);
        for (const auto& [key, v] : dv.params) d << " " << key << "=" << v;
        const double z = samples.z[s][col[offset[static_cast<std::size_t>(k - 1)] + i]];
        d << " mmz=" << num(z) << "\n";
      }
      d << ".ends " << sub << "\n";
    }
    d << "* sample " << samples.ids[s] << ": the path\n";
    const std::string in = "in_" + sx;
    std::string prev = in;
    std::vector<std::string> nodes;
    for (int k = 1; k <= stages; ++k) {
      const ChainStageCircuit& st = c.stages[static_cast<std::size_t>(k - 1)];
      auto& role = roles[static_cast<std::size_t>(k - 1)];
      const std::string out = k == stages ? "o_" + sx : "n" + std::to_string(k) + "_" + sx;
      d << "X" << sx << "_u" << k;
      for (const auto& p : st.cell.ports) {
        const std::string& r = role[lower(p)];
        d << " " << (r == "IN" ? prev : r == "OUT" ? out : r);
      }
      d << " p_" << sx << "_u" << k << "\n";
      nodes.push_back(out);
      prev = out;
    }
    const double v0 = e == Edge::rise ? 0.0 : c.vdd, v1 = e == Edge::rise ? c.vdd : 0.0;
    d << "Vin_" << sx << " " << in << " 0 PWL(0 " << num(v0) << " " << num(independent::kRampStartNs)
      << "n " << num(v0) << " " << num(independent::kRampStartNs + ramp) << "n " << num(v1) << ")\n";
    d << "Cl_" << sx << " " << nodes.back() << " 0 " << num(c.load_pf) << "p\n";
    saves << ".save v(" << in << ")";
    for (const auto& n : nodes) saves << " v(" << n << ")";
    saves << "\n";
    const std::string ie = e == Edge::rise ? "RISE=1" : "FALL=1";
    for (int k = 1; k <= stages; ++k) {
      const Edge ok = chainStageEdge(c, e, k);
      const auto& to = c.thresholds.of(ok == Edge::rise);
      const std::string name = "a" + std::to_string(k) + "_" + sx;
      meas << ".meas tran " << name << " TRIG v(" << in << ") VAL=" << num(ti.input * c.vdd) << " "
           << ie << " TARG v(" << nodes[static_cast<std::size_t>(k - 1)]
           << ") VAL=" << num(to.output * c.vdd) << " " << (ok == Edge::rise ? "RISE=1" : "FALL=1")
           << "\n";
      deck.meas.push_back({name, s, k});
    }
  }
  d << "\n" << saves.str() << "\n" << meas.str() << "\n";
  d << ".options reltol=" << num(reltol) << "\n";
  d << ".tran " << num(tmax_ps / 2) << "p " << num(tstop_ns) << "n 0 " << num(tmax_ps) << "p\n";
  d << ".end\n";
  deck.text = d.str();
  return deck;
}

std::vector<double> parsePathMeas(const std::string& stdout_text, const std::string& stderr_text,
                                  const PathDeck& deck, const SampleSet& samples,
                                  const std::string& deck_file) {
  std::map<std::string, std::size_t> index;
  for (std::size_t i = 0; i < deck.meas.size(); ++i) index[lower(deck.meas[i].name)] = i;
  auto named = [&](const PathMeas& m) {
    const std::string id = m.sample < samples.ids.size() ? samples.ids[m.sample] : "?";
    return "sample " + id + ", stage U" + std::to_string(m.stage) + ", input " +
           edgeName(deck.edge) + " (.meas " + m.name + ", deck " + deck_file + ")";
  };
  auto keyIn = [&](const std::string& lowerLine) -> std::size_t {
    std::string t = lowerLine;
    for (auto& ch : t)
      if (ch == '=' || ch == ':' || ch == '(' || ch == ')' || ch == ',') ch = ' ';
    for (const auto& w : splitWs(t)) {
      auto it = index.find(w);
      if (it != index.end()) return it->second;
    }
    return std::string::npos;
  };
  auto scope = [&]() {
    return "samples " + samples.ids[deck.first] + ".." + samples.ids[deck.first + deck.count - 1] +
           ", input " + edgeName(deck.edge) + ", deck " + deck_file;
  };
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
        throw Error("path direct run: " + named(deck.meas[k]) + ": ngspice reported '" + trim(raw) + "'");
      throw Error("path direct run (" + scope() + "): ngspice reported '" + trim(raw) + "'");
    }
  }
  std::vector<double> v(deck.meas.size(), 0.0);
  std::vector<bool> seen(deck.meas.size(), false);
  for (const auto& raw : lines(stdout_text)) {
    const std::string l = trim(raw);
    const auto eq = l.find('=');
    if (eq == std::string::npos) continue;
    auto it = index.find(lower(trim(l.substr(0, eq))));
    if (it == index.end()) continue;
    const std::size_t k = it->second;
    const auto rest = splitWs(l.substr(eq + 1));
    if (rest.empty()) throw Error("path direct run: " + named(deck.meas[k]) + ": no value in '" + l + "'");
    if (seen[k]) throw Error("path direct run: " + named(deck.meas[k]) + ": reported twice");
    v[k] = parseNumber(rest[0], "path direct run: " + named(deck.meas[k]));
    if (!(v[k] > 0))
      throw Error("path direct run: " + named(deck.meas[k]) + ": arrival " + rest[0] +
                  " s is not > 0");
    seen[k] = true;
  }
  for (std::size_t k = 0; k < deck.meas.size(); ++k)
    if (!seen[k])
      throw Error("path direct run: " + named(deck.meas[k]) + ": no result in ngspice's output");
  return v;
}

// ---- The run -------------------------------------------------------------------------------------------

PathCircuit preparePathCircuit(const DirectConfig& c) {
  if (c.stages < 1 || c.stages > 64) throw Error("path: stages must be 1 to 64");
  const independent::IndepCorner& corner = independent::cornerOf(c.corner);
  const std::string full = independent::fullCellName(c.library, c.cell);
  const independent::KitFiles files =
      independent::findKitFiles(c.pdk_root, c.library, corner, c.cdl, c.liberty);
  PathCircuit p;
  p.cell = independent::convertCdlCell(readFile(files.cdl, "CDL"), full, files.cdl);
  const independent::ShippedArc arc = independent::scanShippedLiberty(
      independent::readLibertyFile(files.liberty), files.liberty, full, c.related, c.output);
  const independent::SideChoice side = independent::chooseSideInputs(arc);
  p.related = c.related;
  p.output = c.output;
  p.ties = side.ties;
  p.sense = side.sense;
  for (const auto& [pin, type] : arc.pg_pins) {
    if (type == "primary_power" || type == "nwell")
      p.power.push_back(pin);
    else if (type == "primary_ground" || type == "pwell")
      p.ground.push_back(pin);
    else
      throw Error(files.liberty + ": pg_pin " + pin + " of " + full + " has pg_type '" + type + "'");
  }
  p.thresholds = arc.thresholds;
  p.derate = arc.derate;
  p.stages = c.stages;
  p.input_transition_ns = c.input_transition_ns;
  p.load_pf = c.load_pf;
  p.model_lib = fs::absolute(files.model_lib).string();
  p.section = corner.section;
  p.temp_c = corner.temp_c;
  p.vdd = corner.vdd;
  return p;
}

ChainCircuit prepareChainCircuit(const std::string& library, const std::string& corner_name,
                                 const ChainSpec& spec, const std::string& pdk_root,
                                 const std::string& cdl, const std::string& liberty) {
  if (spec.stages.empty() || spec.stages.size() > 64) throw Error("path: stages must be 1 to 64");
  if (spec.name.empty()) throw Error("path: a chain needs a name");
  if (!spec.cell_prefix.empty())
    throw Error("path " + spec.name + ": cells named with prefix '" + spec.cell_prefix +
                "' are not the kit's (the direct run converts the kit's cells)");
  if (spec.library != library)
    throw Error("path " + spec.name + ": its cells are of library " + spec.library + ", the run's " + library);
  const independent::IndepCorner& corner = independent::cornerOf(corner_name);
  const independent::KitFiles files = independent::findKitFiles(pdk_root, library, corner, cdl, liberty);
  const std::string cdlText = readFile(files.cdl, "CDL");
  const std::string libText = independent::readLibertyFile(files.liberty);
  ChainCircuit p;
  p.name = spec.name;
  for (std::size_t k = 0; k < spec.stages.size(); ++k) {
    const ChainStage& st = spec.stages[k];
    const std::string full = independent::fullCellName(library, st.cell);
    const std::string at = "path " + spec.name + ", stage U" + std::to_string(k + 1) + " " + st.cell +
                           " " + st.related + ">" + st.output;
    ChainStageCircuit s;
    s.cell = independent::convertCdlCell(cdlText, full, files.cdl);
    const independent::ShippedArc arc =
        independent::scanShippedLiberty(libText, files.liberty, full, st.related, st.output);
    s.related = st.related;
    s.output = st.output;
    s.ties_rise = st.side_rise;
    s.ties_fall = st.side_fall;
    for (const auto& [pin, type] : arc.pg_pins) {
      if (type == "primary_power" || type == "nwell")
        s.power.push_back(pin);
      else if (type == "primary_ground" || type == "pwell")
        s.ground.push_back(pin);
      else
        throw Error(files.liberty + ": pg_pin " + pin + " of " + full + " has pg_type '" + type + "'");
    }
    // The side inputs of each edge, by the independent check's own evaluator.
    const independent::BoolExpr f = independent::BoolExpr::parse(arc.function, full + " " + st.output + " function");
    const bool hasTs = !arc.three_state.empty();
    const independent::BoolExpr ts =
        hasTs ? independent::BoolExpr::parse(arc.three_state, full + " " + st.output + " three_state") : f;
    const independent::Sense declared =
        st.inverting ? independent::Sense::negative_unate : independent::Sense::positive_unate;
    for (const bool rise : {true, false}) {
      const Ties& t = rise ? st.side_rise : st.side_fall;
      const std::string where = at + ", output " + (rise ? "rise" : "fall") + " vector '" + vectorText(t) + "'";
      std::map<std::string, bool> v;
      for (const auto& [pin, lvl] : t) {
        bool input = false;
        for (const auto& i : arc.inputs) input = input || i == pin;
        if (!input || pin == st.related)
          throw Error(where + ": " + pin + " is not a side input of " + full);
        if (lvl != 0 && lvl != 1) throw Error(where + ": level of " + pin + " is not 0 or 1");
        if (!v.emplace(pin, lvl == 1).second) throw Error(where + ": " + pin + " given twice");
      }
      for (const auto& i : arc.inputs)
        if (i != st.related && !v.count(i)) throw Error(where + ": side input " + i + " not given");
      v[st.related] = false;
      const bool f0 = f.eval(v);
      const bool off0 = hasTs && ts.eval(v);
      v[st.related] = true;
      const bool f1 = f.eval(v);
      const bool off1 = hasTs && ts.eval(v);
      if (off0 || off1) throw Error(where + ": the output is disabled (three_state " + arc.three_state + ")");
      if (f0 == f1) throw Error(where + ": does not sensitize " + st.related + " (function " + arc.function + ")");
      const independent::Sense sense = f1 ? independent::Sense::positive_unate : independent::Sense::negative_unate;
      const std::string senseName = sense == independent::Sense::positive_unate ? "positive_unate" : "negative_unate";
      if (sense != declared)
        throw Error(where + ": gives " + senseName + ", the path's stage is " +
                    (st.inverting ? "negative_unate" : "positive_unate"));
      bool group = false;
      for (const auto& g : arc.timing)
        if (g.timing_type == "combinational" &&
            (g.timing_sense.empty() || g.timing_sense == senseName || g.timing_sense == "non_unate"))
          group = true;
      if (!group)
        throw Error(where + ": " + files.liberty + " has no combinational timing group of " + full + " " +
                    st.related + ">" + st.output + " with timing_sense " + senseName);
    }
    s.sense = declared;
    if (k == 0) {
      p.thresholds = arc.thresholds;
      p.derate = arc.derate;
    } else {
      const auto same = [](const independent::EdgeThresholds& a, const independent::EdgeThresholds& b) {
        return a.input == b.input && a.output == b.output && a.slew_lower == b.slew_lower &&
               a.slew_upper == b.slew_upper;
      };
      if (!same(arc.thresholds.rise, p.thresholds.rise) || !same(arc.thresholds.fall, p.thresholds.fall) ||
          arc.derate != p.derate)
        throw Error(at + ": thresholds or slew derate differ from stage U1's");
    }
    p.stages.push_back(s);
  }
  p.model_lib = fs::absolute(files.model_lib).string();
  p.section = corner.section;
  p.temp_c = corner.temp_c;
  p.vdd = corner.vdd;
  return p;
}


namespace {

struct Running {
  pid_t pid = -1;
  std::size_t deck = 0, slot = 0;
  std::chrono::steady_clock::time_point start;
};

pid_t startNgspice(const std::string& program, const std::string& dir, const std::string& deck) {
  const std::string stem = deck.substr(0, deck.size() - 3);
  const pid_t pid = fork();
  if (pid < 0) throw Error("cannot start ngspice: fork failed: " + std::string(std::strerror(errno)));
  if (pid == 0) {
    if (chdir(dir.c_str()) != 0) _exit(126);
    const int fo = open((stem + ".out").c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    const int fe = open((stem + ".err").c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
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

double childCpuSeconds() {
  rusage u{};
  getrusage(RUSAGE_CHILDREN, &u);
  return static_cast<double>(u.ru_utime.tv_sec + u.ru_stime.tv_sec) +
         static_cast<double>(u.ru_utime.tv_usec + u.ru_stime.tv_usec) * 1e-6;
}

std::string fnv(const std::string& bytes) { return independent::fnv1a64(bytes); }

}  // namespace

std::string formatDirectResults(const DirectConfig& c, const PathCircuit& circuit,
                                const DirectRun& r, const std::string& comments) {
  std::ostringstream o;
  o << comments;
  o << "run\tcell\t" << circuit.cell.name << "\n";
  o << "run\tpath\t" << c.related << ">" << c.output << " x" << c.stages << "\n";
  o << "run\tstages\t" << c.stages << "\n";
  o << "run\tcorner\t" << c.corner << "\n";
  o << "run\tinput_transition_ns\t" << num(c.input_transition_ns) << "\n";
  o << "run\tload_pf\t" << num(c.load_pf) << "\n";
  o << "run\tsamples\t" << r.samples << "\n";
  o << "run\tseed\t" << r.seed << "\n";
  o << "run\tsample_set\t" << r.sample_set << "\n";
  o << "edge\tn\tmean_ns\tsigma_ns\tmean_plus_3sigma_ns\tnominal_ns\n";
  for (const auto& e : r.edges)
    o << e.edge << "\t" << e.n << "\t" << g12(e.mean_ns) << "\t" << g12(e.sigma_ns) << "\t"
      << g12(std::stod(g12(e.mean_ns)) + kL12Quantile * std::stod(g12(e.sigma_ns))) << "\t"
      << g12(e.nominal_ns) << "\n";
  return o.str();
}

std::string formatChainResults(const DirectConfig& c, const DirectRun& r, const std::string& comments) {
  std::ostringstream o;
  o << comments;
  o << "run\tcell\t" << cellsText(c.chain) << "\n";
  o << "run\tpath\t" << arcsText(c.chain) << "\n";
  o << "run\tstages\t" << c.chain.stages.size() << "\n";
  o << "run\tside_inputs\t" << sideInputsText(c.chain) << "\n";
  o << "run\tcorner\t" << c.corner << "\n";
  o << "run\tinput_transition_ns\t" << num(c.input_transition_ns) << "\n";
  o << "run\tload_pf\t" << num(c.load_pf) << "\n";
  o << "run\tsamples\t" << r.samples << "\n";
  o << "run\tseed\t" << r.seed << "\n";
  o << "run\tsample_set\t" << r.sample_set << "\n";
  o << "edge\tn\tmean_ns\tsigma_ns\tmean_plus_3sigma_ns\tnominal_ns\n";
  for (const auto& e : r.edges)
    o << e.edge << "\t" << e.n << "\t" << g12(e.mean_ns) << "\t" << g12(e.sigma_ns) << "\t"
      << g12(std::stod(g12(e.mean_ns)) + kL12Quantile * std::stod(g12(e.sigma_ns))) << "\t"
      << g12(e.nominal_ns) << "\n";
  return o.str();
}

DirectRun runDirect(const DirectConfig& c, std::ostream& progress) {
  if (c.jobs < 1) throw Error("path direct run: jobs must be at least 1");
  if (c.batch < 1) throw Error("path direct run: batch must be at least 1");
  if (c.run_dir.empty()) throw Error("path direct run: no run folder given");
  if (c.out.empty()) throw Error("path direct run: no output file given");
  if (!(c.tmax_ps > 0) || !(c.reltol > 0)) throw Error("path direct run: step and reltol must be > 0");
  const double cpu0 = childCpuSeconds();
  const auto t0 = std::chrono::steady_clock::now();
  const bool isChain = c.path == kReadPortPath;
  if (!isChain && c.path != kOr4ChainPath)
    throw Error("path direct run: path '" + c.path + "' (known: " + kOr4ChainPath + ", " +
                kReadPortPath + ")");
  PathCircuit single;
  ChainCircuit circuit;
  if (isChain) {
    circuit = prepareChainCircuit(c.library, c.corner, c.chain, c.pdk_root, c.cdl, c.liberty);
  } else {
    single = preparePathCircuit(c);
    circuit = chainOf(single);
  }
  const int stages = static_cast<int>(circuit.stages.size());
  const std::string cellText = isChain ? cellsText(c.chain) : single.cell.name;
  const independent::KitFiles files = independent::findKitFiles(
      c.pdk_root, c.library, independent::cornerOf(c.corner), c.cdl, c.liberty);
  fs::create_directories(c.run_dir);
  const fs::path root = fs::absolute(c.run_dir);

  // The sample set.
  const std::vector<std::string> columns = chainSampleColumns(circuit);
  std::string sampleBytes;
  SampleSet samples;
  if (c.samples_file.empty()) {
    if (c.samples < 2) throw Error("path direct run: a sigma needs at least 2 samples");
    samples = drawPathSamples(c.seed, c.samples, columns);
    sampleBytes = formatPathSamples(samples, kPathGenerator, c.seed, cellText);
  } else {
    sampleBytes = readFile(c.samples_file, "sample set");
    samples = independent::parseSamples(sampleBytes, c.samples_file);
    if (samples.seed.empty())
      throw Error("sample set " + c.samples_file + " has no '# generator: ..., seed N' line");
    if (samples.ids.size() < 2) throw Error("path direct run: a sigma needs at least 2 samples");
  }
  writeFile((root / "samples.tsv").string(), sampleBytes);
  const std::string sampleHash = fnv(sampleBytes);
  const std::size_t n = samples.ids.size();

  // Device copies.
  const std::string models = readFile(files.models_fet, "kit device models");
  circuit.nfet_copy_path = (root / (std::string(independent::kNfetCopy) + ".spice")).string();
  circuit.pfet_copy_path = (root / (std::string(independent::kPfetHvtCopy) + ".spice")).string();
  writeFile(circuit.nfet_copy_path,
            independent::makeDeviceCopy(models, independent::kNfet, independent::kNfetCopy));
  writeFile(circuit.pfet_copy_path,
            independent::makeDeviceCopy(models, independent::kPfetHvt, independent::kPfetHvtCopy));

  std::string sideText;
  if (isChain) {
    sideText = sideInputsText(c.chain);
    progress << "gbw-path direct: path " << c.chain.name << " at " << c.corner << ": ";
    for (int k = 1; k <= stages; ++k) {
      const ChainStageCircuit& st = circuit.stages[static_cast<std::size_t>(k - 1)];
      progress << (k == 1 ? "U" : " -> U") << k << " " << st.cell.name << " " << st.related << ">"
               << st.output << " (" << st.cell.devices.size() << " devices)";
    }
    progress << ", converted from " << independent::shownPath(files.cdl, c.pdk_root)
             << "; side inputs per output edge of each stage: " << sideText << "; output rise: "
             << edgeChainText(c.chain, true) << "; output fall: " << edgeChainText(c.chain, false)
             << "; " << n << " samples (seed " << samples.seed << "), " << c.jobs << " job(s), "
             << c.batch << " samples per deck\n"
             << std::flush;
  } else {
    for (const auto& [pin, lvl] : single.ties) sideText += (sideText.empty() ? "" : " ") + pin + "=" + std::to_string(lvl);
    if (sideText.empty()) sideText = "-";
    progress << "gbw-path direct: " << c.stages << " x " << single.cell.name << " " << c.related
             << "->" << c.output << " at " << c.corner << ", " << single.cell.devices.size()
             << " devices per instance converted from " << independent::shownPath(files.cdl, c.pdk_root)
             << "; side inputs " << sideText << "; " << n << " samples (seed " << samples.seed
             << "), " << c.jobs << " job(s), " << c.batch << " samples per deck\n"
             << std::flush;
  }

  // Job folders.
  const std::size_t slots = static_cast<std::size_t>(c.jobs);
  std::vector<fs::path> slotDir(slots);
  for (std::size_t j = 0; j < slots; ++j) {
    slotDir[j] = root / ("job" + std::to_string(j));
    fs::create_directories(slotDir[j]);
    writeFile((slotDir[j] / ".spiceinit").string(),
              "* GuardbandWatch path direct run: settings read by ngspice at start\n"
              "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n");
  }

  // Runs `list` (deck file names `names`) `jobs` at a time, the longest stop time first; hands each
  // deck's values (seconds) to `take`.
  auto runDecks = [&](const std::vector<PathDeck>& list, const std::vector<std::string>& names,
                      const SampleSet& set, const std::string& what,
                      const std::function<void(std::size_t, const std::vector<double>&)>& take) {
    std::vector<std::size_t> order(list.size());
    for (std::size_t k = 0; k < order.size(); ++k) order[k] = k;
    std::stable_sort(order.begin(), order.end(),
                     [&](std::size_t a, std::size_t b) { return list[a].tstop_ns > list[b].tstop_ns; });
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
          writeFile((slotDir[slot] / (names[k] + ".sp")).string(), list[k].text);
          Running r;
          r.pid = startNgspice(c.ngspice, slotDir[slot].string(), names[k] + ".sp");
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
        auto it = std::find_if(running.begin(), running.end(), [&](const Running& r) { return r.pid == pid; });
        if (it == running.end()) continue;
        const Running r = *it;
        running.erase(it);
        freeSlots.push_back(r.slot);
        const PathDeck& dk = list[r.deck];
        const fs::path base = slotDir[r.slot] / names[r.deck];
        const std::string deckFile = base.string() + ".sp";
        const std::string scope = "samples " + set.ids[dk.first] + ".." + set.ids[dk.first + dk.count - 1] +
                                  ", input " + edgeName(dk.edge);
        if (!WIFEXITED(st) || WEXITSTATUS(st) != 0) {
          std::string why = WIFEXITED(st) ? "exit status " + std::to_string(WEXITSTATUS(st))
                                          : "signal " + std::to_string(WTERMSIG(st));
          if (WIFEXITED(st) && WEXITSTATUS(st) == 127) why += " (program '" + c.ngspice + "' not found)";
          throw Error("path direct run: ngspice -b " + deckFile + " (" + scope + ") ended with " +
                      why + "; see " + base.string() + ".err");
        }
        const std::string outText = readFile(base.string() + ".out", "ngspice output");
        const std::string errText = readFile(base.string() + ".err", "ngspice error output");
        if (lower(errText + outText).find("compatibility modes selected: hs a") == std::string::npos)
          throw Error("path direct run: ngspice -b " + deckFile +
                      " did not report the compatibility mode 'hs a' of the job folder's "
                      ".spiceinit (settings not read)");
        take(r.deck, parsePathMeas(outText, errText, dk, set, deckFile));
        ++done;
        const double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - r.start).count();
        const double total = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        char buf[256];
        std::snprintf(buf, sizeof buf, "gbw-path direct: %s %zu/%zu done (%s, %s: %.1f s; elapsed %.1f s)\n",
                      what.c_str(), done, list.size(), names[r.deck].c_str(), scope.c_str(), secs, total);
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
  };

  // The pilot: the devices at z = 0, both input edges; its arrivals are the nominal path and set
  // each edge's stop time.
  SampleSet nominal;
  nominal.devices = samples.devices;
  nominal.ids = {"nominal"};
  nominal.z = {std::vector<double>(samples.devices.size(), 0.0)};
  const double pilotStop = independent::kRampStartNs +
                           std::max(chainRampNs(circuit, Edge::rise), chainRampNs(circuit, Edge::fall)) +
                           stages * kPilotNsPerStage +
                           independent::kStopMarginNsPerPf * c.load_pf;
  std::vector<PathDeck> pilot;
  for (const Edge e : {Edge::rise, Edge::fall})
    pilot.push_back(writeChainDeck(circuit, nominal, 0, 1, e, pilotStop, c.tmax_ps, c.reltol,
                                  std::string("pilot, devices at z = 0, input ") + edgeName(e)));
  // Every input error shows before any run: the sample decks are written once first.
  std::vector<PathDeck> decks;
  std::vector<std::string> names;
  for (std::size_t first = 0; first < n; first += c.batch)
    for (const Edge e : {Edge::rise, Edge::fall}) {
      const std::size_t count = std::min(c.batch, n - first);
      decks.push_back(writeChainDeck(circuit, samples, first, count, e, pilotStop, c.tmax_ps, c.reltol, ""));
      names.push_back(std::string("path_") + edgeName(e) + "_" + samples.ids[first] + "_" +
                      samples.ids[first + count - 1]);
    }

  double nominalNs[2][64] = {};
  double stopNs[2] = {0, 0};
  runDecks(pilot, {"pilot_rise", "pilot_fall"}, nominal, "pilot deck",
           [&](std::size_t k, const std::vector<double>& v) {
             const int e = static_cast<int>(k);
             for (std::size_t m = 0; m < v.size(); ++m)
               nominalNs[e][pilot[k].meas[m].stage - 1] = v[m] * 1e9;
             const double last = nominalNs[e][stages - 1];
             // The last crossing is at most ramp start + ramp + arrival.
             stopNs[e] = independent::pilotStopTimeNs(
                 independent::kRampStartNs + chainRampNs(circuit, pilot[k].edge) + last);
           });
  progress << "gbw-path direct: nominal path (z = 0): input rise " << g12(nominalNs[0][stages - 1])
           << " ns, input fall " << g12(nominalNs[1][stages - 1]) << " ns; stop times "
           << g6(stopNs[0]) << " / " << g6(stopNs[1]) << " ns\n"
           << std::flush;

  // The sample decks with the pilot's stop times.
  for (std::size_t k = 0; k < decks.size(); ++k) {
    const PathDeck& old = decks[k];
    const double stop = stopNs[old.edge == Edge::rise ? 0 : 1];
    decks[k] = writeChainDeck(circuit, samples, old.first, old.count, old.edge, stop, c.tmax_ps,
                             c.reltol, "deck " + names[k]);
  }
  // arrival[edge][sample][stage] in ns
  std::vector<std::vector<std::vector<double>>> arrival(
      2, std::vector<std::vector<double>>(n, std::vector<double>(static_cast<std::size_t>(stages), NAN)));
  runDecks(decks, names, samples, "deck", [&](std::size_t k, const std::vector<double>& v) {
    const int e = decks[k].edge == Edge::rise ? 0 : 1;
    for (std::size_t m = 0; m < v.size(); ++m) {
      const PathMeas& pm = decks[k].meas[m];
      arrival[e][pm.sample][static_cast<std::size_t>(pm.stage - 1)] = v[m] * 1e9;
    }
  });

  DirectRun run;
  run.samples = n;
  run.seed = samples.seed;
  run.sample_set = sampleHash;
  for (const Edge e : {Edge::rise, Edge::fall}) {
    const int ei = e == Edge::rise ? 0 : 1;
    DirectEdgeResult r;
    r.edge = edgeName(chainStageEdge(circuit, e, stages));
    r.n = n;
    for (int k = 0; k < stages; ++k) {
      std::vector<double> v;
      for (std::size_t s = 0; s < n; ++s) {
        const double x = arrival[ei][s][static_cast<std::size_t>(k)];
        if (!std::isfinite(x))
          throw Error("path direct run: sample " + samples.ids[s] + ", stage U" + std::to_string(k + 1) +
                      ", input " + edgeName(e) + ": no arrival");
        v.push_back(x);
      }
      const auto [m, sd] = independent::meanSigma(v);
      r.stage_mean_ns.push_back(m);
      r.stage_sigma_ns.push_back(sd);
    }
    r.mean_ns = r.stage_mean_ns.back();
    r.sigma_ns = r.stage_sigma_ns.back();
    r.nominal_ns = nominalNs[ei][stages - 1];
    run.edges.push_back(r);
  }
  // Output edges rise before fall.
  std::stable_sort(run.edges.begin(), run.edges.end(),
                   [](const DirectEdgeResult& a, const DirectEdgeResult& b) { return a.edge == "rise" && b.edge != "rise"; });

  // Every sample's arrivals.
  {
    std::ostringstream o;
    o << "# GuardbandWatch direct path run: every sample's arrival (ns) at each stage's output, "
         "from the input's delay-threshold crossing; columns input_<edge>_U<k>_ns\n";
    o << "# sample set: " << sampleHash << " (samples.tsv), seed " << samples.seed << "\n";
    o << "sample";
    for (const Edge e : {Edge::rise, Edge::fall})
      for (int k = 1; k <= stages; ++k) o << "\tinput_" << edgeName(e) << "_U" << k << "_ns";
    o << "\n";
    for (std::size_t s = 0; s < n; ++s) {
      o << samples.ids[s];
      for (int e = 0; e < 2; ++e)
        for (int k = 0; k < stages; ++k) o << "\t" << g12(arrival[e][s][static_cast<std::size_t>(k)]);
      o << "\n";
    }
    writeFile((root / "path_samples.tsv").string(), o.str());
  }

  const double cpu = childCpuSeconds() - cpu0;
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  std::ostringstream cm;
  const auto& tr = circuit.thresholds.rise;
  cm << "# GuardbandWatch direct transistor-level Monte Carlo of the timed path of L12 "
        "(specification, sections 7 and 12), written by gbw-path direct\n";
  if (isChain) {
    cm << "# path " << c.chain.name << ":";
    for (int k = 1; k <= stages; ++k) {
      const ChainStageCircuit& st = circuit.stages[static_cast<std::size_t>(k - 1)];
      cm << (k == 1 ? " U" : " -> U") << k << " " << st.cell.name << " " << st.related << ">"
         << st.output << " ("
         << (st.sense == independent::Sense::positive_unate ? "positive_unate" : "negative_unate") << ")";
    }
    cm << ", each driving the next one's related pin; wires ideal; the last output loaded by "
       << num(c.load_pf) << " pF\n";
    cm << "# side inputs per OUTPUT edge of each stage (given or the stated defaults, each checked "
          "by the independent check's Boolean evaluator on the shipped function): "
       << sideText << "\n";
    cm << "# edges: output rise = " << edgeChainText(c.chain, true) << "\n";
    cm << "# edges: output fall = " << edgeChainText(c.chain, false) << "\n";
  } else {
    cm << "# path: " << c.stages << " x " << single.cell.name << ", " << c.related << " -> "
       << c.output << " each driving the next one's " << c.related << ", side inputs " << sideText
       << " (chosen from the shipped function), " << (single.sense == independent::Sense::positive_unate ? "positive_unate" : "negative_unate")
       << "; wires ideal; the last output loaded by " << num(c.load_pf) << " pF\n";
  }
  cm << "# kit: CDL " << independent::shownPath(files.cdl, c.pdk_root) << " (converted by the "
        "independent check's converter), shipped Liberty "
     << independent::shownPath(files.liberty, c.pdk_root) << ", models "
     << independent::shownPath(files.model_lib, c.pdk_root) << " section " << circuit.section
     << " (nominal; mismatch through device copies taking z as mmz), " << num(circuit.temp_c)
     << " C, " << num(circuit.vdd) << " V\n";
  cm << "# input ramp: " << num(c.input_transition_ns) << " ns between the slew thresholds ("
     << num(tr.slew_lower * 100) << "-" << num(tr.slew_upper * 100) << " %) x derate "
     << num(circuit.derate) << ": ideal 0-100 % ramp of " << g6(chainRampNs(circuit, Edge::rise))
     << " ns (rise) / " << g6(chainRampNs(circuit, Edge::fall)) << " ns (fall) from "
     << num(independent::kRampStartNs) << " ns; arrival from the input's "
     << num(circuit.thresholds.rise.input * 100) << " % crossing to the output's "
     << num(circuit.thresholds.rise.output * 100) << " % crossing (.meas tran)\n";
  cm << "# sample set: samples.tsv of the run folder, " << n << " samples, generator "
     << (c.samples_file.empty() ? std::string(kPathGenerator) : "read from " + c.samples_file)
     << ", seed " << samples.seed << ", " << columns.size() << " columns (U<k>.<device>)\n";
  cm << "# decks: one per " << c.batch << " samples and input edge (" << decks.size()
     << " decks, each sample a copy of the whole path), `ngspice -b`, " << c.jobs
     << " at a time; .tran " << num(c.tmax_ps / 2) << "p <tstop> 0 " << num(c.tmax_ps)
     << "p, reltol " << num(c.reltol) << "; stop times " << g6(stopNs[0]) << " ns (input rise), "
     << g6(stopNs[1]) << " ns (input fall) from the pilot (t + 0.5 (t - ramp start) + 0.2 ns)\n";
  for (const auto& e : run.edges) {
    cm << "# output " << e.edge << ": stage arrivals (mean / sigma, ns):";
    for (int k = 0; k < stages; ++k)
      cm << " U" << (k + 1) << " " << g12(e.stage_mean_ns[static_cast<std::size_t>(k)]) << " / "
         << g12(e.stage_sigma_ns[static_cast<std::size_t>(k)]);
    cm << "; nominal path " << g12(e.nominal_ns) << "\n";
  }
  char cost[200];
  std::snprintf(cost, sizeof cost, "# cost: %.1f s CPU of the ngspice runs (user + system), %.1f s wall\n",
                cpu, wall);
  cm << cost;
  writeFile(c.out, isChain ? formatChainResults(c, run, cm.str())
                           : formatDirectResults(c, single, run, cm.str()));
  progress << "gbw-path direct: wrote " << c.out << "; " << (cost + 2) << std::flush;
  return run;
}

}  // namespace gbw::signoff::path
