// The independent measurement of input pin capacitance. See pin_cap.h.
#include "signoff/independent/pin_cap.h"

#include <signal.h>
#include <sys/types.h>
#include <sys/wait.h>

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
#include <map>
#include <set>
#include <sstream>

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

std::string pct(double fraction) {
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.10g", fraction * 100);
  return buf;
}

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

const char* edgeTag(Edge e) { return e == Edge::rise ? "r" : "f"; }

}  // namespace

double pinCapStepPs(double ramp_ns) {
  if (!(ramp_ns > 0) || !std::isfinite(ramp_ns))
    throw Error("pin capacitance: an input ramp of " + num(ramp_ns) + " ns has no time step");
  return std::clamp(ramp_ns * 1e3 / kPinCapStepsPerRamp, kPinCapStepMinPs, kPinCapStepMaxPs);
}

// ---- Inputs ------------------------------------------------------------------------------------

PinSide parsePinSide(const std::string& text) {
  const auto w = splitWs(text);
  const std::string head = "option --pin-side: '" + text + "'";
  if (w.size() < 3) throw Error(head + " is not 'PIN rise|fall VECTOR' (e.g. \"S rise A0=0 A1=1\")");
  PinSide p;
  p.pin = w[0];
  if (w[1] == "rise") p.edge = Edge::rise;
  else if (w[1] == "fall") p.edge = Edge::fall;
  else throw Error(head + ": the edge '" + w[1] + "' is not rise or fall");
  for (std::size_t k = 2; k < w.size(); ++k) p.vector += (k > 2 ? " " : "") + w[k];
  return p;
}

PinCapPrepared preparePinCap(const PinCapConfig& c) {
  PinCapPrepared p;
  const IndepCorner& corner = cornerOf(c.corner);
  p.corner = corner.name;
  p.section = corner.section;
  p.temp_c = corner.temp_c;
  p.vdd = corner.vdd;
  p.full_cell = fullCellName(c.library, c.cell);
  p.files = findKitFiles(c.pdk_root, c.library, corner, c.cdl, c.liberty);
  p.cell = convertCdlCell(readFile(p.files.cdl, "CDL"), p.full_cell, p.files.cdl);
  p.kit_devices = c.kit_devices;
  const std::string lib = readLibertyFile(p.files.liberty);
  const ShippedPins shippedPins = scanShippedPins(lib, p.files.liberty, p.full_cell);
  auto listOf = [](const std::vector<std::string>& v) {
    std::string s;
    for (const auto& x : v) s += (s.empty() ? "" : ", ") + x;
    return s.empty() ? std::string("none") : s;
  };
  std::string output = c.output;
  if (output.empty()) {
    if (shippedPins.outputs.size() != 1)
      throw Error(p.files.liberty + ": " + p.full_cell + " has " +
                  std::to_string(shippedPins.outputs.size()) + " output pins (" +
                  listOf(shippedPins.outputs) + "): give the arcs' output with --output");
    output = shippedPins.outputs[0];
  }
  std::vector<std::string> pins = c.pins;
  if (pins.empty()) pins = shippedPins.inputs;
  if (pins.empty()) throw Error(p.files.liberty + ": " + p.full_cell + " has no input pin");
  for (std::size_t k = 0; k < pins.size(); ++k) {
    if (std::find(shippedPins.inputs.begin(), shippedPins.inputs.end(), pins[k]) ==
        shippedPins.inputs.end())
      throw Error("option --pins: '" + pins[k] + "' is not an input pin of " + p.full_cell +
                  " in " + p.files.liberty + " (inputs: " + listOf(shippedPins.inputs) + ")");
    for (std::size_t j = 0; j < k; ++j)
      if (pins[j] == pins[k]) throw Error("option --pins: '" + pins[k] + "' given twice");
  }

  // --pin-side: each pin measured, each pin and edge once.
  std::vector<PinSide> sides;
  for (const auto& t : c.pin_sides) {
    const PinSide ps = parsePinSide(t);
    if (std::find(pins.begin(), pins.end(), ps.pin) == pins.end())
      throw Error("option --pin-side: '" + t + "': " + ps.pin + " is not a measured pin (" + listOf(pins) + ")");
    for (const auto& o : sides)
      if (o.pin == ps.pin && o.edge == ps.edge)
        throw Error("option --pin-side: pin " + ps.pin + " " + edgeName(ps.edge) + " given twice");
    sides.push_back(ps);
  }

  bool first = true;
  for (const auto& pin : pins) {
    const ShippedArc arc = scanShippedLiberty(lib, p.files.liberty, p.full_cell, pin, output);
    if (first) {
      p.thresholds = arc.thresholds;
      p.derate = arc.derate;
      p.time_unit = arc.time_unit;
      p.cap_unit = arc.cap_unit;
      for (const auto& [name, type] : arc.pg_pins) {
        if (type == "primary_power" || type == "nwell")
          p.power.push_back(name);
        else if (type == "primary_ground" || type == "pwell")
          p.ground.push_back(name);
        else
          throw Error(p.files.liberty + ": pg_pin " + name + " of " + p.full_cell + " has pg_type '" +
                      type + "' (known: primary_power, nwell, primary_ground, pwell)");
      }
      first = false;
    }
    const std::vector<SideVector> cands = pinCandidates(arc);
    SideVector at[2];
    std::string how[2];
    for (const Edge e : {Edge::rise, Edge::fall}) {
      const PinSide* given = nullptr;
      for (const auto& x : sides)
        if (x.pin == pin && x.edge == e) given = &x;
      const int k = e == Edge::rise ? 0 : 1;
      if (given) {
        const SideVector v = parseSideVector(arc, given->vector, "option --pin-side");
        const std::string head = "option --pin-side: pin " + pin + " " + edgeName(e) + ": the vector " + v.text();
        if (!sensitizes(arc, v, nullptr))
          throw Error(head + " does not sensitize " + pin + " (function \"" + arc.function + "\")");
        if (std::find(cands.begin(), cands.end(), v) == cands.end())
          throw Error(head + " is not a candidate of the timing groups of " + pin + " (" + listVectors(cands) + ")");
        at[k] = v;
        how[k] = "given (--pin-side), checked to sensitize " + pin;
      } else {
        if (cands.size() != 1)
          throw Error(p.files.liberty + ": " + p.full_cell + " pin " + pin + " " + edgeName(e) +
                      ": several sensitizing vectors (" + listVectors(cands) +
                      "): give the bench's with --pin-side \"" + pin + " " + edgeName(e) + " VECTOR\"");
        at[k] = cands[0];
        how[k] = sideInputsOf(arc).empty() ? "no side input" : "the pin's only sensitizing vector";
      }
    }
    const ShippedGrid grid = shippedGrid(arc);
    const std::string where = p.files.liberty + ": " + p.full_cell + " " + pin + "->" + output;
    if (grid.slews_ns.size() <= kPinCapSlewIndex || grid.loads_pf.size() <= kPinCapLoadIndex)
      throw Error(where + ": the grids (" + grid.from + ") have " +
                  std::to_string(grid.slews_ns.size()) + " slews and " +
                  std::to_string(grid.loads_pf.size()) + " loads; the pin capacitance is measured "
                  "at slew index " + std::to_string(kPinCapSlewIndex) + ", load index " +
                  std::to_string(kPinCapLoadIndex));
    PinCapPin pc;
    pc.pin = pin;
    pc.output = output;
    pc.ties_rise = at[0].ties;
    pc.ties_fall = at[1].ties;
    pc.side_inputs_rise = at[0].text();
    pc.side_inputs_fall = at[1].text();
    pc.side_inputs = at[0] == at[1] ? pc.side_inputs_rise
                                    : "rise " + pc.side_inputs_rise + "; fall " + pc.side_inputs_fall;
    pc.side_reason = how[0] == how[1] ? how[0] : "rise: " + how[0] + "; fall: " + how[1];
    pc.slew_ns = grid.slews_ns[kPinCapSlewIndex];
    pc.load_pf = grid.loads_pf[kPinCapLoadIndex];
    pc.grid_from = grid.from;
    p.pins.push_back(pc);
  }

  const std::string bytes = readFile(c.samples, "sample set (--samples)");
  p.sample_set_hash = fnv1a64(bytes);
  p.samples = parseSamples(bytes, c.samples);
  if (p.samples.seed.empty())
    throw Error("sample set " + c.samples +
                " has no comment line '# generator: ..., seed N': the results name the seed");
  if (p.samples.ids.size() < 2)
    throw Error("sample set " + c.samples + " has " + std::to_string(p.samples.ids.size()) +
                " sample(s); a sigma needs at least 2");
  return p;
}

double pinCapRampNs(const PinCapPrepared& p, const PinCapPin& pin, Edge e) {
  const EdgeThresholds& t = p.thresholds.of(e == Edge::rise);
  return rampTimeNs(pin.slew_ns, p.derate, t.slew_lower, t.slew_upper);
}

// ---- The deck ----------------------------------------------------------------------------------

PinCapDeck writePinCapDeck(const PinCapPrepared& p, std::size_t first, std::size_t count,
                           std::size_t pinIndex) {
  const SampleSet& samples = p.samples;
  const CellNetlist& cell = p.cell;
  if (count == 0 || first + count > samples.ids.size())
    throw Error("pin-capacitance deck of samples " + std::to_string(first) + ".." +
                std::to_string(first + count) + " outside the sample set of " +
                std::to_string(samples.ids.size()));
  if (pinIndex >= p.pins.size())
    throw Error("pin-capacitance deck of pin index " + std::to_string(pinIndex) + " outside the " +
                std::to_string(p.pins.size()) + " pins");
  const PinCapPin& pin = p.pins[pinIndex];
  if (!(p.vdd > 0)) throw Error("supply must be > 0 V");
  const std::string sec = lower(p.section);
  if (sec.empty() || sec.find("_mm") != std::string::npos || sec == "mc")
    throw Error("model section '" + p.section + "' is not a nominal section of the kit's library");
  std::vector<std::string> paths{p.model_lib};
  if (!p.kit_devices) {
    paths.push_back(p.nfet_copy_path);
    paths.push_back(p.pfet_copy_path);
  }
  for (const auto& pth : paths)
    if (pth.empty() || pth.find_first_of(" \t\n") != std::string::npos)
      throw Error("deck include path '" + pth + "' is empty or holds white space");

  // Every port of the cell connected exactly once on each input edge: the pin, the output, the
  // side inputs of that edge, the supply pins.
  std::map<std::string, std::string> portNodeOf[2];  // per input edge: lower-case port -> node
  for (const Edge e : {Edge::rise, Edge::fall}) {
    std::map<std::string, std::string>& portNode = portNodeOf[e == Edge::rise ? 0 : 1];
    auto assign = [&](const std::string& name, const std::string& node, const std::string& role) {
      bool found = false;
      for (const auto& port : cell.ports)
        if (lower(port) == lower(name)) found = true;
      if (!found) throw Error(role + " pin '" + name + "' is not a port of " + cell.name);
      if (!portNode.emplace(lower(name), node).second)
        throw Error("pin '" + name + "' of " + cell.name + " is given two roles");
    };
    assign(pin.pin, "PIN", "measured");
    assign(pin.output, "OUT", "output");
    for (const auto& [name, lvl] : pin.tiesOf(e)) {
      if (lvl != 0 && lvl != 1) throw Error("tie of pin '" + name + "' must be 0 or 1");
      assign(name, lvl ? "vdd" : "0", "tied");
    }
    for (const auto& x : p.power) assign(x, "vdd", "power");
    for (const auto& x : p.ground) assign(x, "0", "ground");
    for (const auto& port : cell.ports)
      if (!portNode.count(lower(port)))
        throw Error("port '" + port + "' of " + cell.name +
                    " is not connected (give it as the pin, output, side input, power or ground)");
  }

  // Every device has a z column and every column a device.
  std::vector<std::size_t> col(cell.devices.size());
  for (std::size_t i = 0; i < cell.devices.size(); ++i) {
    std::size_t c = samples.devices.size();
    for (std::size_t k = 0; k < samples.devices.size(); ++k)
      if (lower(samples.devices[k]) == lower(cell.devices[i].name)) c = k;
    if (c == samples.devices.size())
      throw Error("sample set has no column for device " + cell.devices[i].name + " of " + cell.name);
    col[i] = c;
  }
  if (samples.devices.size() != cell.devices.size())
    throw Error("sample set has " + std::to_string(samples.devices.size()) + " device columns, " +
                cell.name + " has " + std::to_string(cell.devices.size()) + " devices");

  const double rampRise = pinCapRampNs(p, pin, Edge::rise);
  const double rampFall = pinCapRampNs(p, pin, Edge::fall);
  PinCapDeck deck;
  deck.tmax_ps = pinCapStepPs(std::min(rampRise, rampFall));
  deck.reltol = kPinCapReltol;
  deck.tstop_ns = kRampStartNs + std::max(rampRise, rampFall) + kPinCapTailNs;

  std::ostringstream d;
  d << "* GuardbandWatch independent pin capacitance: " << cell.name << " pin " << pin.pin
    << " (arc " << pin.pin << "->" << pin.output << ", side inputs " << pin.side_inputs
    << "), samples " << samples.ids[first] << ".." << samples.ids[first + count - 1]
    << ", input rise and fall\n"
    << "* Grid point: slew index " << kPinCapSlewIndex << ", load index " << kPinCapLoadIndex
    << " of the shipped grids (" << pin.grid_from << "): slew " << num(pin.slew_ns) << " ns, load "
    << num(pin.load_pf) << " pF.\n"
    << "* Ramp 0-100 %: slew x derate " << num(p.derate) << " / (upper - lower slew threshold): rise "
    << num(rampRise) << " ns (" << pct(p.thresholds.rise.slew_lower) << "-"
    << pct(p.thresholds.rise.slew_upper) << " %), fall " << num(rampFall) << " ns ("
    << pct(p.thresholds.fall.slew_lower) << "-" << pct(p.thresholds.fall.slew_upper)
    << " %), from " << num(kRampStartNs) << " ns.\n"
    << "* Charge: .meas INTEG of the zero-volt source's current (positive into the pin) from the "
       "ramp's start to its end; C = |Q| / " << num(p.vdd) << " V.\n"
    << "* Time step: .tran " << num(deck.tmax_ps / 2) << "p <tstop> 0 " << num(deck.tmax_ps)
    << "p (largest step = clamp(shortest ramp / " << num(kPinCapStepsPerRamp) << ", "
    << num(kPinCapStepMinPs) << " ps, " << num(kPinCapStepMaxPs) << " ps)); .options reltol="
    << num(deck.reltol) << "; stop " << num(kPinCapTailNs) << " ns after the latest ramp end.\n";
  d << ".lib " << p.model_lib << " " << p.section << "\n";
  if (!p.kit_devices) {
    d << "* Copies of the kit's device subcircuits with the mismatch draw as parameter mmz.\n";
    d << ".include " << p.nfet_copy_path << "\n";
    d << ".include " << p.pfet_copy_path << "\n";
  } else {
    d << "* The kit's own device subcircuits, no mismatch draw (test of the copies at z = 0).\n";
  }
  d << ".temp " << num(p.temp_c) << "\n";
  d << "Vdd vdd 0 " << num(p.vdd) << "\n";

  for (std::size_t s = first; s < first + count; ++s) {
    d << "\n* sample " << samples.ids[s] << "\n";
    d << ".subckt " << cell.name << "__s" << s;
    for (const auto& port : cell.ports) d << " " << port;
    d << "\n";
    for (std::size_t i = 0; i < cell.devices.size(); ++i) {
      const auto& dv = cell.devices[i];
      const bool n = dv.model == kNfet;
      d << dv.name << " " << dv.d << " " << dv.g << " " << dv.s << " " << dv.b << " "
        << (p.kit_devices ? dv.model : (n ? kNfetCopy : kPfetHvtCopy));
      for (const auto& [k, v] : dv.params) d << " " << k << "=" << v;
      if (!p.kit_devices) d << " mmz=" << num(samples.z[s][col[i]]);
      d << "\n";
    }
    d << ".ends " << cell.name << "__s" << s << "\n";
  }

  std::ostringstream saves, meas;
  d << "\n* One instance per sample and input edge: ideal PWL ramp into a zero-volt source in series "
       "with pin " << pin.pin << ", load capacitor at " << pin.output << ".\n";
  for (std::size_t s = first; s < first + count; ++s) {
    for (const Edge e : {Edge::rise, Edge::fall}) {
      const std::string tag = "s" + std::to_string(s) + "_" + std::to_string(pinIndex) + "_" + edgeTag(e);
      const std::string drive = "d_" + tag, into = "p_" + tag, out = "o_" + tag;
      d << "X" << tag;
      for (const auto& port : cell.ports) {
        const std::string& node = portNodeOf[e == Edge::rise ? 0 : 1][lower(port)];
        d << " " << (node == "PIN" ? into : node == "OUT" ? out : node);
      }
      d << " " << cell.name << "__s" << s << "\n";
      const double ramp = e == Edge::rise ? rampRise : rampFall;
      const double v0 = e == Edge::rise ? 0.0 : p.vdd, v1 = e == Edge::rise ? p.vdd : 0.0;
      d << "Vr" << tag << " " << drive << " 0 PWL(0 " << num(v0) << " " << num(kRampStartNs) << "n "
        << num(v0) << " " << num(kRampStartNs + ramp) << "n " << num(v1) << ")\n";
      d << "Vs" << tag << " " << drive << " " << into << " 0\n";
      d << "C" << tag << " " << out << " 0 " << num(pin.load_pf) << "p\n";
      saves << ".save i(vs" << tag << ")\n";
      const std::string name = "q_" + tag;
      meas << ".meas tran " << name << " INTEG i(vs" << tag << ") FROM=" << num(kRampStartNs)
           << "n TO=" << num(kRampStartNs + ramp) << "n\n";
      deck.meas.push_back({name, s, pinIndex, e, kRampStartNs, kRampStartNs + ramp});
    }
  }
  d << "\n" << saves.str() << "\n" << meas.str() << "\n";
  d << ".options reltol=" << num(deck.reltol) << "\n";
  d << ".tran " << num(deck.tmax_ps / 2) << "p " << num(deck.tstop_ns) << "n 0 " << num(deck.tmax_ps)
    << "p\n.end\n";
  deck.text = d.str();
  return deck;
}

// ---- Results -----------------------------------------------------------------------------------

std::vector<double> parsePinCapMeas(const std::string& stdout_text, const std::string& stderr_text,
                                    const std::vector<PinCapKey>& keys, const SampleSet& samples,
                                    const std::vector<PinCapPin>& pins) {
  std::map<std::string, std::size_t> index;
  for (std::size_t i = 0; i < keys.size(); ++i) index[lower(keys[i].name)] = i;
  auto named = [&](const PinCapKey& k) {
    const std::string sid = k.sample < samples.ids.size() ? samples.ids[k.sample] : "?";
    const std::string pid = k.pin < pins.size() ? pins[k.pin].pin : "?";
    return "sample " + sid + ", pin " + pid + ", input " + edgeName(k.edge) + " (.meas " + k.name + ")";
  };
  auto deckScope = [&]() {
    std::set<std::size_t> ss, pp;
    for (const auto& k : keys) {
      ss.insert(k.sample);
      pp.insert(k.pin);
    }
    std::string s = "samples";
    for (auto i : ss) s += " " + (i < samples.ids.size() ? samples.ids[i] : "?");
    s += ", pin";
    for (auto i : pp) s += " " + (i < pins.size() ? pins[i].pin : "?");
    return s;
  };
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
        throw Error("independent pin capacitance: " + named(keys[k]) + ": ngspice reported '" +
                    trim(raw) + "'");
      throw Error("independent pin capacitance (" + deckScope() + "): ngspice reported '" + trim(raw) +
                  "'");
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
    if (rest.empty())
      throw Error("independent pin capacitance: " + named(keys[k]) + ": no value in '" + l + "'");
    if (seen[k]) throw Error("independent pin capacitance: " + named(keys[k]) + ": reported twice");
    values[k] = parseNumber(rest[0], "independent pin capacitance: " + named(keys[k]));
    // The window ngspice integrated over: `from=` and `to=` as asked (printed to 6 digits).
    for (const auto& [label, want] : {std::pair<const char*, double>{"from", keys[k].from_ns},
                                      {"to", keys[k].to_ns}}) {
      const std::string lowered = lower(l);
      const auto at = lowered.find(std::string(label) + "=", eq + 1);
      const auto f = at == std::string::npos ? std::vector<std::string>{}
                                             : splitWs(l.substr(at + std::strlen(label) + 1));
      if (f.empty())
        throw Error("independent pin capacitance: " + named(keys[k]) + ": no '" + label + "=' in '" + l + "'");
      const double got = parseNumber(f[0], "independent pin capacitance: " + named(keys[k]) + " " + label + "=");
      if (std::fabs(got - want * 1e-9) > 1e-5 * want * 1e-9)
        throw Error("independent pin capacitance: " + named(keys[k]) + ": ngspice integrated " + label + " " +
                    num(got) + " s, not " + num(want * 1e-9) + " s as asked ('" + l + "')");
    }
    seen[k] = true;
  }
  for (std::size_t k = 0; k < keys.size(); ++k)
    if (!seen[k])
      throw Error("independent pin capacitance: " + named(keys[k]) + ": no result in ngspice's output");
  return values;
}

double pinCapOfChargePf(double q, Edge e, double vdd, const std::string& what) {
  if (!(vdd > 0)) throw Error(what + ": supply " + num(vdd) + " V is not > 0");
  if (!std::isfinite(q)) throw Error(what + ": charge " + num(q) + " C is not a number");
  if (e == Edge::rise ? !(q > 0) : !(q < 0))
    throw Error(what + ": charge " + num(q) + " C on a " + edgeName(e) + "ing input; it must be " +
                (e == Edge::rise ? "positive" : "negative") +
                " (the sense source's current is positive into the pin)");
  return std::fabs(q) / vdd * 1e12;
}

std::string formatPinCapRunRows(const PinCapPrepared& p) {
  std::string t;
  for (const auto& [k, v] : std::vector<std::pair<std::string, std::string>>{
           {"cell", p.full_cell},
           {"corner", p.corner},
           {"samples", std::to_string(p.samples.ids.size())},
           {"seed", p.samples.seed},
           {"sample_set", p.sample_set_hash}})
    t += "run\t" + k + "\t" + v + "\n";
  for (const auto& pin : p.pins) {
    t += "run\tside_inputs:" + pin.pin + ":rise\t" + pin.side_inputs_rise + "\n";
    t += "run\tside_inputs:" + pin.pin + ":fall\t" + pin.side_inputs_fall + "\n";
  }
  return t;
}

std::string formatPinCapRows(const std::vector<PinCapRow>& rows) {
  std::ostringstream o;
  o << "pin\tedge\tn\tmean_pf\tsigma_pf\tslew_ns\tload_pf\n";
  for (const auto& r : rows) {
    char buf[160];
    std::snprintf(buf, sizeof buf, "%.12g\t%.12g", r.mean_pf, r.sigma_pf);
    o << r.pin << "\t" << edgeName(r.edge) << "\t" << r.n << "\t" << buf << "\t" << num(r.slew_ns)
      << "\t" << num(r.load_pf) << "\n";
  }
  return o.str();
}

// ---- The run -----------------------------------------------------------------------------------

std::vector<PinCapRow> runPinCap(const PinCapConfig& c, std::ostream& progress) {
  if (c.jobs < 1) throw Error("--jobs must be at least 1");
  if (c.run_dir.empty()) throw Error("no run folder given (--run-dir)");
  if (c.out.empty()) throw Error("no output file given (--out)");
  PinCapPrepared p = preparePinCap(c);
  const SampleSet& samples = p.samples;
  const std::size_t n = samples.ids.size();
  progress << "gbw-independent: pin capacitance of " << p.full_cell << " at " << p.corner << ": "
           << p.cell.devices.size() << " devices converted from the CDL "
           << shownPath(p.files.cdl, c.pdk_root) << "; " << n << " samples\n";
  for (const auto& pin : p.pins)
    progress << "gbw-independent: pin " << pin.pin << " (arc " << pin.pin << "->" << pin.output
             << "): side inputs " << pin.side_inputs << " (" << pin.side_reason << "), slew "
             << num(pin.slew_ns) << " ns, load " << num(pin.load_pf) << " pF\n";
  progress << std::flush;

  fs::create_directories(c.run_dir);
  const fs::path root = fs::absolute(c.run_dir);
  p.model_lib = fs::absolute(p.files.model_lib).string();
  if (!p.kit_devices) {
    const std::string models = readFile(p.files.models_fet, "kit device models");
    p.nfet_copy_path = (root / (std::string(kNfetCopy) + ".spice")).string();
    p.pfet_copy_path = (root / (std::string(kPfetHvtCopy) + ".spice")).string();
    writeFile(p.nfet_copy_path, makeDeviceCopy(models, kNfet, kNfetCopy));
    writeFile(p.pfet_copy_path, makeDeviceCopy(models, kPfetHvt, kPfetHvtCopy));
  }

  // One deck per pin and batch of samples, both input edges; every deck written before any run.
  struct Plan {
    std::size_t pin, first, count;
    std::string name;
  };
  const std::size_t k = c.batch == 0 ? n : c.batch;
  std::vector<Plan> plan;
  std::vector<PinCapDeck> decks;
  for (std::size_t pi = 0; pi < p.pins.size(); ++pi)
    for (std::size_t first = 0; first < n; first += k) {
      const std::size_t count = std::min(k, n - first);
      plan.push_back({pi, first, count,
                      "pincap_" + p.pins[pi].pin + "_" + std::to_string(plan.size())});
      decks.push_back(writePinCapDeck(p, first, count, pi));
    }

  const std::size_t slots = std::min<std::size_t>(static_cast<std::size_t>(c.jobs), decks.size());
  std::vector<fs::path> slotDir(slots);
  for (std::size_t j = 0; j < slots; ++j) {
    slotDir[j] = root / ("job" + std::to_string(j));
    fs::create_directories(slotDir[j]);
    writeFile((slotDir[j] / ".spiceinit").string(),
              "* GuardbandWatch independent check: settings read by ngspice at start\n"
              "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n");
  }

  // charge[sample][pin][edge]
  std::vector<std::vector<std::array<double, 2>>> cap(
      n, std::vector<std::array<double, 2>>(p.pins.size(), {NAN, NAN}));
  struct Running {
    pid_t pid = -1;
    std::size_t deck = 0, slot = 0;
    std::chrono::steady_clock::time_point start;
  };
  std::vector<Running> running;
  std::vector<std::size_t> freeSlots;
  for (std::size_t j = slots; j-- > 0;) freeSlots.push_back(j);
  std::size_t next = 0, done = 0;
  const auto t0 = std::chrono::steady_clock::now();
  try {
    while (done < decks.size()) {
      while (next < decks.size() && !freeSlots.empty()) {
        const std::size_t slot = freeSlots.back();
        freeSlots.pop_back();
        writeFile((slotDir[slot] / (plan[next].name + ".sp")).string(), decks[next].text);
        Running r;
        r.pid = startNgspice(c.ngspice, slotDir[slot].string(), plan[next].name + ".sp");
        r.deck = next;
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
      const PinCapDeck& dk = decks[r.deck];
      const Plan& pl = plan[r.deck];
      const fs::path base = slotDir[r.slot] / pl.name;
      const std::string scope = "samples " + samples.ids[pl.first] + ".." +
                                samples.ids[pl.first + pl.count - 1] + ", pin " + p.pins[pl.pin].pin;
      if (!WIFEXITED(st) || WEXITSTATUS(st) != 0) {
        std::string why = WIFEXITED(st) ? "exit status " + std::to_string(WEXITSTATUS(st))
                                        : "signal " + std::to_string(WTERMSIG(st));
        if (WIFEXITED(st) && WEXITSTATUS(st) == 127) why += " (program '" + c.ngspice + "' not found)";
        throw Error("independent pin capacitance: ngspice -b " + base.string() + ".sp (" + scope +
                    ") ended with " + why + "; see " + base.string() + ".err");
      }
      const std::string outText = readFile(base.string() + ".out", "ngspice output");
      const std::string errText = readFile(base.string() + ".err", "ngspice error output");
      if (lower(errText + outText).find("compatibility modes selected: hs a") == std::string::npos)
        throw Error("independent pin capacitance: ngspice -b " + base.string() +
                    ".sp did not report the compatibility mode 'hs a' of the job folder's "
                    ".spiceinit (settings not read)");
      std::vector<double> q;
      try {
        q = parsePinCapMeas(outText, errText, dk.meas, samples, p.pins);
      } catch (const Error& e) {
        throw Error(std::string(e.what()) + " [deck " + base.string() + ".sp]");
      }
      for (std::size_t m = 0; m < dk.meas.size(); ++m) {
        const PinCapKey& key = dk.meas[m];
        const std::string what = "independent pin capacitance: sample " + samples.ids[key.sample] +
                                 ", pin " + p.pins[key.pin].pin + ", input " + edgeName(key.edge) +
                                 " (.meas " + key.name + ", deck " + base.string() + ".sp)";
        cap[key.sample][key.pin][key.edge == Edge::rise ? 0 : 1] =
            pinCapOfChargePf(q[m], key.edge, p.vdd, what);
      }
      ++done;
      const double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - r.start).count();
      const double total = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      char buf[240];
      std::snprintf(buf, sizeof buf,
                    "gbw-independent: pin-capacitance decks done %zu/%zu (%s: %s, %.1f s, elapsed "
                    "%.1f s)\n",
                    done, decks.size(), pl.name.c_str(), scope.c_str(), secs, total);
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

  std::vector<PinCapRow> rows;
  for (std::size_t pi = 0; pi < p.pins.size(); ++pi)
    for (const Edge e : {Edge::rise, Edge::fall}) {
      std::vector<double> v;
      for (std::size_t s = 0; s < n; ++s) {
        const double x = cap[s][pi][e == Edge::rise ? 0 : 1];
        if (std::isnan(x))
          throw Error("independent pin capacitance: sample " + samples.ids[s] + ", pin " +
                      p.pins[pi].pin + ", input " + edgeName(e) + ": no value measured");
        v.push_back(x);
      }
      const auto [m, sd] = meanSigma(v);
      rows.push_back({p.pins[pi].pin, e, n, m, sd, p.pins[pi].slew_ns, p.pins[pi].load_pf});
    }

  std::ostringstream text;
  text << "# GuardbandWatch independent pin capacitance (gbw-independent --pin-cap)\n"
       << "# cell: " << p.full_cell << ", section " << p.section << ", " << num(p.temp_c) << " C, "
       << num(p.vdd) << " V, derate " << num(p.derate)
       << (p.kit_devices ? ", kit devices (no mismatch)" : "") << "\n"
       << "# kit: " << shownPath(p.files.cdl, c.pdk_root) << " (converted by the independent check), "
       << shownPath(p.files.liberty, c.pdk_root) << " (time_unit " << p.time_unit
       << ", capacitive_load_unit " << p.cap_unit << "), " << shownPath(p.files.model_lib, c.pdk_root)
       << " section " << p.section << "\n"
       << "# method: per input pin P, the arc P->output at the shipped grids' slew index "
       << kPinCapSlewIndex << ", load index " << kPinCapLoadIndex
       << "; P driven through a zero-volt source by the ideal ramp (0-100 % time = slew x derate / "
          "(upper - lower slew threshold), the input edge's own thresholds) starting at "
       << num(kRampStartNs) << " ns; Q = .meas tran INTEG of the source's current (positive into "
          "P) from the ramp's start to its end; C = |Q| / supply (a falling input's Q is negative); "
          "mean and sample standard deviation (n - 1) over the sample set; in pF\n"
       << "# thresholds (% of the supply): rise slew " << pct(p.thresholds.rise.slew_lower) << "-"
       << pct(p.thresholds.rise.slew_upper) << ", fall slew " << pct(p.thresholds.fall.slew_lower)
       << "-" << pct(p.thresholds.fall.slew_upper) << "\n"
       << "# time step: largest step = clamp(shortest ramp of the deck / " << num(kPinCapStepsPerRamp)
       << ", " << num(kPinCapStepMinPs) << " ps, " << num(kPinCapStepMaxPs) << " ps), reltol "
       << num(kPinCapReltol) << "\n";
  for (const auto& pin : p.pins)
    text << "# pin " << pin.pin << ": arc " << pin.pin << "->" << pin.output << ", side inputs "
         << pin.side_inputs << " (" << pin.side_reason << "); slew " << num(pin.slew_ns)
         << " ns, load " << num(pin.load_pf) << " pF (" << pin.grid_from << "); ramp rise "
         << num(pinCapRampNs(p, pin, Edge::rise)) << " ns, fall "
         << num(pinCapRampNs(p, pin, Edge::fall)) << " ns\n";
  for (std::size_t d = 0; d < decks.size(); ++d)
    text << "# " << plan[d].name << ": samples " << samples.ids[plan[d].first] << ".."
         << samples.ids[plan[d].first + plan[d].count - 1] << ", pin " << p.pins[plan[d].pin].pin
         << ", input rise and fall, largest step " << num(decks[d].tmax_ps) << " ps, reltol "
         << num(decks[d].reltol) << ", stop time " << num(decks[d].tstop_ns) << " ns\n";
  text << formatPinCapRunRows(p) << formatPinCapRows(rows);
  writeFile(c.out, text.str());
  return rows;
}

}  // namespace gbw::independent
