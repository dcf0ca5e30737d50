// gbw: the GuardbandWatch main job. Options are parsed with CLI11; every subcommand has its own
// --help, and a bad value is refused with a message that names the option.
//   gbw [run] [options]        characterize the embedded default (hd or4_2, every arc, at tt) and sign off
//   gbw library [options]      the main job over a cell set: every cell characterized and signed
//                              off, the library of the cells that pass, its gates and report
//   gbw sample-file ...        a small file of one arc's measured samples from a run folder
//   gbw sample-check ...       a sample file run through the writer, judged by L9 and F8sense
//   gbw characterize [options] characterize only
//   gbw check --lib FILE ...   sign off a written library against its run folder
//   gbw converge ...           A1 runs of a characterized run folder's group decks
//   gbw bench ...              the benchmark of the cost per sample
//   gbw vectors --cell C ...   the worst side-input vector of every arc (pilot of every candidate, no Monte Carlo)
//   gbw worker --job F --dir D --offset K --stride W [--serve]   (started by the main job)
// `gbw` alone, or with options but no subcommand, runs `run`.
#include <unistd.h>

#include <CLI/CLI.hpp>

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
#include "bench/library.h"
#include "bench/plan.h"
#include "bench/samplefile.h"
#include "bench/signoff.h"
#include "bench/worstvector.h"
#include "core/error.h"
#include "core/fs.h"
#include "core/paths.h"
#include "kit/kit.h"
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

// Largest sample count the command line takes: the sample table (samples x devices) is held in
// memory by every worker; the specification asks for 100 (CI) and at least 400 (moment format).
constexpr long long kMaxSamples = 100000;
constexpr long long kMaxWorkers = 256;
constexpr long long kMaxGroups = 1000;

// The options every characterizing subcommand shares (cell, arc, corner, samples, ...).
struct CellOptions {
  // related/output empty: every shipped arc of the cell (the main job).
  std::string library = "hd", cell = "or4_2", corner = "tt", related, output;
  long long samples = static_cast<long long>(gbw::bench::kCiSamples);
  std::uint64_t seed = gbw::bench::kCiSeed;
  long long workers = 2, max_groups = static_cast<long long>(gbw::bench::Options{}.max_groups);
  std::string run_dir;
};

const CLI::Validator& libraryName() {
  static const CLI::Validator v(
      [](std::string& s) -> std::string {
        try {
          gbw::kit::parseLibrary(s);
          return "";
        } catch (const std::exception&) {
          return "'" + s + "' is not a cell library (hd or hdll)";
        }
      },
      "hd|hdll");
  return v;
}

// A whole number from lo to hi, checked before conversion so that the message says what was
// wrong: "--samples: 'abc' is not a whole number", "--samples: -5 is below the least value 2".
CLI::Validator count(long long lo, long long hi) {
  return CLI::Validator(
      [lo, hi](std::string& s) -> std::string {
        std::size_t used = 0;
        long long v = 0;
        try {
          v = std::stoll(s, &used, 10);
        } catch (const std::out_of_range&) {
          return "'" + s + "' is out of range (" + std::to_string(lo) + " to " + std::to_string(hi) + ")";
        } catch (const std::exception&) {
          used = 0;
        }
        if (s.empty() || used != s.size()) return "'" + s + "' is not a whole number";
        if (v < lo) return s + " is below the least value " + std::to_string(lo);
        if (v > hi) return s + " is above the largest value " + std::to_string(hi);
        return "";
      },
      "INT in " + std::to_string(lo) + ".." + std::to_string(hi));
}

std::vector<std::string> cornerNames() {
  std::vector<std::string> n;
  for (const auto& c : gbw::kit::corners()) n.push_back(c.name);
  return n;
}

void addCellOptions(CLI::App* a, CellOptions& c, bool with_samples, bool with_workers = true) {
  a->add_option("--library", c.library, "cell library")->check(libraryName())->capture_default_str();
  a->add_option("--cell", c.cell, "cell (short name, e.g. or4_2)")->capture_default_str();
  a->add_option("--corner", c.corner, "corner of the specification, section 3")->check(CLI::IsMember(cornerNames()))->capture_default_str();
  a->add_option("--related", c.related, "characterize only the arc(s) of this related (input) pin (default: every shipped arc)");
  a->add_option("--output", c.output, "characterize only the arc(s) to this output pin (default: every output)");
  if (with_samples) {
    a->add_option("--samples", c.samples, "Monte-Carlo samples (2 to 100000)")->check(count(2LL, kMaxSamples))->capture_default_str();
    a->add_option("--seed", c.seed, "seed of the sample set")->capture_default_str();
    a->add_option("--max-groups", c.max_groups, "the grouping rule's largest group count")->check(count(1LL, kMaxGroups))->capture_default_str();
  }
  if (with_workers)
    a->add_option("--workers", c.workers, "worker processes at a time (1 to 256)")->check(count(1LL, kMaxWorkers))->capture_default_str();
}

gbw::bench::Options benchOptions(const CellOptions& c, const std::string& program, const std::string& cmdline) {
  gbw::bench::Options o;
  o.program = program;
  o.command_line = cmdline;
  o.library = c.library;
  o.cell = c.cell;
  o.corner = c.corner;
  o.related_pin = c.related;
  o.output_pin = c.output;
  o.samples = static_cast<std::size_t>(c.samples);
  o.seed = c.seed;
  o.workers = static_cast<std::size_t>(c.workers);
  o.max_groups = static_cast<std::size_t>(c.max_groups);
  o.run_dir = c.run_dir;
  return o;
}

void printPerformance(const gbw::bench::Result& r) {
  const auto& p = r.perf;
  std::printf("performance: %zu samples, %zu group decks, %zu worker tasks, %zu at a time, %d deck loads (%.2f s each, at most %d per worker), "
              "plan %.1f s; per sample over every group deck: draw application %.3f s, transient %.2f s, measurement %.3f s; whole run %.1f s\n",
              p.samples, p.groups, p.tasks, p.workers, p.deck_loads, p.deck_load_s, p.most_loads_in_a_worker, p.plan_s, p.alter_s,
              p.transient_s, p.measure_s, p.wall_s);
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> args(argv + 1, argv + argc);
  // `gbw` alone, or options without a subcommand, is the main job: `gbw run ...`.
  if (args.empty() || (args[0].size() > 1 && args[0][0] == '-' && args[0] != "-h" && args[0] != "--help"))
    args.insert(args.begin(), "run");
  std::string cmdline = "gbw";
  for (int i = 1; i < argc; ++i) cmdline += std::string(" ") + argv[i];

  CLI::App app{"gbw: GuardbandWatch, statistical timing (LVF sigma) of sky130 standard cells with ngspice.\n"
               "Without a subcommand it runs `gbw run` on the embedded default (hd or4_2, every shipped arc, at tt)."};
  app.name("gbw");
  app.require_subcommand(1, 1);

  CellOptions run_c, char_c, check_c, bench_c;
  std::string run_out, run_report, run_independent, char_out;
  run_c.run_dir = "run/main";
  char_c.run_dir = "run/main";
  check_c.run_dir = "run/main";
  bench_c.run_dir = "run/bench";

  CLI::App* run = app.add_subcommand("run", "characterize the cell's arcs and sign the written library off (the main job)");
  addCellOptions(run, run_c, true);
  run->add_option("--run-dir", run_c.run_dir, "run folder (created; resumed when it holds the same run)")->capture_default_str();
  run->add_option("--out", run_out, "the written Liberty (default: in the run folder)");
  run->add_option("--report", run_report, "the sign-off report to write");
  run->add_option("--independent", run_independent,
                  "reuse the independent results of the same sample set: a folder such as a complete run's signoff/independent "
                  "(<arc folder>/independent.tsv and points.tsv per arc)")->check(CLI::ExistingDirectory);

  gbw::bench::LibraryJobOptions lib_o;
  long long lib_samples = static_cast<long long>(lib_o.samples), lib_workers = 2,
            lib_groups = static_cast<long long>(lib_o.max_groups);
  std::string lib_cells;
  {
    std::string def;
    for (const auto& c : lib_o.cells) def += (def.empty() ? "" : ",") + c;
    lib_cells = def;
  }
  CLI::App* libjob = app.add_subcommand("library", "the main job over a cell set: each cell characterized and signed off, "
                                                   "the library of the cells that pass, its gates and its report");
  libjob->add_option("--library", lib_o.library, "cell library")->check(libraryName())->capture_default_str();
  libjob->add_option("--corner", lib_o.corner, "corner of the specification, section 3")->check(CLI::IsMember(cornerNames()))->capture_default_str();
  libjob->add_option("--cells", lib_cells, "cells, comma separated (short names)")->capture_default_str();
  libjob->add_option("--samples", lib_samples, "Monte-Carlo samples per cell (2 to 100000)")->check(count(2LL, kMaxSamples))->capture_default_str();
  libjob->add_option("--seed", lib_o.seed, "seed of the sample set")->capture_default_str();
  libjob->add_option("--max-groups", lib_groups, "the grouping rule's largest group count")->check(count(1LL, kMaxGroups))->capture_default_str();
  libjob->add_option("--workers", lib_workers, "worker processes at a time (1 to 256)")->check(count(1LL, kMaxWorkers))->capture_default_str();
  libjob->add_option("--run-dir", lib_o.run_dir, "run folder (a folder per cell in it; resumed when it holds the same runs)")->capture_default_str();
  libjob->add_option("--out", lib_o.out_lib, "the written library (default: <run folder>/sky130_fd_sc_<library>__<corner>.lib)");
  libjob->add_option("--report", lib_o.report, "the library's report (default: <run folder>/report.tsv)");
  libjob->add_option("--reuse", lib_o.reuse_root,
                     "an earlier library job's run folder of the same sample set: each cell's independent results there are reused")
      ->check(CLI::ExistingDirectory);

  std::string sf_run, sf_arc, sf_out, sc_file, sc_dir, sc_report;
  long long sf_samples = 3;
  CLI::App* sfile = app.add_subcommand("sample-file", "write a small file of one arc's measured samples from a characterized run folder");
  sfile->add_option("--run-dir", sf_run, "a characterized run folder")->required()->check(CLI::ExistingDirectory);
  sfile->add_option("--arc", sf_arc, "the arc, related>output (A>Y)")->required();
  sfile->add_option("--samples", sf_samples, "the first samples taken (2 to 100000)")->check(count(2LL, kMaxSamples))->capture_default_str();
  sfile->add_option("--out", sf_out, "the sample file to write")->required();
  CLI::App* scheck = app.add_subcommand("sample-check", "run a sample file through the writer and judge it (L9, F8sense)");
  scheck->add_option("--file", sc_file, "the sample file")->required();
  scheck->add_option("--out-dir", sc_dir, "folder of the written library")->required();
  scheck->add_option("--report", sc_report, "the report to write");

  CLI::App* chr = app.add_subcommand("characterize", "characterize the cell's arcs only (no sign-off)");
  addCellOptions(chr, char_c, true);
  chr->add_option("--run-dir", char_c.run_dir, "run folder (created; resumed when it holds the same run)")->capture_default_str();
  chr->add_option("--out", char_out, "the written Liberty (default: in the run folder)");

  std::string check_lib, check_report, check_independent;
  CLI::App* chk = app.add_subcommand("check", "sign off a written library against its characterization's run folder");
  addCellOptions(chk, check_c, false);
  chk->add_option("--lib", check_lib, "the written Liberty to check")->required()->check(CLI::ExistingFile);
  chk->add_option("--run-dir", check_c.run_dir, "the characterization's run folder")->check(CLI::ExistingDirectory)->capture_default_str();
  chk->add_option("--report", check_report, "the sign-off report to write");
  chk->add_option("--independent", check_independent,
                  "reuse the independent results of the same sample set: a folder such as a complete run's signoff/independent "
                  "(<arc folder>/independent.tsv and points.tsv per arc)")->check(CLI::ExistingDirectory);

  std::string conv_dir = "run/main", conv_tsv;
  long long conv_sample = 0, conv_workers = 2;
  CLI::App* conv = app.add_subcommand("converge", "A1 runs of a characterized run folder's group decks (nominal and one sample, own settings and reference)");
  conv->add_option("--run-dir", conv_dir, "a characterized run folder (its groups.tsv)")->check(CLI::ExistingDirectory)->capture_default_str();
  conv->add_option("--sample", conv_sample, "the Monte-Carlo sample run beside the nominal run")->check(count(0LL, kMaxSamples - 1))->capture_default_str();
  conv->add_option("--workers", conv_workers, "group decks at a time (1 to 256)")->check(count(1LL, kMaxWorkers))->capture_default_str();
  conv->add_option("--tsv", conv_tsv, "the values (default: <run folder>/a1.tsv)");

  gbw::bench::BenchOptions bo;
  long long bench_repeats = 3, bench_sample = 0;
  CLI::App* bench = app.add_subcommand("bench", "CPU per sample: (a) one arc's single deck, (b) the group decks of every arc, (c) ngspice -b per grid point");
  addCellOptions(bench, bench_c, true);
  bench->add_option("--run-dir", bench_c.run_dir, "run folder of the benchmark")->capture_default_str();
  bench->add_option("--repeats", bench_repeats, "repetitions (3 to 1000)")->check(count(3LL, 1000LL))->capture_default_str();
  bench->add_option("--sample", bench_sample, "the sample simulated in every repetition")->check(count(0LL, kMaxSamples - 1))->capture_default_str();
  bench->add_option("--tsv", bo.out_tsv, "the figures (default: <run folder>/bench.tsv)");
  bench->add_option("--figures", bo.figures, "which figures run: letters of a, b, c with b among them")->capture_default_str();

  CellOptions vec_c;
  vec_c.run_dir = "run/vectors";
  std::string vec_pdk_root;
  CLI::App* vec = app.add_subcommand(
      "vectors", "the worst side-input vector of each arc: every candidate vector's single deck run nominally (the pilot), the "
                 "largest mean delay per output edge chosen; writes <run>/vectors.tsv and <run>/pilot/pilot.tsv (no Monte Carlo)");
  addCellOptions(vec, vec_c, false);
  vec->add_option("--run-dir", vec_c.run_dir, "run folder (created; resumed when it holds the same run)")->capture_default_str();
  vec->add_option("--pdk-root", vec_pdk_root, "the kit's root (default: $PDK_ROOT)")->check(CLI::ExistingDirectory);
  bool vec_check = false;
  std::string vec_report;
  vec->add_flag("--check", vec_check,
                "then the worst-vector check (gate WV): gbw-independent --vectors runs every candidate nominally by its own "
                "code, and the bench's pick per arc and output edge is judged; exit status 1 when a verdict fails");
  vec->add_option("--report", vec_report, "the check's report (default: <run>/worst_vector.tsv)");

  std::string wjob, wdir;
  long long woffset = 0, wstride = 1;
  bool wserve = false;
  CLI::App* worker = app.add_subcommand("worker", "one worker process (started by the main job)");
  worker->add_option("--job", wjob, "the job file")->required()->check(CLI::ExistingFile);
  worker->add_option("--dir", wdir, "the worker's own run folder")->required();
  worker->add_option("--offset", woffset, "its samples k with k % stride == offset")->check(count(0LL, kMaxSamples - 1))->capture_default_str();
  worker->add_option("--stride", wstride, "see --offset")->check(count(1LL, kMaxSamples))->capture_default_str();
  worker->add_flag("--serve", wserve, "serve the loaded deck on command (stdin; answers on descriptor 3)");

  if (!args.empty() && args[0][0] != '-' && [&] { for (auto* sc : app.get_subcommands({})) if (sc->get_name() == args[0]) return false; return true; }()) {
    std::cerr << "gbw: unknown subcommand '" << args[0] << "' (run, library, sample-file, sample-check, characterize, check, converge, bench, vectors, worker; gbw --help)\n";
    return 2;
  }
  {
    std::vector<char*> av;
    av.push_back(argv[0]);
    for (auto& s : args) av.push_back(s.data());
    try {
      app.parse(static_cast<int>(av.size()), av.data());
      if (*worker && woffset >= wstride)
        throw CLI::ValidationError("--offset", "must be less than --stride (" + std::to_string(woffset) + " >= " + std::to_string(wstride) + ")");
    } catch (const CLI::ParseError& e) {
      return app.exit(e);
    }
  }

  const std::string program = selfPath(argv[0]);
  try {
    if (*worker) {
      // Served: commands on stdin, answers on file descriptor 3 (see spice/serve.h).
      if (wserve) return gbw::spice::serveWorker(wjob, wdir, 0, 3);
      try {
        return gbw::spice::runWorker(wjob, wdir, static_cast<std::size_t>(woffset), static_cast<std::size_t>(wstride), false);
      } catch (const gbw::spice::ControlledExit& e) {
        std::cerr << "error: " << e.what() << "\n";
        return gbw::spice::kExitControlled;
      } catch (const std::exception& e) {
        std::cerr << "error: " << e.what() << "\n";
        return gbw::spice::kExitFailed;
      }
    }
    if (*sfile) {
      gbw::bench::writeSampleFile(sf_run, sf_arc, static_cast<std::size_t>(sf_samples), sf_out,
                                  {"GuardbandWatch sample file: measured samples of one arc, written by " + gbw::portableText(cmdline, "") + ".",
                                   "Rows: run KEY VALUE; level TAG OUT_START_V OUT_END_V (the nominal pilot's output levels);",
                                   "sample K TAG OUTPUT_EDGE DELAY_NS TRANSITION_NS (docs/formats.md, \"Sample file\")."});
      std::cout << "wrote " << sf_out << "\n";
      return 0;
    }
    if (*scheck) {
      const auto v = gbw::bench::checkSampleFile(sc_file, sc_dir, sc_report);
      std::size_t fails = 0;
      for (const auto& x : v) {
        if (!x.pass) ++fails;
        std::cout << x.text() << "\n";
      }
      std::cout << "sample-check: " << (v.size() - fails) << " passed, " << fails << " failed\n";
      return gbw::signoff::allPass(v) ? 0 : 1;
    }
    if (*libjob) {
      lib_o.samples = static_cast<std::size_t>(lib_samples);
      lib_o.workers = static_cast<std::size_t>(lib_workers);
      lib_o.max_groups = static_cast<std::size_t>(lib_groups);
      lib_o.program = program;
      lib_o.command_line = cmdline;
      lib_o.cells.clear();
      std::string cur;
      for (char ch : lib_cells + ",") {
        if (ch == ',') {
          if (cur.empty()) throw gbw::Error("--cells: an empty cell name in '" + lib_cells + "'");
          lib_o.cells.push_back(cur);
          cur.clear();
        } else {
          cur += ch;
        }
      }
      const auto r = gbw::bench::runLibraryJob(lib_o);
      std::cout << "wrote " << r.library_path << " and " << r.report_path << "\n";
      return r.pass ? 0 : 1;
    }
    if (*chr) {
      gbw::bench::Options o = benchOptions(char_c, program, cmdline);
      o.out_lib = char_out;
      const auto r = gbw::bench::characterize(o);
      std::cout << "wrote " << r.liberty_path << "\n";
      printPerformance(r);
      return 0;
    }
    if (*run) {
      gbw::bench::Options o = benchOptions(run_c, program, cmdline);
      o.out_lib = run_out;
      const auto r = gbw::bench::characterize(o);
      std::cout << "wrote " << r.liberty_path << "\n";
      printPerformance(r);
      gbw::bench::SignOffInputs in{r.liberty_path, o.run_dir, run_independent};
      const auto verdicts = gbw::bench::signOff(o, in, run_report);
      if (gbw::signoff::allPass(verdicts)) return 0;
      // Specification, section 6: a cell that misses a limit is left out of the written library
      // whole; the library as characterized is kept beside it for inspection. Paths written into
      // these files are relative to the run folder or the repository (core/paths.h).
      const auto lib = gbw::liberty::readLibraryFile(r.liberty_path);
      std::vector<std::string> left_out;
      const auto kept = gbw::bench::withoutFailedCells(lib, verdicts, &left_out);
      if (kept.cells.size() != lib.cells.size()) {
        const std::string run_abs = gbw::absolutePath(o.run_dir);
        std::rename(r.liberty_path.c_str(), (r.liberty_path + ".failed").c_str());
        gbw::liberty::writeLibraryFile(
            r.liberty_path, kept,
            {"GuardbandWatch library with the cells that missed a limit left out (specification, section 6).",
             "Left out: see " + gbw::portablePath(run_abs + "/left_out.tsv", run_abs) + "; the library as characterized is " +
                 gbw::portablePath(r.liberty_path + ".failed", run_abs) + "."});
        std::ofstream f(o.run_dir + "/left_out.tsv");
        f << "cell\tgate\titem\tmeasured\tlimit\n";
        for (const auto& l : left_out) f << gbw::portableText(l, run_abs) << "\n";
        std::cerr << "left out of " << r.liberty_path << ": " << left_out.size() << " failed verdicts; see " << o.run_dir << "/left_out.tsv\n";
      }
      return 1;
    }
    if (*conv) {
      const std::string out = conv_tsv.empty() ? conv_dir + "/a1.tsv" : conv_tsv;
      const std::size_t rows = gbw::bench::convergenceRuns(program, conv_dir, static_cast<std::size_t>(conv_sample),
                                                           static_cast<std::size_t>(conv_workers), out);
      std::cout << "wrote " << rows << " convergence values to " << out << "\n";
      return 0;
    }
    if (*bench) {
      gbw::bench::Options o = benchOptions(bench_c, program, cmdline);
      bo.repeats = static_cast<std::size_t>(bench_repeats);
      bo.sample = static_cast<std::size_t>(bench_sample);
      return gbw::bench::runBenchmark(o, bo);
    }
    if (*vec) {
      if (!vec_pdk_root.empty()) setenv("PDK_ROOT", vec_pdk_root.c_str(), 1);
      gbw::bench::Options o = benchOptions(vec_c, program, cmdline);
      const auto r = gbw::bench::pickWorstVectors(o);
      for (std::size_t k = 0; k < r.arcs.size(); ++k) {
        const auto& a = r.arcs[k];
        for (const bool rise : {true, false}) {
          std::printf("%s %s (cell_%s): %s", a.name().c_str(), rise ? "rise" : "fall", rise ? "rise" : "fall", a.vectorOf(rise).c_str());
          std::printf(" of %zu:", a.candidates.size());
          for (std::size_t m = 0; m < a.candidates.size(); ++m)
            std::printf(" %s %s ns;", a.candidateText(m).c_str(),
                        gbw::bench::meanDelayText((rise ? a.mean_rise_ns : a.mean_fall_ns)[m]).c_str());
          std::printf("\n");
        }
        std::printf("%s observed sense %s\n", a.name().c_str(), r.observed_sense.at(k).c_str());
      }
      std::cout << "wrote " << r.vectors_path << " and " << r.pilot_path << "\n";
      if (!vec_check) return 0;
      // The worst-vector check: the independent program beside this one.
      const std::string dir = program.substr(0, program.rfind('/'));
      std::vector<gbw::signoff::Verdict> v = gbw::bench::checkWorstVectors(o.run_dir, dir, o.workers);
      if (v.empty())
        v.push_back(gbw::signoff::makeVerdict("WV", o.cell + " " + o.corner, false, "no arc of the cell has several candidate vectors",
                                              "an arc to check (gbw vectors --check is for cells with when-less groups of several vectors)"));
      const std::string report = vec_report.empty() ? o.run_dir + "/worst_vector.tsv" : vec_report;
      std::ofstream rf(report);
      rf << "# GuardbandWatch worst-vector check (gate WV): " << gbw::portableText(cmdline, "") << "\n# gate\tpass\titem\tmeasured\tlimit\n";
      std::size_t fails = 0;
      for (const auto& x : v) {
        if (!x.pass) ++fails;
        std::cout << x.text() << "\n";
        rf << x.gate << '\t' << (x.pass ? "PASS" : "FAIL") << '\t' << x.item << '\t' << x.measured << '\t' << x.limit << '\n';
      }
      if (!rf) throw gbw::Error("cannot write " + report);
      std::cout << "worst-vector check: " << (v.size() - fails) << " passed, " << fails << " failed; wrote " << report << "\n";
      return fails == 0 ? 0 : 1;
    }
    if (*chk) {
      gbw::bench::Options o = benchOptions(check_c, program, cmdline);
      gbw::bench::SignOffInputs in{check_lib, o.run_dir, check_independent};
      return gbw::signoff::allPass(gbw::bench::signOff(o, in, check_report)) ? 0 : 1;
    }
    std::cerr << "error: no subcommand\n";
    return 2;
  } catch (const std::exception& e) {
    std::cerr << "error: " << e.what() << "\n";
    return 1;
  }
}
