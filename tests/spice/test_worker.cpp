// The worker bench on a small job that needs no kit: one deck load, draws applied to every copy,
// both edges measured, failures named with their sample; the job file's reader.
// Every session runs in a forked child (one session per process).
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>
#include <string>
#include <vector>

#include "child.h"
#include "core/error.h"
#include "mini_job.h"
#include "spice/session.h"
#include "spice/worker.h"
#include "stats/samples.h"

using gbw::testing::ChildResult;
using gbw::testing::failures;
using gbw::testing::freshDir;
using gbw::testing::kMiniSamples;
using gbw::testing::runInChild;
using gbw::testing::writeMiniJob;
using namespace gbw::spice;

namespace {

void expectClean(const ChildResult& r) {
  EXPECT_TRUE(r.ok()) << r.describe();
  EXPECT_EQ(failures(r.out), "") << r.out;
}

std::size_t countLines(const std::string& path, const std::string& prefix) {
  std::ifstream in(path);
  std::size_t n = 0;
  for (std::string l; std::getline(in, l);)
    if (l.rfind(prefix, 0) == 0) ++n;
  return n;
}

}  // namespace

// One load, several samples: every copy holds nominal + coefficient x z of its device after each
// applySample, every sample measures both edges at every grid point, the deck is loaded once.
TEST(WorkerBench, OneLoadManySamplesEveryCopyGetsTheDraw) {
  const std::string dir = freshDir("bench_ok");
  const std::string job = writeMiniJob(dir);
  const ChildResult r = runInChild([&](std::ostream& rep) {
    WorkerBench b(job, dir);
    b.load();
    b.probe();
    const auto ss = gbw::stats::readSamples(dir + "/samples.tsv");
    if (b.sampleCount() != kMiniSamples) rep << "FAIL sampleCount " << b.sampleCount() << "\n";
    std::set<double> fall_delays;
    for (std::size_t k = 0; k < b.sampleCount(); ++k) {
      b.applySample(k);
      for (int copy = 0; copy < 2; ++copy)
        for (std::size_t j = 0; j < 2; ++j)
          for (std::size_t d = 0; d < 2; ++d) {
            const double want = b.job().devices[d].coefficient * ss.z[k][d];
            const double got = b.readDelvto(copy, 0, j, d);
            if (std::fabs(got - want) > 1e-12)
              rep << "FAIL sample " << k << " copy " << b.delvtoPath(copy, 0, j, d) << " holds " << got << ", want " << want << "\n";
          }
      double tr = 0, tm = 0;
      std::size_t pts = 0;
      const auto res = b.simulate(k, &tr, &tm, &pts);
      if (res.size() != 4) rep << "FAIL sample " << k << ": " << res.size() << " results, want 4\n";
      std::set<std::tuple<std::size_t, bool>> seen;
      for (const auto& p : res) {
        seen.insert({p.j, p.output_rising});
        if (p.sample != k || p.i != 0) rep << "FAIL result names sample " << p.sample << " point " << p.i << "\n";
        if (!(p.delay_ns > 0 && p.delay_ns < 0.5 && p.transition_ns > 0 && p.transition_ns < 1))
          rep << "FAIL sample " << k << " j " << p.j << ": delay " << p.delay_ns << " transition " << p.transition_ns << "\n";
        if (!p.output_rising && p.j == 1) fall_delays.insert(p.delay_ns);
        rep << "sample " << k << " j " << p.j << (p.output_rising ? " rise " : " fall ") << p.delay_ns << " "
            << p.transition_ns << "\n";
      }
      if (seen.size() != 4) rep << "FAIL sample " << k << ": not every (load, edge) measured\n";
      if (pts < 10) rep << "FAIL sample " << k << ": " << pts << " time points\n";
    }
    // Different draws give different delays (the draws reach the simulation).
    if (fall_delays.size() != b.sampleCount()) rep << "FAIL " << fall_delays.size() << " distinct fall delays\n";
    if (b.session().deckLoads() != 1) rep << "FAIL deckLoads() is " << b.session().deckLoads() << " after " << b.sampleCount() << " samples\n";
    rep << "deck_loads " << b.session().deckLoads() << "\n";
  });
  expectClean(r);
  EXPECT_NE(r.out.find("deck_loads 1\n"), std::string::npos) << r.out;
}

// A larger nfet threshold slows the falling output: the draw's sign reaches the delay.
TEST(WorkerBench, NfetDrawSignReachesTheFallingDelay) {
  const std::string dir = freshDir("bench_sign");
  const std::string job = writeMiniJob(dir);
  const ChildResult r = runInChild([&](std::ostream& rep) {
    WorkerBench b(job, dir);
    b.load();
    const auto ss = gbw::stats::readSamples(dir + "/samples.tsv");
    std::vector<std::pair<double, double>> zn_delay;  // nfet z, falling-output delay at load 1
    for (std::size_t k = 0; k < b.sampleCount(); ++k) {
      b.applySample(k);
      for (const auto& p : b.simulate(k, nullptr, nullptr, nullptr))
        if (!p.output_rising && p.j == 1) zn_delay.push_back({ss.z[k][0], p.delay_ns});
    }
    std::sort(zn_delay.begin(), zn_delay.end());
    const auto& lo = zn_delay.front();
    const auto& hi = zn_delay.back();
    rep << "nfet z " << lo.first << " -> " << lo.second << " ns, z " << hi.first << " -> " << hi.second << " ns\n";
    if (!(hi.second > lo.second)) rep << "FAIL the largest nfet draw does not give the slowest fall\n";
  });
  expectClean(r);
}

// A transient that fails (a loop of voltage sources) is an error naming the sample.
TEST(WorkerBench, FailedTransientNamesTheSample) {
  const std::string dir = freshDir("bench_fail");
  const std::string job = writeMiniJob(dir, "Vloop vsupply 0 1.0");
  const ChildResult r = runInChild([&](std::ostream& rep) {
    WorkerBench b(job, dir);
    b.load();
    b.applySample(2);
    b.simulate(2, nullptr, nullptr, nullptr);
    rep << "FAIL simulate returned\n";
  });
  ASSERT_TRUE(r.exited) << r.describe();
  EXPECT_EQ(r.code, gbw::testing::kChildError) << r.describe();
  EXPECT_NE(r.out.find("sample 2: transient failed"), std::string::npos) << r.describe();
}

// runWorker writes one result row per grid point and edge for each sample, records one deck load,
// and a second run of the same folder simulates nothing twice.
TEST(RunWorker, WritesEverySampleOnceAndResumes) {
  const std::string dir = freshDir("runworker");
  const std::string job = writeMiniJob(dir);
  const ChildResult r1 = runInChild([&](std::ostream& rep) { rep << "rc " << runWorker(job, dir, 0, 1, false) << "\n"; });
  EXPECT_TRUE(r1.ok()) << r1.describe();
  EXPECT_NE(r1.out.find("rc 0\n"), std::string::npos) << r1.describe();
  const auto res = readResults(dir + "/results.tsv");
  EXPECT_EQ(res.size(), kMiniSamples * 4);
  std::set<std::tuple<std::size_t, std::size_t, bool>> seen;
  for (const auto& p : res) seen.insert({p.sample, p.j, p.output_rising});
  EXPECT_EQ(seen.size(), kMiniSamples * 4);
  EXPECT_EQ(countLines(dir + "/timing.tsv", "deck_load\t"), 1u);
  EXPECT_EQ(countLines(dir + "/timing.tsv", "sample\t"), kMiniSamples);
  std::ifstream t(dir + "/timing.tsv");
  std::string first;
  std::getline(t, first);
  EXPECT_NE(first.find("\tloads\t1"), std::string::npos) << first;

  const ChildResult r2 = runInChild([&](std::ostream& rep) { rep << "rc " << runWorker(job, dir, 0, 1, false) << "\n"; });
  EXPECT_TRUE(r2.ok()) << r2.describe();
  EXPECT_EQ(readResults(dir + "/results.tsv").size(), kMiniSamples * 4) << "a resumed worker simulated a sample twice";
  EXPECT_EQ(countLines(dir + "/timing.tsv", "sample\t"), kMiniSamples);
}

TEST(RunWorker, StrideSplitsTheSamples) {
  const std::string dir = freshDir("runworker_stride");
  const std::string job = writeMiniJob(dir);
  const ChildResult r = runInChild([&](std::ostream& rep) { rep << "rc " << runWorker(job, dir, 1, 2, false) << "\n"; });
  EXPECT_TRUE(r.ok()) << r.describe();
  std::set<std::size_t> samples;
  for (const auto& p : readResults(dir + "/results.tsv")) samples.insert(p.sample);
  EXPECT_EQ(samples, (std::set<std::size_t>{1, 3}));
}

TEST(RunWorker, FailedTransientNamesTheSample) {
  const std::string dir = freshDir("runworker_fail");
  const std::string job = writeMiniJob(dir, "Vloop vsupply 0 1.0");
  const ChildResult r = runInChild([&](std::ostream& rep) { rep << "rc " << runWorker(job, dir, 0, 1, false) << "\n"; });
  ASSERT_TRUE(r.exited) << r.describe();
  EXPECT_EQ(r.code, gbw::testing::kChildError) << r.describe();
  EXPECT_NE(r.out.find("sample 0: transient failed"), std::string::npos) << r.describe();
  EXPECT_TRUE(readResults(dir + "/results.tsv").empty()) << "a failed sample left a result";
}

// The corner probe on the small job: a job asking for another supply or temperature than the
// deck holds fails, naming what differs; the matching job passes.
TEST(WorkerBench, CornerProbeNamesSupplyTemperatureAndDelvtoMismatch) {
  const std::string dir = freshDir("probe_mini");
  const std::string job = writeMiniJob(dir);
  {
    const ChildResult ok = runInChild([&](std::ostream&) {
      WorkerBench b(job, dir);
      b.load();
      b.probe();
    });
    EXPECT_TRUE(ok.ok()) << ok.describe();
  }
  for (const auto& [key, value, named] : std::vector<std::tuple<std::string, std::string, std::string>>{
           {"supply_v", "1.6", "supply"}, {"temperature_c", "-40", "temperature"}, {"probe_nfet_delvto", "0.001", "nfet"}}) {
    std::ifstream in(job);
    std::ostringstream edited;
    for (std::string l; std::getline(in, l);) edited << (l.rfind(key + "\t", 0) == 0 ? key + "\t" + value : l) << '\n';
    in.close();
    const std::string job2 = dir + "/job_" + key + ".tsv";
    std::ofstream(job2) << edited.str();
    const ChildResult r = runInChild([&](std::ostream&) {
      WorkerBench b(job2, dir);
      b.load();
      b.probe();
    });
    ASSERT_TRUE(r.exited) << r.describe();
    EXPECT_EQ(r.code, gbw::testing::kChildError) << key << ": " << r.describe();
    EXPECT_NE(r.out.find("corner probe failed"), std::string::npos) << r.describe();
    EXPECT_NE(r.out.find(named), std::string::npos) << r.describe();
  }
}

// A sample set that does not match the job's devices, a sample outside the set and a sample
// applied before the deck is loaded are errors, never defaults.
TEST(WorkerBench, MismatchedSampleSetAndOutOfRangeSampleAreRefused) {
  const std::string dir = freshDir("bench_refuse");
  const std::string job = writeMiniJob(dir);
  gbw::stats::writeSamples(dir + "/samples_other.tsv", gbw::stats::drawSamples(11, 2, {"XMMN0", "XMMP9"}, "gbw_tinv"));
  std::ifstream in(job);
  std::ostringstream edited;
  for (std::string l; std::getline(in, l);) edited << (l.rfind("samples\t", 0) == 0 ? "samples\tsamples_other.tsv" : l) << '\n';
  in.close();
  std::ofstream(dir + "/job_other.tsv") << edited.str();
  const ChildResult other = runInChild([&](std::ostream&) { WorkerBench b(dir + "/job_other.tsv", dir); });
  EXPECT_EQ(other.code, gbw::testing::kChildError) << other.describe();
  EXPECT_NE(other.out.find("XMMP9"), std::string::npos) << other.describe();

  const ChildResult range = runInChild([&](std::ostream& rep) {
    WorkerBench b(job, dir);
    try {
      b.applySample(0);
      rep << "FAIL a sample was applied before the deck was loaded\n";
    } catch (const gbw::Error& e) {
      rep << "before load: " << e.what() << "\n";
    }
    b.load();
    b.applySample(kMiniSamples);
    rep << "FAIL sample " << kMiniSamples << " of " << kMiniSamples << " was applied\n";
  });
  EXPECT_EQ(range.code, gbw::testing::kChildError) << range.describe();
  EXPECT_EQ(failures(range.out), "") << range.out;
  EXPECT_NE(range.out.find("before load: no deck loaded"), std::string::npos) << range.describe();
  EXPECT_NE(range.out.find("sample 4 is not in the sample set"), std::string::npos) << range.describe();
}

TEST(JobFile, RoundTripAndGarbledFilesThrow) {
  const std::string dir = freshDir("jobfile");
  const std::string job = writeMiniJob(dir);
  const Job j = readJob(job);
  EXPECT_EQ(j.deck, dir + "/deck.sp");
  EXPECT_EQ(j.devices.size(), 2u);
  EXPECT_EQ(j.devices[1].coefficient, 0.0142);
  EXPECT_EQ(j.n_loads, 2u);
  EXPECT_EQ(j.stimulus.size(), 1u);
  EXPECT_THROW(readJob(dir + "/missing.tsv"), gbw::Error);
  std::ifstream in(job);
  std::vector<std::string> lines;
  for (std::string l; std::getline(in, l);) lines.push_back(l);
  // Each line removed or garbled in turn must make the reader fail.
  for (std::size_t drop = 0; drop < lines.size(); ++drop) {
    if (lines[drop].rfind("#", 0) == 0 || lines[drop].rfind("background", 0) == 0) continue;
    const std::string p = dir + "/dropped.tsv";
    {
      std::ofstream o(p);
      for (std::size_t i = 0; i < lines.size(); ++i)
        if (i != drop) o << lines[i] << '\n';
    }
    if (lines[drop].rfind("device", 0) == 0) continue;  // one of two devices may go
    EXPECT_THROW(readJob(p), gbw::Error) << "without line: " << lines[drop];
  }
  for (const std::string bad : {"tstop_ns\tabc", "grid\t1", "unknown_key\t1", "supply_v\t1.8\textra", "device\tXA\tm\t1\t0.15"}) {
    const std::string p = dir + "/garbled.tsv";
    {
      std::ofstream o(p);
      for (const auto& l : lines) o << l << '\n';
      o << bad << '\n';
    }
    EXPECT_THROW(readJob(p), gbw::Error) << "with line: " << bad;
  }
}
