// gbw: the GuardbandWatch main job.
//   gbw [run] [options]        characterize the embedded default (hd or4_2 A->X at tt) and sign off
//   gbw characterize [options] characterize only
//   gbw worker --job F --dir D --offset K --stride W   (started by the main job)
#include <unistd.h>

#include <climits>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "bench/benchmark.h"
#include "bench/characterize.h"
#include "bench/convergence.h"
#include "bench/signoff.h"
#include "core/error.h"
#include "liberty/model.h"
#include "spice/session.h"
#include "spice/worker.h"

namespace {

std::string selfPath(const char* argv0) {
  char buf[PATH_MAX];
  const ssize_t n = readlink("/proc/self/exe", buf, sizeof buf - 1);
  if (n > 0) {
    buf[n] = 0;
    return buf;
  }
  return argv0;
}

void usage() {
  std::cerr << "usage: gbw [run|characterize] [--library hd] [--cell or4_2] [--corner tt] [--related A] [--output X]\n"
               "           [--samples N] [--seed N] [--workers N] [--run-dir DIR] [--out FILE.lib] [--report FILE]\n"
               "           [--max-groups N]           the grouping rule's largest group count (default 16)\n"
               "           [--independent FILE.tsv]   reuse independent results of the same sample set\n"
               "       gbw check --lib FILE.lib --run-dir DIR [--workers N] [--report FILE]\n"
               "       gbw converge --run-dir DIR [--sample K] [--workers N] [--tsv a1.tsv]\n"
               "           A1 runs of a characterized run folder's group decks (nominal and sample K, own settings\n"
               "           and reference); the values go to DIR/a1.tsv\n"
               "       gbw bench [--run-dir run/bench] [--repeats 3] [--sample 0] [--workers N] [--tsv FILE] [cell options]\n"
               "           CPU per sample: (a) the single deck, (b) the group decks, (c) ngspice -b per grid point\n";
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> a(argv + 1, argv + argc);
  std::string cmd = "run";
  if (!a.empty() && a[0].rfind("--", 0) != 0) {
    cmd = a[0];
    a.erase(a.begin());
  }
  std::string cmdline = "gbw";
  for (int i = 1; i < argc; ++i) cmdline += std::string(" ") + argv[i];
  try {
    auto value = [&](std::size_t& i) -> std::string {
      if (i + 1 >= a.size()) throw gbw::Error("option " + a[i] + " needs a value");
      return a[++i];
    };
    if (cmd == "worker") {
      std::string job, dir;
      std::size_t offset = 0, stride = 1;
      bool serve = false;
      for (std::size_t i = 0; i < a.size(); ++i) {
        if (a[i] == "--serve") serve = true;
        else if (a[i] == "--job") job = value(i);
        else if (a[i] == "--dir") dir = value(i);
        else if (a[i] == "--offset") offset = std::stoul(value(i));
        else if (a[i] == "--stride") stride = std::stoul(value(i));
        else throw gbw::Error("unknown worker option " + a[i]);
      }
      // Served: commands on stdin, answers on file descriptor 3 (see spice/serve.h).
      if (serve) return gbw::spice::serveWorker(job, dir, 0, 3);
      try {
        return gbw::spice::runWorker(job, dir, offset, stride, false);
      } catch (const gbw::spice::ControlledExit& e) {
        std::cerr << "error: " << e.what() << "\n";
        return gbw::spice::kExitControlled;
      } catch (const std::exception& e) {
        std::cerr << "error: " << e.what() << "\n";
        return gbw::spice::kExitFailed;
      }
    }
    gbw::bench::Options o;
    o.program = selfPath(argv[0]);
    o.command_line = cmdline;
    o.run_dir = "run/main";
    std::string report;
    std::string lib_in, independent, out_tsv;
    gbw::bench::BenchOptions bo;
    std::size_t sample = 0;
    if (cmd == "bench") o.run_dir = "run/bench";
    for (std::size_t i = 0; i < a.size(); ++i) {
      if (a[i] == "--library") o.library = value(i);
      else if (a[i] == "--cell") o.cell = value(i);
      else if (a[i] == "--corner") o.corner = value(i);
      else if (a[i] == "--related") o.related_pin = value(i);
      else if (a[i] == "--output") o.output_pin = value(i);
      else if (a[i] == "--samples") o.samples = std::stoul(value(i));
      else if (a[i] == "--seed") o.seed = std::stoull(value(i));
      else if (a[i] == "--workers") o.workers = std::stoul(value(i));
      else if (a[i] == "--run-dir") o.run_dir = value(i);
      else if (a[i] == "--out") o.out_lib = value(i);
      else if (a[i] == "--report") report = value(i);
      else if (a[i] == "--max-groups") o.max_groups = std::stoul(value(i));
      else if (a[i] == "--lib") lib_in = value(i);
      else if (a[i] == "--independent") independent = value(i);
      else if (a[i] == "--sample") sample = bo.sample = std::stoul(value(i));
      else if (a[i] == "--repeats") bo.repeats = std::stoul(value(i));
      else if (a[i] == "--tsv") out_tsv = bo.out_tsv = value(i);
      else if (a[i] == "--help" || a[i] == "-h") {
        usage();
        return 0;
      } else
        throw gbw::Error("unknown option " + a[i]);
    }
    if (cmd == "characterize" || cmd == "run") {
      const auto r = gbw::bench::characterize(o);
      std::cout << "wrote " << r.liberty_path << "\n";
      const auto& p = r.perf;
      std::printf("performance: %zu samples, %zu group decks, %zu worker tasks, %zu at a time, %d deck loads (%.2f s each, at most %d per worker), "
                  "plan %.1f s; per sample over every group deck: draw application %.3f s, transient %.2f s, measurement %.3f s; whole run %.1f s\n",
                  p.samples, p.groups, p.tasks, p.workers, p.deck_loads, p.deck_load_s, p.most_loads_in_a_worker, p.plan_s, p.alter_s,
                  p.transient_s, p.measure_s, p.wall_s);
      if (cmd == "characterize") return 0;
      gbw::bench::SignOffInputs in{r.liberty_path, o.run_dir, independent};
      const auto verdicts = gbw::bench::signOff(o, in, report);
      if (gbw::signoff::allPass(verdicts)) return 0;
      // Specification, section 6: a cell that misses a limit is left out of the written library
      // whole; the library as characterized is kept beside it for inspection.
      const auto lib = gbw::liberty::readLibraryFile(r.liberty_path);
      std::vector<std::string> left_out;
      const auto kept = gbw::bench::withoutFailedCells(lib, verdicts, &left_out);
      if (kept.cells.size() != lib.cells.size()) {
        std::rename(r.liberty_path.c_str(), (r.liberty_path + ".failed").c_str());
        gbw::liberty::writeLibraryFile(r.liberty_path, kept,
                                       {"GuardbandWatch library with the cells that missed a limit left out (specification, section 6).",
                                        "Left out: see " + o.run_dir + "/left_out.tsv; the library as characterized is " + r.liberty_path + ".failed."});
        std::ofstream f(o.run_dir + "/left_out.tsv");
        f << "cell\tgate\titem\tmeasured\tlimit\n";
        for (const auto& l : left_out) f << l << "\n";
        std::cerr << "left out of " << r.liberty_path << ": " << left_out.size() << " failed verdicts; see " << o.run_dir << "/left_out.tsv\n";
      }
      return 1;
    }
    if (cmd == "converge") {
      const std::string out = out_tsv.empty() ? o.run_dir + "/a1.tsv" : out_tsv;
      const std::size_t rows = gbw::bench::convergenceRuns(o.program, o.run_dir, sample, std::max<std::size_t>(1, o.workers), out);
      std::cout << "wrote " << rows << " convergence values to " << out << "\n";
      return 0;
    }
    if (cmd == "bench") return gbw::bench::runBenchmark(o, bo);
    if (cmd == "check") {
      if (lib_in.empty()) throw gbw::Error("check needs --lib");
      gbw::bench::SignOffInputs in{lib_in, o.run_dir, independent};
      return gbw::signoff::allPass(gbw::bench::signOff(o, in, report)) ? 0 : 1;
    }
    usage();
    return 2;
  } catch (const std::exception& e) {
    std::cerr << "error: " << e.what() << "\n";
    return 1;
  }
}
