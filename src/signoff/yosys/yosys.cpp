#include "signoff/yosys/yosys.h"

#include <charconv>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <regex>
#include <set>
#include <sstream>

#include "core/error.h"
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

}  // namespace gbw::signoff::yosys
