// L10: Magic extraction of the kit's layout and netgen LVS against the converted netlist.
#include "signoff/lvs/lvs.h"

#include <fcntl.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstdlib>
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

Verdict runLvs(const std::string& run_dir, const kit::Kit& kit, kit::CellLibrary lib,
               const std::string& cell, const kit::Netlist& netlist, const Options& opt) {
  Verdict v;
  v.gate = "L10";
  v.limit = kLimit;
  v.pass = false;
  v.item = cell + " (" + kit::libraryName(lib) + ") layout vs converted netlist";
  auto fail = [&](const std::string& why) {
    v.pass = false;
    v.measured = why;
    return v;
  };

  std::string full, layout, rc, setup;
  try {
    full = kit.fullCellName(lib, cell);
    v.item = full + " layout vs converted netlist";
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
    writeFile(ref_spice, netlist.spice());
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

}  // namespace gbw::signoff::lvs
