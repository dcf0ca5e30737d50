// The corner probe (GuardbandWatch specification, section 3) on the prepared or4_2 job: at tt it
// passes on the loaded deck; a copy of the job that asks for corner ss (its section's nominal
// delvto, its temperature and supply) while the deck loads tt makes probe() throw, naming every
// mismatch. Also: the real deck is loaded once for several samples, and one sample simulates and
// measures every grid point on both edges. Each session runs in a forked child.
#include <gtest/gtest.h>

#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <tuple>

#include "../spice/child.h"
#include "kit/kit.h"
#include "prepared.h"
#include "spice/session.h"
#include "spice/worker.h"
#include "stats/mismatch.h"

using namespace gbw;

namespace {

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.17g", v);
  return b;
}

}  // namespace

TEST(CornerProbe, PreparedJobPassesAtTtAndLoadsOnceForManySamples) {
  const std::string dir = gbw::testing::freshDir("probe_tt");
  const bench::Prepared pr = gbw::testing::prepareOr4(dir, 3);
  const spice::Job job = spice::readJob(pr.job_path);
  const auto r = gbw::testing::runInChild([&](std::ostream& rep) {
    spice::WorkerBench b(pr.job_path, dir);
    b.load();
    b.probe();
    rep << "probe passed\n";
    for (std::size_t k = 0; k < b.sampleCount(); ++k) b.applySample(k);
    // One full simulation of the last sample: every grid point, both edges, finite and positive.
    const auto res = b.simulate(b.sampleCount() - 1, nullptr, nullptr, nullptr);
    std::set<std::tuple<std::size_t, std::size_t, bool>> seen;
    for (const auto& p : res) {
      seen.insert({p.i, p.j, p.output_rising});
      if (!(p.delay_ns > 0 && p.transition_ns > 0)) rep << "FAIL point (" << p.i << ", " << p.j << ") delay " << p.delay_ns << "\n";
    }
    if (seen.size() != 2 * job.n_slews * job.n_loads) rep << "FAIL " << seen.size() << " grid points and edges measured\n";
    rep << "deck_loads " << b.session().deckLoads() << "\n";
    if (b.session().deckLoads() != 1) rep << "FAIL deckLoads() " << b.session().deckLoads() << " after " << b.sampleCount() << " samples\n";
  });
  EXPECT_TRUE(r.ok()) << r.describe();
  EXPECT_EQ(gbw::testing::failures(r.out), "") << r.out;
  EXPECT_NE(r.out.find("probe passed\n"), std::string::npos) << r.out;
}

TEST(CornerProbe, JobAskingForSsWhileDeckLoadsTtThrowsNamingTheMismatch) {
  const std::string dir = gbw::testing::freshDir("probe_ss");
  const bench::Prepared pr = gbw::testing::prepareOr4(dir, 3);
  const kit::Corner& ss = kit::corner("ss");
  const kit::Corner& tt = kit::corner("tt");
  ASSERT_NE(ss.temperature_c, tt.temperature_c);
  ASSERT_NE(ss.supply_v, tt.supply_v);
  // The test's own copy of the job, edited to the ss corner's section, temperature, supply and
  // the nominal delvto the kit's ss section gives the probe's devices.
  const stats::MismatchModel mss = stats::MismatchModel::load(kit::Kit::find("sky130A").combinedModelLibrary(), ss.section);
  spice::Job j = spice::readJob(pr.job_path);
  j.corner = ss.name;
  j.section = ss.section;
  j.temperature_c = ss.temperature_c;
  j.supply_v = ss.supply_v;
  bool n = false, p = false;
  for (const auto& d : j.devices) {
    if (!n && d.model == "sky130_fd_pr__nfet_01v8") j.probe_nfet_delvto = mss.delvto(d.model, d.w, d.l, 0.0), n = true;
    if (!p && d.model == "sky130_fd_pr__pfet_01v8_hvt") j.probe_pfet_delvto = mss.delvto(d.model, d.w, d.l, 0.0), p = true;
  }
  j.deck = "deck.sp";
  j.samples = "samples.tsv";
  const std::string edited = dir + "/job_ss.tsv";
  spice::writeJob(edited, j);
  const auto r = gbw::testing::runInChild([&](std::ostream& rep) {
    spice::WorkerBench b(edited, dir);
    b.load();
    b.probe();
    rep << "FAIL the probe passed a tt deck for corner ss\n";
  });
  ASSERT_TRUE(r.exited) << r.describe();
  EXPECT_EQ(r.code, gbw::testing::kChildError) << r.describe();
  EXPECT_NE(r.out.find("corner probe failed for corner ss"), std::string::npos) << r.out;
  EXPECT_NE(r.out.find("circuit temperature (degC) reads " + num(tt.temperature_c)), std::string::npos) << r.out;
  EXPECT_NE(r.out.find("supply @vsupply[dc] (V) reads " + num(tt.supply_v)), std::string::npos) << r.out;
  // The ss section's nominal threshold shift of the nfet differs from tt's: the probe names it.
  const stats::MismatchModel mtt = stats::MismatchModel::load(kit::Kit::find("sky130A").combinedModelLibrary(), tt.section);
  ASSERT_NE(mss.delvto("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 0), mtt.delvto("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 0));
  EXPECT_NE(r.out.find("sky130_fd_pr__nfet_01v8[delvto] (section " + ss.section + ") reads"), std::string::npos) << r.out;
}
