// Running a sign-off tool (OpenSTA, Yosys) as a child process in a run folder.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace gbw::signoff {

struct ToolRun {
  std::string executable;  // the resolved path that was run
  int exit_code = -1;      // exit status when the tool exited, -1 otherwise
  int signal = 0;          // the signal that ended the tool, 0 when it exited
  std::string output;      // standard output and standard error, interleaved as written
  bool ok() const { return signal == 0 && exit_code == 0; }
  std::string status() const;  // "exit 0", "exit 1", "signal 11"
};

// The path of `name` found on $PATH (or `name` itself when it holds a '/', if executable).
// Throws gbw::Error naming the tool and the PATH searched when it is not found.
std::string findExecutable(const std::string& name);

// Run `executable` with `args` in folder `cwd` (created if missing) with `env` added to the
// environment. Standard output and error go to `cwd`/`log_name` and are returned. Throws
// gbw::Error when the tool cannot be found or started; a tool that exits non-zero or is killed by
// a signal is returned with that status (the caller judges it).
ToolRun runTool(const std::string& executable, const std::vector<std::string>& args,
                const std::string& cwd, const std::map<std::string, std::string>& env,
                const std::string& log_name);

// Helpers for the run folder.
void writeTextFile(const std::string& path, const std::string& text);
std::string readTextFile(const std::string& path);

}  // namespace gbw::signoff
