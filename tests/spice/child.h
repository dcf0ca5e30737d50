// Runs a piece of a test in a forked child process: libngspice keeps all its state global, allows
// one session per process and is unusable after a controlled exit. The child reports through a
// pipe; a child that crashes, is killed or exits with any code but 0 makes the test fail.
#pragma once
#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <exception>
#include <functional>
#include <sstream>
#include <string>

#include "core/error.h"
#include "spice/session.h"

namespace gbw::testing {

struct ChildResult {
  bool exited = false;  // ended by exit (not by a signal)
  int code = -1;        // exit code when exited
  int signal = 0;       // signal when killed
  std::string out;      // everything the child wrote to its report
  bool ok() const { return exited && code == 0; }
  std::string describe() const {
    std::ostringstream s;
    if (exited) s << "child exited with code " << code;
    else s << "child killed by signal " << signal;
    s << "; its report:\n" << out;
    return s.str();
  }
};

// Exit codes of the child: 0 the body returned, 10 it threw gbw::Error, 11 ControlledExit,
// 12 another exception.
constexpr int kChildError = 10, kChildControlledExit = 11, kChildOther = 12;

// body writes its findings to the stream; a line starting "FAIL " marks a failed check there.
inline ChildResult runInChild(const std::function<void(std::ostream&)>& body) {
  std::fflush(nullptr);
  int fd[2];
  if (pipe(fd) != 0) return {false, -1, 0, "pipe() failed"};
  const pid_t pid = fork();
  if (pid < 0) return {false, -1, 0, "fork() failed"};
  if (pid == 0) {
    close(fd[0]);
    std::ostringstream rep;
    int code = 0;
    try {
      body(rep);
    } catch (const spice::ControlledExit& e) {
      rep << "CONTROLLED_EXIT " << e.what() << "\n";
      code = kChildControlledExit;
    } catch (const Error& e) {
      rep << "GBW_ERROR " << e.what() << "\n";
      code = kChildError;
    } catch (const std::exception& e) {
      rep << "EXCEPTION " << e.what() << "\n";
      code = kChildOther;
    }
    const std::string s = rep.str();
    std::size_t off = 0;
    while (off < s.size()) {
      const ssize_t n = write(fd[1], s.data() + off, s.size() - off);
      if (n <= 0) break;
      off += static_cast<std::size_t>(n);
    }
    close(fd[1]);
    std::fflush(nullptr);
    _exit(code);  // no atexit handlers of the test program (nor of the library) in the child
  }
  close(fd[1]);
  ChildResult r;
  char buf[4096];
  for (ssize_t n; (n = read(fd[0], buf, sizeof buf)) > 0;) r.out.append(buf, static_cast<std::size_t>(n));
  close(fd[0]);
  int st = 0;
  if (waitpid(pid, &st, 0) != pid) {
    r.out += "\nwaitpid failed";
    return r;
  }
  r.exited = WIFEXITED(st);
  if (r.exited) r.code = WEXITSTATUS(st);
  else if (WIFSIGNALED(st)) r.signal = WTERMSIG(st);
  return r;
}

// The lines of a report that start with "FAIL ".
inline std::string failures(const std::string& out) {
  std::istringstream in(out);
  std::string all;
  for (std::string l; std::getline(in, l);)
    if (l.rfind("FAIL ", 0) == 0) all += l + "\n";
  return all;
}

}  // namespace gbw::testing
