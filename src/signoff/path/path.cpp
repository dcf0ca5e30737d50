// Gate L12: the path in OpenSTA (two POCV sessions) against the direct Monte Carlo. See path.h.
#include "signoff/path/path.h"

#include <charconv>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "core/error.h"
#include "signoff/path/direct.h"
#include "signoff/sta/process.h"

namespace gbw::signoff::path {

namespace fs = std::filesystem;

namespace {

std::vector<std::string> splitLines(const std::string& text) {
  std::vector<std::string> lines;
  std::string line;
  std::istringstream in(text);
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> w;
  std::istringstream in(line);
  std::string x;
  while (in >> x) w.push_back(x);
  return w;
}

std::string trim(const std::string& s) {
  const auto b = s.find_first_not_of(" \t");
  if (b == std::string::npos) return "";
  const auto e = s.find_last_not_of(" \t");
  return s.substr(b, e - b + 1);
}

// The whole of `text` as a finite double, else nullopt-like false.
bool toNumber(const std::string& text, double& v) {
  if (text.empty()) return false;
  const char* b = text.data();
  const char* e = b + text.size();
  if (*b == '+') return false;
  auto r = std::from_chars(b, e, v);
  return r.ec == std::errc() && r.ptr == e && std::isfinite(v);
}

double number(const std::string& text, const std::string& what) {
  double v = 0;
  if (!toNumber(text, v)) throw Error(what + " is not a number: '" + text + "'");
  return v;
}

std::string fmt(double v, int digits = 6) {
  char b[64];
  std::snprintf(b, sizeof b, "%.*f", digits, v);
  return b;
}

std::string edgeOf(char c) { return c == '^' ? "rise" : "fall"; }

// Numbers printed with 6 decimals: each is within 5e-7 of the stored value.
constexpr double kPrinted = 5e-7;

}  // namespace

// ---- The path -----------------------------------------------------------------------------------

std::string pathName(const PathSetup& s) {
  if (!s.chain.empty()) return s.chain.name;
  std::string c = s.cell;
  const auto k = c.rfind("__");
  if (k != std::string::npos) c = c.substr(k + 2);
  return c + "x" + std::to_string(s.stages);
}

std::string verdictItem(const PathSetup& s, const std::string& edge, const std::string& term) {
  if (!s.chain.empty()) return "path " + pathName(s) + " " + edge + " " + term;
  return "path " + pathName(s) + " " + s.related_pin + ">" + s.output_pin + " " + edge + " " + term;
}

namespace {

void checkIdentifier(const std::string& name, const std::string& what) {
  static const std::regex id("[A-Za-z_][A-Za-z0-9_]*");
  if (!std::regex_match(name, id))
    throw Error(what + " '" + name + "' is not a plain Verilog identifier");
}

// The side inputs a chain's netlist ties for the setup (netlist_edge).
std::vector<Ties> netlistTies(const PathSetup& s) {
  const ChainSpec& c = s.chain;
  const int n = static_cast<int>(c.stages.size());
  std::vector<Ties> out;
  if (s.netlist_edge == "rise" || s.netlist_edge == "fall") {
    const bool in = inputRisesFor(c, s.netlist_edge == "rise");
    for (int k = 1; k <= n; ++k) out.push_back(stageTies(c, in, k));
    return out;
  }
  if (!s.netlist_edge.empty())
    throw Error("path: netlist edge '" + s.netlist_edge + "' is neither rise nor fall");
  const bool inR = inputRisesFor(c, true), inF = inputRisesFor(c, false);
  for (int k = 1; k <= n; ++k) {
    const Ties& r = stageTies(c, inR, k);
    if (r != stageTies(c, inF, k))
      throw Error("path " + c.name + ": stage U" + std::to_string(k) + " " + c.stages[static_cast<std::size_t>(k - 1)].cell +
                  " has side inputs " + vectorText(r) + " for the path's output rise and " +
                  vectorText(stageTies(c, inF, k)) + " for its output fall: one netlist per output edge");
    out.push_back(r);
  }
  return out;
}

void checkChain(const ChainSpec& c) {
  if (c.stages.size() < 1 || c.stages.size() > 64) throw Error("path: stages must be 1 to 64");
  checkIdentifier(c.name, "path name");
  for (const auto& st : c.stages) {
    checkIdentifier(fullCellName(c, st), "cell name");
    checkIdentifier(st.related, "related pin");
    checkIdentifier(st.output, "output pin");
    for (const Ties* t : {&st.side_rise, &st.side_fall}) {
      std::set<std::string> pins = {st.related, st.output};
      if (pins.size() != 2) throw Error("path: related and output pin of " + st.cell + " are the same pin");
      for (const auto& [p, lvl] : *t) {
        checkIdentifier(p, "side input");
        if (lvl != 0 && lvl != 1) throw Error("path: side input " + p + " of " + st.cell + " not at 0 or 1");
        if (!pins.insert(p).second) throw Error("path: pin " + p + " of " + st.cell + " given twice");
      }
    }
  }
}

void checkSetup(const PathSetup& s) {
  if (!s.chain.empty()) {
    checkChain(s.chain);
    return;
  }
  checkIdentifier(s.cell, "cell name");
  checkIdentifier(s.related_pin, "related pin");
  checkIdentifier(s.output_pin, "output pin");
  std::set<std::string> pins = {s.related_pin, s.output_pin};
  if (pins.size() != 2) throw Error("path: related and output pin are the same pin " + s.related_pin);
  for (const auto& p : s.tied_low) {
    checkIdentifier(p, "tied pin");
    if (!pins.insert(p).second) throw Error("path: pin " + p + " given twice");
  }
  if (s.stages < 1 || s.stages > 64) throw Error("path: stages must be 1 to 64");
}

}  // namespace

bool netlistPerEdge(const PathSetup& s) {
  if (s.chain.empty()) return false;
  const ChainSpec& c = s.chain;
  const bool inR = inputRisesFor(c, true), inF = inputRisesFor(c, false);
  for (int k = 1; k <= static_cast<int>(c.stages.size()); ++k)
    if (stageTies(c, inR, k) != stageTies(c, inF, k)) return true;
  return false;
}

std::vector<ExpectedPin> expectedPins(const PathSetup& s) {
  std::vector<ExpectedPin> p;
  if (!s.chain.empty()) {
    const ChainSpec& c = s.chain;
    const int n = static_cast<int>(c.stages.size());
    // Relative to the output edge: the input's edge is inverted when the whole path inverts.
    const bool inInverted = !inputRisesFor(c, true);
    p.push_back({kPathIn, "in", inInverted});
    for (int k = 1; k <= n; ++k) {
      const ChainStage& st = c.stages[static_cast<std::size_t>(k - 1)];
      const std::string u = "U" + std::to_string(k);
      const bool inRise = k == 1 ? !inInverted : stageOutputRises(c, !inInverted, k - 1);
      const bool outRise = stageOutputRises(c, !inInverted, k);
      p.push_back({u + "/" + st.related, fullCellName(c, st), !inRise});
      p.push_back({u + "/" + st.output, fullCellName(c, st), !outRise});
    }
    p.push_back({kPathOut, "out", false});
    return p;
  }
  p.push_back({kPathIn, "in"});
  for (int k = 1; k <= s.stages; ++k) {
    const std::string u = "U" + std::to_string(k);
    p.push_back({u + "/" + s.related_pin, s.cell});
    p.push_back({u + "/" + s.output_pin, s.cell});
  }
  p.push_back({kPathOut, "out"});
  return p;
}

std::string renderPathNetlist(const PathSetup& s) {
  checkSetup(s);
  std::ostringstream o;
  if (!s.chain.empty()) {
    const ChainSpec& c = s.chain;
    const int n = static_cast<int>(c.stages.size());
    const std::vector<Ties> ties = netlistTies(s);
    o << "// The timed path of L12 (GuardbandWatch specification, section 12): path " << c.name
      << ", each stage's output driving the next one's related pin; side inputs tied as the "
      << (s.netlist_edge.empty() ? std::string("direct run ties them for both output edges")
                                 : "direct run ties them for the path's output " + s.netlist_edge)
      << ". Wires ideal.\n";
    for (const bool rise : {true, false})
      o << "// output " << (rise ? "rise" : "fall") << ": " << edgeChainText(c, rise) << "\n";
    o << "module " << kPathTop << " (" << kPathIn << ", " << kPathOut << ");\n";
    o << "  input " << kPathIn << ";\n";
    o << "  output " << kPathOut << ";\n";
    if (n > 1) {
      o << "  wire";
      for (int k = 1; k < n; ++k) o << (k == 1 ? " " : ", ") << "n" << k;
      o << ";\n";
    }
    for (int k = 1; k <= n; ++k) {
      const ChainStage& st = c.stages[static_cast<std::size_t>(k - 1)];
      const std::string in = k == 1 ? kPathIn : "n" + std::to_string(k - 1);
      const std::string out = k == n ? kPathOut : "n" + std::to_string(k);
      o << "  " << fullCellName(c, st) << " U" << k << " (." << st.related << "(" << in << ")";
      for (const auto& [p, lvl] : ties[static_cast<std::size_t>(k - 1)])
        o << ", ." << p << "(" << (lvl ? "1'b1" : "1'b0") << ")";
      o << ", ." << st.output << "(" << out << "));\n";
    }
    o << "endmodule\n";
    return o.str();
  }
  o << "// The timed path of L12 (GuardbandWatch specification, section 12): " << s.stages << " x "
    << s.cell << ", " << s.related_pin << " to " << s.output_pin << ", each driving the next one's "
    << s.related_pin << ";";
  for (const auto& p : s.tied_low) o << " " << p;
  o << " tied low. Wires ideal.\n";
  o << "module " << kPathTop << " (" << kPathIn << ", " << kPathOut << ");\n";
  o << "  input " << kPathIn << ";\n";
  o << "  output " << kPathOut << ";\n";
  if (s.stages > 1) {
    o << "  wire";
    for (int k = 1; k < s.stages; ++k) o << (k == 1 ? " " : ", ") << "n" << k;
    o << ";\n";
  }
  for (int k = 1; k <= s.stages; ++k) {
    const std::string in = k == 1 ? kPathIn : "n" + std::to_string(k - 1);
    const std::string out = k == s.stages ? kPathOut : "n" + std::to_string(k);
    o << "  " << s.cell << " U" << k << " (." << s.related_pin << "(" << in << ")";
    for (const auto& p : s.tied_low) o << ", ." << p << "(1'b0)";
    o << ", ." << s.output_pin << "(" << out << "));\n";
  }
  o << "endmodule\n";
  return o.str();
}

std::string renderPathSdc(const PathSetup& s) {
  checkSetup(s);
  const sta::Conditions& c = s.conditions;
  checkIdentifier(c.clock_name, "clock name");
  std::ostringstream o;
  o << "# Timing conditions of the GuardbandWatch specification, section 12 (ns, pF).\n";
  o << "set_units -time ns -capacitance pF\n";
  o << "create_clock -name " << c.clock_name << " -period " << sta::formatNumber(c.clock_period_ns)
    << "\n";
  o << "set_input_delay " << sta::formatNumber(c.input_delay_ns) << " -clock " << c.clock_name
    << " [get_ports {" << kPathIn << "}]\n";
  o << "set_output_delay " << sta::formatNumber(c.output_delay_ns) << " -clock " << c.clock_name
    << " [get_ports {" << kPathOut << "}]\n";
  o << "set_input_transition " << sta::formatNumber(c.input_transition_ns) << " [get_ports {"
    << kPathIn << "}]\n";
  o << "set_load " << sta::formatNumber(c.output_load_pf) << " [get_ports {" << kPathOut << "}]\n";
  return o.str();
}

// ---- report_checks ------------------------------------------------------------------------------

namespace {

struct Columns {
  std::size_t cap_end = 0, slew_end = 0, delay_end = 0, time_end = 0, desc = 0;
};

// The column-title line: exactly the words Cap Slew Delay Time Description.
bool parseColumns(const std::string& line, Columns& c) {
  const auto w = words(line);
  if (w != std::vector<std::string>{"Cap", "Slew", "Delay", "Time", "Description"}) return false;
  std::size_t at = 0;
  auto endOf = [&](const std::string& word) {
    const auto k = line.find(word, at);
    at = k + word.size();
    return at;
  };
  c.cap_end = endOf("Cap");
  c.slew_end = endOf("Slew");
  c.delay_end = endOf("Delay");
  c.time_end = endOf("Time");
  c.desc = line.find("Description", at);
  return true;
}

struct DataLine {
  bool has[4] = {false, false, false, false};  // cap, slew, delay, time
  double v[4] = {0, 0, 0, 0};
  char edge = 0;  // '^', 'v' or 0
  std::string desc;
};

// A line under the column titles: numbers right-aligned in the columns, an optional edge mark two
// characters before the description column, the description from its column on.
DataLine parseDataLine(const std::string& line, const Columns& c, const std::string& where) {
  DataLine d;
  if (line.size() <= c.desc) throw Error(where + ": no description: '" + line + "'");
  const std::string desc = line.substr(c.desc);
  if (desc.empty() || desc[0] == ' ') throw Error(where + ": description not in its column: '" + line + "'");
  d.desc = trim(desc);
  std::string head = line.substr(0, c.desc);
  // The edge mark.
  if (c.desc >= 2 && (head[c.desc - 2] == '^' || head[c.desc - 2] == 'v') &&
      head[c.desc - 1] == ' ' && (c.desc < 3 || head[c.desc - 3] == ' ')) {
    d.edge = head[c.desc - 2];
    head[c.desc - 2] = ' ';
  }
  const std::size_t ends[4] = {c.cap_end, c.slew_end, c.delay_end, c.time_end};
  std::size_t i = 0;
  while (i < head.size()) {
    if (head[i] == ' ') {
      ++i;
      continue;
    }
    std::size_t j = i;
    while (j < head.size() && head[j] != ' ') ++j;
    const std::string tok = head.substr(i, j - i);
    double v = 0;
    if (!toNumber(tok, v)) throw Error(where + ": '" + tok + "' is not a number: '" + line + "'");
    int col = -1;
    for (int k = 0; k < 4; ++k)
      if (ends[k] == j) col = k;
    if (col < 0) throw Error(where + ": the number '" + tok + "' is in no column: '" + line + "'");
    if (d.has[col]) throw Error(where + ": two numbers in one column: '" + line + "'");
    d.has[col] = true;
    d.v[col] = v;
    i = j;
  }
  return d;
}

bool isDashes(const std::string& line) {
  return !line.empty() && line.find_first_not_of('-') == std::string::npos;
}

}  // namespace

PathReport parsePathReport(const std::string& text, const std::string& edge,
                           const std::vector<ExpectedPin>& expected_pins) {
  if (edge != "rise" && edge != "fall") throw Error("report_checks: edge '" + edge + "'");
  if (expected_pins.size() < 2) throw Error("report_checks: a path needs at least two pins");
  const std::string what = "report_checks to a " + edge + " output";
  PathReport r;
  r.edge = edge;
  const auto lines = splitLines(text);
  static const std::regex startRe(R"(^Startpoint: (\S+) \(input port clocked by (\S+)\)$)");
  static const std::regex endRe(R"(^Endpoint: (\S+) \(output port clocked by (\S+)\)$)");
  static const std::regex groupRe(R"(^Path Group: (\S+)$)");
  static const std::regex pinRe(R"(^(\S+) \((\S+)\)$)");
  static const std::regex clockRe(R"(^clock (\S+) \((rise|fall) edge\)$)");
  bool start = false, end = false, group = false, type = false, cols = false;
  Columns c;
  std::string clock;
  // Parts in order: 0 data path, 1 required, 2 slack.
  int part = 0;
  int arrivals = 0, requireds = 0, slacks = 0, inputDelays = 0, outputDelays = 0, dashes = 0;
  double arrival2 = 0, required2 = 0;
  std::smatch m;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    const std::string& line = lines[i];
    const std::string where = what + ", line " + std::to_string(i + 1);
    if (trim(line).empty()) continue;
    if (!cols) {
      if (std::regex_match(line, m, startRe)) {
        if (start) throw Error(where + ": a second Startpoint");
        start = true;
        r.startpoint = m[1];
        clock = m[2];
      } else if (std::regex_match(line, m, endRe)) {
        if (end) throw Error(where + ": a second Endpoint");
        end = true;
        r.endpoint = m[1];
        if (m[2] != clock) throw Error(where + ": endpoint clocked by " + std::string(m[2]) + ", startpoint by " + clock);
      } else if (std::regex_match(line, m, groupRe)) {
        if (group) throw Error(where + ": a second Path Group");
        group = true;
      } else if (line == "Path Type: max") {
        if (type) throw Error(where + ": a second Path Type");
        type = true;
      } else if (parseColumns(line, c)) {
        if (!start || !end || !group || !type)
          throw Error(where + ": column titles before Startpoint, Endpoint, Path Group and Path Type: max");
        cols = true;
      } else {
        throw Error(where + ": unparsed line '" + line + "'");
      }
      continue;
    }
    if (isDashes(line)) {
      // Under the column titles, before the repeated required time, before the slack.
      const bool ok = (dashes == 0 && part == 0 && arrivals == 0 && r.pins.empty()) ||
                      (dashes == 1 && part == 2 && requireds == 1) ||
                      (dashes == 2 && part == 2 && arrivals == 2);
      if (!ok) throw Error(where + ": dashed line out of place");
      ++dashes;
      continue;
    }
    if (dashes == 0) throw Error(where + ": no dashed line under the column titles: '" + line + "'");
    const DataLine d = parseDataLine(line, c, where);
    if (d.desc == "data arrival time") {
      if (!d.has[3] || d.has[0] || d.has[1] || d.has[2] || d.edge)
        throw Error(where + ": garbled arrival line '" + line + "'");
      ++arrivals;
      if (part == 0) {
        r.arrival = d.v[3];
        part = 1;
      } else if (part == 2 && arrivals == 2) {
        arrival2 = d.v[3];
      } else {
        throw Error(where + ": data arrival time out of place");
      }
      continue;
    }
    if (d.desc == "data required time") {
      if (!d.has[3] || d.has[0] || d.has[1] || d.has[2] || d.edge)
        throw Error(where + ": garbled required line '" + line + "'");
      ++requireds;
      if (part == 1 && requireds == 1) {
        r.required = d.v[3];
        part = 2;
      } else if (part == 2 && requireds == 2 && arrivals == 1) {
        required2 = d.v[3];
      } else {
        throw Error(where + ": data required time out of place");
      }
      continue;
    }
    if (d.desc == "slack (MET)" || d.desc == "slack (VIOLATED)") {
      if (part != 2 || arrivals != 2 || requireds != 2 || !d.has[3] || d.has[0] || d.has[1] ||
          d.has[2] || d.edge)
        throw Error(where + ": slack out of place or garbled: '" + line + "'");
      ++slacks;
      if (slacks > 1) throw Error(where + ": a second slack");
      r.slack = d.v[3];
      if ((d.desc == "slack (MET)") != (r.slack >= 0))
        throw Error(where + ": slack " + fmt(r.slack) + " marked " + d.desc);
      continue;
    }
    if (part == 2) throw Error(where + ": unparsed line '" + line + "'");
    if (std::regex_match(d.desc, m, clockRe)) {
      if (m[1] != clock) throw Error(where + ": clock " + std::string(m[1]) + ", the path's is " + clock);
      if (!d.has[3] || !d.has[2] || d.has[0] || d.edge) throw Error(where + ": garbled clock line '" + line + "'");
      continue;
    }
    if (d.desc == "clock network delay (ideal)" || d.desc == "clock network delay (propagated)" ||
        d.desc == "clock reconvergence pessimism") {
      if (!d.has[3] || !d.has[2] || d.has[0] || d.has[1] || d.edge)
        throw Error(where + ": garbled line '" + line + "'");
      continue;
    }
    if (d.desc == "input external delay") {
      if (part != 0 || !d.has[3] || !d.has[2] || d.has[0] || d.has[1] || !d.edge)
        throw Error(where + ": garbled or misplaced input external delay '" + line + "'");
      ++inputDelays;
      r.input_time = d.v[3];
      continue;
    }
    if (d.desc == "output external delay") {
      if (part != 1 || !d.has[3] || !d.has[2] || d.has[0] || d.has[1] || d.edge)
        throw Error(where + ": garbled or misplaced output external delay '" + line + "'");
      ++outputDelays;
      continue;
    }
    if (part == 0 && std::regex_match(d.desc, m, pinRe)) {
      if (!d.edge) throw Error(where + ": pin line without an edge: '" + line + "'");
      if (!d.has[1] || !d.has[2] || !d.has[3])
        throw Error(where + ": pin line without slew, delay and time: '" + line + "'");
      ReportPin p;
      p.pin = m[1];
      p.what = m[2];
      p.edge = edgeOf(d.edge);
      p.has_cap = d.has[0];
      p.cap = d.v[0];
      p.slew = d.v[1];
      p.delay = d.v[2];
      p.time = d.v[3];
      const std::size_t k = r.pins.size();
      if (k >= expected_pins.size())
        throw Error(where + ": pin " + p.pin + " beyond the path's " +
                    std::to_string(expected_pins.size()) + " pins");
      if (p.pin != expected_pins[k].pin || p.what != expected_pins[k].what)
        throw Error(where + ": pin " + p.pin + " (" + p.what + "), expected " +
                    expected_pins[k].pin + " (" + expected_pins[k].what + ")");
      const std::string want = expected_pins[k].inverted ? (edge == "rise" ? "fall" : "rise") : edge;
      if (p.edge != want)
        throw Error(where + ": pin " + p.pin + " has a " + p.edge + " edge, the path to a " + edge +
                    " output gives it " + want);
      r.pins.push_back(p);
      continue;
    }
    throw Error(where + ": unparsed line '" + line + "'");
  }
  if (!start) throw Error(what + ": no Startpoint");
  if (!end) throw Error(what + ": no Endpoint");
  if (!cols) throw Error(what + ": no column titles (Cap Slew Delay Time Description)");
  if (r.startpoint != expected_pins.front().pin)
    throw Error(what + ": startpoint " + r.startpoint + ", expected " + expected_pins.front().pin);
  if (r.endpoint != expected_pins.back().pin)
    throw Error(what + ": endpoint " + r.endpoint + ", expected " + expected_pins.back().pin);
  if (r.pins.size() != expected_pins.size())
    throw Error(what + ": " + std::to_string(r.pins.size()) + " pins, expected " +
                std::to_string(expected_pins.size()) + " (the path " + expected_pins.front().pin +
                " .. " + expected_pins.back().pin + ")");
  if (inputDelays != 1) throw Error(what + ": " + std::to_string(inputDelays) + " input external delay lines, expected 1");
  if (outputDelays != 1) throw Error(what + ": " + std::to_string(outputDelays) + " output external delay lines, expected 1");
  if (arrivals != 2) throw Error(what + ": " + std::to_string(arrivals) + " data arrival time lines, expected 2");
  if (requireds != 2) throw Error(what + ": " + std::to_string(requireds) + " data required time lines, expected 2");
  if (slacks != 1) throw Error(what + ": no slack line");
  if (dashes != 3) throw Error(what + ": " + std::to_string(dashes) + " dashed lines, expected 3");
  if (r.pins.back().edge != edge)
    throw Error(what + ": the endpoint " + r.endpoint + " has a " + r.pins.back().edge + " edge");
  // The arithmetic of the report, to its printed digits.
  if (std::fabs(r.pins.front().time - r.input_time) > 2 * kPrinted)
    throw Error(what + ": input port time " + fmt(r.pins.front().time) +
                " is not the input external delay's time " + fmt(r.input_time));
  if (std::fabs(r.pins.back().time - r.arrival) > 2 * kPrinted)
    throw Error(what + ": data arrival time " + fmt(r.arrival) + " is not the endpoint's time " +
                fmt(r.pins.back().time));
  for (std::size_t k = 1; k < r.pins.size(); ++k)
    if (std::fabs(r.pins[k - 1].time + r.pins[k].delay - r.pins[k].time) > 3 * kPrinted)
      throw Error(what + ": pin " + r.pins[k].pin + ": time " + fmt(r.pins[k].time) +
                  " is not the time before plus the delay " + fmt(r.pins[k].delay));
  if (std::fabs(arrival2 + r.arrival) > 2 * kPrinted)
    throw Error(what + ": the slack part's arrival " + fmt(arrival2) + " is not minus " + fmt(r.arrival));
  if (std::fabs(required2 - r.required) > 2 * kPrinted)
    throw Error(what + ": the slack part's required time " + fmt(required2) + " is not " + fmt(r.required));
  if (std::fabs(r.required - r.arrival - r.slack) > 3 * kPrinted)
    throw Error(what + ": slack " + fmt(r.slack) + " is not required " + fmt(r.required) +
                " minus arrival " + fmt(r.arrival));
  return r;
}

ArrivalVariance parseArrivalVariance(const std::string& text) {
  static const std::string n = R"(([-0-9.eE+]+))";
  static const std::regex re("^\\((\\S+) (\\^|v)\\) r " + n + "\\[" + n + "\\]:" + n + "\\[" + n +
                             "\\] f " + n + "\\[" + n + "\\]:" + n + "\\[" + n + "\\]$");
  ArrivalVariance a;
  int found = 0;
  const auto lines = splitLines(text);
  for (std::size_t i = 0; i < lines.size(); ++i) {
    const std::string line = trim(lines[i]);
    if (line.empty()) continue;
    std::smatch m;
    if (!std::regex_match(line, m, re))
      throw Error("report_arrival, line " + std::to_string(i + 1) + ": unparsed line '" + lines[i] + "'");
    if (++found > 1) throw Error("report_arrival: more than one arrival line");
    double* v[8] = {&a.rise_early_mean, &a.rise_early_sigma, &a.rise_late_mean, &a.rise_late_sigma,
                    &a.fall_early_mean, &a.fall_early_sigma, &a.fall_late_mean, &a.fall_late_sigma};
    for (int k = 0; k < 8; ++k) *v[k] = number(m[3 + k], "report_arrival value");
  }
  if (found == 0) throw Error("report_arrival: no arrival line");
  for (double s : {a.rise_early_sigma, a.rise_late_sigma, a.fall_early_sigma, a.fall_late_sigma})
    if (s < 0) throw Error("report_arrival: a negative sigma");
  return a;
}

const PathReport* TimePathResult::report(const std::string& edge) const {
  for (const auto& r : reports)
    if (r.edge == edge) return &r;
  return nullptr;
}

TimePathResult parseTimePathOutput(const std::string& text,
                                   const std::vector<ExpectedPin>& expected_pins) {
  static const char* kBegin = "GBW begin time_path";
  static const char* kEnd = "GBW end time_path";
  TimePathResult r;
  r.log = text;
  const auto lines = splitLines(text);
  int begin = -1, end = -1;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    if (lines[i] == kBegin) {
      if (begin >= 0) throw Error("OpenSTA path result: section '" + std::string(kBegin) + "' twice");
      begin = static_cast<int>(i);
    } else if (lines[i] == kEnd) {
      if (end >= 0) throw Error("OpenSTA path result: section end '" + std::string(kEnd) + "' twice");
      end = static_cast<int>(i);
    }
  }
  if (begin < 0) throw Error("OpenSTA path result: no line '" + std::string(kBegin) + "'");
  if (end < 0 || end < begin) throw Error("OpenSTA path result: no line '" + std::string(kEnd) + "'");
  bool units = false, pocv = false, path = false, arrival = false;
  for (int i = begin + 1; i < end; ++i) {
    const std::string& line = lines[i];
    auto unparsed = [&]() {
      return Error("OpenSTA path result: unparsed line " + std::to_string(i + 1) + ": '" + line + "'");
    };
    if (line.rfind("# ", 0) == 0) continue;
    const auto w = words(line);
    if (w.size() < 2 || w[0] != "GBW") throw unparsed();
    if (w[1] == "units") {
      if (units) throw Error("OpenSTA path result: units given twice");
      if (w.size() != 6 || w[2] != "time" || w[3] != "ns" || w[4] != "capacitance" || w[5] != "pF")
        throw Error("OpenSTA path result: units are not ns and pF: '" + line + "'");
      units = true;
    } else if (w[1] == "pocv") {
      if (pocv) throw Error("OpenSTA path result: pocv given twice");
      if (w.size() != 6 || w[2] != "mode" || w[4] != "quantile") throw unparsed();
      r.pocv_mode = w[3];
      r.pocv_quantile = number(w[5], "OpenSTA path result: pocv quantile");
      pocv = true;
    } else if (w[1] == "path") {
      if (path) throw Error("OpenSTA path result: path given twice");
      if (w.size() != 6 || w[2] != "from" || w[4] != "to") throw unparsed();
      r.from = w[3];
      r.to = w[5];
      path = true;
    } else if (w[1] == "begin" && w.size() >= 3) {
      const std::string part = w[2] + (w.size() > 3 ? " " + w[3] : "");
      if (!((w.size() == 4 && w[2] == "report_checks" && (w[3] == "rise" || w[3] == "fall")) ||
            (w.size() == 3 && w[2] == "report_arrival")))
        throw unparsed();
      const std::string close = "GBW end " + part;
      int j = i + 1;
      while (j < end && lines[j] != close) {
        if (lines[j].rfind("GBW ", 0) == 0)
          throw Error("OpenSTA path result: line " + std::to_string(j + 1) + " inside '" + part +
                      "': '" + lines[j] + "'");
        ++j;
      }
      if (j >= end) throw Error("OpenSTA path result: no line '" + close + "'");
      std::string body;
      for (int k = i + 1; k < j; ++k) body += lines[k] + "\n";
      if (w[2] == "report_checks") {
        if (r.report(w[3])) throw Error("OpenSTA path result: report_checks " + w[3] + " twice");
        r.reports.push_back(parsePathReport(body, w[3], expected_pins));
      } else {
        if (arrival) throw Error("OpenSTA path result: report_arrival twice");
        r.variance = parseArrivalVariance(body);
        arrival = true;
      }
      i = j;
    } else {
      throw unparsed();
    }
  }
  if (!units) throw Error("OpenSTA path result: no units line");
  if (!pocv) throw Error("OpenSTA path result: no pocv line");
  if (!path) throw Error("OpenSTA path result: no path line");
  for (const char* e : {"rise", "fall"})
    if (!r.report(e)) throw Error("OpenSTA path result: no report_checks to a " + std::string(e) + " output");
  if (!arrival) throw Error("OpenSTA path result: no report_arrival");
  if (r.from != expected_pins.front().pin || r.to != expected_pins.back().pin)
    throw Error("OpenSTA path result: path from " + r.from + " to " + r.to + ", expected " +
                expected_pins.front().pin + " to " + expected_pins.back().pin);
  // report_checks prints mean + quantile x sigma of the late arrival.
  for (const char* e : {"rise", "fall"}) {
    const bool rise = std::string(e) == "rise";
    const double mean = rise ? r.variance.rise_late_mean : r.variance.fall_late_mean;
    const double sigma = rise ? r.variance.rise_late_sigma : r.variance.fall_late_sigma;
    const double want = mean + r.pocv_quantile * sigma;
    const double tol = kPrinted * (2 + std::fabs(r.pocv_quantile)) + 1e-9;
    const double got = r.report(e)->arrival;
    if (std::fabs(got - want) > tol)
      throw Error("OpenSTA path result: report_checks " + std::string(e) + " arrival " + fmt(got) +
                  " is not report_arrival's late mean " + fmt(mean) + " + " +
                  sta::formatNumber(r.pocv_quantile) + " x sigma " + fmt(sigma) + " = " + fmt(want));
  }
  return r;
}

TimePathResult runTimePath(const PathSetup& setup, double quantile, const std::string& dir) {
  checkSetup(setup);
  if (dir.empty()) throw Error("OpenSTA path run: no session folder given");
  if (setup.liberty_path.empty()) throw Error("OpenSTA path run: no Liberty file given");
  if (!fs::is_regular_file(setup.liberty_path))
    throw Error("OpenSTA path run: Liberty file '" + setup.liberty_path + "' not found");
  std::error_code ec;
  fs::create_directories(dir, ec);
  if (!fs::is_directory(dir)) throw Error("OpenSTA path run: cannot create folder '" + dir + "'");
  const fs::path d(dir);
  const std::string netlist = std::string(kPathTop) + ".v";
  writeTextFile((d / netlist).string(), renderPathNetlist(setup));
  writeTextFile((d / "time_path.sdc").string(), renderPathSdc(setup));
  writeTextFile((d / "time_path.tcl").string(), timePathScript());
  const std::map<std::string, std::string> env = {
      {"GBW_LIBERTY", fs::absolute(setup.liberty_path).string()},
      {"GBW_NETLIST", netlist},
      {"GBW_TOP", kPathTop},
      {"GBW_SDC", "time_path.sdc"},
      {"GBW_POCV_MODE", setup.conditions.pocv_mode},
      {"GBW_POCV_QUANTILE", sta::formatNumber(quantile)},
      {"GBW_PATH_FROM", kPathIn},
      {"GBW_PATH_TO", kPathOut},
  };
  const ToolRun run = runTool(setup.sta_executable, {"-no_init", "-no_splash", "-exit", "time_path.tcl"},
                              dir, env, "sta.out");
  const std::string where = " (log " + (d / "sta.out").string() + ")";
  if (!run.ok()) {
    std::string first;
    for (const auto& x : sta::staDiagnostics(run.output)) first += (first.empty() ? "" : "; ") + x;
    throw Error("OpenSTA " + run.executable + " ended with " + run.status() +
                (first.empty() ? "" : ": " + first) + where);
  }
  const auto diags = sta::staDiagnostics(run.output);
  if (!diags.empty()) {
    std::string all;
    for (const auto& x : diags) all += (all.empty() ? "" : "; ") + x;
    throw Error("OpenSTA printed " + std::to_string(diags.size()) + " warning/error line(s): " +
                all + where);
  }
  TimePathResult r;
  try {
    r = parseTimePathOutput(run.output, expectedPins(setup));
  } catch (const Error& e) {
    throw Error(std::string(e.what()) + where);
  }
  const sta::Conditions& c = setup.conditions;
  if (r.pocv_mode != c.pocv_mode)
    throw Error("OpenSTA path result: pocv mode '" + r.pocv_mode + "', asked '" + c.pocv_mode + "'" + where);
  if (r.pocv_quantile != quantile)
    throw Error("OpenSTA path result: pocv quantile " + sta::formatNumber(r.pocv_quantile) +
                ", asked " + sta::formatNumber(quantile) + where);
  for (const auto& rep : r.reports) {
    const ReportPin& in = rep.pins.front();
    if (std::fabs(in.slew - c.input_transition_ns) > kPrinted + 1e-7 * c.input_transition_ns)
      throw Error("OpenSTA path result: " + rep.edge + " report: input port slew " + fmt(in.slew) +
                  " ns, set_input_transition " + sta::formatNumber(c.input_transition_ns) + where);
    if (std::fabs(rep.input_time - c.input_delay_ns) > kPrinted)
      throw Error("OpenSTA path result: " + rep.edge + " report: input arrival " +
                  fmt(rep.input_time) + " ns, set_input_delay " + sta::formatNumber(c.input_delay_ns) + where);
    // The last cell's output pin carries the output load (wires ideal, the port adds nothing).
    const ReportPin& last = rep.pins[rep.pins.size() - 2];
    if (!last.has_cap || std::fabs(last.cap - c.output_load_pf) > kPrinted + 1e-7 * c.output_load_pf)
      throw Error("OpenSTA path result: " + rep.edge + " report: load at " + last.pin + " " +
                  (last.has_cap ? fmt(last.cap) : std::string("not shown")) + " pF, set_load " +
                  sta::formatNumber(c.output_load_pf) + where);
  }
  return r;
}

TimePathResult runTimePathSessions(const PathSetup& setup, double quantile, const std::string& dir) {
  if (!netlistPerEdge(setup)) return runTimePath(setup, quantile, dir);
  const fs::path d(dir);
  PathSetup r = setup, f = setup;
  r.netlist_edge = "rise";
  f.netlist_edge = "fall";
  const TimePathResult a = runTimePath(r, quantile, (d / "out_rise").string());
  const TimePathResult b = runTimePath(f, quantile, (d / "out_fall").string());
  if (a.pocv_mode != b.pocv_mode || a.pocv_quantile != b.pocv_quantile)
    throw Error("OpenSTA path result: the output-rise and output-fall sessions ran in different pocv settings");
  TimePathResult m = a;
  m.reports.clear();
  m.reports.push_back(*a.report("rise"));
  m.reports.push_back(*b.report("fall"));
  m.variance.fall_early_mean = b.variance.fall_early_mean;
  m.variance.fall_early_sigma = b.variance.fall_early_sigma;
  m.variance.fall_late_mean = b.variance.fall_late_mean;
  m.variance.fall_late_sigma = b.variance.fall_late_sigma;
  m.log = "# session out_rise (netlist of the path's output rise)\n" + a.log +
          "# session out_fall (netlist of the path's output fall)\n" + b.log;
  return m;
}

// ---- Direct results -------------------------------------------------------------------------------

const DirectEdge* DirectResults::edge(const std::string& e) const {
  for (const auto& x : edges)
    if (x.edge == e) return &x;
  return nullptr;
}

DirectResults parseDirectResults(const std::string& text, const std::string& source) {
  DirectResults d;
  std::set<std::string> keys;
  bool header = false;
  const auto lines = splitLines(text);
  const std::vector<std::string> kRunKeys = {"cell", "path", "stages", "corner",
                                             "input_transition_ns", "load_pf", "samples", "seed",
                                             "sample_set"};
  // Optional: a chain's results name their side inputs.
  const std::vector<std::string> kOptionalKeys = {"side_inputs"};
  const std::vector<std::string> kHeader = {"edge", "n", "mean_ns", "sigma_ns",
                                            "mean_plus_3sigma_ns", "nominal_ns"};
  for (std::size_t i = 0; i < lines.size(); ++i) {
    const std::string& line = lines[i];
    const std::string where = source + " line " + std::to_string(i + 1);
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> f;
    {
      std::string x;
      std::istringstream in(line);
      while (std::getline(in, x, '\t')) f.push_back(x);
    }
    if (!f.empty() && f[0] == "run") {
      if (header) throw Error(where + ": a run row after the edge header");
      if (f.size() != 3) throw Error(where + ": a run row has 3 fields: '" + line + "'");
      const std::string& k = f[1];
      const std::string& v = f[2];
      bool known = false;
      for (const auto& x : kRunKeys) known = known || x == k;
      for (const auto& x : kOptionalKeys) known = known || x == k;
      if (!known) throw Error(where + ": unknown run key '" + k + "'");
      if (!keys.insert(k).second) throw Error(where + ": run key '" + k + "' twice");
      if (v.empty()) throw Error(where + ": run key '" + k + "' has no value");
      if (k == "cell") d.cell = v;
      else if (k == "path") d.path = v;
      else if (k == "corner") d.corner = v;
      else if (k == "seed") d.seed = v;
      else if (k == "sample_set") d.sample_set = v;
      else if (k == "side_inputs") d.side_inputs = v;
      else if (k == "stages") {
        const double x = number(v, where + ": stages");
        if (x != std::floor(x) || x < 1 || x > 64) throw Error(where + ": stages '" + v + "'");
        d.stages = static_cast<int>(x);
      } else if (k == "samples") {
        const double x = number(v, where + ": samples");
        if (x != std::floor(x) || x < 0 || x > 1e9) throw Error(where + ": samples '" + v + "'");
        d.samples = static_cast<std::size_t>(x);
      } else if (k == "input_transition_ns") {
        d.input_transition_ns = number(v, where + ": input_transition_ns");
      } else if (k == "load_pf") {
        d.load_pf = number(v, where + ": load_pf");
      }
      continue;
    }
    if (!header) {
      if (f != kHeader) throw Error(where + ": header '" + [&] {
          std::string h;
          for (const auto& x : kHeader) h += (h.empty() ? "" : "\\t") + x;
          return h;
        }() + "' expected, found '" + line + "'");
      header = true;
      continue;
    }
    if (f.size() != kHeader.size())
      throw Error(where + ": " + std::to_string(f.size()) + " fields, expected " + std::to_string(kHeader.size()));
    DirectEdge e;
    e.edge = f[0];
    if (e.edge != "rise" && e.edge != "fall") throw Error(where + ": edge '" + e.edge + "'");
    if (d.edge(e.edge)) throw Error(where + ": edge " + e.edge + " twice");
    const double n = number(f[1], where + ": n");
    if (n != std::floor(n) || n < 0 || n > 1e9) throw Error(where + ": n '" + f[1] + "'");
    e.n = static_cast<std::size_t>(n);
    e.mean_ns = number(f[2], where + ": mean_ns");
    e.sigma_ns = number(f[3], where + ": sigma_ns");
    const double q = number(f[4], where + ": mean_plus_3sigma_ns");
    e.nominal_ns = number(f[5], where + ": nominal_ns");
    if (e.sigma_ns < 0) throw Error(where + ": negative sigma");
    if (std::fabs(q - (e.mean_ns + kL12Quantile * e.sigma_ns)) > 1e-9 * (1 + std::fabs(q)))
      throw Error(where + ": mean_plus_3sigma_ns " + f[4] + " is not mean + 3 x sigma");
    d.edges.push_back(e);
  }
  for (const auto& k : kRunKeys)
    if (!keys.count(k)) throw Error(source + ": no run row '" + k + "'");
  if (!header) throw Error(source + ": no edge header");
  for (const char* e : {"rise", "fall"})
    if (!d.edge(e)) throw Error(source + ": no " + std::string(e) + " edge row");
  for (const auto& e : d.edges)
    if (e.n != d.samples)
      throw Error(source + ": edge " + e.edge + " has n " + std::to_string(e.n) + ", the run " +
                  std::to_string(d.samples) + " samples");
  return d;
}

DirectResults readDirectResults(const std::string& path) {
  if (path.empty()) throw Error("direct results: no file given");
  if (!fs::is_regular_file(path)) throw Error("direct results: file '" + path + "' not found");
  return parseDirectResults(readTextFile(path), path);
}

// ---- The gate -------------------------------------------------------------------------------------

namespace {

std::string ps(double ns) {
  char b[64];
  std::snprintf(b, sizeof b, "%.3f ps", ns * 1e3);
  return b;
}

std::string nsText(double ns) {
  char b[64];
  std::snprintf(b, sizeof b, "%.6f ns", ns);
  return b;
}

std::string pct(double x) {
  char b[64];
  std::snprintf(b, sizeof b, "%+.2f %%", x * 100);
  return b;
}

}  // namespace

std::vector<Verdict> judgeL12(const PathSetup& setup, const std::vector<EdgeFigures>& edges) {
  std::vector<Verdict> out;
  for (const char* e : {"rise", "fall"}) {
    const EdgeFigures* f = nullptr;
    int count = 0;
    for (const auto& x : edges)
      if (x.edge == e) {
        f = &x;
        ++count;
      }
    for (const bool quantile : {false, true}) {
      const std::string term = quantile ? "mean+3sigma" : "mean";
      const double rel = quantile ? kPathQuantileRel : kPathMeanRel;
      char lim[96];
      std::snprintf(lim, sizeof lim, "%g %% of the direct value (direct n >= %zu)", rel * 100,
                    kPathDirectSamplesMin);
      const std::string item = verdictItem(setup, e, term);
      auto fail = [&](const std::string& why) { out.push_back(makeVerdict("L12", item, false, why, lim)); };
      if (count == 0) {
        fail(std::string("no figures for the ") + e + " output edge");
        continue;
      }
      if (count > 1) {
        fail(std::string("the ") + e + " output edge given twice");
        continue;
      }
      if (!f->sta.present) {
        fail(std::string("OpenSTA: no ") + e + " output edge");
        continue;
      }
      if (!f->direct.present) {
        fail(std::string("direct run: no ") + e + " output edge");
        continue;
      }
      const double s = quantile ? f->sta.quantile_ns : f->sta.mean_ns;
      const double d = quantile ? f->direct.quantile_ns : f->direct.mean_ns;
      const std::string sig = "path sigma: OpenSTA " + ps(f->sta.sigma_ns) + ", direct " +
                              ps(f->direct.sigma_ns) + "; direct n " +
                              std::to_string(f->direct.n);
      if (!std::isfinite(s) || !std::isfinite(d) || !std::isfinite(f->sta.sigma_ns) ||
          !std::isfinite(f->direct.sigma_ns)) {
        fail("a value is not finite (OpenSTA " + nsText(s) + ", direct " + nsText(d) + "; " + sig + ")");
        continue;
      }
      if (!(d > 0)) {
        fail("direct value " + nsText(d) + " is not > 0 (" + sig + ")");
        continue;
      }
      const double err = (s - d) / d;
      std::string measured = "OpenSTA " + nsText(s) + ", direct " + nsText(d) + ": error " +
                             pct(err) + " (" + sig + ")";
      if (!setup.chain.empty())
        measured += "; output " + std::string(e) + " = " + edgeChainText(setup.chain, std::string(e) == "rise");
      bool pass = std::fabs(s - d) <= rel * d;
      if (f->direct.n < kPathDirectSamplesMin) {
        pass = false;
        measured += "; direct run has " + std::to_string(f->direct.n) + " samples, fewer than " +
                    std::to_string(kPathDirectSamplesMin);
      }
      out.push_back(makeVerdict("L12", item, pass, measured, lim));
    }
  }
  return out;
}

std::vector<EdgeFigures> figuresOf(const PathSetup& setup, const TimePathResult& q0,
                                   const TimePathResult& q3, const DirectResults& direct) {
  if (q0.pocv_quantile != 0)
    throw Error("L12: the mean session ran at quantile " + sta::formatNumber(q0.pocv_quantile) + ", not 0");
  if (q3.pocv_quantile != kL12Quantile)
    throw Error("L12: the mean + 3 sigma session ran at quantile " +
                sta::formatNumber(q3.pocv_quantile) + ", not " + sta::formatNumber(kL12Quantile));
  if (q0.pocv_mode != q3.pocv_mode)
    throw Error("L12: the sessions ran in pocv modes " + q0.pocv_mode + " and " + q3.pocv_mode);
  // Both sessions time the same numbers: report_arrival's mean and sigma agree to the digit.
  const ArrivalVariance& a = q0.variance;
  const ArrivalVariance& b = q3.variance;
  const double pa[4] = {a.rise_late_mean, a.rise_late_sigma, a.fall_late_mean, a.fall_late_sigma};
  const double pb[4] = {b.rise_late_mean, b.rise_late_sigma, b.fall_late_mean, b.fall_late_sigma};
  for (int k = 0; k < 4; ++k)
    if (std::fabs(pa[k] - pb[k]) > 2 * kPrinted)
      throw Error("L12: the two OpenSTA sessions disagree on report_arrival (" + fmt(pa[k]) +
                  " and " + fmt(pb[k]) + ")");
  // The direct run is of this path.
  auto differs = [](double x, double y) { return std::fabs(x - y) > 1e-9 * std::max(std::fabs(x), std::fabs(y)); };
  if (!setup.chain.empty()) {
    const ChainSpec& c = setup.chain;
    if (direct.cell != cellsText(c))
      throw Error("L12: the direct results are of cells " + direct.cell + ", the path's are " + cellsText(c));
    if (direct.stages != static_cast<int>(c.stages.size()))
      throw Error("L12: the direct results are of " + std::to_string(direct.stages) +
                  " stages, the path has " + std::to_string(c.stages.size()));
    if (direct.path != arcsText(c))
      throw Error("L12: the direct results are of path " + direct.path + ", the setup's is " + arcsText(c));
    if (direct.side_inputs.empty())
      throw Error("L12: the direct results of path " + c.name + " name no side inputs (run side_inputs)");
    if (direct.side_inputs != sideInputsText(c))
      throw Error("L12: the direct results' side inputs '" + direct.side_inputs + "', OpenSTA's netlist's '" +
                  sideInputsText(c) + "'");
  } else {
    if (direct.cell != setup.cell)
      throw Error("L12: the direct results are of cell " + direct.cell + ", the path's is " + setup.cell);
    if (direct.stages != setup.stages)
      throw Error("L12: the direct results are of " + std::to_string(direct.stages) + " stages, the path has " +
                  std::to_string(setup.stages));
  }
  // A fixed-seed sample set gates; a new seed is a score, never a gate (specification, section 4).
  if (direct.seed != std::to_string(kPathSeed))
    throw Error("L12: the direct results are of seed " + direct.seed + ", not the fixed seed " +
                std::to_string(kPathSeed) + " (a new seed is a score, never a gate)");
  if (direct.corner != setup.corner)
    throw Error("L12: the direct results are at corner " + direct.corner + ", the path's is " + setup.corner);
  if (differs(direct.input_transition_ns, setup.conditions.input_transition_ns))
    throw Error("L12: the direct results' input transition " + sta::formatNumber(direct.input_transition_ns) +
                " ns, the SDC's " + sta::formatNumber(setup.conditions.input_transition_ns) + " ns");
  if (differs(direct.load_pf, setup.conditions.output_load_pf))
    throw Error("L12: the direct results' load " + sta::formatNumber(direct.load_pf) + " pF, the SDC's " +
                sta::formatNumber(setup.conditions.output_load_pf) + " pF");
  std::vector<EdgeFigures> out;
  for (const char* e : {"rise", "fall"}) {
    EdgeFigures f;
    f.edge = e;
    const PathReport* r0 = q0.report(e);
    const PathReport* r3 = q3.report(e);
    if (r0 && r3) {
      f.sta.present = true;
      f.sta.mean_ns = r0->path_arrival();
      f.sta.quantile_ns = r3->path_arrival();
      f.sta.sigma_ns = (f.sta.quantile_ns - f.sta.mean_ns) / kL12Quantile;
    }
    if (const DirectEdge* d = direct.edge(e)) {
      f.direct.present = true;
      f.direct.mean_ns = d->mean_ns;
      f.direct.sigma_ns = d->sigma_ns;
      f.direct.quantile_ns = d->mean_ns + kL12Quantile * d->sigma_ns;
      f.direct.n = d->n;
    }
    out.push_back(f);
  }
  return out;
}

std::vector<Verdict> checkL12(const PathSetup& setup) {
  try {
    if (setup.run_dir.empty()) throw Error("L12: no run folder given");
    const DirectResults direct = readDirectResults(setup.direct_results);
    const fs::path d(setup.run_dir);
    const TimePathResult q0 = runTimePathSessions(setup, 0.0, (d / "q0").string());
    const TimePathResult q3 = runTimePathSessions(setup, kL12Quantile, (d / "q3").string());
    return judgeL12(setup, figuresOf(setup, q0, q3, direct));
  } catch (const std::exception& e) {
    std::vector<Verdict> out;
    for (const char* edge : {"rise", "fall"})
      for (const char* term : {"mean", "mean+3sigma"}) {
        char lim[96];
        std::snprintf(lim, sizeof lim, "%g %% of the direct value (direct n >= %zu)",
                      (std::string(term) == "mean" ? kPathMeanRel : kPathQuantileRel) * 100,
                      kPathDirectSamplesMin);
        out.push_back(makeVerdict("L12", verdictItem(setup, edge, term), false, e.what(), lim));
      }
    return out;
  }
}

}  // namespace gbw::signoff::path
