#include "bench/convergence.h"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <mutex>
#include <sstream>
#include <vector>

#include "bench/plan.h"
#include "core/error.h"
#include "core/text.h"
#include "decks/groups.h"
#include "signoff/gates/gates.h"
#include "spice/serve.h"

namespace gbw::bench {
namespace {

std::string num(double v) { return exactNumber(v); }

}  // namespace

std::size_t convergenceRuns(const std::string& program, const std::string& run_dir, std::size_t sample,
                            std::size_t parallel, const std::string& out_tsv) {
  const auto groups = decks::readGroups(run_dir + "/groups.tsv");
  std::vector<std::string> text(groups.size());
  std::mutex io;
  parallelFor(groups.size(), parallel, [&](std::size_t g) {
    const auto& gp = groups[g];
    const std::string id = std::to_string(gp.id);
    const spice::RunSettings own{gp.setting.tmax_ps, gp.setting.tmax_ps, gp.setting.reltol};
    const double rt = gp.setting.tmax_ps * signoff::kA1StepRatio;
    const spice::RunSettings ref{rt, rt, gp.setting.reltol * signoff::kA1ReltolRatio};
    spice::ServedWorker w(program, run_dir + "/group_" + id + "/job.tsv", run_dir + "/a1/group_" + id);
    std::ostringstream o;
    for (std::size_t pass = 0; pass <= kA1MonteCarloSamples; ++pass) {
      std::string run;
      if (pass == 0) {
        w.nominal();
        run = "nominal";
      } else {
        const std::size_t k = sample + pass - 1;
        w.sample(k);
        run = "sample " + std::to_string(k);
      }
      const spice::ServedRun a = w.run(&own);
      const spice::ServedRun b = w.run(&ref);
      if (a.copies.size() != b.copies.size()) throw Error("group " + id + ": the two runs measured different copies");
      for (std::size_t k = 0; k < a.copies.size(); ++k) {
        if (a.copies[k].tag != b.copies[k].tag) throw Error("group " + id + ": the two runs measured different copies");
        const std::string tail = '\t' + num(own.tmax_ps) + '\t' + num(own.reltol) + '\t' + num(ref.tmax_ps) + '\t' + num(ref.reltol) + '\n';
        o << id << '\t' << run << '\t' << a.copies[k].tag << "\tdelay\t" << num(a.copies[k].delay_ns) << '\t'
          << num(b.copies[k].delay_ns) << tail;
        o << id << '\t' << run << '\t' << a.copies[k].tag << "\ttransition\t" << num(a.copies[k].transition_ns) << '\t'
          << num(b.copies[k].transition_ns) << tail;
      }
    }
    text[g] = o.str();
    std::lock_guard<std::mutex> lk(io);
    std::cerr << "convergence: group " << id << " (" << gp.copies.size() << " copies) done\n";
  });
  std::ofstream f(out_tsv);
  f << "# A1 convergence runs (specification, section 5) of the run folder's groups.tsv: each group deck's nominal run and\n"
    << "# " << kA1MonteCarloSamples << " Monte-Carlo sample(s) from sample " << sample << ", at its own settings and at the reference (largest step x " << signoff::kA1StepRatio
    << ", reltol x " << signoff::kA1ReltolRatio << ").\n";
  f << "group\trun\tcopy\tquantity\tvalue_ns\treference_ns\ttmax_ps\treltol\tref_tmax_ps\tref_reltol\n";
  std::size_t rows = 0;
  for (const auto& t : text) {
    f << t;
    for (char c : t) rows += c == '\n';
  }
  if (!f) throw Error("cannot write " + out_tsv);
  return rows;
}

}  // namespace gbw::bench
