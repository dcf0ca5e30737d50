// The pool of worker processes: a worker that ends on a controlled exit is replaced (a limit by
// count), a failed worker stops the run with its message, the real `gbw worker` on a small job
// gives every sample. No ngspice session runs in this test process itself.
#include <gtest/gtest.h>
#include <sys/stat.h>

#include <filesystem>
#include <fstream>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include "core/error.h"
#include "mini_job.h"
#include "spice/pool.h"
#include "spice/worker.h"

using gbw::testing::freshDir;
using gbw::testing::kMiniSamples;
using gbw::testing::writeMiniJob;
using namespace gbw::spice;

namespace {

// The fake worker copied into the folder and made executable; its job file holds mode and count.
PoolOptions fakePool(const std::string& dir, const std::string& mode, std::size_t samples, std::size_t workers) {
  const std::string prog = dir + "/fake_worker.sh";
  std::filesystem::copy_file(std::string(GBW_CASES_DIR) + "/fake_worker.sh", prog,
                             std::filesystem::copy_options::overwrite_existing);
  chmod(prog.c_str(), 0755);
  const std::string job = dir + "/fake_job.txt";
  std::ofstream(job) << mode << ' ' << samples << '\n';
  PoolOptions o;
  o.program = prog;
  o.job = job;
  o.run_dir = dir;
  o.workers = workers;
  o.samples = samples;
  o.progress = false;
  return o;
}

void expectComplete(const PoolReport& rep, std::size_t samples, std::size_t points) {
  EXPECT_EQ(rep.results.size(), samples * points * 2);
  std::set<std::tuple<std::size_t, std::size_t, std::size_t, bool>> seen;
  for (const auto& r : rep.results) seen.insert({r.sample, r.i, r.j, r.output_rising});
  EXPECT_EQ(seen.size(), samples * points * 2) << "a sample, grid point or edge is missing or repeated";
  for (std::size_t k = 0; k < samples; ++k)
    EXPECT_TRUE(seen.count({k, 0, 0, true}) && seen.count({k, 0, 0, false})) << "sample " << k << " missing";
}

}  // namespace

TEST(Pool, ControlledExitIsReplacedOnceAndResultsAreComplete) {
  const std::string dir = freshDir("pool_once");
  const PoolOptions o = fakePool(dir, "once", 5, 2);
  const PoolReport rep = runPool(o);
  EXPECT_EQ(rep.replacements, 1);
  expectComplete(rep, 5, 1);
  EXPECT_EQ(rep.deck_loads, 2);  // one timing record per worker that finished
}

TEST(Pool, FailedWorkerStopsTheRunWithItsMessage) {
  const std::string dir = freshDir("pool_fail");
  const PoolOptions o = fakePool(dir, "fail", 4, 2);
  try {
    runPool(o);
    ADD_FAILURE() << "runPool returned for a failed worker";
  } catch (const gbw::Error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("failed (exit code 2)"), std::string::npos) << m;
    EXPECT_NE(m.find("grid point (0, 0): transient failed: fake worker"), std::string::npos) << m;
  }
}

// Replacements are limited by count: a worker that always ends on a controlled exit stops the run.
TEST(Pool, ReplacementsAreLimitedByCount) {
  const std::string dir = freshDir("pool_always");
  PoolOptions o = fakePool(dir, "always3", 2, 1);
  o.max_replacements = 3;
  try {
    runPool(o);
    ADD_FAILURE() << "runPool returned although every worker ended on a controlled exit";
  } catch (const gbw::Error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("exit code 3"), std::string::npos) << m;
    EXPECT_NE(m.find("controlled exit (fake worker 0, always)"), std::string::npos) << m;
  }
  // The first worker and its three replacements each wrote one line to the worker's stderr file.
  std::ifstream err(dir + "/worker_0/worker.err");
  int lines = 0;
  for (std::string l; std::getline(err, l);) lines += l.find("always") != std::string::npos;
  EXPECT_EQ(lines, 4);
}

TEST(Pool, MissingProgramFails) {
  const std::string dir = freshDir("pool_noprog");
  PoolOptions o = fakePool(dir, "once", 2, 1);
  o.program = dir + "/no_such_program";
  EXPECT_THROW(runPool(o), gbw::Error);
}

namespace {
// The fake worker with one task per mode: task k has its own job file (a deck of its own) and
// folder <dir>/group_<k>, all samples (offset 0, stride 1), label "group <k>".
PoolOptions fakeTasks(const std::string& dir, const std::vector<std::string>& modes, std::size_t samples,
                      std::size_t parallel) {
  PoolOptions o = fakePool(dir, "unused", samples, 1);
  o.job.clear();
  o.run_dir.clear();
  o.parallel = parallel;
  for (std::size_t k = 0; k < modes.size(); ++k) {
    const std::string job = dir + "/job_" + std::to_string(k) + ".txt";
    std::ofstream(job) << modes[k] << ' ' << samples << '\n';
    o.tasks.push_back({job, dir + "/group_" + std::to_string(k), 0, 1, "group " + std::to_string(k)});
  }
  return o;
}
std::size_t lineCount(const std::string& path) {
  std::ifstream in(path);
  std::size_t n = 0;
  for (std::string l; std::getline(in, l);) ++n;
  return n;
}
}  // namespace

// Tasks run `parallel` at a time: with one at a time three tasks run one after the other (no
// overlap), each once; with three at a time all three are running together (each fake worker
// waits until three have arrived: a count, never a time, decides).
TEST(Pool, TasksRunParallelAtATimeAndEachIsStartedOnce) {
  const std::string dir = freshDir("pool_tasks_1");
  const PoolReport rep = runPool(fakeTasks(dir, {"ok", "ok", "ok"}, 2, 1));
  EXPECT_EQ(rep.tasks_started, 3u);
  EXPECT_EQ(rep.replacements, 0);
  EXPECT_EQ(rep.results.size(), 3u * 2 * 2);
  EXPECT_EQ(rep.deck_loads, 3);
  EXPECT_EQ(rep.most_loads_in_a_worker, 1);
  for (int k = 0; k < 3; ++k) EXPECT_EQ(lineCount(dir + "/group_" + std::to_string(k) + "/results.tsv"), 4u) << k;
  EXPECT_FALSE(std::filesystem::exists(dir + "/overlap")) << "two tasks ran at a time with parallel 1";

  const std::string dir3 = freshDir("pool_tasks_3");
  const PoolReport rep3 = runPool(fakeTasks(dir3, {"barrier3", "barrier3", "barrier3"}, 2, 3));
  EXPECT_EQ(rep3.tasks_started, 3u);
  EXPECT_EQ(rep3.results.size(), 3u * 2 * 2);
  EXPECT_EQ(lineCount(dir3 + "/arrived"), 3u) << "three tasks did not run at a time with parallel 3";
}

// A task whose results file holds all its samples already is not started (a resumed run); its
// results are still reported. One that holds only some of them is started.
TEST(Pool, TaskWithAllItsSamplesDoneIsNotStarted) {
  const std::string dir = freshDir("pool_tasks_done");
  PoolOptions o = fakeTasks(dir, {"ok", "ok", "ok"}, 2, 1);
  std::filesystem::create_directories(dir + "/group_1");
  std::filesystem::create_directories(dir + "/group_2");
  std::ofstream(dir + "/group_1/results.tsv") << "0\ta0r0_0\trise\t0.5\t0.05\t-\n0\ta0f0_0\tfall\t0.6\t0.06\t-\n"
                                              << "1\ta0r0_0\trise\t0.7\t0.05\t-\n1\ta0f0_0\tfall\t0.8\t0.06\t-\n";
  std::ofstream(dir + "/group_2/results.tsv") << "0\ta0r0_0\trise\t0.5\t0.05\t-\n0\ta0f0_0\tfall\t0.6\t0.06\t-\n";
  const PoolReport rep = runPool(o);
  EXPECT_EQ(rep.tasks_started, 2u);
  EXPECT_EQ(lineCount(dir + "/group_1/results.tsv"), 4u) << "the finished task was run again";
  EXPECT_FALSE(std::filesystem::exists(dir + "/group_1/timing.tsv")) << "the finished task was started";
  EXPECT_TRUE(std::filesystem::exists(dir + "/group_2/timing.tsv")) << "the half-done task was not started";
  EXPECT_EQ(rep.deck_loads, 2);
  // The finished task's own results are part of the report.
  std::size_t from_group_1 = 0;
  for (const auto& r : rep.results) from_group_1 += r.delay_ns == 0.7 || r.delay_ns == 0.8;
  EXPECT_EQ(from_group_1, 2u);
  // A task with no sample of its own (offset past the sample count) is not started either.
  const std::string dir2 = freshDir("pool_tasks_none");
  PoolOptions o2 = fakeTasks(dir2, {"ok", "ok"}, 2, 2);
  o2.tasks[1].offset = 2;
  o2.tasks[1].stride = 3;
  EXPECT_EQ(runPool(o2).tasks_started, 1u);
}

// A failed task stops the run; the message names its label and its worker's error.
TEST(Pool, FailedTaskMessageNamesItsLabel) {
  const std::string dir = freshDir("pool_tasks_fail");
  PoolOptions o = fakeTasks(dir, {"ok", "fail", "ok"}, 2, 1);
  o.tasks[1].label = "group 7, samples 0 mod 1";
  try {
    runPool(o);
    ADD_FAILURE() << "runPool returned for a failed task";
  } catch (const gbw::Error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("worker group 7, samples 0 mod 1 failed (exit code 2)"), std::string::npos) << m;
    EXPECT_NE(m.find("transient failed: fake worker"), std::string::npos) << m;
    EXPECT_EQ(m.find("group 0"), std::string::npos) << m;
  }
  // The task after the failed one was never started (one at a time).
  EXPECT_FALSE(std::filesystem::exists(dir + "/group_2/results.tsv"));
}

// The real worker program on the small job: two workers, every sample once, one load each.
TEST(Pool, GbwWorkersOnSmallJobGiveEverySample) {
  const std::string dir = freshDir("pool_gbw");
  PoolOptions o;
  o.program = GBW_PROGRAM;
  o.job = writeMiniJob(dir);
  o.run_dir = dir;
  o.workers = 2;
  o.samples = kMiniSamples;
  o.progress = false;
  const PoolReport rep = runPool(o);
  EXPECT_EQ(rep.replacements, 0);
  EXPECT_EQ(rep.deck_loads, 2);
  EXPECT_EQ(rep.timed_samples, kMiniSamples);
  EXPECT_EQ(rep.results.size(), kMiniSamples * 2 * 2);
  std::set<std::tuple<std::size_t, std::size_t, bool>> seen;
  for (const auto& r : rep.results) seen.insert({r.sample, r.j, r.output_rising});
  EXPECT_EQ(seen.size(), kMiniSamples * 2 * 2);
}

// The real worker program with a failing transient: the run stops, naming the sample.
TEST(Pool, GbwWorkerFailedTransientNamesTheSample) {
  const std::string dir = freshDir("pool_gbw_fail");
  PoolOptions o;
  o.program = GBW_PROGRAM;
  o.job = writeMiniJob(dir, "Vloop vsupply 0 1.0");
  o.run_dir = dir;
  o.workers = 1;
  o.samples = kMiniSamples;
  o.progress = false;
  try {
    runPool(o);
    ADD_FAILURE() << "runPool returned for a failing transient";
  } catch (const gbw::Error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("exit code 2"), std::string::npos) << m;
    EXPECT_NE(m.find("sample 0: transient failed"), std::string::npos) << m;
  }
}

// A worker whose deck names an undefined parameter ends on a controlled exit; the pool replaces
// it up to its limit and then stops, and the message names the parameter.
TEST(Pool, GbwWorkerControlledExitIsReplacedThenStops) {
  const std::string dir = freshDir("pool_gbw_cexit");
  PoolOptions o;
  o.program = GBW_PROGRAM;
  o.job = writeMiniJob(dir, "Rbad vsupply 0 {rload_nowhere}");
  o.run_dir = dir;
  o.workers = 1;
  o.samples = kMiniSamples;
  o.max_replacements = 1;
  o.progress = false;
  try {
    runPool(o);
    ADD_FAILURE() << "runPool returned for a deck with an undefined parameter";
  } catch (const gbw::Error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("exit code 3"), std::string::npos) << m;
    EXPECT_NE(m.find("rload_nowhere"), std::string::npos) << m;
  }
}

// The deck-load count of every worker's session comes back in the report: one load per worker is
// the rule (specification, section 8), and a worker whose session counted two is seen.
TEST(Pool, DeckLoadCountOfEachWorkerIsReported) {
  const std::string dir = freshDir("pool_loads");
  const PoolReport one = runPool(fakeTasks(dir, {"ok", "ok"}, 2, 2));
  EXPECT_EQ(one.most_loads_in_a_worker, 1);
  const std::string dir2 = freshDir("pool_loads2");
  const PoolReport two = runPool(fakeTasks(dir2, {"ok", "twoloads"}, 2, 2));
  EXPECT_EQ(two.most_loads_in_a_worker, 2);
}
