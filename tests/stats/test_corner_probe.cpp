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
    if (seen.size() != 2 * job.arcs.at(0).n_slews * job.arcs.at(0).n_loads) rep << "FAIL " << seen.size() << " grid points and edges measured\n";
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
  // Beside the first arc's single deck (pilot/a0/), whose deck it names.
  j.deck = "deck.sp";
  j.samples = "../../samples.tsv";
  const std::string edited = dir + "/pilot/a0/job_ss.tsv";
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

// One quantity just past its tolerance at a time (issue 6, item 7): on the loaded tt deck, the
// probe's comparison is run against copies of the job that each ask for one quantity 1.5 times its
// tolerance away, on each side (the section's parameter as the nominal delvto of the nfet and of
// the pfet_hvt, 1e-9 V; the supply, 1e-9 V; the temperature, 1e-6 degC): each throws naming that
// quantity and no other. At half the tolerance on each side, each passes. One deck load serves all.
TEST(CornerProbe, OneQuantityJustPastItsToleranceAtATime) {
  const std::string dir = gbw::testing::freshDir("probe_one_at_a_time");
  const bench::Prepared pr = gbw::testing::prepareOr4(dir, 2);
  const auto r = gbw::testing::runInChild([&](std::ostream& rep) {
    spice::WorkerBench b(pr.job_path, dir);
    b.load();
    const spice::Job& job = b.job();
    // The devices and copy the probe reads (WorkerBench::probe(): copy 0, first nfet, first pfet).
    std::size_t nf = job.devices.size(), pf = job.devices.size();
    for (std::size_t d = 0; d < job.devices.size(); ++d) {
      if (nf == job.devices.size() && job.devices[d].model == "sky130_fd_pr__nfet_01v8") nf = d;
      if (pf == job.devices.size() && job.devices[d].model == "sky130_fd_pr__pfet_01v8_hvt") pf = d;
    }
    if (nf == job.devices.size() || pf == job.devices.size() || job.copies.empty()) {
      rep << "FAIL the job has no nfet, pfet or copy\n";
      return;
    }
    const auto& c0 = job.copies[0];
    const int copy = c0.input_rise ? 0 : 1;
    const std::string nfet = b.delvtoPath(copy, c0.i, c0.j, nf, c0.arc), pfet = b.delvtoPath(copy, c0.i, c0.j, pf, c0.arc);
    rep << "nfet delvto read " << num(b.readDelvto(copy, c0.i, c0.j, nf, c0.arc)) << ", job " << num(job.probe_nfet_delvto) << "\n";
    rep << "pfet delvto read " << num(b.readDelvto(copy, c0.i, c0.j, pf, c0.arc)) << ", job " << num(job.probe_pfet_delvto) << "\n";
    spice::cornerProbe(b.session(), job, nfet, pfet);  // as asked: passes
    rep << "as asked: passed\n";
    struct Quantity {
      const char* name;
      double spice::Job::*field;
      double tol;
      std::string message;  // what the probe's message names
    };
    const Quantity qs[] = {
        {"nfet delvto", &spice::Job::probe_nfet_delvto, 1e-9, "nominal delvto of " + nfet},
        {"pfet delvto", &spice::Job::probe_pfet_delvto, 1e-9, "nominal delvto of " + pfet},
        {"supply", &spice::Job::supply_v, 1e-9, "supply @vsupply[dc]"},
        {"temperature", &spice::Job::temperature_c, 1e-6, "circuit temperature"},
    };
    for (const auto& q : qs)
      for (const double sign : {+1.0, -1.0}) {
        spice::Job past = job;
        past.*q.field += sign * 1.5 * q.tol;
        try {
          spice::cornerProbe(b.session(), past, nfet, pfet);
          rep << "FAIL " << q.name << " " << sign * 1.5 << " x tolerance passed\n";
        } catch (const Error& e) {
          const std::string m = e.what();
          std::size_t named = 0;
          for (const auto& other : qs) named += m.find(other.message) != std::string::npos;
          if (m.find(q.message) == std::string::npos || named != 1)
            rep << "FAIL " << q.name << " " << sign * 1.5 << " x tolerance: the message names " << named
                << " quantities: " << m << "\n";
          else
            rep << q.name << " " << sign * 1.5 << " x tolerance: " << m << "\n";
        }
        spice::Job inside = job;
        inside.*q.field += sign * 0.5 * q.tol;
        try {
          spice::cornerProbe(b.session(), inside, nfet, pfet);
        } catch (const Error& e) {
          rep << "FAIL " << q.name << " " << sign * 0.5 << " x tolerance failed: " << e.what() << "\n";
        }
      }
  });
  std::cout << r.out;
  EXPECT_TRUE(r.ok()) << r.describe();
  EXPECT_EQ(gbw::testing::failures(r.out), "") << r.out;
  EXPECT_NE(r.out.find("as asked: passed\n"), std::string::npos) << r.out;
}
