#include "spice/pool.h"

#include <signal.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <thread>

#include "core/error.h"

namespace gbw::spice {
namespace {

std::string workerDir(const PoolOptions& o, std::size_t k) { return o.run_dir + "/worker_" + std::to_string(k); }

pid_t startWorker(const PoolOptions& o, std::size_t k) {
  const std::string dir = workerDir(o, k);
  mkdir(dir.c_str(), 0755);
  const pid_t pid = fork();
  if (pid < 0) throw Error("fork failed while starting worker " + std::to_string(k));
  if (pid == 0) {
    const std::string err = dir + "/worker.err";
    FILE* f = std::freopen(err.c_str(), "a", stderr);
    (void)f;
    const std::string off = std::to_string(k), stride = std::to_string(o.workers);
    execl(o.program.c_str(), o.program.c_str(), "worker", "--job", o.job.c_str(), "--dir", dir.c_str(), "--offset",
          off.c_str(), "--stride", stride.c_str(), static_cast<char*>(nullptr));
    std::perror("exec of the worker failed");
    _exit(127);
  }
  return pid;
}

std::string tail(const std::string& path, std::size_t lines) {
  std::ifstream in(path);
  std::vector<std::string> all;
  for (std::string l; std::getline(in, l);) all.push_back(l);
  std::string out;
  for (std::size_t i = all.size() > lines ? all.size() - lines : 0; i < all.size(); ++i) out += all[i] + "\n";
  return out;
}

std::size_t countSamples(const std::string& path) {
  std::ifstream in(path);
  std::set<std::string> s;
  for (std::string l; std::getline(in, l);) s.insert(l.substr(0, l.find('\t')));
  return s.size();
}

}  // namespace

PoolReport runPool(const PoolOptions& o) {
  if (o.workers == 0) throw Error("at least one worker is needed");
  std::map<pid_t, std::size_t> running;
  // A worker whose samples are all in its results file already (a resumed run) is not started:
  // nothing measured is lost or simulated twice.
  for (std::size_t k = 0; k < o.workers; ++k) {
    std::size_t mine = 0;
    for (std::size_t s = k; s < o.samples; s += o.workers) ++mine;
    if (mine == 0 || countSamples(workerDir(o, k) + "/results.tsv") >= mine) continue;
    running[startWorker(o, k)] = k;
  }
  PoolReport rep;
  std::string failure;
  std::size_t last_done = static_cast<std::size_t>(-1);
  unsigned polls = 0;
  while (!running.empty()) {
    int st = 0;
    const pid_t pid = waitpid(-1, &st, WNOHANG);
    if (pid == 0) {
      std::this_thread::sleep_for(std::chrono::milliseconds(500));
      if (o.progress) {
        std::size_t done = 0;
        for (std::size_t k = 0; k < o.workers; ++k) done += countSamples(workerDir(o, k) + "/results.tsv");
        // ngspice's own status (the SendStat callback) of each running worker, every 20th poll.
        if (done != last_done || ++polls % 20 == 0) {
          std::string st;
          for (const auto& [p, k] : running) {
            std::ifstream f(workerDir(o, k) + "/status.txt");
            std::string line;
            std::getline(f, line);
            while (!line.empty() && line.back() == ' ') line.pop_back();
            st += (st.empty() ? "" : ", ") + std::to_string(k) + ": " + (line.empty() ? "loading" : line);
          }
          std::cerr << "characterization: " << done << " of " << o.samples << " samples done; workers " << st << "\n";
          last_done = done;
        }
      }
      continue;
    }
    if (pid < 0) throw Error("waitpid failed while workers were running");
    auto it = running.find(pid);
    if (it == running.end()) continue;
    const std::size_t k = it->second;
    running.erase(it);
    const bool exited = WIFEXITED(st);
    const int code = exited ? WEXITSTATUS(st) : -1;
    if (exited && code == kExitOk) continue;
    const std::string why = exited ? "exit code " + std::to_string(code) : "signal " + std::to_string(WTERMSIG(st));
    if ((!exited || code == kExitControlled) && rep.replacements < o.max_replacements) {
      ++rep.replacements;
      std::cerr << "worker " << k << " ended (" << why << "); starting a replacement\n";
      running[startWorker(o, k)] = k;
      continue;
    }
    failure = "worker " + std::to_string(k) + " failed (" + why + "):\n" + tail(workerDir(o, k) + "/worker.err", 8);
    for (auto& [p, kk] : running) kill(p, SIGTERM);
    for (auto& [p, kk] : running) waitpid(p, &st, 0);
    running.clear();
  }
  if (!failure.empty()) throw Error(failure);
  for (std::size_t k = 0; k < o.workers; ++k) {
    auto r = readResults(workerDir(o, k) + "/results.tsv");
    rep.results.insert(rep.results.end(), r.begin(), r.end());
    std::ifstream t(workerDir(o, k) + "/timing.tsv");
    for (std::string l; std::getline(t, l);) {
      std::istringstream f(l);
      std::string key;
      f >> key;
      if (key == "deck_load") {
        double s;
        std::string w;
        int n;
        f >> s >> w >> n;
        rep.deck_load_s += s;
        ++rep.deck_loads;
      } else if (key == "sample") {
        std::string w;
        std::size_t id;
        double a, tr, m;
        f >> id >> w >> a >> w >> tr >> w >> m;
        rep.alter_s += a;
        rep.transient_s += tr;
        rep.measure_s += m;
        ++rep.timed_samples;
      }
    }
  }
  return rep;
}

}  // namespace gbw::spice
