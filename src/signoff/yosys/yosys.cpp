#include "signoff/yosys/yosys.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <regex>
#include <set>
#include <sstream>

#include "core/error.h"
#include "liberty/model.h"
#include "signoff/sta/process.h"

namespace gbw::signoff::yosys {

namespace fs = std::filesystem;

static void checkIdentifier(const std::string& name, const std::string& what) {
  static const std::regex id("[A-Za-z_][A-Za-z0-9_]*");
  if (!std::regex_match(name, id))
    throw Error(what + " '" + name + "' is not a plain Verilog identifier");
}

static void checkSetup(const AreaSetup& s) {
  checkIdentifier(s.cell, "cell name");
  if (s.inputs.empty() && s.outputs.empty())
    throw Error("cell " + s.cell + ": no pins given for the netlist");
  std::set<std::string> seen;
  for (const auto* list : {&s.inputs, &s.outputs})
    for (const auto& p : *list) {
      checkIdentifier(p, "pin");
      if (!seen.insert(p).second) throw Error("pin " + p + " given twice");
    }
}

static std::string moduleName(int level) { return "gbw_yosys_l" + std::to_string(level); }

std::string renderAreaNetlist(const AreaSetup& s) {
  checkSetup(s);
  std::vector<std::string> ports = s.inputs;
  ports.insert(ports.end(), s.outputs.begin(), s.outputs.end());
  std::ostringstream o;
  o << "// " << s.cell << ": one instance in " << moduleName(0) << ", and " << kAreaLevels
    << " levels of ten copies above it for the area's resolution.\n";
  for (int level = 0; level <= kAreaLevels; ++level) {
    o << "module " << moduleName(level) << " (";
    for (std::size_t i = 0; i < ports.size(); ++i) o << (i ? ", " : "") << ports[i];
    o << ");\n";
    for (const auto& p : s.inputs) o << "  input " << p << ";\n";
    for (const auto& p : s.outputs) o << "  output " << p << ";\n";
    const int copies = level == 0 ? 1 : 10;
    const std::string type = level == 0 ? s.cell : moduleName(level - 1);
    for (int k = 0; k < copies; ++k) {
      o << "  " << type << " u" << k << " (";
      for (std::size_t i = 0; i < ports.size(); ++i) {
        const bool is_output = i >= s.inputs.size();
        // Only the first copy drives the outputs.
        o << (i ? ", " : "") << "." << ports[i] << "(" << (is_output && k > 0 ? "" : ports[i])
          << ")";
      }
      o << ");\n";
    }
    o << "endmodule\n";
  }
  return o.str();
}

static std::string quoted(const std::string& path) {
  if (path.find('"') != std::string::npos || path.find('\n') != std::string::npos)
    throw Error("path '" + path + "' cannot be quoted for Yosys");
  return "\"" + path + "\"";
}

std::string renderAreaScript(const AreaSetup& s) {
  const std::string lib = quoted(fs::absolute(s.liberty_path).string());
  std::ostringstream o;
  o << "read_liberty -lib " << lib << "\n";
  o << "read_verilog gbw_yosys_area.v\n";
  o << "hierarchy -check -top " << moduleName(kAreaLevels) << "\n";
  o << "tee -o stat.json stat -json -hierarchy -liberty " << lib << "\n";
  return o.str();
}

static double readNumber(const std::string& text, const std::string& what) {
  double v = 0;
  const char* b = text.data();
  const char* e = b + text.size();
  auto r = std::from_chars(b, e, v);
  if (r.ec != std::errc() || r.ptr != e || !std::isfinite(v))
    throw Error("Yosys stat: " + what + " is not a number: '" + text + "'");
  return v;
}

// The cell's entry {"count": "N", "area": "A"} in num_cells_by_type of the JSON object that
// starts at `from`.
static std::pair<long long, double> cellEntry(const std::string& json, std::size_t from,
                                              const std::string& cell, const std::string& where) {
  const auto by_type = json.find("\"num_cells_by_type\"", from);
  if (by_type == std::string::npos)
    throw Error("Yosys stat: no num_cells_by_type in " + where);
  const std::regex entry("^\\s*:\\s*\\{\\s*\"" + cell +
                         "\"\\s*:\\s*\\{\\s*\"count\"\\s*:\\s*\"([0-9]+)\"\\s*,\\s*\"area\"\\s*:"
                         "\\s*\"([^\"]*)\"");
  std::smatch m;
  const std::string rest = json.substr(by_type + std::string("\"num_cells_by_type\"").size(), 400);
  if (!std::regex_search(rest, m, entry))
    throw Error("Yosys stat: " + where + " lists no cells of type " + cell +
                " first in num_cells_by_type");
  const long long count = std::stoll(m[1].str());
  const double area = readNumber(m[2].str(), where + " area of " + cell);
  return {count, area};
}

AreaResult parseStatJson(const std::string& json, const std::string& cell) {
  checkIdentifier(cell, "cell name");
  AreaResult r;
  const auto design = json.find("\"design\"");
  if (design == std::string::npos) throw Error("Yosys stat: no design section in stat.json");
  const auto total = cellEntry(json, design, cell, "the design");
  r.count = total.first;
  r.total_area = total.second;
  const std::string mod = std::string("\"\\\\") + kOneInstanceModule + "\"";
  const auto one = json.find(mod);
  if (one == std::string::npos || one > design)
    throw Error("Yosys stat: no module " + std::string(kOneInstanceModule) + " in stat.json");
  const auto single = cellEntry(json, one, cell, std::string("module ") + kOneInstanceModule);
  if (single.first != 1)
    throw Error("Yosys stat: module " + std::string(kOneInstanceModule) + " counts " +
                std::to_string(single.first) + " cells of " + cell + ", not 1");
  r.one_instance_area = single.second;
  return r;
}

std::vector<std::string> yosysDiagnostics(const std::string& text) {
  std::vector<std::string> d;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    const auto i = line.find_first_not_of(" \t");
    if (i == std::string::npos) continue;
    const std::string t = line.substr(i);
    if (t.rfind("ERROR", 0) == 0 || t.rfind("Warning", 0) == 0 || t.rfind("WARNING", 0) == 0)
      d.push_back(line);
  }
  return d;
}

AreaResult runYosysArea(const AreaSetup& s) {
  checkSetup(s);
  if (s.run_dir.empty()) throw Error("Yosys run: no run folder given");
  if (s.liberty_path.empty()) throw Error("Yosys run: no Liberty file given");
  std::error_code ec;
  fs::create_directories(s.run_dir, ec);
  if (!fs::is_directory(s.run_dir))
    throw Error("Yosys run: cannot create run folder '" + s.run_dir + "'");
  const fs::path dir(s.run_dir);
  fs::remove(dir / "stat.json", ec);
  writeTextFile((dir / "gbw_yosys_area.v").string(), renderAreaNetlist(s));
  writeTextFile((dir / "area.ys").string(), renderAreaScript(s));
  const ToolRun run = runTool(s.yosys_executable, {"-s", "area.ys"}, s.run_dir,
                              {{"TMPDIR", "/tmp"}}, "yosys.out");
  const std::string where = " (log " + (dir / "yosys.out").string() + ")";
  const auto diags = yosysDiagnostics(run.output);
  std::string all;
  for (const auto& d : diags) all += (all.empty() ? "" : "; ") + d;
  if (!run.ok())
    throw Error("Yosys " + run.executable + " ended with " + run.status() +
                (all.empty() ? "" : ": " + all) + where);
  if (!diags.empty())
    throw Error("Yosys printed " + std::to_string(diags.size()) + " error/warning line(s): " + all +
                where);
  if (!fs::exists(dir / "stat.json")) throw Error("Yosys wrote no stat.json" + where);
  AreaResult r = parseStatJson(readTextFile((dir / "stat.json").string()), s.cell);
  r.log = run.output;
  long long want = 1;
  for (int i = 0; i < kAreaLevels; ++i) want *= 10;
  if (r.count != want)
    throw Error("Yosys stat counts " + std::to_string(r.count) + " instances of " + s.cell +
                ", the netlist holds " + std::to_string(want) + where);
  // The one-instance module's six-decimal area must be the per-cell area, rounded.
  if (std::fabs(r.one_instance_area - r.area()) > kOneInstanceRoundingAbs)
    throw Error("Yosys stat: one instance of " + s.cell + " has area " +
                std::to_string(r.one_instance_area) + ", the copies " + std::to_string(r.area()) +
                " each" + where);
  return r;
}

Verdict checkYosys(const AreaSetup& s) {
  Verdict v;
  v.gate = "Yosys";
  v.item = s.cell + " read_liberty -lib and stat -liberty area";
  char buf[128];
  std::snprintf(buf, sizeof buf, "area %.17g, %g relative", s.expected_area, kAreaRel);
  v.limit = buf;
  try {
    if (!std::isfinite(s.expected_area) || s.expected_area <= 0)
      throw Error("expected area of " + s.cell + " is not a positive number");
    const AreaResult r = runYosysArea(s);
    const double rel = std::fabs(r.area() - s.expected_area) / std::fabs(s.expected_area);
    v.pass = rel <= kAreaRel;  // false for NaN
    std::snprintf(buf, sizeof buf, "area %.12f (%.3g relative)", r.area(), rel);
    v.measured = buf;
  } catch (const std::exception& e) {
    v.pass = false;
    v.measured = std::string("error: ") + e.what();
  }
  return v;
}

// ---- Mapping a small design onto a written library

std::string mapMethodText(MapMethod m) {
  if (m == MapMethod::Abc)
    return std::string("abc -liberty (script ") + kAbcScript + ", libcache -scl -disable)";
  return "read_liberty functions and extract -map";
}

static MapDesign makeDesign(const std::string& name, const std::string& body,
                            const std::vector<std::string>& inputs,
                            const std::vector<std::string>& outputs,
                            std::map<std::string, long long> expected) {
  MapDesign d;
  d.name = name;
  d.top = "gbw_map_" + name;
  std::ostringstream o;
  o << "// GuardbandWatch mapping design " << name << "\nmodule " << d.top << " (";
  std::string sep;
  for (const auto* list : {&inputs, &outputs})
    for (const auto& p : *list) {
      o << sep << p;
      sep = ", ";
    }
  o << ");\n";
  for (const auto& p : inputs) o << "  input " << p << ";\n";
  for (const auto& p : outputs) o << "  output " << p << ";\n";
  o << body << "endmodule\n";
  d.verilog = o.str();
  d.expected = std::move(expected);
  return d;
}

MapDesign or4InvDesign(const std::string& or4_cell, const std::string& inv_cell) {
  checkIdentifier(or4_cell, "cell name");
  checkIdentifier(inv_cell, "cell name");
  if (or4_cell == inv_cell) throw Error("or4InvDesign: one cell name given for both gates");
  return makeDesign("or4_inv", "  assign y = a | b | c | d;\n  assign z = ~e;\n",
                    {"a", "b", "c", "d", "e"}, {"y", "z"}, {{or4_cell, 1}, {inv_cell, 1}});
}

MapDesign twoOr4Design(const std::string& or4_cell) {
  checkIdentifier(or4_cell, "cell name");
  return makeDesign("two_or4", "  assign y = a | b | c | d;\n  assign w = e | f | g | h;\n",
                    {"a", "b", "c", "d", "e", "f", "g", "h"}, {"y", "w"}, {{or4_cell, 2}});
}

static void checkMapSetup(const MapSetup& s) {
  if (s.run_dir.empty()) throw Error("Yosys mapping: no run folder given");
  if (s.liberty_path.empty()) throw Error("Yosys mapping: no Liberty file given");
  checkIdentifier(s.design.top, "top module");
  if (s.design.verilog.empty()) throw Error("Yosys mapping: design " + s.design.name + " is empty");
  if (s.design.expected.empty())
    throw Error("Yosys mapping: design " + s.design.name + " expects no cells");
}

std::string renderMapScript(const MapSetup& s) {
  const std::string lib = quoted(fs::absolute(s.liberty_path).string());
  std::ostringstream o;
  if (s.method == MapMethod::Abc) {
    o << "read_liberty -lib " << lib << "\n";
  } else {
    // Each cell's function as a module of generic gates, kept aside as the needle design.
    o << "read_liberty " << lib << "\n";
    o << "design -stash gbw_cells\n";
  }
  o << "read_verilog gbw_map_design.v\n";
  o << "hierarchy -check -top " << s.design.top << "\n";
  o << "proc\nflatten\nopt\ntechmap\nopt -purge\n";
  if (s.method == MapMethod::Abc) {
    o << "libcache -scl -disable\n";
    o << "abc -liberty " << lib << " -script \"" << kAbcScript << "\"\n";
  } else {
    o << "extract -map %gbw_cells\n";
  }
  o << "opt_clean -purge\n";
  o << "tee -o map_stat.json stat -json\n";
  return o.str();
}

static std::size_t skipSpace(const std::string& s, std::size_t i) {
  while (i < s.size() && std::isspace(static_cast<unsigned char>(s[i]))) ++i;
  return i;
}

// A JSON string starting at s[i] == '"'; returns the index after the closing quote.
static std::size_t readJsonString(const std::string& s, std::size_t i, std::string& out) {
  if (i >= s.size() || s[i] != '"') throw Error("Yosys stat: expected a string in stat -json output");
  out.clear();
  for (++i; i < s.size(); ++i) {
    if (s[i] == '"') return i + 1;
    if (s[i] == '\\') {
      if (++i >= s.size()) break;
      if (s[i] != '\\' && s[i] != '"' && s[i] != '/')
        throw Error("Yosys stat: unexpected escape in a cell type name");
    }
    out += s[i];
  }
  throw Error("Yosys stat: unterminated string in stat -json output");
}

std::map<std::string, long long> parseStatCounts(const std::string& json) {
  const auto design = json.find("\"design\"");
  if (design == std::string::npos) throw Error("Yosys stat: no design section in the statistics");
  const std::string key = "\"num_cells_by_type\"";
  const auto by_type = json.find(key, design);
  if (by_type == std::string::npos)
    throw Error("Yosys stat: no num_cells_by_type in the design section");
  std::size_t i = skipSpace(json, by_type + key.size());
  if (i >= json.size() || json[i] != ':') throw Error("Yosys stat: num_cells_by_type has no ':'");
  i = skipSpace(json, i + 1);
  if (i >= json.size() || json[i] != '{') throw Error("Yosys stat: num_cells_by_type is no object");
  i = skipSpace(json, i + 1);
  std::map<std::string, long long> counts;
  if (i < json.size() && json[i] == '}') return counts;
  while (true) {
    std::string name;
    i = skipSpace(json, readJsonString(json, i, name));
    if (i >= json.size() || json[i] != ':') throw Error("Yosys stat: no ':' after " + name);
    i = skipSpace(json, i + 1);
    const std::size_t b = i;
    while (i < json.size() && std::isdigit(static_cast<unsigned char>(json[i]))) ++i;
    if (i == b || i - b > 15)
      throw Error("Yosys stat: the count of " + name + " is not a whole number");
    const long long n = std::stoll(json.substr(b, i - b));
    if (!counts.emplace(name, n).second) throw Error("Yosys stat: cell type " + name + " twice");
    i = skipSpace(json, i);
    if (i < json.size() && json[i] == ',') {
      i = skipSpace(json, i + 1);
      continue;
    }
    if (i < json.size() && json[i] == '}') break;
    throw Error("Yosys stat: num_cells_by_type does not parse after " + name);
  }
  return counts;
}

std::string countsText(const std::map<std::string, long long>& counts) {
  if (counts.empty()) return "no cells";
  std::string t;
  for (const auto& [name, n] : counts) t += (t.empty() ? "" : ", ") + name + " " + std::to_string(n);
  return t;
}

// Lines that name an error anywhere (ABC prints "ABC: Error: ..."), for the message.
static std::vector<std::string> errorLines(const std::string& text) {
  std::vector<std::string> d;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line))
    if (line.find("ERROR") != std::string::npos || line.find("Error") != std::string::npos)
      d.push_back(line);
  return d;
}

MapResult runYosysMap(const MapSetup& s) {
  checkMapSetup(s);
  std::error_code ec;
  fs::create_directories(s.run_dir, ec);
  if (!fs::is_directory(s.run_dir))
    throw Error("Yosys mapping: cannot create run folder '" + s.run_dir + "'");
  const fs::path dir(s.run_dir);
  fs::remove(dir / "map_stat.json", ec);
  writeTextFile((dir / "gbw_map_design.v").string(), s.design.verilog);
  writeTextFile((dir / "map.ys").string(), renderMapScript(s));
  const ToolRun run = runTool(s.yosys_executable, {"-s", "map.ys"}, s.run_dir,
                              {{"TMPDIR", "/tmp"}}, "map.out");
  const std::string where = " (log " + (dir / "map.out").string() + ")";
  // Warnings and errors of Yosys itself (lines that start with them: reading the written groups,
  // the passes); ABC's own notes start with "ABC:" and only its errors are quoted below.
  const auto diags = yosysDiagnostics(run.output);
  std::string all;
  for (const auto& d : diags) all += (all.empty() ? "" : "; ") + d;
  if (!run.ok()) {
    std::string errs;
    for (const auto& d : errorLines(run.output)) errs += (errs.empty() ? "" : "; ") + d;
    throw Error("Yosys " + run.executable + " ended with " + run.status() +
                (errs.empty() ? "" : ": " + errs) + where);
  }
  if (!diags.empty())
    throw Error("Yosys printed " + std::to_string(diags.size()) + " error/warning line(s): " + all +
                where);
  if (!fs::exists(dir / "map_stat.json")) throw Error("Yosys wrote no map_stat.json" + where);
  MapResult r;
  r.counts = parseStatCounts(readTextFile((dir / "map_stat.json").string()));
  r.log = run.output;
  return r;
}

Verdict checkYosysMap(const MapSetup& s) {
  Verdict v;
  v.gate = "Yosys";
  v.item = fs::path(s.liberty_path).filename().string() + " design " + s.design.name +
           " mapped by " + mapMethodText(s.method);
  v.limit = "exactly " + countsText(s.design.expected) + " and no other cell";
  try {
    if (s.liberty_path.empty()) throw Error("no Liberty file given");
    if (!fs::exists(s.liberty_path)) throw Error("library " + s.liberty_path + " does not exist");
    // The project's reader first: a library that does not parse, or lacks a cell the design is
    // to be mapped onto, is named as such before Yosys runs.
    const liberty::Library lib = liberty::readLibraryFile(s.liberty_path);
    std::string missing;
    for (const auto& [cell, n] : s.design.expected)
      if (!lib.cell(cell)) missing += (missing.empty() ? "" : ", ") + cell;
    if (!missing.empty())
      throw Error("library " + fs::path(s.liberty_path).filename().string() +
                  " holds no cell " + missing + " (the design " + s.design.name +
                  " is to be mapped onto it)");
    const MapResult r = runYosysMap(s);
    v.measured = countsText(r.counts);
    v.pass = r.counts == s.design.expected;
  } catch (const std::exception& e) {
    v.pass = false;
    v.measured = std::string("error: ") + e.what();
  }
  return v;
}

static bool endsWith(const std::string& s, const std::string& tail) {
  return s.size() >= tail.size() && s.compare(s.size() - tail.size(), tail.size(), tail) == 0;
}

MapSetup libraryMapSetup(const std::string& liberty_path, const std::string& run_dir) {
  const liberty::Library lib = liberty::readLibraryFile(liberty_path);
  std::string prefix;
  for (const auto& c : lib.cells)
    if (endsWith(c.name, "__or4_2")) prefix = c.name.substr(0, c.name.size() - 5);
  if (prefix.empty())
    throw Error("library " + liberty_path + " holds no cell named *__or4_2 to map a 4-input OR onto");
  bool two_input = false;
  for (const auto& c : lib.cells) {
    int inputs = 0;
    for (const auto& p : c.pins) inputs += p.direction == "input";
    two_input = two_input || inputs == 2;
  }
  MapSetup s;
  s.liberty_path = liberty_path;
  s.run_dir = run_dir;
  if (lib.cell(prefix + "inv_8") && two_input) {
    s.method = MapMethod::Abc;
    s.design = or4InvDesign(prefix + "or4_2", prefix + "inv_8");
  } else {
    s.method = MapMethod::Extract;
    s.design = twoOr4Design(prefix + "or4_2");
  }
  return s;
}

}  // namespace gbw::signoff::yosys
