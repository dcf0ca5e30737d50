#include "signoff/sta/process.h"

#include <fcntl.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "core/error.h"

namespace gbw::signoff {

namespace fs = std::filesystem;

std::string ToolRun::status() const {
  if (signal != 0) return "signal " + std::to_string(signal);
  return "exit " + std::to_string(exit_code);
}

static bool isExecutableFile(const std::string& p) {
  struct stat st {};
  return ::stat(p.c_str(), &st) == 0 && S_ISREG(st.st_mode) && ::access(p.c_str(), X_OK) == 0;
}

std::string findExecutable(const std::string& name) {
  if (name.empty()) throw Error("tool name is empty");
  if (name.find('/') != std::string::npos) {
    if (isExecutableFile(name)) return name;
    throw Error("tool '" + name + "' not found or not executable");
  }
  const char* path_env = std::getenv("PATH");
  const std::string path = path_env ? path_env : "";
  std::size_t start = 0;
  while (start <= path.size()) {
    std::size_t end = path.find(':', start);
    if (end == std::string::npos) end = path.size();
    const std::string dir = path.substr(start, end - start);
    if (!dir.empty()) {
      const std::string cand = dir + "/" + name;
      if (isExecutableFile(cand)) return cand;
    }
    start = end + 1;
  }
  throw Error("tool '" + name + "' not found on PATH ('" + path + "')");
}

void writeTextFile(const std::string& path, const std::string& text) {
  std::ofstream f(path, std::ios::binary | std::ios::trunc);
  if (!f) throw Error("cannot write file '" + path + "'");
  f << text;
  f.close();
  if (!f) throw Error("cannot write file '" + path + "'");
}

std::string readTextFile(const std::string& path) {
  std::ifstream f(path, std::ios::binary);
  if (!f) throw Error("cannot read file '" + path + "'");
  std::ostringstream s;
  s << f.rdbuf();
  return s.str();
}

ToolRun runTool(const std::string& executable, const std::vector<std::string>& args,
                const std::string& cwd, const std::map<std::string, std::string>& env,
                const std::string& log_name) {
  ToolRun r;
  r.executable = findExecutable(executable);
  std::error_code ec;
  fs::create_directories(cwd, ec);
  if (!fs::is_directory(cwd)) throw Error("cannot create run folder '" + cwd + "'");
  const std::string log_path = (fs::path(cwd) / log_name).string();

  std::vector<std::string> argv_s;
  argv_s.push_back(r.executable);
  argv_s.insert(argv_s.end(), args.begin(), args.end());
  std::vector<char*> argv;
  for (auto& a : argv_s) argv.push_back(a.data());
  argv.push_back(nullptr);

  // The environment of this process with `env` laid over it, built before fork.
  std::map<std::string, std::string> env_all;
  for (char** e = environ; e && *e; ++e) {
    const std::string kv = *e;
    const auto eq = kv.find('=');
    if (eq != std::string::npos) env_all[kv.substr(0, eq)] = kv.substr(eq + 1);
  }
  for (const auto& kv : env) env_all[kv.first] = kv.second;
  std::vector<std::string> envp_s;
  for (const auto& kv : env_all) envp_s.push_back(kv.first + "=" + kv.second);
  std::vector<char*> envp;
  for (auto& e : envp_s) envp.push_back(e.data());
  envp.push_back(nullptr);

  int err_pipe[2];
  if (::pipe2(err_pipe, O_CLOEXEC) != 0) throw Error("pipe failed: " + std::string(strerror(errno)));

  const pid_t pid = ::fork();
  if (pid < 0) {
    ::close(err_pipe[0]);
    ::close(err_pipe[1]);
    throw Error("fork failed for '" + r.executable + "': " + strerror(errno));
  }
  if (pid == 0) {
    // Child: only async-signal-safe calls until exec.
    ::close(err_pipe[0]);
    int fail = 0;
    if (::chdir(cwd.c_str()) != 0) fail = errno;
    int fd = -1;
    if (!fail) {
      fd = ::open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
      if (fd < 0) fail = errno;
    }
    if (!fail) {
      int in = ::open("/dev/null", O_RDONLY);
      if (in >= 0) ::dup2(in, 0);
      ::dup2(fd, 1);
      ::dup2(fd, 2);
      ::execve(r.executable.c_str(), argv.data(), envp.data());
      fail = errno;
    }
    ssize_t w = ::write(err_pipe[1], &fail, sizeof fail);
    (void)w;
    ::_exit(127);
  }
  ::close(err_pipe[1]);
  int child_errno = 0;
  ssize_t n;
  do {
    n = ::read(err_pipe[0], &child_errno, sizeof child_errno);
  } while (n < 0 && errno == EINTR);
  ::close(err_pipe[0]);
  int status = 0;
  while (::waitpid(pid, &status, 0) < 0) {
    if (errno != EINTR) throw Error("waitpid failed for '" + r.executable + "'");
  }
  if (n == static_cast<ssize_t>(sizeof child_errno) && child_errno != 0)
    throw Error("cannot start '" + r.executable + "' in '" + cwd + "': " + strerror(child_errno));
  if (WIFEXITED(status)) {
    r.exit_code = WEXITSTATUS(status);
  } else if (WIFSIGNALED(status)) {
    r.signal = WTERMSIG(status);
  }
  r.output = readTextFile(log_path);
  return r;
}

}  // namespace gbw::signoff
