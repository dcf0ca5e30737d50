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
