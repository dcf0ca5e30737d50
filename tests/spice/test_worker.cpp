// The worker bench on a small job that needs no kit: one deck load, draws applied to every copy,
// both edges measured, failures named with their sample; the job file's reader.
// Every session runs in a forked child (one session per process).
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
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
  ASSERT_EQ(j.arcs.size(), 1u);
  EXPECT_EQ(j.arcs[0].n_loads, 2u);
  EXPECT_EQ(j.arcs[0].stimulus.size(), 1u);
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
  for (const std::string bad : {"tstop_ns\tabc", "grid\t1", "unknown_key\t1", "supply_v\t1.8\textra", "device\tXA\tm\t1\t0.15",
                                "arc\t1\tB>Y\tnon_unate\t1\t2", "arc\t2\tB>Y\tpositive_unate\t1\t2", "stimulus\t0\t1\t0.1\t0.2\t1.1\t1.2",
                                "stimulus\t1\t0\t0.1\t0.2\t1.1\t1.2", "pincap\ta0r0_5", "pincap\ta0r0_0x"}) {
    const std::string p = dir + "/garbled.tsv";
    {
      std::ofstream o(p);
      for (const auto& l : lines) o << l << '\n';
      o << bad << '\n';
    }
    EXPECT_THROW(readJob(p), gbw::Error) << "with line: " << bad;
  }
}

namespace {
// A job with every optional line: steps, autostop, copy lines (arc 0 on grid 2 x 3, arc 1 on grid
// 1 x 2; five copies), pincap lines.
Job fullJob() {
  Job j;
  j.deck = "deck_g1.sp";
  j.samples = "samples.tsv";
  j.corner = "ss";
  j.section = "ss";
  j.temperature_c = -40;
  j.supply_v = 1.6;
  j.probe_nfet_delvto = 0.0123;
  j.probe_pfet_delvto = -0.0045;
  j.tstop_ns = 7.25;
  j.has_settings = true;
  j.settings = RunSettings{0.5, 1.5, 1e-5};
  j.autostop = true;
  j.stop_rise = 0.85;
  j.stop_fall = 0.15;
  j.in_rise = 0.5;
  j.in_fall = 0.45;
  j.out_rise = 0.55;
  j.out_fall = 0.5;
  j.lo_rise = 0.1;
  j.up_rise = 0.9;
  j.lo_fall = 0.2;
  j.up_fall = 0.8;
  j.derate = 0.75;
  JobArc a0, a1;
  a0.name = "A>X";
  a0.timing_sense = "positive_unate";
  a0.n_slews = 2;
  a0.n_loads = 3;
  a0.stimulus = {{0.05, 0.1, 0.05, 0.11}, {0.05, 1.05, 0.05, 1.2}};
  a1.name = "B>Y";
  a1.timing_sense = "negative_unate";
  a1.n_slews = 1;
  a1.n_loads = 2;
  a1.stimulus = {{0.05, 0.2, 0.05, 0.21}};
  j.arcs = {a0, a1};
  j.copies = {{1, 2, false}, {0, 0, true}, {1, 0, true}, {0, 2, false}, {0, 1, true, 1}};
  j.pincap = {{1, 0, true}, {0, 1, true, 1}};
  j.devices = {{"XMMN0", "sky130_fd_pr__nfet_01v8", 0.65, 0.15, 0.0322}, {"XMMP0", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 0.0142}};
  j.background = false;
  return j;
}

// The job file's lines with `line` added (or, with replace_key, in place of that key's lines).
std::string jobWith(const std::string& dir, const Job& j, const std::string& line, const std::string& replace_key = "") {
  const std::string base = dir + "/base.tsv";
  writeJob(base, j);
  std::ifstream in(base);
  std::ostringstream o;
  for (std::string l; std::getline(in, l);)
    if (replace_key.empty() || l.rfind(replace_key + "\t", 0) != 0) o << l << '\n';
  o << line << '\n';
  const std::string p = dir + "/edited.tsv";
  std::ofstream(p) << o.str();
  return p;
}
}  // namespace

TEST(JobFile, StepsAutostopAndCopiesWriteAndReadBackEqual) {
  const std::string dir = freshDir("jobfile_full");
  const Job j = fullJob();
  writeJob(dir + "/job.tsv", j);
  const Job b = readJob(dir + "/job.tsv");
  EXPECT_EQ(b.deck, dir + "/deck_g1.sp");
  EXPECT_EQ(b.samples, dir + "/samples.tsv");
  EXPECT_EQ(b.corner, j.corner);
  EXPECT_EQ(b.section, j.section);
  EXPECT_EQ(b.temperature_c, j.temperature_c);
  EXPECT_EQ(b.supply_v, j.supply_v);
  EXPECT_EQ(b.probe_nfet_delvto, j.probe_nfet_delvto);
  EXPECT_EQ(b.probe_pfet_delvto, j.probe_pfet_delvto);
  EXPECT_EQ(b.tstop_ns, j.tstop_ns);
  EXPECT_TRUE(b.has_settings);
  EXPECT_EQ(b.settings.tstep_ps, 0.5);
  EXPECT_EQ(b.settings.tmax_ps, 1.5);
  EXPECT_EQ(b.settings.reltol, 1e-5);
  EXPECT_TRUE(b.autostop);
  EXPECT_EQ(b.stop_rise, 0.85);
  EXPECT_EQ(b.stop_fall, 0.15);
  EXPECT_EQ(b.in_fall, 0.45);
  EXPECT_EQ(b.out_rise, 0.55);
  EXPECT_EQ(b.lo_rise, 0.1);
  EXPECT_EQ(b.up_rise, 0.9);
  EXPECT_EQ(b.derate, 0.75);
  ASSERT_EQ(b.arcs.size(), 2u);
  EXPECT_EQ(b.arcs[0].name, "A>X");
  EXPECT_EQ(b.arcs[0].timing_sense, "positive_unate");
  EXPECT_EQ(b.arcs[0].n_slews, 2u);
  EXPECT_EQ(b.arcs[0].n_loads, 3u);
  ASSERT_EQ(b.arcs[0].stimulus.size(), 2u);
  EXPECT_EQ(b.arcs[0].stimulus[1].t4, 1.2);
  EXPECT_EQ(b.arcs[1].name, "B>Y");
  EXPECT_EQ(b.arcs[1].timing_sense, "negative_unate");
  ASSERT_EQ(b.arcs[1].stimulus.size(), 1u);
  EXPECT_EQ(b.arcs[1].stimulus[0].t4, 0.21);
  EXPECT_EQ(b.copies, j.copies);  // in the order given
  EXPECT_EQ(b.pincap, j.pincap);
  ASSERT_EQ(b.devices.size(), 2u);
  EXPECT_EQ(b.devices[1].name, "XMMP0");
  EXPECT_EQ(b.devices[0].coefficient, 0.0322);
  EXPECT_FALSE(b.background);
  // The analysis at the job's settings and tstop.
  EXPECT_EQ(b.settings.analysis(b.tstop_ns), "tran 0.5p 7.25n 0 1.5p");
  EXPECT_EQ((RunSettings{1, 2, 1e-4}).analysis(4.5), "tran 1p 4.5n 0 2p");

  // Without the optional lines: no settings, no autostop, every copy of the grid in grid order.
  Job plain = fullJob();
  plain.has_settings = false;
  plain.autostop = false;
  plain.copies.clear();
  plain.pincap.clear();
  writeJob(dir + "/plain.tsv", plain);
  {
    std::ifstream in(dir + "/plain.tsv");
    for (std::string l; std::getline(in, l);)
      for (const char* k : {"steps\t", "autostop\t", "copy\t", "pincap\t"}) EXPECT_NE(l.rfind(k, 0), 0u) << "written: " << l;
  }
  const Job p = readJob(dir + "/plain.tsv");
  EXPECT_FALSE(p.has_settings);
  EXPECT_FALSE(p.autostop);
  const std::vector<JobCopy> every = {{0, 0, true}, {0, 0, false}, {0, 1, true}, {0, 1, false}, {0, 2, true}, {0, 2, false},
                                      {1, 0, true}, {1, 0, false}, {1, 1, true}, {1, 1, false}, {1, 2, true}, {1, 2, false},
                                      {0, 0, true, 1}, {0, 0, false, 1}, {0, 1, true, 1}, {0, 1, false, 1}};
  EXPECT_EQ(p.copies, every);
  EXPECT_TRUE(p.pincap.empty());
}

TEST(JobFile, CopyTags) {
  EXPECT_EQ((JobCopy{3, 4, true}).tag(), "a0r3_4");
  EXPECT_EQ((JobCopy{0, 12, false}).tag(), "a0f0_12");
  EXPECT_EQ((JobCopy{3, 4, true, 2}).tag(), "a2r3_4");
  EXPECT_EQ((JobCopy{3, 4, false, 11}).tag(), "a11f3_4");
  EXPECT_TRUE((JobCopy{1, 2, true}) == (JobCopy{1, 2, true}));
  EXPECT_FALSE((JobCopy{1, 2, true}) == (JobCopy{1, 2, false}));
  EXPECT_FALSE((JobCopy{1, 2, true}) == (JobCopy{2, 1, true}));
  EXPECT_FALSE((JobCopy{1, 2, true, 0}) == (JobCopy{1, 2, true, 1}));
  EXPECT_EQ(parseJobCopy("a11f3_4", "x"), (JobCopy{3, 4, false, 11}));
  EXPECT_EQ(parseJobCopy("a0r0_0", "x"), (JobCopy{0, 0, true, 0}));
}

// Garbled copy tags, copies outside the grid, a copy given twice and non-positive or missing
// steps each make the reader throw, naming what is wrong.
TEST(JobFile, BadCopyAndStepLinesThrow) {
  const std::string dir = freshDir("jobfile_bad");
  const Job j = fullJob();  // grid 2 x 3
  const std::vector<std::tuple<std::string, std::string, std::string>> bad = {
      {"copy\ta0x0_1", "", "'a0x0_1' is not a copy name"},
      {"copy\tr0_1", "", "'r0_1' is not a copy name"},
      {"copy\ta0r0", "", "'a0r0' is not a copy name"},
      {"copy\ta0r_1", "", "'a0r_1' is not a copy name"},
      {"copy\tar0_1", "", "'ar0_1' is not a copy name"},
      {"copy\ta0r0_1x", "", "'a0r0_1x' is not a copy name"},
      {"copy\t", "", "needs 1 fields"},
      {"copy\ta0r0_1\ta0f0_1", "", "needs 1 fields"},
      {"copy\ta0r2_0", "", "copy a0r2_0 is outside the arcs and grids"},
      {"copy\ta0f0_3", "", "copy a0f0_3 is outside the arcs and grids"},
      {"copy\ta1r0_2", "", "copy a1r0_2 is outside the arcs and grids"},
      {"copy\ta2r0_0", "", "copy a2r0_0 is outside the arcs and grids"},
      {"copy\ta0r1_0", "", "copy a0r1_0 given twice"},
      {"pincap\ta0r1_1", "", "pincap copy a0r1_1 is not a copy of the deck"},
      {"pincap\ta0r1_0", "", "pincap copy a0r1_0 given twice"},
      {"steps\t0\t1.5\t1e-5", "steps", "must be positive"},
      {"steps\t0.5\t-1.5\t1e-5", "steps", "must be positive"},
      {"steps\t0.5\t1.5\t0", "steps", "must be positive"},
      {"steps\t0.5\t1.5", "steps", "needs 3 fields"},
      {"steps\t0.5\tfine\t1e-5", "steps", "not a number 'fine'"},
      {"autostop\t0.9", "autostop", "needs 2 fields"},
      {"autostop\t0.9\tlow", "autostop", "not a number 'low'"},
  };
  for (const auto& [line, replace, named] : bad) {
    const std::string p = jobWith(dir, j, line, replace);
    try {
      readJob(p);
      ADD_FAILURE() << "read with line: " << line;
    } catch (const gbw::Error& e) {
      EXPECT_NE(std::string(e.what()).find(named), std::string::npos) << line << ": " << e.what();
    }
  }
  // The edits themselves are sound: a good copy line added, or steps replaced by good ones, read.
  EXPECT_EQ(readJob(jobWith(dir, j, "copy\ta0r1_1")).copies.size(), 6u);
  EXPECT_EQ(readJob(jobWith(dir, j, "steps\t2\t4\t1e-4", "steps")).settings.tmax_ps, 4.0);
  // A copy outside the grid of a job without copy lines: only the grid's own.
  Job plain = j;
  plain.copies.clear();
  plain.pincap.clear();
  const std::string p = jobWith(dir, plain, "copy\ta0f1_3");
  EXPECT_THROW(readJob(p), gbw::Error);
}

namespace {
// The mini job at fixed settings; with autostop, the deck carries `.option autostop` and the
// stop-level .meas of the copies named in `measured` (negative_unate: copies r fall, f rise).
std::string miniJobAutostop(const std::string& dir, bool autostop, const std::vector<std::string>& measured) {
  std::string extra;
  if (autostop) {
    extra = ".option autostop";
    for (const auto& t : measured)
      extra += "\n.meas tran stop_" + t + " when v(out" + t + ")=" + (t[2] == 'r' ? "0.18 fall=1" : "1.62 rise=1");
  }
  const std::string job = gbw::testing::writeMiniJobWithSteps(dir, RunSettings{1, 2, 1e-4}, extra);
  if (autostop) {
    Job j = readJob(job);
    j.deck = "deck.sp";
    j.samples = "samples.tsv";
    j.copies.clear();
    j.autostop = true;
    j.stop_rise = 0.9;
    j.stop_fall = 0.1;
    writeJob(job, j);
  }
  return job;
}
}  // namespace

// A job with autostop: the run ends at the last copy's stop-level crossing, before tstop, with
// fewer time points; every edge measures as in the run to tstop, and each copy's stop time is
// its own crossing.
TEST(WorkerBench, AutostopRunEndsAtTheLastStopCrossingAndMeasuresAsTheFullRun) {
  const std::string dir_full = freshDir("bench_full");
  const std::string dir_auto = freshDir("bench_autostop");
  const std::string job_full = miniJobAutostop(dir_full, false, {});
  const std::string job_auto = miniJobAutostop(dir_auto, true, {"a0r0_0", "a0f0_0", "a0r0_1", "a0f0_1"});
  auto runOne = [](const std::string& job, const std::string& dir) {
    return runInChild([job, dir](std::ostream& rep) {
      WorkerBench b(job, dir);
      b.load();
      b.applySample(2);
      std::size_t points = 0;
      for (const auto& p : b.simulate(2, nullptr, nullptr, &points))
        rep << "copy " << p.copy().tag() << " " << std::setprecision(17) << p.delay_ns << " "
            << p.transition_ns << " " << p.stop_ns << "\n";
      rep << "points " << points << "\n";
    });
  };
  const ChildResult full = runOne(job_full, dir_full);
  const ChildResult autos = runOne(job_auto, dir_auto);
  ASSERT_TRUE(full.ok()) << full.describe();
  ASSERT_TRUE(autos.ok()) << autos.describe();
  auto parse = [](const std::string& out, std::size_t* points) {
    std::map<std::string, std::tuple<double, double, double>> m;
    std::istringstream in(out);
    for (std::string w; in >> w;) {
      if (w == "copy") {
        std::string tag;
        double d, t, s;
        in >> tag >> d >> t >> s;
        m[tag] = {d, t, s};
      } else if (w == "points") {
        in >> *points;
      }
    }
    return m;
  };
  std::size_t pf = 0, pa = 0;
  const auto f = parse(full.out, &pf);
  const auto a = parse(autos.out, &pa);
  ASSERT_EQ(f.size(), 4u) << full.out;
  ASSERT_EQ(a.size(), 4u) << autos.out;
  EXPECT_LT(pa, pf) << "the autostopped run did not end early";
  double last_stop = 0;
  for (const auto& [tag, v] : a) {
    const auto& [d, t, s] = v;
    const auto& [fd, ft, fs] = f.at(tag);
    EXPECT_NEAR(d, fd, 1e-6) << tag;
    EXPECT_NEAR(t, ft, 1e-6) << tag;
    EXPECT_NEAR(s, fs, 1e-3) << tag;  // its own stop-level crossing, as in the full run
    EXPECT_LT(s, 2.2) << tag;
    last_stop = std::max(last_stop, s);
  }
  // The f copies (input falling at 1.1 ns) end last, the r copies (0.1 ns) long before.
  EXPECT_GT(last_stop, 1.1);
  EXPECT_LT(std::get<2>(a.at("a0r0_1")), 1.0);
}

// A job with autostop whose deck stops the run before a copy's edge is complete: that copy is a
// failed measurement naming the sample and grid point, never a cut-off edge.
TEST(WorkerBench, AutostopBeforeACopysEdgeIsAnIncompleteEdge) {
  const std::string dir = freshDir("bench_autostop_short");
  // Only the r copies (input rising at 0.1 ns) stop the run; the f copies' edges come at 1.1 ns.
  const std::string job = miniJobAutostop(dir, true, {"a0r0_0", "a0r0_1"});
  const ChildResult r = runInChild([&](std::ostream& rep) {
    WorkerBench b(job, dir);
    b.load();
    b.applySample(1);
    b.simulate(1, nullptr, nullptr, nullptr);
    rep << "FAIL simulate returned\n";
  });
  ASSERT_TRUE(r.exited) << r.describe();
  EXPECT_EQ(r.code, gbw::testing::kChildError) << r.describe();
  EXPECT_NE(r.out.find("sample 1, arc A>Y, grid point (0, 0), rise edge"), std::string::npos) << r.describe();
  EXPECT_NE(r.out.find("incomplete"), std::string::npos) << r.describe();
}

namespace {
// The mini job with a zero-volt source in series with the related pin of copies a0r0_0 (input
// rise) and a0f0_1 (input fall), named in the job's pincap lines; `extra_cap` adds a linear
// capacitor of that size from a0r0_0's and a0f0_1's pin nodes to ground.
std::string miniJobWithSense(const std::string& dir, const std::string& extra_cap) {
  const std::string job = gbw::testing::writeMiniJob(dir);
  std::ifstream in(dir + "/deck.sp");
  std::ostringstream o;
  for (std::string l; std::getline(in, l);) {
    if (l.rfind("Xa0r0_0 ina0r0 ", 0) == 0) l = "Xa0r0_0 pina0r0_0 " + l.substr(15);
    if (l.rfind("Xa0f0_1 ina0f0 ", 0) == 0) l = "Xa0f0_1 pina0f0_1 " + l.substr(15);
    if (l.rfind(".save ", 0) == 0) {
      o << "Vpina0r0_0 ina0r0 pina0r0_0 0\nVpina0f0_1 ina0f0 pina0f0_1 0\n";
      if (!extra_cap.empty()) o << "Cxr pina0r0_0 0 " << extra_cap << "\nCxf pina0f0_1 0 " << extra_cap << "\n";
      l += " i(vpina0r0_0) i(vpina0f0_1)";
    }
    o << l << '\n';
  }
  std::ofstream(dir + "/deck.sp") << o.str();
  Job j = readJob(job);
  j.deck = "deck.sp";
  j.samples = "samples.tsv";
  j.copies.clear();
  j.pincap = {{0, 0, true}, {0, 1, false}};
  writeJob(job, j);
  return job;
}
}  // namespace

// The input charge of the pin-capacitance copies (docs/pincap.md): measured on exactly the copies
// named in the job's pincap lines, positive for a rising input and negative for a falling one, in
// the results file and the served answer; a linear 10 fF capacitor added on the pin adds its
// charge C x V = 18 fC to each edge's magnitude (the window is the whole ramp). Edges measure as
// without the sense source.
TEST(WorkerBench, InputChargeOfThePinCapacitanceCopies) {
  std::map<std::string, std::map<std::string, double>> charge;  // variant -> tag -> fC
  std::map<std::string, std::map<std::string, double>> delay;
  for (const std::string extra : {"", "10f"}) {
    const std::string dir = freshDir(extra.empty() ? "bench_sense" : "bench_sense_cap");
    const std::string job = miniJobWithSense(dir, extra);
    const ChildResult r = runInChild([&](std::ostream& rep) {
      WorkerBench b(job, dir);
      b.load();
      b.applyNominal();
      for (const auto& p : b.simulate(0, nullptr, nullptr, nullptr)) {
        rep << "copy " << p.copy().tag() << " " << std::setprecision(17) << p.delay_ns << " " << (p.has_charge ? 1 : 0) << " "
            << p.charge_fc << "\n";
      }
    });
    ASSERT_TRUE(r.ok()) << r.describe();
    std::istringstream in(r.out);
    for (std::string w; in >> w;) {
      if (w != "copy") continue;
      std::string tag;
      double d = 0, q = 0;
      int has = 0;
      in >> tag >> d >> has >> q;
      delay[extra][tag] = d;
      if (has) charge[extra][tag] = q;
    }
    // The results file of a worker run carries the charge in its last column, "-" elsewhere.
    const std::string wdir = dir + "/worker";
    std::filesystem::create_directories(wdir);
    const ChildResult w = runInChild([&](std::ostream& rep) {
      if (runWorker(job, wdir, 0, 1, false) != kExitOk) rep << "FAIL the worker did not end ok\n";
    });
    expectClean(w);
    for (const auto& res : readResults(wdir + "/results.tsv")) {
      const bool sense = res.copy() == JobCopy{0, 0, true} || res.copy() == JobCopy{0, 1, false};
      EXPECT_EQ(res.has_charge, sense) << res.copy().tag();
    }
  }
  for (const std::string extra : {"", "10f"}) {
    ASSERT_EQ(charge[extra].size(), 2u) << extra;
    EXPECT_GT(charge[extra]["a0r0_0"], 0) << extra;
    EXPECT_LT(charge[extra]["a0f0_1"], 0) << extra;
    ASSERT_EQ(delay[extra].size(), 4u);
  }
  // The inverter's gate: between 0.2 and 20 fF at 1.8 V.
  for (const auto& [tag, q] : charge[""]) {
    EXPECT_GT(std::fabs(q) / 1.8, 0.2) << tag;
    EXPECT_LT(std::fabs(q) / 1.8, 20.0) << tag;
  }
  // 10 fF more on the pin: 18 fC more of each edge's charge (1 %).
  EXPECT_NEAR(charge["10f"]["a0r0_0"] - charge[""]["a0r0_0"], 18.0, 0.18);
  EXPECT_NEAR(charge["10f"]["a0f0_1"] - charge[""]["a0f0_1"], -18.0, 0.18);
  // The sense source changes nothing else: the delays of the copies without it are those of the
  // mini job without any (0.01 ps).
  const std::string dir = freshDir("bench_no_sense");
  const std::string plain = writeMiniJob(dir);
  const ChildResult r = runInChild([&](std::ostream& rep) {
    WorkerBench b(plain, dir);
    b.load();
    b.applyNominal();
    for (const auto& p : b.simulate(0, nullptr, nullptr, nullptr)) {
      if (p.has_charge) rep << "FAIL " << p.copy().tag() << " measured a charge without a pincap line\n";
      rep << "copy " << p.copy().tag() << " " << std::setprecision(17) << p.delay_ns << "\n";
    }
  });
  expectClean(r);
  std::istringstream in(r.out);
  std::size_t compared = 0;
  for (std::string w; in >> w;) {
    if (w != "copy") continue;
    std::string tag;
    double d = 0;
    in >> tag >> d;
    if (tag == "a0f0_0" || tag == "a0r0_1") {
      EXPECT_NEAR(delay[""][tag], d, 1e-5) << tag;
      ++compared;
    }
  }
  EXPECT_EQ(compared, 2u);
}
