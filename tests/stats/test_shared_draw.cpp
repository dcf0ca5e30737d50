// The shared draw of the GuardbandWatch specification, section 4: a sample is one draw of z per
// device of the cell, applied through the kit's expression to that device in every grid-point
// copy of the deck. After applySample(k) every copy (rising and falling, every slew and load)
// must hold the same delvto, equal to the kit's nominal plus coefficient x z.
//
// This executable holds this one test and runs its ngspice session in its own process. No corner
// probe runs before the readback, so that a failure names the copies that differ.
#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "prepared.h"
#include "spice/session.h"
#include "spice/worker.h"
#include "stats/mismatch.h"
#include "stats/samples.h"

using namespace gbw;

TEST(SharedDraw, EveryGridPointCopyHoldsTheSameDraw) {
  const std::string dir = gbw::testing::freshDir("shared_draw");
  const bench::Prepared pr = gbw::testing::prepareOr4(dir, 4);
  const stats::SampleSet ss = stats::readSamples(pr.result.samples_path);
  const spice::Job job = spice::readJob(pr.job_path);
  ASSERT_EQ(job.corner, "tt");
  ASSERT_GT(job.n_slews, 1u);
  ASSERT_GT(job.n_loads, 1u);
  ASSERT_EQ(ss.devices.size(), job.devices.size());
  // The kit's own expression for the job's section, read from the kit's model files.
  const kit::Kit kt = kit::Kit::find("sky130A");
  const stats::MismatchModel mm = stats::MismatchModel::load(kt.combinedModelLibrary(), job.section);

  spice::WorkerBench b(pr.job_path, dir);
  b.load();
  const std::size_t copies = 2 * job.n_slews * job.n_loads;
  std::size_t checked = 0;
  for (const std::size_t k : {std::size_t{1}, std::size_t{3}}) {
    b.applySample(k);
    for (std::size_t d = 0; d < job.devices.size(); ++d) {
      const auto& dev = job.devices[d];
      const double want = mm.delvto(dev.model, dev.w, dev.l, 0.0) + mm.coefficient(dev.model, dev.w, dev.l) * ss.z[k][d];
      // Every copy's value, grouped: one group means one shared draw.
      std::map<double, std::vector<std::string>> groups;
      for (int copy = 0; copy < 2; ++copy)
        for (std::size_t i = 0; i < job.n_slews; ++i)
          for (std::size_t j = 0; j < job.n_loads; ++j) {
            groups[b.readDelvto(copy, i, j, d)].push_back(std::string(copy == 0 ? "xr" : "xf") + std::to_string(i) + "_" +
                                                          std::to_string(j));
            ++checked;
          }
      if (groups.size() != 1) {
        std::ostringstream m;
        m << "sample " << k << ", device " << dev.name << " (" << dev.model << " " << dev.w << "/" << dev.l << "): "
          << groups.size() << " different delvto values over " << copies << " grid-point copies (kit nominal + coefficient x z = "
          << want << " V):";
        std::size_t shown = 0;
        for (const auto& [v, names] : groups) {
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
      const double got = groups.begin()->first;
      EXPECT_NEAR(got, want, 1e-9) << "sample " << k << ", device " << dev.name << ": all " << copies
                                   << " copies hold " << got << " V, the kit's nominal + coefficient x z is " << want
                                   << " V (z = " << ss.z[k][d] << ")";
    }
  }
  EXPECT_EQ(checked, 2 * copies * job.devices.size());
  EXPECT_EQ(b.session().deckLoads(), 1);
}
