#include "spice/pool.h"

#include <signal.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <thread>

#include "core/error.h"
#include "core/fs.h"

namespace gbw::spice {
namespace {

pid_t startWorker(const std::string& program, const PoolTask& t, std::size_t total_samples) {
  makeDirs(t.dir);
  const pid_t pid = fork();
  if (pid < 0) throw Error("fork failed while starting worker " + t.label);
  if (pid == 0) {
    const std::string err = t.dir + "/worker.err";
    FILE* f = std::freopen(err.c_str(), "a", stderr);
    (void)f;
    (void)total_samples;
    const std::string off = std::to_string(t.offset), stride = std::to_string(t.stride);
    execl(program.c_str(), program.c_str(), "worker", "--job", t.job.c_str(), "--dir", t.dir.c_str(), "--offset",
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

// Deck runs per sample: the number of distinct decks (job files) among the tasks.
std::size_t tasksPerSample(const std::vector<PoolTask>& tasks, std::size_t) {
  std::set<std::string> jobs;
  for (const auto& t : tasks) jobs.insert(t.job);
  return jobs.size();
}

std::size_t countSamples(const std::string& path) {
  std::ifstream in(path);
  std::set<std::string> s;
  for (std::string l; std::getline(in, l);) s.insert(l.substr(0, l.find('\t')));
  return s.size();
}

}  // namespace

PoolReport runPool(const PoolOptions& o) {
  std::vector<PoolTask> tasks = o.tasks;
  std::size_t parallel = o.parallel ? o.parallel : o.workers;
  if (tasks.empty()) {
    if (o.workers == 0) throw Error("at least one worker is needed");
    for (std::size_t k = 0; k < o.workers; ++k)
      tasks.push_back({o.job, o.run_dir + "/worker_" + std::to_string(k), k, o.workers, "worker " + std::to_string(k)});
  }
  if (parallel == 0) throw Error("at least one worker is needed");
  std::map<pid_t, std::size_t> running;
  std::size_t next = 0;
  // Starts tasks until `parallel` run. A task whose samples are all in its results file already
  // (a resumed run) is not started: nothing measured is lost or simulated twice.
  auto fill = [&](PoolReport& rep) {
    while (running.size() < parallel && next < tasks.size()) {
      const PoolTask& t = tasks[next];
      std::size_t mine = 0;
      for (std::size_t s = t.offset; s < o.samples; s += t.stride) ++mine;
      if (mine == 0 || countSamples(t.dir + "/results.tsv") >= mine) {
        ++next;
        continue;
      }
      running[startWorker(o.program, t, o.samples)] = next;
      ++rep.tasks_started;
      ++next;
    }
  };
  PoolReport rep;
  std::string failure;
  std::size_t last_done = static_cast<std::size_t>(-1);
  unsigned polls = 0;
  fill(rep);
  while (!running.empty()) {
    int st = 0;
    const pid_t pid = waitpid(-1, &st, WNOHANG);
    if (pid == 0) {
      std::this_thread::sleep_for(std::chrono::milliseconds(500));
      if (o.progress) {
        std::size_t done = 0;
        for (const auto& t : tasks) done += countSamples(t.dir + "/results.tsv");
        // ngspice's own status (the SendStat callback) of each running worker, every 20th poll.
        if (done != last_done || ++polls % 20 == 0) {
          std::string st;
          for (const auto& [p, k] : running) {
            std::ifstream f(tasks[k].dir + "/status.txt");
            std::string line;
            std::getline(f, line);
            while (!line.empty() && line.back() == ' ') line.pop_back();
            st += (st.empty() ? "" : ", ") + tasks[k].label + ": " + (line.empty() ? "loading" : line);
          }
          std::cerr << "characterization: " << done << " of " << o.samples * tasksPerSample(tasks, o.samples)
                    << " deck runs done (" << tasks.size() << " tasks, " << next << " started); running " << st << "\n";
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
    if (exited && code == kExitOk) {
      fill(rep);
      continue;
    }
    const std::string why = exited ? "exit code " + std::to_string(code) : "signal " + std::to_string(WTERMSIG(st));
    if ((!exited || code == kExitControlled) && rep.replacements < o.max_replacements) {
      ++rep.replacements;
      std::cerr << "worker " << tasks[k].label << " ended (" << why << "); starting a replacement\n";
      running[startWorker(o.program, tasks[k], o.samples)] = k;
      ++rep.tasks_started;
      continue;
    }
    failure = "worker " + tasks[k].label + " failed (" + why + "):\n" + tail(tasks[k].dir + "/worker.err", 8);
    for (auto& [p, kk] : running) kill(p, SIGTERM);
    for (auto& [p, kk] : running) waitpid(p, &st, 0);
    running.clear();
  }
  if (!failure.empty()) throw Error(failure);
  for (const auto& task : tasks) {
    auto r = readResults(task.dir + "/results.tsv");
    rep.results.insert(rep.results.end(), r.begin(), r.end());
    std::ifstream t(task.dir + "/timing.tsv");
    for (std::string l; std::getline(t, l);) {
      std::istringstream f(l);
      std::string key;
      f >> key;
      if (key == "deck_load") {
        double s;
        std::string w;
        int n;
        if (!(f >> s >> w >> n) || w != "loads") throw Error(task.dir + "/timing.tsv: malformed deck_load line '" + l + "'");
        rep.deck_load_s += s;
        ++rep.deck_loads;
        rep.most_loads_in_a_worker = std::max(rep.most_loads_in_a_worker, n);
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
