#include "spice/serve.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cmath>
#include <fstream>
#include <sstream>

#include "core/error.h"
#include "core/fs.h"
#include "core/text.h"

namespace gbw::spice {
namespace {

std::string tailOf(const std::string& path, std::size_t lines) {
  std::ifstream in(path);
  std::vector<std::string> all;
  for (std::string l; std::getline(in, l);) all.push_back(l);
  std::string out;
  for (std::size_t i = all.size() > lines ? all.size() - lines : 0; i < all.size(); ++i) out += "\n  " + all[i];
  return out;
}

double number(const std::string& s, const std::string& what) { return parseNumber(s, "served worker: " + what); }

}  // namespace

ServedWorker::ServedWorker(const std::string& program, const std::string& job, const std::string& dir) : dir_(dir) {
  makeDirs(dir);
  int down[2], up[2];
  // Close-on-exec: a worker started from another thread must not hold this worker's pipes open.
  if (pipe2(down, O_CLOEXEC) != 0) throw Error("cannot make the pipes of a served worker");
  if (pipe2(up, O_CLOEXEC) != 0) {
    close(down[0]);
    close(down[1]);
    throw Error("cannot make the pipes of a served worker");
  }
  pid_ = fork();
  if (pid_ < 0) {
    for (int f : {down[0], down[1], up[0], up[1]}) close(f);
    throw Error("fork failed while starting a served worker");
  }
  if (pid_ == 0) {
    const std::string err = dir + "/worker.err";
    const int fd = open(err.c_str(), O_WRONLY | O_CREAT | O_APPEND, 0644);
    if (fd >= 0) {
      dup2(fd, 1);
      dup2(fd, 2);
      if (fd > 3) close(fd);
    }
    // dup2 clears close-on-exec on the copies the worker keeps: 0 (commands) and 3 (answers).
    dup2(down[0], 0);
    dup2(up[1], 3);
    execl(program.c_str(), program.c_str(), "worker", "--job", job.c_str(), "--dir", dir.c_str(), "--serve",
          static_cast<char*>(nullptr));
    std::perror("exec of the served worker failed");
    _exit(127);
  }
  close(down[0]);
  close(up[1]);
  to_ = down[1];
  from_ = up[0];
  signal(SIGPIPE, SIG_IGN);  // a worker that died is reported from its answers, not by a signal
  const std::string l = expectLine("the deck load");
  std::istringstream f(l);
  std::string word;
  f >> word >> copies_;
  if (word != "ready" || copies_ == 0) fail("the deck load", "unexpected answer '" + l + "'");
}

ServedWorker::~ServedWorker() {
  if (pid_ > 0) {
    if (to_ >= 0) {
      const char q[] = "quit\n";
      ssize_t n = write(to_, q, sizeof q - 1);
      (void)n;
      close(to_);
    }
    int st = 0;
    waitpid(pid_, &st, 0);
  }
  if (from_ >= 0) close(from_);
}

void ServedWorker::fail(const std::string& what, const std::string& detail) {
  if (pid_ > 0) {
    // The worker answered an error or closed its answers: it is exiting. With its commands closed
    // too it cannot wait for more, so waiting for it ends; its stderr is complete afterwards.
    if (to_ >= 0) close(to_);
    to_ = -1;
    int st = 0;
    waitpid(pid_, &st, 0);
    pid_ = -1;
  }
  if (from_ >= 0) close(from_);
  from_ = -1;
  throw Error("served worker in " + dir_ + ", " + what + ": " + detail + tailOf(dir_ + "/worker.err", 6));
}

void ServedWorker::send(const std::string& line) {
  const std::string text = line + "\n";
  std::size_t done = 0;
  while (done < text.size()) {
    const ssize_t n = write(to_, text.data() + done, text.size() - done);
    if (n < 0) {
      if (errno == EINTR) continue;
      fail("sending '" + line + "'", "the worker does not read its commands");
    }
    done += static_cast<std::size_t>(n);
  }
}

std::string ServedWorker::expectLine(const std::string& what) {
  while (true) {
    const auto nl = buffer_.find('\n');
    if (nl != std::string::npos) {
      std::string l = buffer_.substr(0, nl);
      buffer_.erase(0, nl + 1);
      if (l.rfind("error ", 0) == 0) fail(what, l.substr(6));
      return l;
    }
    char b[4096];
    const ssize_t n = read(from_, b, sizeof b);
    if (n < 0 && errno == EINTR) continue;
    if (n <= 0) fail(what, "the worker ended without an answer");
    buffer_.append(b, static_cast<std::size_t>(n));
  }
}

void ServedWorker::nominal() {
  send("nominal");
  const std::string l = expectLine("applying the nominal draws");
  if (l != "ok") fail("applying the nominal draws", "unexpected answer '" + l + "'");
}

void ServedWorker::sample(std::size_t k) {
  send("sample " + std::to_string(k));
  const std::string l = expectLine("applying sample " + std::to_string(k));
  if (l != "ok") fail("applying sample " + std::to_string(k), "unexpected answer '" + l + "'");
}

ServedRun ServedWorker::run(const RunSettings* at) {
  std::string cmd = "run";
  if (at) {
    char b[160];
    std::snprintf(b, sizeof b, "run %.17g %.17g %.17g", at->tstep_ps, at->tmax_ps, at->reltol);
    cmd = b;
  }
  send(cmd);
  ServedRun r;
  while (true) {
    const std::string l = expectLine("'" + cmd + "'");
    std::vector<std::string> f;
    std::istringstream in(l);
    for (std::string t; std::getline(in, t, '\t');) f.push_back(t);
    if (f.size() == 8 && f[0] == "copy") {
      ServedCopy c{f[1], number(f[2], "delay"), number(f[3], "transition"), number(f[4], "stop time"),
                   number(f[5], "output start level"), number(f[6], "output end level")};
      if (f[7] != "-") {
        c.has_charge = true;
        c.charge_fc = number(f[7], "input charge");
      }
      r.copies.push_back(c);
    } else if (f.size() == 3 && f[0] == "done") {
      r.cpu_s = number(f[1], "cpu");
      r.points = static_cast<std::size_t>(number(f[2], "points"));
      break;
    } else {
      fail("'" + cmd + "'", "unparsed answer '" + l + "'");
    }
  }
  if (r.copies.size() != copies_) fail("'" + cmd + "'", std::to_string(r.copies.size()) + " copies measured, the deck holds " + std::to_string(copies_));
  return r;
}

}  // namespace gbw::spice
