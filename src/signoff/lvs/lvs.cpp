// L10: Magic extraction of the kit's layout and netgen LVS against the converted netlist.
#include "signoff/lvs/lvs.h"

#include <fcntl.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <vector>

#include "core/error.h"

namespace fs = std::filesystem;

namespace gbw::signoff::lvs {

namespace {

const char* kLimit = "unique match, no property errors";

std::string trim(const std::string& s) {
  const auto a = s.find_first_not_of(" \t\r\n");
  if (a == std::string::npos) return "";
  const auto b = s.find_last_not_of(" \t\r\n");
  return s.substr(a, b - a + 1);
}

std::vector<std::string> lines(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  std::string l;
  while (std::getline(in, l)) out.push_back(l);
  return out;
}

bool readFile(const fs::path& p, std::string& out) {
  std::ifstream in(p, std::ios::binary);
  if (!in) return false;
  std::ostringstream s;
  s << in.rdbuf();
  out = s.str();
  return true;
}

void writeFile(const fs::path& p, const std::string& text) {
  std::ofstream out(p, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  if (!out) throw Error("cannot write " + p.string());
}

// The executable's path: a name with '/' as given, a bare name looked up in $PATH. Empty when
// there is none that can be run.
std::string resolveExecutable(const std::string& name) {
  auto runnable = [](const std::string& p) {
    struct stat st;
    return ::stat(p.c_str(), &st) == 0 && S_ISREG(st.st_mode) && ::access(p.c_str(), X_OK) == 0;
  };
  if (name.empty()) return "";
  if (name.find('/') != std::string::npos) return runnable(name) ? name : "";
  const char* path = std::getenv("PATH");
  if (path == nullptr) return "";
  std::istringstream in(path);
  std::string dir;
  while (std::getline(in, dir, ':')) {
    if (dir.empty()) continue;  // an empty entry would mean the working folder: not used
    const std::string p = dir + "/" + name;
    if (runnable(p)) return p;
  }
  return "";
}

struct RunResult {
  bool started = false;
  int exit_code = -1;   // when exited normally
  int signal = 0;       // when killed by a signal
  std::string error;    // why it did not start
};

// Runs exe with args in dir; stdin from /dev/null, stdout and stderr into log.
RunResult runTool(const std::string& exe, const std::vector<std::string>& args, const fs::path& dir,
                  const fs::path& log) {
  RunResult r;
  std::vector<char*> argv;
  argv.push_back(const_cast<char*>(exe.c_str()));
  for (const auto& a : args) argv.push_back(const_cast<char*>(a.c_str()));
  argv.push_back(nullptr);
  const pid_t pid = ::fork();
  if (pid < 0) {
    r.error = "fork failed";
    return r;
  }
  if (pid == 0) {
    if (::chdir(dir.c_str()) != 0) ::_exit(126);
    const int in = ::open("/dev/null", O_RDONLY);
    const int out = ::open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (in < 0 || out < 0) ::_exit(126);
    ::dup2(in, 0);
    ::dup2(out, 1);
    ::dup2(out, 2);
    ::execv(exe.c_str(), argv.data());
    ::_exit(127);
  }
  int status = 0;
  while (::waitpid(pid, &status, 0) < 0) {
    if (errno != EINTR) {
      r.error = "waitpid failed";
      return r;
    }
  }
  r.started = true;
  if (WIFEXITED(status)) r.exit_code = WEXITSTATUS(status);
  if (WIFSIGNALED(status)) r.signal = WTERMSIG(status);
  return r;
}

std::string describe(const RunResult& r) {
  if (!r.started) return r.error;
  if (r.signal) return "killed by signal " + std::to_string(r.signal);
  return "exit status " + std::to_string(r.exit_code);
}

// A Tcl word in braces (paths and names here hold no braces; checked by the caller).
std::string tclWord(const std::string& s) { return "{" + s + "}"; }

}  // namespace

NetgenResult parseNetgenOutput(const std::string& stdout_text, const std::string& report_text) {
  NetgenResult r;
  const auto out = lines(stdout_text);
  std::vector<std::string> details;
  for (std::size_t i = 0; i < out.size(); ++i) {
    const std::string t = trim(out[i]);
    if (t == "LVS Done.") r.finished = true;
    if (t.rfind("Error", 0) == 0 || t.find("Segmentation") != std::string::npos)
      details.push_back(t);
    if (t.find("Property errors were found") != std::string::npos ||
        t.find("with property errors") != std::string::npos)
      r.property_errors = true;
    if (t.rfind("Final result:", 0) == 0) {
      r.final_result_seen = true;
      std::string f = trim(t.substr(13));
      for (std::size_t j = i + 1; f.empty() && j < out.size(); ++j) f = trim(out[j]);
      r.final_result = f;
    }
  }
  const auto rep = lines(report_text);
  for (std::size_t i = 0; i < rep.size(); ++i) {
    const std::string t = trim(rep[i]);
    if (t.find("Property errors were found") != std::string::npos ||
        t.find("with property errors") != std::string::npos)
      r.property_errors = true;
    if (t.find("circuit1:") != std::string::npos && t.find("circuit2:") != std::string::npos) {
      std::string d = t;
      if (i > 0) d = trim(rep[i - 1]) + " " + d;
      details.push_back(d);
    }
  }
  r.unique_match = r.final_result_seen && r.final_result == "Circuits match uniquely.";
  for (std::size_t k = 0; k < details.size() && k < 6; ++k)
    r.detail += (k ? "; " : "") + details[k];
  if (details.size() > 6) r.detail += "; ... (" + std::to_string(details.size()) + " lines)";
  return r;
}

namespace {

// One SPICE number: a decimal number and an optional scale suffix (f p n u m k meg g t, any case),
// the whole text. False when it is not one.
bool spiceNumber(const std::string& text, double& out) {
  const char* b = text.c_str();
  char* end = nullptr;
  errno = 0;
  const double v = std::strtod(b, &end);
  if (end == b || errno == ERANGE || !std::isfinite(v)) return false;
  std::string rest(end);
  for (auto& c : rest) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  double scale = 1;
  if (rest.empty()) scale = 1;
  else if (rest == "f") scale = 1e-15;
  else if (rest == "p") scale = 1e-12;
  else if (rest == "n") scale = 1e-9;
  else if (rest == "u") scale = 1e-6;
  else if (rest == "m") scale = 1e-3;
  else if (rest == "k") scale = 1e3;
  else if (rest == "meg") scale = 1e6;
  else if (rest == "g") scale = 1e9;
  else if (rest == "t") scale = 1e12;
  else return false;
  out = v * scale;
  return true;
}

std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> w;
  std::istringstream in(line);
  for (std::string x; in >> x;) w.push_back(x);
  return w;
}

std::string lowerCase(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

}  // namespace

kit::Netlist parseSimulatedNetlist(const std::string& text, const std::string& source,
                                   const std::string& full_cell) {
  // Logical lines with their first physical line number ('+' continues the line before it).
  std::vector<std::pair<int, std::string>> logical;
  {
    std::istringstream in(text);
    int n = 0;
    for (std::string l; std::getline(in, l);) {
      ++n;
      if (!l.empty() && l.back() == '\r') l.pop_back();
      const std::string t = trim(l);
      if (t.empty() || t[0] == '*') continue;
      if (t[0] == '+') {
        if (logical.empty())
          throw Error(source + ":" + std::to_string(n) + ": continuation line '+' with no line before it");
        logical.back().second += " " + t.substr(1);
        continue;
      }
      logical.emplace_back(n, t);
    }
  }
  kit::Netlist net;
  bool in_sub = false, done = false;
  for (const auto& [n, line] : logical) {
    const std::string where = source + ":" + std::to_string(n);
    const auto w = words(line);
    const std::string head = lowerCase(w[0]);
    if (head == ".subckt") {
      if (in_sub) throw Error(where + ": .subckt inside the subcircuit " + net.cell);
      if (done) throw Error(where + ": a second subcircuit (" + (w.size() > 1 ? w[1] : "") + ") after " + net.cell);
      if (w.size() < 3) throw Error(where + ": .subckt without a name and ports");
      if (w[1] != full_cell) throw Error(where + ": subcircuit " + w[1] + ", not " + full_cell);
      net.cell = w[1];
      for (std::size_t k = 2; k < w.size(); ++k) {
        if (w[k].find('=') != std::string::npos) throw Error(where + ": subcircuit parameter '" + w[k] + "' is not read");
        net.ports.push_back(w[k]);
      }
      in_sub = true;
      continue;
    }
    if (head == ".ends") {
      if (!in_sub) throw Error(where + ": .ends without .subckt");
      if (w.size() > 2 || (w.size() == 2 && w[1] != net.cell)) throw Error(where + ": '" + line + "' does not end " + net.cell);
      in_sub = false;
      done = true;
      continue;
    }
    if (!in_sub) throw Error(where + ": unparsed line outside the subcircuit: " + line);
    if (head[0] != 'x') throw Error(where + ": unparsed line (a device instance 'X...' expected): " + line);
    kit::Device d;
    d.name = w[0];
    std::size_t k = 1;
    std::vector<std::string> pos;
    for (; k < w.size() && w[k].find('=') == std::string::npos; ++k) pos.push_back(w[k]);
    if (pos.size() != 5)
      throw Error(where + ": device " + d.name + " has " + std::to_string(pos.size()) +
                  " nodes and model before its parameters, 5 expected (d g s b model)");
    d.d = pos[0];
    d.g = pos[1];
    d.s = pos[2];
    d.b = pos[3];
    d.model = pos[4];
    std::map<std::string, double> params;
    for (; k < w.size(); ++k) {
      const auto eq = w[k].find('=');
      if (eq == std::string::npos || eq == 0 || eq + 1 == w[k].size())
        throw Error(where + ": device " + d.name + ": parameter '" + w[k] + "' is not key=value");
      const std::string key = lowerCase(w[k].substr(0, eq));
      double v = 0;
      if (!spiceNumber(w[k].substr(eq + 1), v))
        throw Error(where + ": device " + d.name + ": parameter " + w[k] + " is not a number");
      if (!params.emplace(key, v).second) throw Error(where + ": device " + d.name + ": parameter " + key + " given twice");
    }
    for (const char* need : {"w", "l"})
      if (!params.count(need)) throw Error(where + ": device " + d.name + " has no " + need);
    d.w = params["w"];
    d.l = params["l"];
    d.sa = params.count("sa") ? params["sa"] : 0;
    d.sb = params.count("sb") ? params["sb"] : 0;
    d.sd = params.count("sd") ? params["sd"] : 0;
    if (!(d.w > 0) || !(d.l > 0)) throw Error(where + ": device " + d.name + " has w or l not above zero");
    for (const auto& other : net.devices)
      if (lowerCase(other.name) == lowerCase(d.name)) throw Error(where + ": device " + d.name + " given twice");
    net.devices.push_back(d);
  }
  if (in_sub) throw Error(source + ": subcircuit " + net.cell + " has no .ends");
  if (!done) throw Error(source + ": no .subckt " + full_cell);
  if (net.devices.empty()) throw Error(source + ": subcircuit " + full_cell + " holds no device");
  return net;
}

namespace {

// L10 with the netlist's reference text given (the simulated file's own bytes, or the converted
// netlist's spice()).
Verdict runLvsWith(const std::string& run_dir, const kit::Kit& kit, kit::CellLibrary lib,
                   const std::string& cell, const kit::Netlist& netlist,
                   const std::string& ref_text, const std::string& what, const Options& opt) {
  Verdict v;
  v.gate = "L10";
  v.limit = kLimit;
  v.pass = false;
  v.item = cell + " (" + kit::libraryName(lib) + ") layout vs " + what;
  auto fail = [&](const std::string& why) {
    v.pass = false;
    v.measured = why;
    return v;
  };

  std::string full, layout, rc, setup;
  try {
    full = kit.fullCellName(lib, cell);
    v.item = full + " layout vs " + what;
    layout = opt.layout.empty() ? kit.layout(lib, cell) : opt.layout;
    rc = kit.magicRc();
    setup = kit.netgenSetup();
  } catch (const Error& e) {
    return fail(std::string("not run: ") + e.what());
  }
  if (netlist.cell != full)
    return fail("not run: the netlist is of " + netlist.cell + ", not " + full);
  if (netlist.devices.empty()) return fail("not run: the netlist of " + full + " has no devices");

  std::error_code ec;
  if (!fs::is_regular_file(layout, ec)) return fail("not run: layout not found: " + layout);
  const std::string magic = resolveExecutable(opt.magic);
  if (magic.empty()) return fail("not run: Magic executable '" + opt.magic + "' not found");
  const std::string netgen = resolveExecutable(opt.netgen);
  if (netgen.empty()) return fail("not run: netgen executable '" + opt.netgen + "' not found");

  const fs::path dir = fs::absolute(run_dir);
  fs::create_directories(dir, ec);
  if (ec) return fail("not run: cannot make run folder " + dir.string() + ": " + ec.message());
  for (const auto& s : {dir.string(), layout, full})
    if (s.find_first_of("{}\\") != std::string::npos)
      return fail("not run: a path or name holds a Tcl brace or backslash: " + s);

  // The copy in the run folder is what Magic loads, so its .ext is written there.
  const bool is_gds = fs::path(layout).extension() == ".gds";
  const fs::path copy = dir / (is_gds ? fs::path(layout).filename() : fs::path(full + ".mag"));
  fs::copy_file(layout, copy, fs::copy_options::overwrite_existing, ec);
  if (ec) return fail("not run: cannot copy " + layout + " to " + copy.string() + ": " + ec.message());
  const fs::path ext = dir / (full + ".ext"), ext_spice = dir / "ext.spice",
                 ref_spice = dir / "ref.spice", report = dir / "netgen.report",
                 magic_log = dir / "magic.out", netgen_log = dir / "netgen.out";
  for (const auto& p : {ext, ext_spice, ref_spice, report, magic_log, netgen_log}) fs::remove(p, ec);

  // Magic: load the copy, make each port of the netlist that the layout carries only as a label
  // into a port (the label text must be exactly the port's name), extract, write SPICE.
  std::ostringstream tcl;
  tcl << "# L10 extraction of " << full << "\n";
  if (is_gds) {
    tcl << "gds read " << tclWord(copy.string()) << "\n";
    tcl << "load " << full << "\n";
  } else {
    tcl << "load " << tclWord((dir / full).string()) << "\n";
  }
  tcl << "if {[cellname list self] ne " << tclWord(full) << "} {\n"
      << "  puts \"GBW_WRONGCELL [cellname list self]\"\n  quit -noprompt\n}\n";
  tcl << "proc gbw_ports {} {\n"
         "  set names {}\n"
         "  box 0 0 0 0\n"
         "  set i [port first]\n"
         "  set n 0\n"
         "  while {$i ne \"\" && $i >= 0 && $n < 100000} {\n"
         "    lappend names [port $i name]\n"
         "    set i [port $i next]\n"
         "    incr n\n"
         "  }\n"
         "  return $names\n"
         "}\n"
         "proc gbw_port {l} {\n"
         "  select clear\n"
         "  box 0 0 0 0\n"
         "  findlabel $l\n"
         "  select area label\n"
         "  set texts [setlabel text]\n"
         "  if {[llength $texts] == 0} { puts \"GBW_NOLABEL $l\"; return }\n"
         "  foreach t $texts { if {$t ne $l} { puts \"GBW_NOLABEL $l\"; return } }\n"
         "  port make\n"
         "  if {[port index] eq \"\"} { puts \"GBW_PORTFAIL $l\" } else { puts \"GBW_PORTMADE $l\" }\n"
         "  select clear\n"
         "}\n"
         "set gbw_have [gbw_ports]\n";
  tcl << "foreach l {";
  for (const auto& p : netlist.ports) tcl << ' ' << p;
  tcl << " } { if {[lsearch -exact $gbw_have $l] < 0} { gbw_port $l } }\n";
  tcl << "select clear\nextract all\next2spice lvs\next2spice -o " << tclWord(ext_spice.string())
      << "\nputs GBW_MAGIC_DONE\nquit -noprompt\n";
  const fs::path script = dir / "script.tcl";
  try {
    writeFile(script, tcl.str());
    writeFile(ref_spice, ref_text);
  } catch (const Error& e) {
    return fail(std::string("not run: ") + e.what());
  }

  const RunResult m = runTool(magic, {"-dnull", "-noconsole", "-rcfile", rc, script.string()}, dir,
                              magic_log);
  std::string mlog;
  readFile(magic_log, mlog);
  if (!m.started || m.signal || m.exit_code != 0)
    return fail("Magic failed (" + describe(m) + "), log " + magic_log.string());
  if (mlog.find("GBW_WRONGCELL") != std::string::npos)
    return fail("Magic loaded another cell than " + full + ", log " + magic_log.string());
  if (mlog.find("GBW_MAGIC_DONE") == std::string::npos)
    return fail("Magic did not finish its script, log " + magic_log.string());
  std::string made;
  for (const auto& l : lines(mlog)) {
    if (l.rfind("GBW_PORTMADE ", 0) == 0) made += (made.empty() ? "" : " ") + l.substr(13);
    if (l.rfind("GBW_PORTFAIL ", 0) == 0)
      return fail("Magic could not make label " + l.substr(13) + " of " + full + " a port, log " +
                  magic_log.string());
    if (l.rfind("GBW_NOLABEL ", 0) == 0)
      return fail("layout of " + full + " has no label of port " + l.substr(12) + ", log " +
                  magic_log.string());
  }
  if (!fs::is_regular_file(ext, ec))
    return fail("Magic wrote no " + ext.string() + ", log " + magic_log.string());
  std::string ext_text;
  if (!readFile(ext_spice, ext_text) || ext_text.empty())
    return fail("Magic wrote no " + ext_spice.string() + ", log " + magic_log.string());
  if (ext_text.find(".subckt " + full + " ") == std::string::npos)
    return fail(ext_spice.string() + " holds no .subckt " + full);

  const RunResult n = runTool(
      netgen,
      {"-batch", "lvs", "ext.spice " + full, "ref.spice " + full, setup, report.filename().string()},
      dir, netgen_log);
  std::string nlog, rep;
  readFile(netgen_log, nlog);
  if (!n.started || n.signal || n.exit_code != 0)
    return fail("netgen failed (" + describe(n) + "), log " + netgen_log.string());
  if (!readFile(report, rep) || rep.empty())
    return fail("netgen wrote no report " + report.string() + ", log " + netgen_log.string());
  const NetgenResult r = parseNetgenOutput(nlog, rep);
  if (!r.finished || !r.final_result_seen)
    return fail("netgen output not understood (no " +
                std::string(!r.final_result_seen ? "\"Final result:\"" : "\"LVS Done.\"") +
                " line)" + (r.detail.empty() ? "" : ": " + r.detail) + ", log " +
                netgen_log.string());
  if (rep.find("Final result: " + r.final_result) == std::string::npos)
    return fail("netgen report " + report.string() + " does not repeat the final result \"" +
                r.final_result + "\"");
  std::string measured = r.final_result;
  measured += r.property_errors ? " with property errors" : ", no property errors";
  if (!r.detail.empty()) measured += ": " + r.detail;
  if (!made.empty()) measured += " (ports made from layout labels: " + made + ")";
  v.measured = measured;
  v.pass = r.unique_match && !r.property_errors && r.detail.empty();
  return v;
}

}  // namespace

Verdict runLvs(const std::string& run_dir, const kit::Kit& kit, kit::CellLibrary lib,
               const std::string& cell, const kit::Netlist& netlist, const Options& opt) {
  return runLvsWith(run_dir, kit, lib, cell, netlist, netlist.spice(), "converted netlist", opt);
}

Verdict runLvsOnFile(const std::string& run_dir, const kit::Kit& kit, kit::CellLibrary lib,
                     const std::string& cell, const std::string& netlist_path, const Options& opt) {
  const std::string what = "simulated netlist " + fs::path(netlist_path).filename().string();
  Verdict v;
  v.gate = "L10";
  v.limit = kLimit;
  v.pass = false;
  std::string full;
  try {
    full = kit.fullCellName(lib, cell);
  } catch (const std::exception& e) {
    v.item = cell + " (" + kit::libraryName(lib) + ") layout vs " + what;
    v.measured = std::string("not run: ") + e.what();
    return v;
  }
  v.item = full + " layout vs " + what;
  std::string text;
  std::error_code ec;
  if (!fs::is_regular_file(netlist_path, ec) || !readFile(netlist_path, text)) {
    v.measured = "not run: the simulated netlist " + netlist_path + " cannot be read";
    return v;
  }
  kit::Netlist net;
  try {
    net = parseSimulatedNetlist(text, netlist_path, full);
  } catch (const std::exception& e) {
    v.measured = std::string("not run: ") + e.what();
    return v;
  }
  return runLvsWith(run_dir, kit, lib, cell, net, text, what, opt);
}

}  // namespace gbw::signoff::lvs
