// The CDL converter of the GuardbandWatch specification, section 2.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

#include "core/error.h"
#include "kit/kit.h"

namespace gbw::kit {

namespace {

std::string upper(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::toupper(c); });
  return s;
}

std::vector<std::string> split(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> out;
  std::string t;
  while (in >> t) out.push_back(t);
  return out;
}

// A whole token as a finite number, or gbw::Error naming where it stood.
double number(const std::string& text, const std::string& where) {
  std::size_t used = 0;
  double v = 0;
  try {
    v = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != text.size() || !std::isfinite(v))
    throw Error("not a number: '" + text + "' in " + where);
  return v;
}

// Shortest text that reads back as the same double.
std::string fmt(double v) {
  char buf[64];
  for (int p = 1; p <= 17; ++p) {
    std::snprintf(buf, sizeof buf, "%.*g", p, v);
    if (std::stod(buf) == v) break;
  }
  return buf;
}

// A logical CDL line: its text with `+` continuations joined, and the line number it starts on.
struct Logical {
  std::string text;
  int line = 0;
};

std::vector<Logical> logicalLines(const std::string& text) {
  std::vector<Logical> out;
  std::istringstream in(text);
  std::string raw;
  int n = 0;
  bool last_is_statement = false;
  while (std::getline(in, raw)) {
    ++n;
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    const auto first = raw.find_first_not_of(" \t");
    if (first == std::string::npos) {
      last_is_statement = false;
      continue;
    }
    if (raw[first] == '*') continue;  // comment (also *.PININFO)
    if (raw[first] == '+') {
      if (!last_is_statement)
        throw Error("continuation line " + std::to_string(n) + " of the CDL follows no statement");
      out.back().text += " " + raw.substr(first + 1);
      continue;
    }
    out.push_back({raw.substr(first), n});
    last_is_statement = true;
  }
  return out;
}

const std::map<std::string, std::string>& deviceModels() {
  static const std::map<std::string, std::string> m = {
      {"nfet_01v8", "sky130_fd_pr__nfet_01v8"},
      {"pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt"},
  };
  return m;
}

}  // namespace

std::string Netlist::spice() const {
  std::ostringstream o;
  o << "* " << cell << ": converted from the kit's CDL (GuardbandWatch specification, section 2)\n";
  o << ".subckt " << cell;
  for (const auto& p : ports) o << ' ' << p;
  o << '\n';
  for (const auto& d : devices)
    o << d.name << ' ' << d.d << ' ' << d.g << ' ' << d.s << ' ' << d.b << ' ' << d.model
      << " w=" << fmt(d.w) << " l=" << fmt(d.l) << " sa=" << fmt(d.sa) << " sb=" << fmt(d.sb)
      << " sd=" << fmt(d.sd) << '\n';
  o << ".ends " << cell << '\n';
  return o.str();
}

std::vector<NetlistRule> parseNetlistRules(const std::string& text, const std::string& source) {
  std::vector<NetlistRule> rules;
  std::istringstream in(text);
  std::string raw;
  int n = 0;
  while (std::getline(in, raw)) {
    ++n;
    const auto hash = raw.find('#');
    if (hash != std::string::npos) raw.erase(hash);
    const auto t = split(raw);
    if (t.empty()) continue;
    const std::string where = source + " line " + std::to_string(n);
    if (t.size() != 4 || t[0] != "device" || t[2] != "width_scale")
      throw Error("bad netlist rule in " + where +
                  " (expected `device <name> width_scale <factor>`): " + raw);
    NetlistRule r;
    r.device = t[1];
    r.width_scale = number(t[3], where);
    if (!(r.width_scale > 0)) throw Error("width_scale must be positive in " + where);
    rules.push_back(r);
  }
  if (rules.empty()) throw Error("no netlist rule in " + source);
  return rules;
}

std::vector<NetlistRule> readNetlistRules(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read netlist rules " + path);
  std::ostringstream s;
  s << in.rdbuf();
  return parseNetlistRules(s.str(), path);
}

Netlist convertCdlText(const std::string& cdl_text, const std::string& full_cell_name,
                       const std::vector<NetlistRule>& rules) {
  const auto lines = logicalLines(cdl_text);
  std::size_t i = 0;
  for (; i < lines.size(); ++i) {
    const auto t = split(lines[i].text);
    if (t.size() >= 2 && upper(t[0]) == ".SUBCKT" && t[1] == full_cell_name) break;
  }
  if (i == lines.size()) throw Error("cell " + full_cell_name + " not found in the CDL");

  Netlist net;
  net.cell = full_cell_name;
  {
    const auto t = split(lines[i].text);
    net.ports.assign(t.begin() + 2, t.end());
    for (const auto& p : net.ports)
      if (p.find('=') != std::string::npos)
        throw Error("parameter '" + p + "' on the .SUBCKT line of " + full_cell_name +
                    " (CDL line " + std::to_string(lines[i].line) + ")");
    if (net.ports.empty()) throw Error("no ports on the .SUBCKT line of " + full_cell_name);
  }
  bool ended = false;
  for (++i; i < lines.size(); ++i) {
    const auto& L = lines[i];
    const std::string where = full_cell_name + " (CDL line " + std::to_string(L.line) + ")";
    const auto t = split(L.text);
    const std::string kw = upper(t[0]);
    if (kw == ".ENDS") {
      if (t.size() > 2 || (t.size() == 2 && t[1] != full_cell_name))
        throw Error("bad .ENDS line in " + where + ": " + L.text);
      ended = true;
      break;
    }
    if (kw[0] != 'M') throw Error("unsupported CDL statement in " + where + ": " + L.text);
    if (t.size() < 7) throw Error("garbled device line in " + where + ": " + L.text);
    const auto model = deviceModels().find(t[5]);
    if (model == deviceModels().end())
      throw Error("unknown device model '" + t[5] + "' in " + where +
                  " (known: nfet_01v8, pfet_01v8_hvt)");
    std::map<std::string, double> kept;
    int m = 1;
    for (std::size_t k = 6; k < t.size(); ++k) {
      const auto eq = t[k].find('=');
      if (eq == std::string::npos || eq == 0 || eq + 1 == t[k].size())
        throw Error("garbled parameter '" + t[k] + "' in " + where + ": " + L.text);
      const std::string key = t[k].substr(0, eq), val = t[k].substr(eq + 1);
      if (key == "topography" || key == "area" || key == "perim" || key == "mult") continue;
      if (key == "m") {
        const double v = number(val, where);
        if (v < 1 || v != std::floor(v) || v > 1000)
          throw Error("m=" + val + " is not a positive whole count in " + where);
        m = static_cast<int>(v);
      } else if (key == "w" || key == "l" || key == "sa" || key == "sb" || key == "sd") {
        if (kept.count(key)) throw Error("parameter " + key + " given twice in " + where);
        kept[key] = number(val, where);
      } else {
        throw Error("unknown device parameter '" + key + "' in " + where);
      }
    }
    for (const char* key : {"w", "l", "sa", "sb", "sd"})
      if (!kept.count(key))
        throw Error("device " + t[0] + " has no " + key + "= in " + where);
    if (!(kept["w"] > 0) || !(kept["l"] > 0))
      throw Error("device " + t[0] + " has a size that is not positive in " + where);
    for (int k = 1; k <= m; ++k) {
      Device d;
      d.cdl_name = t[0];
      d.name = "X" + t[0] + (m > 1 ? "_" + std::to_string(k) : "");
      d.model = model->second;
      d.d = t[1];
      d.g = t[2];
      d.s = t[3];
      d.b = t[4];
      d.w = kept["w"];
      d.l = kept["l"];
      d.sa = kept["sa"];
      d.sb = kept["sb"];
      d.sd = kept["sd"];
      net.devices.push_back(d);
    }
  }
  if (!ended) throw Error("no .ENDS for " + full_cell_name + " in the CDL");
  if (net.devices.empty()) throw Error("no devices in " + full_cell_name + " in the CDL");
  for (std::size_t a = 0; a < net.devices.size(); ++a)
    for (std::size_t b = a + 1; b < net.devices.size(); ++b)
      if (net.devices[a].name == net.devices[b].name)
        throw Error("device name " + net.devices[a].name + " twice in " + full_cell_name);

  for (const auto& r : rules) {
    if (!(r.width_scale > 0))
      throw Error("rule for device " + r.device + " has a width_scale that is not positive");
    int hits = 0;
    for (auto& d : net.devices)
      if (d.cdl_name == r.device || d.name == r.device) {
        d.w *= r.width_scale;
        ++hits;
      }
    if (hits == 0)
      throw Error("rule names device " + r.device + ", which " + full_cell_name + " does not have");
  }
  return net;
}

Netlist convertCdl(const Kit& kit, CellLibrary lib, const std::string& cell,
                   const std::vector<NetlistRule>& rules) {
  const std::string full = kit.fullCellName(lib, cell);
  const std::string path = kit.cdl(lib);
  std::ifstream in(path);
  if (!in) throw Error("cannot read CDL " + path);
  std::ostringstream s;
  s << in.rdbuf();
  try {
    return convertCdlText(s.str(), full, rules);
  } catch (const Error& e) {
    throw Error(std::string(e.what()) + " [CDL " + path + "]");
  }
}

}  // namespace gbw::kit
