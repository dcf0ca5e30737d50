#include "signoff/sta/sta.h"

#include <charconv>
#include <cmath>
#include <filesystem>
#include <regex>
#include <set>
#include <sstream>

#include "core/error.h"
#include "signoff/sta/process.h"

namespace gbw::signoff::sta {

namespace fs = std::filesystem;

const EdgeResult* TimeArcResult::edge(const std::string& name) const {
  for (const auto& e : edges)
    if (e.edge == name) return &e;
  return nullptr;
}

std::string formatNumber(double v) {
  if (!std::isfinite(v)) throw Error("cannot write a non-finite number into the constraints");
  char buf[64];
  auto r = std::to_chars(buf, buf + sizeof buf, v);
  if (r.ec != std::errc()) throw Error("cannot format number");
  return std::string(buf, r.ptr);
}

static void checkIdentifier(const std::string& name, const std::string& what) {
  static const std::regex id("[A-Za-z_][A-Za-z0-9_]*");
  if (!std::regex_match(name, id))
    throw Error(what + " '" + name + "' is not a plain Verilog identifier");
}

static void checkSetup(const ArcSetup& s) {
  checkIdentifier(s.cell, "cell name");
  if (s.inputs.empty()) throw Error("cell " + s.cell + ": no input pins given for the netlist");
  if (s.outputs.empty()) throw Error("cell " + s.cell + ": no output pins given for the netlist");
  std::set<std::string> seen;
  for (const auto& p : s.inputs) {
    checkIdentifier(p, "input pin");
    if (!seen.insert(p).second) throw Error("pin " + p + " given twice");
  }
  for (const auto& p : s.outputs) {
    checkIdentifier(p, "output pin");
    if (!seen.insert(p).second) throw Error("pin " + p + " given twice");
  }
  auto has = [](const std::vector<std::string>& v, const std::string& x) {
    for (const auto& e : v)
      if (e == x) return true;
    return false;
  };
  if (!has(s.inputs, s.related_pin))
    throw Error("related pin '" + s.related_pin + "' is not an input pin of " + s.cell);
  if (!has(s.outputs, s.output_pin))
    throw Error("output pin '" + s.output_pin + "' is not an output pin of " + s.cell);
  for (const auto* sides : {&s.side_inputs, s.side_inputs_fall ? &*s.side_inputs_fall : nullptr}) {
    if (!sides) continue;
    for (const auto& kv : *sides) {
      if (!has(s.inputs, kv.first))
        throw Error("side input '" + kv.first + "' is not an input pin of " + s.cell);
      if (kv.first == s.related_pin)
        throw Error("side input '" + kv.first + "' is the arc's related pin");
      if (kv.second != 0 && kv.second != 1)
        throw Error("side input '" + kv.first + "' must be held at 0 or 1");
    }
  }
  if (!s.timing_sense.empty() && s.timing_sense != "positive_unate" && s.timing_sense != "negative_unate")
    throw Error("timing_sense '" + s.timing_sense + "' is neither positive_unate nor negative_unate");
}

std::string renderNetlist(const ArcSetup& s) {
  checkSetup(s);
  std::ostringstream o;
  o << "// One instance of " << s.cell << " between ports, timed by OpenSTA.\n";
  o << "module " << kTopModule << " (";
  bool first = true;
  for (const auto* list : {&s.inputs, &s.outputs})
    for (const auto& p : *list) {
      o << (first ? "" : ", ") << p;
      first = false;
    }
  o << ");\n";
  for (const auto& p : s.inputs) o << "  input " << p << ";\n";
  for (const auto& p : s.outputs) o << "  output " << p << ";\n";
  o << "  " << s.cell << " " << kInstance << " (";
  first = true;
  for (const auto* list : {&s.inputs, &s.outputs})
    for (const auto& p : *list) {
      o << (first ? "" : ", ") << "." << p << "(" << p << ")";
      first = false;
    }
  o << ");\n";
  o << "endmodule\n";
  return o.str();
}

static std::string portList(const std::vector<std::string>& v) {
  std::string r = "[get_ports {";
  for (std::size_t i = 0; i < v.size(); ++i) r += (i ? " " : "") + v[i];
  return r + "}]";
}

std::string renderSdc(const ArcSetup& s) {
  checkSetup(s);
  const Conditions& c = s.conditions;
  checkIdentifier(c.clock_name, "clock name");
  std::ostringstream o;
  o << "# Timing conditions of the GuardbandWatch specification, section 12 (ns, pF).\n";
  o << "set_units -time ns -capacitance pF\n";
  o << "create_clock -name " << c.clock_name << " -period " << formatNumber(c.clock_period_ns)
    << "\n";
  o << "set_input_delay " << formatNumber(c.input_delay_ns) << " -clock " << c.clock_name << " "
    << portList(s.inputs) << "\n";
  o << "set_output_delay " << formatNumber(c.output_delay_ns) << " -clock " << c.clock_name
    << " " << portList(s.outputs) << "\n";
  o << "set_input_transition " << formatNumber(c.input_transition_ns) << " "
    << portList(s.inputs) << "\n";
  o << "set_load " << formatNumber(c.output_load_pf) << " " << portList(s.outputs) << "\n";
  for (const auto& kv : s.side_inputs)
    o << "set_case_analysis " << kv.second << " " << portList({kv.first}) << "\n";
  return o.str();
}

static double readNumber(const std::string& text, const std::string& what) {
  double v = 0;
  const char* b = text.data();
  const char* e = b + text.size();
  auto r = std::from_chars(b, e, v);
  if (r.ec != std::errc() || r.ptr != e || !std::isfinite(v))
    throw Error("OpenSTA result: " + what + " is not a number: '" + text + "'");
  return v;
}

static std::vector<std::string> splitLines(const std::string& text) {
  std::vector<std::string> lines;
  std::string line;
  std::istringstream in(text);
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

static std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> w;
  std::istringstream in(line);
  std::string x;
  while (in >> x) w.push_back(x);
  return w;
}

TimeArcResult parseTimeArcOutput(const std::string& text) {
  static const char* kBegin = "GBW begin time_arc";
  static const char* kEnd = "GBW end time_arc";
  static const std::vector<std::string> kKeys = {
      "delay_mean", "delay_sigma_early", "delay_sigma_late", "slew_mean",
      "slew_sigma_early", "slew_sigma_late", "slew_index", "load_index"};
  TimeArcResult r;
  r.log = text;
  const auto lines = splitLines(text);
  int begin = -1, end = -1;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    if (lines[i] == kBegin) {
      if (begin >= 0) throw Error("OpenSTA result: section '" + std::string(kBegin) + "' twice");
      begin = static_cast<int>(i);
    } else if (lines[i] == kEnd) {
      if (end >= 0) throw Error("OpenSTA result: section end '" + std::string(kEnd) + "' twice");
      end = static_cast<int>(i);
    }
  }
  if (begin < 0) throw Error("OpenSTA result: no line '" + std::string(kBegin) + "'");
  if (end < 0 || end < begin) throw Error("OpenSTA result: no line '" + std::string(kEnd) + "'");
  bool units = false, pocv = false, arc = false, sense = false;
  for (int i = begin + 1; i < end; ++i) {
    const std::string& line = lines[i];
    const auto w = words(line);
    auto unparsed = [&]() {
      return Error("OpenSTA result: unparsed line " + std::to_string(i + 1) + ": '" + line + "'");
    };
    if (w.size() < 2 || w[0] != "GBW") throw unparsed();
    if (w[1] == "units") {
      if (units) throw Error("OpenSTA result: units given twice");
      if (w.size() != 6 || w[2] != "time" || w[3] != "ns" || w[4] != "capacitance" ||
          w[5] != "pF")
        throw Error("OpenSTA result: units are not ns and pF: '" + line + "'");
      units = true;
    } else if (w[1] == "pocv") {
      if (pocv) throw Error("OpenSTA result: pocv given twice");
      if (w.size() != 6 || w[2] != "mode" || w[4] != "quantile") throw unparsed();
      r.pocv_mode = w[3];
      r.pocv_quantile = readNumber(w[5], "pocv quantile");
      pocv = true;
    } else if (w[1] == "arc") {
      if (arc) throw Error("OpenSTA result: arc given twice");
      if (w.size() != 6 || w[2] != "from" || w[4] != "to") throw unparsed();
      r.arc_from = w[3];
      r.arc_to = w[5];
      arc = true;
    } else if (w[1] == "sense") {
      if (sense) throw Error("OpenSTA result: sense given twice");
      if (w.size() != 3) throw unparsed();
      r.sense = w[2];
      sense = true;
    } else if (w[1] == "edge") {
      if (w.size() != 5 + 2 * kKeys.size() || w[3] != "from") throw unparsed();
      EdgeResult e;
      e.edge = w[2];
      e.from_edge = w[4];
      if ((e.edge != "rise" && e.edge != "fall") || (e.from_edge != "rise" && e.from_edge != "fall"))
        throw unparsed();
      if (r.edge(e.edge)) throw Error("OpenSTA result: edge " + e.edge + " given twice");
      double* fields[] = {&e.delay_mean, &e.delay_sigma_early, &e.delay_sigma_late,
                          &e.slew_mean,  &e.slew_sigma_early,  &e.slew_sigma_late,
                          &e.slew_index, &e.load_index};
      for (std::size_t k = 0; k < kKeys.size(); ++k) {
        if (w[5 + 2 * k] != kKeys[k]) throw unparsed();
        *fields[k] = readNumber(w[6 + 2 * k], e.edge + " " + kKeys[k]);
      }
      r.edges.push_back(e);
    } else {
      throw unparsed();
    }
  }
  if (!units) throw Error("OpenSTA result: no units line");
  if (!pocv) throw Error("OpenSTA result: no pocv line");
  if (!arc) throw Error("OpenSTA result: no arc line");
  if (!sense) throw Error("OpenSTA result: no sense line");
  for (const char* e : {"rise", "fall"})
    if (!r.edge(e)) throw Error("OpenSTA result: no " + std::string(e) + " edge");
  return r;
}

std::vector<std::string> staDiagnostics(const std::string& text) {
  std::vector<std::string> d;
  for (const auto& line : splitLines(text)) {
    std::size_t i = line.find_first_not_of(" \t");
    if (i == std::string::npos) continue;
    const std::string t = line.substr(i);
    if (t.rfind("Warning", 0) == 0 || t.rfind("Error", 0) == 0 || t.rfind("ERROR", 0) == 0)
      d.push_back(line);
  }
  return d;
}

static bool closeRel(double a, double b, double rel) {
  return std::fabs(a - b) <= rel * std::max(std::fabs(a), std::fabs(b));
}

TimeArcResult runTimeArc(const ArcSetup& setup) {
  checkSetup(setup);
  if (setup.run_dir.empty()) throw Error("OpenSTA run: no run folder given");
  if (setup.liberty_path.empty()) throw Error("OpenSTA run: no Liberty file given");
  std::error_code ec;
  fs::create_directories(setup.run_dir, ec);
  if (!fs::is_directory(setup.run_dir))
    throw Error("OpenSTA run: cannot create run folder '" + setup.run_dir + "'");
  const fs::path dir(setup.run_dir);
  const std::string netlist = std::string(kTopModule) + ".v";
  writeTextFile((dir / netlist).string(), renderNetlist(setup));
  writeTextFile((dir / "time_arc.sdc").string(), renderSdc(setup));
  writeTextFile((dir / "time_arc.tcl").string(), timeArcScript());
  const std::string lib = fs::absolute(setup.liberty_path).string();
  const std::string from = std::string(kInstance) + "/" + setup.related_pin;
  const std::string to = std::string(kInstance) + "/" + setup.output_pin;
  const std::map<std::string, std::string> env = {
      {"GBW_LIBERTY", lib},
      {"GBW_NETLIST", netlist},
      {"GBW_TOP", kTopModule},
      {"GBW_SDC", "time_arc.sdc"},
      {"GBW_POCV_MODE", setup.conditions.pocv_mode},
      {"GBW_POCV_QUANTILE", formatNumber(setup.conditions.pocv_quantile)},
      {"GBW_ARC_FROM", from},
      {"GBW_ARC_TO", to},
      {"GBW_ARC_SENSE", setup.timing_sense.empty() ? "any" : setup.timing_sense},
  };
  const ToolRun run = runTool(setup.sta_executable, {"-no_init", "-no_splash", "-exit", "time_arc.tcl"},
                              setup.run_dir, env, "sta.out");
  const std::string where = " (log " + (dir / "sta.out").string() + ")";
  if (!run.ok()) {
    std::string first;
    for (const auto& d : staDiagnostics(run.output)) first += (first.empty() ? "" : "; ") + d;
    throw Error("OpenSTA " + run.executable + " ended with " + run.status() +
                (first.empty() ? "" : ": " + first) + where);
  }
  const auto diags = staDiagnostics(run.output);
  if (!diags.empty()) {
    std::string all;
    for (const auto& d : diags) all += (all.empty() ? "" : "; ") + d;
    throw Error("OpenSTA printed " + std::to_string(diags.size()) + " warning/error line(s): " +
                all + where);
  }
  TimeArcResult r = parseTimeArcOutput(run.output);
  const Conditions& c = setup.conditions;
  if (r.pocv_mode != c.pocv_mode)
    throw Error("OpenSTA result: pocv mode '" + r.pocv_mode + "', asked '" + c.pocv_mode + "'");
  if (r.pocv_quantile != c.pocv_quantile)
    throw Error("OpenSTA result: pocv quantile " + formatNumber(r.pocv_quantile) + ", asked " +
                formatNumber(c.pocv_quantile));
  if (r.arc_from != from || r.arc_to != to)
    throw Error("OpenSTA result: arc " + r.arc_from + " -> " + r.arc_to + ", asked " + from +
                " -> " + to);
  if (!setup.timing_sense.empty() && r.sense != setup.timing_sense)
    throw Error("OpenSTA result: arc sense " + r.sense + ", asked " + setup.timing_sense);
  // The input edge of each output edge fits the sense timed (the same edge: positive_unate).
  for (const auto& e : r.edges) {
    const bool same = e.from_edge == e.edge;
    if ((r.sense == "positive_unate" && !same) || (r.sense == "negative_unate" && same))
      throw Error("OpenSTA result: output " + e.edge + " from input " + e.from_edge + " on a " + r.sense + " arc");
  }
  // OpenSTA keeps the indexes in single precision: 1e-6 relative is far below its rounding.
  for (const auto& e : r.edges) {
    if (!closeRel(e.slew_index, c.input_transition_ns, 1e-6))
      throw Error("OpenSTA result: " + e.edge + " table index input_net_transition " +
                  formatNumber(e.slew_index) + " ns, set " + formatNumber(c.input_transition_ns));
    if (!closeRel(e.load_index, c.output_load_pf, 1e-6))
      throw Error("OpenSTA result: " + e.edge + " table index total_output_net_capacitance " +
                  formatNumber(e.load_index) + " pF, set " + formatNumber(c.output_load_pf));
  }
  return r;
}

}  // namespace gbw::signoff::sta
