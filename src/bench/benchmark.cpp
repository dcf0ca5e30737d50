#include "bench/benchmark.h"

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>

#include "bench/plan.h"
#include "core/error.h"
#include "core/fs.h"
#include "spice/serve.h"
#include "stats/mismatch.h"
#include "stats/samples.h"

namespace gbw::bench {
namespace {

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.12g", v);
  return b;
}

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

double median(std::vector<double> v) {
  if (v.empty()) throw Error("median of no values");
  std::sort(v.begin(), v.end());
  const std::size_t n = v.size();
  return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

struct PerPointDeck {
  decks::Copy copy;
  std::string folder;
  std::string delay_meas, trans_meas;
};

// One per-grid-point deck of figure (c): the copy alone at its group's settings, the sample's
// threshold shifts through `alter` in a .control block, `.meas` of delay and transition.
PerPointDeck writePerPointDeck(const Prepared& pr, const decks::GroupPlan& gp, const decks::Copy& c, const std::string& folder,
                               const stats::MismatchModel& mm, const std::vector<double>& z) {
  makeDirs(folder);
  decks::TimeSteps ts;
  ts.tstep_ps = gp.setting.tmax_ps;
  ts.tmax_ps = gp.setting.tmax_ps;
  ts.reltol = gp.setting.reltol;
  decks::DeckEnd end;
  end.tstop_ns = gp.tstop_ns;
  const auto deck = decks::buildArcDeck(pr.specs(), pr.netlist, pr.model_lib, pr.corner, ts, {c}, end,
                                        "Benchmark figure (c): one grid point and edge per ngspice process.");
  const decks::ArcSpec& arc = pr.arcs.at(c.arc).spec;
  const bool pos = arc.timing_sense == "positive_unate";
  const bool out_rise = pos ? c.input_rise : !c.input_rise;
  const double vdd = pr.corner.supply_v;
  const auto& t = arc.thr;
  const std::string in = deck.inputVector(c);
  const std::string out = deck.outputVector(c);
  const std::string ie = c.input_rise ? "RISE=1" : "FALL=1", oe = out_rise ? "RISE=1" : "FALL=1";
  const double lo = (out_rise ? t.slew_lower_rise : t.slew_lower_fall) * vdd;
  const double hi = (out_rise ? t.slew_upper_rise : t.slew_upper_fall) * vdd;
  PerPointDeck d{c, folder, "bench_delay", "bench_trans"};
  std::ofstream f(folder + "/deck.sp");
  // The rendered deck up to its closing .end, then the measurements and the control block.
  for (const auto& l : deck.lines) {
    if (l == ".end") break;
    f << l << '\n';
  }
  f << ".meas tran " << d.delay_meas << " TRIG " << in << " VAL=" << num((c.input_rise ? t.input_rise : t.input_fall) * vdd) << ' ' << ie
    << " TARG " << out << " VAL=" << num((out_rise ? t.output_rise : t.output_fall) * vdd) << ' ' << oe << '\n';
  f << ".meas tran " << d.trans_meas << " TRIG " << out << " VAL=" << num(out_rise ? lo : hi) << ' ' << oe << " TARG " << out
    << " VAL=" << num(out_rise ? hi : lo) << ' ' << oe << '\n';
  f << ".control\n";
  for (std::size_t k = 0; k < pr.netlist.devices.size(); ++k) {
    const auto& dv = pr.netlist.devices[k];
    f << "alter @m.x" << c.tag() << '.' << lower(dv.name) << ".m" << lower(dv.model) << "[delvto]=" << num(mm.delvto(dv.model, dv.w, dv.l, z[k]))
      << '\n';
  }
  f << "run\nquit\n.endc\n.end\n";
  if (!f) throw Error("cannot write " + folder + "/deck.sp");
  std::ofstream(folder + "/.spiceinit") << "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n";
  return d;
}

struct ProcessRun {
  double cpu_s = 0;
  double delay_ns = 0, transition_ns = 0;
};

double measValue(const std::string& text, const std::string& name, const std::string& where) {
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) {
    std::istringstream f(l);
    std::string n, eq, v;
    f >> n >> eq >> v;
    if (lower(n) == name && eq == "=") {
      char* end = nullptr;
      const double x = std::strtod(v.c_str(), &end);
      if (end == v.c_str() || !std::isfinite(x)) break;
      return x;
    }
  }
  throw Error(where + ": ngspice printed no value for " + name);
}

// Runs every per-point deck with `parallel` processes at a time; returns each one's CPU seconds
// (user + system of the process) and measured values.
std::vector<ProcessRun> runPerPoint(const std::vector<PerPointDeck>& decks, const std::string& ngspice, std::size_t parallel) {
  std::vector<ProcessRun> out(decks.size());
  std::map<pid_t, std::size_t> running;
  std::size_t next = 0;
  std::string failure;
  while ((next < decks.size() && failure.empty()) || !running.empty()) {
    while (failure.empty() && running.size() < std::max<std::size_t>(1, parallel) && next < decks.size()) {
      const auto& d = decks[next];
      const pid_t pid = fork();
      if (pid < 0) throw Error("fork failed in the benchmark");
      if (pid == 0) {
        if (chdir(d.folder.c_str()) != 0) _exit(126);
        const int fd = open("ngspice.out", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (fd >= 0) {
          dup2(fd, 1);
          dup2(fd, 2);
        }
        execlp(ngspice.c_str(), ngspice.c_str(), "-b", "deck.sp", static_cast<char*>(nullptr));
        _exit(127);
      }
      running[pid] = next++;
    }
    int st = 0;
    rusage ru{};
    const pid_t pid = wait4(-1, &st, 0, &ru);
    if (pid < 0) throw Error("wait4 failed in the benchmark");
    auto it = running.find(pid);
    if (it == running.end()) continue;
    const std::size_t k = it->second;
    running.erase(it);
    out[k].cpu_s = static_cast<double>(ru.ru_utime.tv_sec + ru.ru_stime.tv_sec) + 1e-6 * static_cast<double>(ru.ru_utime.tv_usec + ru.ru_stime.tv_usec);
    std::ifstream f(decks[k].folder + "/ngspice.out");
    const std::string text((std::istreambuf_iterator<char>(f)), {});
    const std::string where = "figure (c), " + decks[k].copy.tag();
    try {
      if (!WIFEXITED(st) || WEXITSTATUS(st) != 0) throw Error(where + ": ngspice -b did not exit 0");
      out[k].delay_ns = measValue(text, decks[k].delay_meas, where) * 1e9;
      out[k].transition_ns = measValue(text, decks[k].trans_meas, where) * 1e9;
    } catch (const Error& e) {
      if (failure.empty()) failure = e.what();
    }
  }
  if (!failure.empty()) throw Error(failure);
  return out;
}

}  // namespace

int runBenchmark(const Options& opts, const BenchOptions& b) {
  if (b.repeats < 3) throw Error("the benchmark needs at least 3 repetitions for its medians");
  const bool fa = b.figures.find('a') != std::string::npos, fc = b.figures.find('c') != std::string::npos;
  if (b.figures.empty() || b.figures.find_first_not_of("abc") != std::string::npos || b.figures.find('b') == std::string::npos)
    throw Error("--figures '" + b.figures + "': letters of a, b, c with b among them (every figure is compared with b)");
  Options o = opts;
  o.samples = std::max<std::size_t>(o.samples, b.sample + 1);
  Prepared pr = prepare(o);
  const std::size_t parallel = std::max<std::size_t>(1, o.workers);
  const Plan plan = planGroups(pr, parallel);
  const std::string run = pr.options.run_dir;
  // (a) the spine's single deck of the first arc, run to its stop time.
  decks::DeckEnd to_tstop;
  to_tstop.autostop = false;
  const ArcWork& first = pr.arcs.front();
  const std::size_t ra_copies = 2 * first.spec.slews_ns.size() * first.spec.loads_pf.size();
  std::string single_job;
  if (fa)
    single_job =
        writeDeckJob(pr, run + "/bench/single", decks::allCopies(first.spec.slews_ns.size(), first.spec.loads_pf.size(), first.index),
                     decks::singleDeckTimeSteps(), to_tstop, "Benchmark figure (a): the spine's single deck of arc " + first.name() + ".");
  // (c) one deck per grid point, edge and arc.
  const stats::SampleSet ss = stats::readSamples(pr.result.samples_path);
  if (b.sample >= ss.size()) throw Error("sample " + std::to_string(b.sample) + " is not in the sample set");
  if (ss.devices.size() != pr.netlist.devices.size()) throw Error("sample set and netlist disagree on the device count");
  const stats::MismatchModel mm = stats::MismatchModel::load(pr.model_lib, pr.corner.section);
  std::vector<PerPointDeck> per_point;
  std::size_t all_copies = 0;
  for (std::size_t g = 0; g < plan.groups.size(); ++g)
    for (const auto& c : plan.groups[g].copies) {
      ++all_copies;
      if (fc) per_point.push_back(writePerPointDeck(pr, plan.groups[g], c, run + "/bench/per_point/" + c.tag(), mm, ss.z[b.sample]));
    }

  // Workers of (a) and (b), each loading its deck once.
  std::cerr << "bench: loading " << (fa ? "the single deck and " : "") << plan.groups.size() << " group decks\n";
  std::unique_ptr<spice::ServedWorker> single;
  std::vector<std::unique_ptr<spice::ServedWorker>> group(plan.groups.size());
  parallelFor(plan.groups.size() + 1, parallel, [&](std::size_t k) {
    if (k == 0) {
      if (fa) single = std::make_unique<spice::ServedWorker>(o.program, single_job, run + "/bench/workers/single");
    } else {
      group[k - 1] = std::make_unique<spice::ServedWorker>(o.program, plan.job_paths[k - 1],
                                                           run + "/bench/workers/group_" + std::to_string(plan.groups[k - 1].id));
    }
  });

  const auto now = std::chrono::system_clock::to_time_t(std::chrono::system_clock::now());
  char date[32];
  std::strftime(date, sizeof date, "%Y-%m-%d %H:%M UTC", std::gmtime(&now));
  const std::string out_path = b.out_tsv.empty() ? run + "/bench.tsv" : b.out_tsv;
  std::ofstream tsv(out_path);
  std::string arcs;
  for (const auto& a : pr.arcs) arcs += (arcs.empty() ? "" : " ") + a.name();
  tsv << "# gbw bench: " << pr.cell << " arcs " << arcs << " at " << pr.corner.name << ", sample " << b.sample << " of seed "
      << pr.options.seed << ", " << b.repeats << " repetitions, " << date << ", max_groups " << pr.options.max_groups << ", "
      << plan.groups.size() << " group decks; figure a: the single deck of arc " << first.name()
      << " alone; b: the group decks of every arc; c: one ngspice -b per grid point, edge and arc; figures run: " << b.figures << "\n";
  tsv << "repetition\tfigure\tcpu_s\tdecks\tlargest_diff_from_b_ps\n";
  std::vector<double> ca, cb, cc;
  double diff_ab = 0, diff_cb = 0;
  for (std::size_t r = 0; r < b.repeats; ++r) {
    // (a)
    spice::ServedRun ra;
    if (fa) {
      single->sample(b.sample);
      ra = single->run();
    }
    // (b)
    double cpu_b = 0;
    std::map<std::string, spice::ServedCopy> vb;
    for (auto& w : group) {
      w->sample(b.sample);
      const spice::ServedRun rb = w->run();
      cpu_b += rb.cpu_s;
      for (const auto& c : rb.copies) vb[c.tag] = c;
    }
    if (vb.size() != all_copies) throw Error("the group decks measured another set of copies than the plan's");
    // (c)
    std::vector<ProcessRun> rc;
    if (fc) rc = runPerPoint(per_point, b.ngspice, parallel);
    double cpu_c = 0;
    for (const auto& x : rc) cpu_c += x.cpu_s;
    double dab = 0, dcb = 0;
    for (const auto& c : ra.copies) {
      const auto& y = vb.at(c.tag);
      dab = std::max({dab, std::fabs(c.delay_ns - y.delay_ns) * 1e3, std::fabs(c.transition_ns - y.transition_ns) * 1e3});
    }
    for (std::size_t k = 0; k < rc.size(); ++k) {
      const auto& y = vb.at(per_point[k].copy.tag());
      dcb = std::max({dcb, std::fabs(rc[k].delay_ns - y.delay_ns) * 1e3, std::fabs(rc[k].transition_ns - y.transition_ns) * 1e3});
    }
    if ((fc && rc.size() != all_copies) || (fa && ra.copies.size() != ra_copies)) throw Error("the three figures measured different copies");
    diff_ab = std::max(diff_ab, dab);
    diff_cb = std::max(diff_cb, dcb);
    if (fa) {
      ca.push_back(ra.cpu_s);
      tsv << r + 1 << "\ta\t" << num(ra.cpu_s) << "\t1\t" << num(dab) << '\n';
    }
    cb.push_back(cpu_b);
    tsv << r + 1 << "\tb\t" << num(cpu_b) << '\t' << group.size() << "\t0\n";
    if (fc) {
      cc.push_back(cpu_c);
      tsv << r + 1 << "\tc\t" << num(cpu_c) << '\t' << rc.size() << '\t' << num(dcb) << '\n';
    }
    tsv.flush();
    std::printf("repetition %zu:", r + 1);
    if (fa) std::printf(" (a) %.2f s,", ra.cpu_s);
    std::printf(" (b) %.2f s", cpu_b);
    if (fc) std::printf(", (c) %.2f s", cpu_c);
    std::printf(" of CPU per sample\n");
    std::fflush(stdout);
  }
  const double n_arcs = static_cast<double>(pr.arcs.size());
  const double mb = median(cb);
  const double ma = fa ? median(ca) : 0, mc = fc ? median(cc) : 0;
  if (fa) tsv << "median\ta\t" << num(ma) << "\t1\t-\n";
  tsv << "median\tb\t" << num(mb) << '\t' << group.size() << "\t-\n";
  if (fc) tsv << "median\tc\t" << num(mc) << '\t' << per_point.size() << "\t-\n";
  if (fa) tsv << "ratio\tb/a\t" << num(mb / ma) << "\t-\t-\nratio\tb_per_arc/a\t" << num(mb / n_arcs / ma) << "\t-\t-\n";
  if (fc) tsv << "ratio\tc/b\t" << num(mc / mb) << "\t-\t-\n";
  std::printf("gbw bench: %s arcs %s at %s, sample %zu of seed %llu, %zu repetitions, %s, max_groups %zu\n", pr.cell.c_str(), arcs.c_str(),
              pr.corner.name.c_str(), b.sample, static_cast<unsigned long long>(pr.options.seed), b.repeats, date, pr.options.max_groups);
  if (fa)
    std::printf("  (a) the spine's single deck of arc %s alone, %zu copies, one ngspice: median %8.2f s of CPU per sample\n",
                first.name().c_str(), ra_copies, ma);
  std::printf("  (b) %zu group decks of the %zu arcs (%zu copies), one ngspice each: median %8.2f s of CPU per sample (%.2f s per arc)\n",
              group.size(), pr.arcs.size(), all_copies, mb, mb / n_arcs);
  if (fc)
    std::printf("  (c) one ngspice -b per grid point, edge and arc, %zu processes: median %8.2f s of CPU per sample\n", per_point.size(), mc);
  if (fa) {
    std::printf("  ratio (b)/(a): %.3f for %zu arcs against one; per arc %.3f (b per arc is %.1f times cheaper)\n", mb / ma,
                pr.arcs.size(), mb / n_arcs / ma, ma * n_arcs / mb);
    std::string per_rep;
    for (std::size_t r = 0; r < ca.size(); ++r) {
      char t[64];
      std::snprintf(t, sizeof t, "%s%.3f", r ? ", " : "", cb[r] / ca[r]);
      per_rep += t;
    }
    std::printf("  ratio (b)/(a) in each repetition: %s\n", per_rep.c_str());
  }
  if (fc) std::printf("  ratio (c)/(b) %.2f\n", mc / mb);
  std::printf("  largest difference of a delay or transition from (b): (a) %s (arc %s), (c) %s (different settings and measurement)\n",
              fa ? (num(diff_ab) + " ps").c_str() : "not run", first.name().c_str(), fc ? (num(diff_cb) + " ps").c_str() : "not run");
  std::printf("  deck loads: (a) %s, (b) %zu, each once for all repetitions; (c) loads the kit in each of its processes\n", fa ? "1" : "not run",
              group.size());
  std::printf("  plan (pilot of every arc and the step search of every group): %.1f s of wall time\n", plan.wall_s);
  std::printf("  figures: %s\n", out_path.c_str());
  return 0;
}

}  // namespace gbw::bench
