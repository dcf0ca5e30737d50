// The shared draw of the GuardbandWatch specification, section 4: a sample is one draw of z per
// device of the cell, applied through the kit's expression to that device in every grid-point
// copy of every arc in every deck. The copies of the prepared or4_2's four arcs (A, B, C, D -> X,
// 4 x 98) are written into three group decks (a split made up for the test, mixing the arcs: the
// draw does not depend on how copies are grouped); each deck is loaded in its own process (one
// ngspice session per process), samples 1 and 3 are applied, and every copy's delvto is read
// back. Over all three decks, every device must hold one value per sample, equal to the kit's
// nominal plus coefficient x z.
//
// This executable holds this one test. No corner probe runs before the readback, so that a
// failure names the copies that differ.
#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "../spice/child.h"
#include "kit/kit.h"
#include "prepared.h"
#include "spice/session.h"
#include "spice/worker.h"
#include "stats/mismatch.h"
#include "stats/samples.h"

using namespace gbw;

TEST(SharedDraw, EveryGridPointCopyOfEveryGroupDeckHoldsTheSameDraw) {
  const std::string dir = gbw::testing::freshDir("shared_draw");
  const bench::Prepared pr = gbw::testing::prepareOr4(dir, 4);
  const stats::SampleSet ss = stats::readSamples(pr.result.samples_path);
  const spice::Job job = spice::readJob(pr.job_path);
  ASSERT_EQ(job.corner, "tt");
  ASSERT_EQ(job.arcs.size(), 4u);
  for (const auto& a : job.arcs) {
    ASSERT_GT(a.n_slews, 1u);
    ASSERT_GT(a.n_loads, 1u);
  }
  ASSERT_EQ(ss.devices.size(), job.devices.size());
  // Three group decks: copy k of every arc's grids in deck k % 3.
  const auto all = decks::allCopies(pr.specs());
  ASSERT_EQ(all.size(), 4u * 98u);
  std::vector<std::vector<decks::Copy>> groups(3);
  for (std::size_t k = 0; k < all.size(); ++k) groups[k % 3].push_back(all[k]);
  std::vector<std::string> jobs;
  for (std::size_t g = 0; g < groups.size(); ++g)
    jobs.push_back(bench::writeDeckJob(pr, dir + "/group_" + std::to_string(g), groups[g], decks::pilotTimeSteps(), decks::DeckEnd{},
                                       "shared-draw test group " + std::to_string(g)));
  // The kit's own expression for the job's section, read from the kit's model files.
  const kit::Kit kt = kit::Kit::find("sky130A");
  const stats::MismatchModel mm = stats::MismatchModel::load(kt.combinedModelLibrary(), job.section);

  // (sample, device) -> value -> copies holding it ("g1:xr3_4").
  std::map<std::pair<std::size_t, std::size_t>, std::map<double, std::vector<std::string>>> seen;
  std::size_t checked = 0;
  for (std::size_t g = 0; g < jobs.size(); ++g) {
    const auto r = gbw::testing::runInChild([&](std::ostream& rep) {
      spice::WorkerBench b(jobs[g], dir + "/group_" + std::to_string(g));
      b.load();
      for (const std::size_t k : {std::size_t{1}, std::size_t{3}}) {
        b.applySample(k);
        for (const auto& c : groups[g])
          for (std::size_t d = 0; d < job.devices.size(); ++d) {
            char v[40];
            std::snprintf(v, sizeof v, "%.17g", b.readDelvto(c.input_rise ? 0 : 1, c.i, c.j, d, c.arc));
            rep << "value " << k << ' ' << d << ' ' << c.tag() << ' ' << v << '\n';
          }
      }
      rep << "loads " << b.session().deckLoads() << '\n';
    });
    ASSERT_TRUE(r.ok()) << r.describe();
    std::istringstream in(r.out);
    std::size_t rows = 0;
    for (std::string l; std::getline(in, l);) {
      std::istringstream f(l);
      std::string word;
      f >> word;
      if (word == "loads") {
        int n = 0;
        f >> n;
        EXPECT_EQ(n, 1) << "group deck " << g << " was loaded " << n << " times";
        continue;
      }
      if (word != "value") continue;
      std::size_t k = 0, d = 0;
      std::string tag;
      double v = 0;
      ASSERT_TRUE(static_cast<bool>(f >> k >> d >> tag >> v)) << l;
      seen[{k, d}][v].push_back("g" + std::to_string(g) + ":x" + tag);
      ++rows;
    }
    EXPECT_EQ(rows, 2 * groups[g].size() * job.devices.size()) << "group deck " << g;
    checked += rows;
  }
  for (const auto& [key, values] : seen) {
    const auto [k, d] = key;
    const auto& dev = job.devices[d];
    const double want = mm.delvto(dev.model, dev.w, dev.l, 0.0) + mm.coefficient(dev.model, dev.w, dev.l) * ss.z[k][d];
    if (values.size() != 1) {
      std::ostringstream m;
      m << "sample " << k << ", device " << dev.name << " (" << dev.model << " " << dev.w << "/" << dev.l << "): " << values.size()
        << " different delvto values over " << all.size() << " copies in " << groups.size()
        << " group decks (kit nominal + coefficient x z = " << want << " V):";
      std::size_t shown = 0;
      for (const auto& [v, names] : values) {
        if (++shown > 6) {
          m << "\n  ...";
          break;
        }
        m << "\n  " << v << " V in " << names.size() << " copies:";
        for (std::size_t q = 0; q < names.size() && q < 6; ++q) m << ' ' << names[q];
        if (names.size() > 6) m << " ...";
      }
      ADD_FAILURE() << m.str();
      continue;
    }
    const double got = values.begin()->first;
    EXPECT_NEAR(got, want, 1e-9) << "sample " << k << ", device " << dev.name << ": all " << all.size() << " copies hold " << got
                                 << " V, the kit's nominal + coefficient x z is " << want << " V (z = " << ss.z[k][d] << ")";
  }
  EXPECT_EQ(seen.size(), 2 * job.devices.size());
  EXPECT_EQ(checked, 2 * all.size() * job.devices.size());
}
