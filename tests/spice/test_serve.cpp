// The served worker (`gbw worker --serve`, parent side spice::ServedWorker) on the small job that
// needs no kit: the deck loaded once, nominal and sample draws applied on command, runs at the
// job's settings and at others; answers equal to the Monte-Carlo worker's; failures named.
// No ngspice session runs in this test process itself (the MC worker runs in a forked child).
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include "child.h"
#include "core/error.h"
#include "mini_job.h"
#include "spice/serve.h"
#include "spice/worker.h"

using gbw::testing::ChildResult;
using gbw::testing::freshDir;
using gbw::testing::kMiniSamples;
using gbw::testing::runInChild;
using gbw::testing::writeMiniJob;
using gbw::testing::writeMiniJobWithSteps;
using namespace gbw::spice;

namespace {

const RunSettings kJobSteps{1, 2, 1e-4};

// The copy tag of a result row of the mini job (negative_unate: input rise, output fall).
std::string tagOf(const PointResult& p) { return JobCopy{p.i, p.j, !p.output_rising}.tag(); }

std::map<std::string, ServedCopy> byTag(const ServedRun& r) {
  std::map<std::string, ServedCopy> m;
  for (const auto& c : r.copies) m[c.tag] = c;
  return m;
}

// The Monte-Carlo worker's results (runWorker, in a child process) per (sample, tag).
std::map<std::pair<std::size_t, std::string>, PointResult> mcResults(const std::string& job, const std::string& dir) {
  const ChildResult r = runInChild([&](std::ostream& rep) { rep << "rc " << runWorker(job, dir, 0, 1, false) << "\n"; });
  EXPECT_TRUE(r.ok()) << r.describe();
  std::map<std::pair<std::size_t, std::string>, PointResult> m;
  for (const auto& p : readResults(dir + "/results.tsv")) m[{p.sample, tagOf(p)}] = p;
  return m;
}

void expectEqualToMc(const ServedRun& run, std::size_t k, const std::map<std::pair<std::size_t, std::string>, PointResult>& mc) {
  ASSERT_EQ(run.copies.size(), 4u);
  for (const auto& c : run.copies) {
    const auto it = mc.find({k, c.tag});
    ASSERT_NE(it, mc.end()) << "no MC result for sample " << k << " copy " << c.tag;
    EXPECT_NEAR(c.delay_ns, it->second.delay_ns, 1e-12) << "sample " << k << " copy " << c.tag;
    EXPECT_NEAR(c.transition_ns, it->second.transition_ns, 1e-12) << "sample " << k << " copy " << c.tag;
  }
}

}  // namespace

TEST(ServedWorker, NominalSamplesAndSettingsOnTheMiniJob) {
  const std::string dir = freshDir("serve_ok");
  const std::string job = writeMiniJobWithSteps(dir, kJobSteps);
  const auto mc = mcResults(job, freshDir("serve_ok_mc"));
  ASSERT_EQ(mc.size(), kMiniSamples * 4);

  ServedWorker w(GBW_PROGRAM, job, dir + "/served");
  EXPECT_EQ(w.copyCount(), readJob(job).copies.size());
  EXPECT_EQ(w.copyCount(), 4u);
  EXPECT_EQ(w.dir(), dir + "/served");

  w.nominal();
  const ServedRun nominal = w.run();
  ASSERT_EQ(nominal.copies.size(), 4u);
  EXPECT_EQ(byTag(nominal).size(), 4u);
  for (const char* t : {"a0r0_0", "a0f0_0", "a0r0_1", "a0f0_1"}) EXPECT_EQ(byTag(nominal).count(t), 1u) << t;
  for (const auto& c : nominal.copies) {
    EXPECT_GT(c.delay_ns, 0) << c.tag;
    EXPECT_LT(c.delay_ns, 0.5) << c.tag;
    EXPECT_GT(c.transition_ns, 0) << c.tag;
    // The stop-level crossing comes after the input edge starts (0.1 ns rising, 1.1 ns falling)
    // and after the 50 % crossing of the output, within the run.
    const double t_in = c.tag[2] == 'r' ? 0.1 : 1.1;
    EXPECT_GT(c.stop_ns, t_in + c.delay_ns) << c.tag;
    EXPECT_LE(c.stop_ns, 2.2 + 1e-9) << c.tag;
  }
  EXPECT_GT(nominal.points, 10u);
  EXPECT_GE(nominal.cpu_s, 0.0);
  // The heavier load is slower.
  EXPECT_GT(byTag(nominal)["a0r0_1"].delay_ns, byTag(nominal)["a0r0_0"].delay_ns);

  // Sample 1 at the job's settings: the MC worker's results for sample 1.
  w.sample(1);
  const ServedRun s1 = w.run();
  expectEqualToMc(s1, 1, mc);
  // At other settings (a quarter of the step, a tenth of reltol): close, more time points.
  const RunSettings fine{0.25, 0.5, 1e-5};
  const ServedRun s1_fine = w.run(&fine);
  ASSERT_EQ(s1_fine.copies.size(), 4u);
  EXPECT_GT(s1_fine.points, s1.points);
  for (const auto& c : s1_fine.copies) {
    const ServedCopy& own = byTag(s1)[c.tag];
    EXPECT_NEAR(c.delay_ns, own.delay_ns, 2e-3) << c.tag;
    EXPECT_NEAR(c.transition_ns, own.transition_ns, 2e-3) << c.tag;
  }
  // At other settings with a coarser step: also accepted.
  const RunSettings coarse{1, 4, 1e-4};
  const ServedRun s1_coarse = w.run(&coarse);
  ASSERT_EQ(s1_coarse.copies.size(), 4u);
  EXPECT_LE(s1_coarse.points, s1.points);
  // Back at the job's settings: the very same answers (nothing of the other runs is left over).
  expectEqualToMc(w.run(), 1, mc);
  // Another sample, then nominal again.
  w.sample(3);
  expectEqualToMc(w.run(), 3, mc);
  w.sample(0);
  expectEqualToMc(w.run(), 0, mc);
  w.nominal();
  const ServedRun again = w.run();
  for (const auto& c : again.copies) EXPECT_EQ(c.delay_ns, byTag(nominal)[c.tag].delay_ns) << c.tag;
  // The draws reach the simulation: sample 1 differs from nominal.
  EXPECT_NE(byTag(s1)["a0f0_1"].delay_ns, byTag(nominal)["a0f0_1"].delay_ns);
}

// An unknown sample number is an error naming it; the worker ends.
TEST(ServedWorker, UnknownSampleIsAnErrorNamingIt) {
  const std::string dir = freshDir("serve_unknown");
  const std::string job = writeMiniJobWithSteps(dir, kJobSteps);
  ServedWorker w(GBW_PROGRAM, job, dir + "/served");
  w.sample(kMiniSamples - 1);  // the last one exists
  try {
    w.sample(kMiniSamples + 5);
    ADD_FAILURE() << "sample " << kMiniSamples + 5 << " of " << kMiniSamples << " was applied";
  } catch (const gbw::Error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("applying sample 9"), std::string::npos) << m;
    EXPECT_NE(m.find("sample 9 is not in the sample set"), std::string::npos) << m;
  }
  // The worker is gone: a further command fails with an error, never a hang.
  EXPECT_THROW(w.nominal(), gbw::Error);
}

// A run at other settings needs a job with a `steps` line: an error naming it, from the worker.
TEST(ServedWorker, OtherSettingsWithoutStepsLineIsAnError) {
  const std::string dir = freshDir("serve_nosteps");
  const std::string job = writeMiniJob(dir);
  ServedWorker w(GBW_PROGRAM, job, dir + "/served");
  w.nominal();
  const ServedRun own = w.run();  // the deck's own .tran
  EXPECT_EQ(own.copies.size(), 4u);
  const RunSettings other{1, 1, 1e-5};
  try {
    w.run(&other);
    ADD_FAILURE() << "a run at other settings was accepted for a job without a steps line";
  } catch (const gbw::Error& e) {
    EXPECT_NE(std::string(e.what()).find("steps"), std::string::npos) << e.what();
  }
}

// A deck naming an undefined parameter: the worker cannot load it, and the constructor throws
// with the worker's message (its controlled exit).
TEST(ServedWorker, UndefinedParameterMakesTheConstructorThrowWithTheWorkersMessage) {
  const std::string dir = freshDir("serve_cexit");
  const std::string job = writeMiniJobWithSteps(dir, kJobSteps, "Rbad vsupply 0 {rload_nowhere}");
  try {
    ServedWorker w(GBW_PROGRAM, job, dir + "/served");
    ADD_FAILURE() << "a served worker started on a deck with an undefined parameter";
  } catch (const gbw::Error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("the deck load: ngspice requested a controlled exit"), std::string::npos) << m;
  }
}

// The worker's answer itself names the parameter (ngspice's reason, as the MC worker's message
// does). Disabled: serveWorker writes a controlled exit's message, which spans several lines, on
// the line-based answer channel unflattened, so the parent reads its first line only; the rest
// reaches the message only through the tail of worker.err, which ServedWorker::fail often cuts
// off by terminating the worker before it wrote its stderr (about a third of runs). Enable once
// fixed (see the report).
TEST(ServedWorker, ControlledExitAnswerNamesTheParameter) {
  const std::string dir = freshDir("serve_cexit_name");
  const std::string job = writeMiniJobWithSteps(dir, kJobSteps, "Rbad vsupply 0 {rload_nowhere}");
  try {
    ServedWorker w(GBW_PROGRAM, job, dir + "/served");
    ADD_FAILURE() << "a served worker started on a deck with an undefined parameter";
  } catch (const gbw::Error& e) {
    const std::string m = e.what();
    const std::string answer = m.substr(0, m.find('\n'));  // the worker's answer, before the worker.err tail
    EXPECT_NE(answer.find("rload_nowhere"), std::string::npos) << m;
  }
}

// A missing program or job: the constructor throws, never hangs.
TEST(ServedWorker, MissingProgramOrJobThrows) {
  const std::string dir = freshDir("serve_missing");
  const std::string job = writeMiniJobWithSteps(dir, kJobSteps);
  EXPECT_THROW(ServedWorker(dir + "/no_such_program", job, dir + "/a"), gbw::Error);
  EXPECT_THROW(ServedWorker(GBW_PROGRAM, dir + "/no_such_job.tsv", dir + "/b"), gbw::Error);
}
