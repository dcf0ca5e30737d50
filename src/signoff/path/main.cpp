// gbw-path: the timed path of L12 (GuardbandWatch specification, sections 7 and 12).
// The path: --path or4_chain (default; three hd or4_2, A to X, B C D low) or --path read_port
// (inv_8 A>Y -> nor4_2 A>Y -> mux2_1 A0>X -> xor2_1 A>X, chain.h), its side inputs per output
// edge of a stage with --side "CELL rise|fall PIN=V ..." (read_port only; the defaults: nor4_2
// B C D low, mux2_1 A1=0 S=0 for both edges, xor2_1 B=0).
//   gbw-path direct  the direct transistor-level Monte Carlo of the path (`ngspice -b`), writing
//                    path_direct.tsv;
//   gbw-path sta     the path in OpenSTA on a written library, quantile 0 and 3, printing the
//                    arrivals of both output edges;
//   gbw-path check   gate L12: both OpenSTA sessions against path_direct.tsv, one verdict line per
//                    output edge and term; exit status 0 only when all four pass.
// Command lines parsed with CLI11; `gbw-path <command> --help` prints each one's options.
#include <CLI/CLI.hpp>

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>

#include "core/error.h"
#include "signoff/path/chain.h"
#include "signoff/path/direct.h"
#include "signoff/path/path.h"

namespace {

long wholeNumber(const std::string& opt, const std::string& v, long lo, long hi) {
  char* end = nullptr;
  errno = 0;
  const long x = std::strtol(v.c_str(), &end, 10);
  if (v.empty() || end != v.c_str() + v.size() || errno == ERANGE || x < lo || x > hi)
    throw gbw::Error("option " + opt + ": '" + v + "' is not a whole number from " +
                     std::to_string(lo) + " to " + std::to_string(hi));
  return x;
}

// The chain of --path (empty for or4_chain) with the --side options applied.
gbw::signoff::path::ChainSpec chainOf(const std::string& path, const std::vector<std::string>& sides,
                                      bool cell_given) {
  using namespace gbw::signoff::path;
  if (path == kOr4ChainPath) {
    if (!sides.empty())
      throw gbw::Error("option --side: the path or4_chain takes its side inputs from the shipped "
                       "function (B, C, D low); --side is for --path read_port");
    return {};
  }
  if (path != kReadPortPath)
    throw gbw::Error("option --path: '" + path + "' (known: " + kOr4ChainPath + ", " + kReadPortPath + ")");
  if (cell_given) throw gbw::Error("option --cell: the path read_port names its own cells");
  ChainSpec c = readPortChain();
  for (const auto& x : sides) applySideOption(c, x);
  return c;
}

double positiveNumber(const std::string& opt, const std::string& v) {
  char* end = nullptr;
  errno = 0;
  const double x = std::strtod(v.c_str(), &end);
  if (v.empty() || end != v.c_str() + v.size() || errno == ERANGE || !(x > 0) || x > 1e6)
    throw gbw::Error("option " + opt + ": '" + v + "' is not a number > 0");
  return x;
}

}  // namespace

int main(int argc, char** argv) {
  using namespace gbw::signoff::path;
  CLI::App app{
      "gbw-path: the timed paths of L12 (GuardbandWatch specification, sections 7 and 12): three\n"
      "hd or4_2 in a row (A to X, B, C, D low; --path or4_chain, the default) or the read port\n"
      "inv_8 A>Y -> nor4_2 A>Y -> mux2_1 A0>X -> xor2_1 A>X (--path read_port), under the SDC of\n"
      "section 12, timed by OpenSTA on a written library with POCV (quantile 0: mean arrival; 3:\n"
      "mean + 3 sigma arrival) and by a direct transistor-level Monte Carlo (ngspice -b, every\n"
      "instance its own draws, fixed seed).",
      "gbw-path"};
  app.set_help_flag("-h,--help", "print this help and exit");
  app.require_subcommand(1);
  app.get_formatter()->column_width(32);

  // direct
  DirectConfig dc;
  std::string d_jobs = "1", d_batch = "10", d_samples = "400", d_seed, d_tmax, d_reltol;
  std::string pathName = kOr4ChainPath;
  std::vector<std::string> sides;
  const std::string pathHelp = "the path: or4_chain (default) or read_port";
  const std::string sideHelp =
      "read_port: side inputs of a stage's OUTPUT edge, \"CELL rise|fall PIN=V ...\" (repeatable; "
      "default nor4_2 B=0 C=0 D=0, mux2_1 A1=0 S=0, xor2_1 B=0)";
  CLI::App* direct = app.add_subcommand("direct", "the direct transistor-level Monte Carlo of the path");
  direct->add_option("--path", pathName, pathHelp)->type_name("NAME");
  direct->add_option("--side", sides, sideHelp)->type_name("\"CELL EDGE V\"");
  direct->add_option("--library", dc.library, "cell library (default hd)")->type_name("LIB");
  direct->add_option("--cell", dc.cell, "cell of every stage (default or4_2)")->type_name("CELL");
  direct->add_option("--corner", dc.corner, "corner (default tt: section tt, 25 C, 1.80 V)")->type_name("CORNER");
  direct->add_option("--samples", d_samples, "samples to draw (default 400, L12's least)")->type_name("N");
  direct->add_option("--seed", d_seed, "seed of the sample set (default " + std::to_string(kPathSeed) + ")")
      ->type_name("SEED");
  direct->add_option("--sample-set", dc.samples_file, "read this sample set (samples.tsv) instead of drawing one")
      ->type_name("FILE");
  direct->add_option("--run-dir", dc.run_dir, "folder for the sample set, device copies, decks and output")
      ->required()
      ->type_name("DIR");
  direct->add_option("--out", dc.out, "the results (path_direct.tsv)")->required()->type_name("FILE");
  direct->add_option("--jobs", d_jobs, "parallel ngspice runs (default 1)")->type_name("N");
  direct->add_option("--batch", d_batch, "samples per deck (default 10)")->type_name("K");
  direct->add_option("--tmax-ps", d_tmax, "largest internal time step in ps (default 0.5)")
      ->type_name("PS");
  direct->add_option("--reltol", d_reltol, "ngspice reltol (default 1e-5)")->type_name("X");
  direct->add_option("--pdk-root", dc.pdk_root, "the kit's root (default: $PDK_ROOT)")->type_name("DIR");
  direct->add_option("--cdl", dc.cdl, "this CDL instead of the kit's (tests)")->type_name("FILE");
  direct->add_option("--liberty", dc.liberty, "this shipped Liberty instead of the kit's (tests)")->type_name("FILE");
  direct->add_option("--ngspice", dc.ngspice, "the ngspice program (default ngspice)")->type_name("PROGRAM");

  // sta and check
  PathSetup ps;
  CLI::App* sta = app.add_subcommand("sta", "the path in OpenSTA: quantile 0 and 3, both output edges");
  CLI::App* check = app.add_subcommand("check", "gate L12: OpenSTA against the direct results");
  for (CLI::App* sc : {sta, check}) {
    sc->add_option("--path", pathName, pathHelp)->type_name("NAME");
    sc->add_option("--side", sides, sideHelp)->type_name("\"CELL EDGE V\"");
    sc->add_option("--liberty", ps.liberty_path, "the written library (OpenSTA reads it and nothing else)")
        ->required()
        ->type_name("FILE");
    sc->add_option("--cell", ps.cell, "the Liberty cell of every stage (default sky130_fd_sc_hd__or4_2)")
        ->type_name("CELL");
    sc->add_option("--run-dir", ps.run_dir, "folder for the two OpenSTA sessions (q0, q3)")
        ->required()
        ->type_name("DIR");
    sc->add_option("--sta", ps.sta_executable, "the OpenSTA program (default sta)")->type_name("PROGRAM");
  }
  check->add_option("--direct", ps.direct_results, "path_direct.tsv of gbw-path direct")
      ->required()
      ->type_name("FILE");

  try {
    app.parse(argc, argv);
  } catch (const CLI::CallForHelp& e) {
    return app.exit(e);
  } catch (const CLI::ParseError& e) {
    std::cerr << "gbw-path: error: " << e.what() << "\n(gbw-path --help lists the commands)\n";
    return 2;
  }
  try {
    if (direct->parsed()) {
      dc.path = pathName;
      dc.chain = chainOf(pathName, sides, direct->count("--cell") > 0);
      dc.samples = static_cast<std::size_t>(wholeNumber("--samples", d_samples, 2, 1000000));
      if (!d_seed.empty()) {
        char* end = nullptr;
        errno = 0;
        const unsigned long long s = std::strtoull(d_seed.c_str(), &end, 10);
        if (d_seed.find_first_not_of("0123456789") != std::string::npos || end != d_seed.c_str() + d_seed.size() || errno == ERANGE)
          throw gbw::Error("option --seed: '" + d_seed + "' is not a whole number");
        dc.seed = s;
      }
      dc.jobs = static_cast<int>(wholeNumber("--jobs", d_jobs, 1, 256));
      dc.batch = static_cast<std::size_t>(wholeNumber("--batch", d_batch, 1, 1000000));
      if (!d_tmax.empty()) dc.tmax_ps = positiveNumber("--tmax-ps", d_tmax);
      if (!d_reltol.empty()) dc.reltol = positiveNumber("--reltol", d_reltol);
      if (dc.pdk_root.empty()) {
        const char* env = std::getenv("PDK_ROOT");
        dc.pdk_root = env ? env : "";
        if (dc.pdk_root.empty())
          throw gbw::Error("the kit is found through $PDK_ROOT or --pdk-root: neither is set");
      }
      runDirect(dc, std::cerr);
      return 0;
    }
    ps.chain = chainOf(pathName, sides, (sta->parsed() ? sta : check)->count("--cell") > 0);
    // OpenSTA runs in the session folders: a relative --run-dir is taken from the current folder.
    ps.run_dir = std::filesystem::absolute(ps.run_dir).string();
    if (sta->parsed()) {
      for (const double q : {0.0, kL12Quantile}) {
        const std::string dir =
            (std::filesystem::path(ps.run_dir) / (q == 0 ? "q0" : "q3")).string();
        const TimePathResult r = runTimePathSessions(ps, q, dir);
        for (const auto& rep : r.reports) {
          std::printf("quantile %g output %s arrival %.6f ns (report_arrival late mean %.6f, sigma %.6f)%s\n",
                      q, rep.edge.c_str(), rep.path_arrival(),
                      rep.edge == "rise" ? r.variance.rise_late_mean : r.variance.fall_late_mean,
                      rep.edge == "rise" ? r.variance.rise_late_sigma : r.variance.fall_late_sigma,
                      ps.chain.empty() ? ""
                                       : ("; " + edgeChainText(ps.chain, rep.edge == "rise")).c_str());
        }
      }
      return 0;
    }
    const auto verdicts = checkL12(ps);
    for (const auto& v : verdicts) std::printf("%s\n", v.text().c_str());
    return gbw::signoff::allPass(verdicts) ? 0 : 1;
  } catch (const std::exception& e) {
    std::cerr << "gbw-path: error: " << e.what() << "\n";
    return 1;
  }
}
