#include "bench/plan.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <mutex>
#include <sstream>
#include <thread>

#include "core/error.h"
#include "core/fs.h"
#include "core/text.h"
#include "signoff/gates/gates.h"
#include "spice/serve.h"

namespace gbw::bench {
namespace {

std::string fmt(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.6g", v);
  return b;
}

decks::TimeSteps stepsOf(const decks::LadderStep& s) {
  decks::TimeSteps ts;
  ts.tstep_ps = s.tmax_ps;
  ts.tmax_ps = s.tmax_ps;
  ts.reltol = s.reltol;
  return ts;
}

spice::RunSettings runOf(const decks::LadderStep& s) { return spice::RunSettings{s.tmax_ps, s.tmax_ps, s.reltol}; }

// Largest difference in ps between two runs of the same deck, over every copy's delay and
// transition. Throws when the runs do not hold the same copies.
double largestDiffPs(const spice::ServedRun& a, const spice::ServedRun& b, std::string* where = nullptr) {
  if (a.copies.size() != b.copies.size()) throw Error("two runs of one deck measured different copies");
  double worst = -1;
  for (std::size_t k = 0; k < a.copies.size(); ++k) {
    if (a.copies[k].tag != b.copies[k].tag) throw Error("two runs of one deck measured different copies");
    for (const auto& [x, y, name] : {std::tuple<double, double, const char*>{a.copies[k].delay_ns, b.copies[k].delay_ns, "delay"},
                                     std::tuple<double, double, const char*>{a.copies[k].transition_ns, b.copies[k].transition_ns, "transition"}}) {
      const double d = std::fabs(x - y) * 1e3;
      if (!std::isfinite(d)) throw Error("a run gave a value that is not finite");
      if (d > worst) {
        worst = d;
        if (where) *where = a.copies[k].tag + " " + name;
      }
    }
  }
  return worst;
}

}  // namespace

// Runs `work(k)` for k in [0, n) on `parallel` threads; the first exception is rethrown after
// every thread has ended.
void parallelFor(std::size_t n, std::size_t parallel, const std::function<void(std::size_t)>& work) {
  std::atomic<std::size_t> next{0};
  std::mutex mu;
  std::string failure;
  std::vector<std::thread> threads;
  for (std::size_t t = 0; t < std::max<std::size_t>(1, std::min(parallel, n)); ++t)
    threads.emplace_back([&] {
      while (true) {
        const std::size_t k = next++;
        if (k >= n) return;
        {
          std::lock_guard<std::mutex> lk(mu);
          if (!failure.empty()) return;
        }
        try {
          work(k);
        } catch (const std::exception& e) {
          std::lock_guard<std::mutex> lk(mu);
          if (failure.empty()) failure = e.what();
        }
      }
    });
  for (auto& t : threads) t.join();
  if (!failure.empty()) throw Error(failure);
}

std::vector<ArcWork> planArcs(const liberty::Library& shipped, const std::string& cell, const std::string& related_only,
                              const std::string& output_only, const decks::Thresholds& thr) {
  const liberty::Cell* sc = shipped.cell(cell);
  if (!sc) throw Error("shipped Liberty " + shipped.name + " has no cell " + cell);
  std::vector<std::string> inputs;
  for (const auto& p : sc->pins)
    if (p.direction == "input") inputs.push_back(p.name);
  std::vector<ArcWork> out;
  for (const auto& p : sc->pins) {
    if (p.timing.empty() || (!output_only.empty() && p.name != output_only)) continue;
    for (const auto& g : p.timing) {
      if (!related_only.empty() && g.related_pin != related_only) continue;
      const std::string name = cell + " " + g.related_pin + ">" + p.name;
      if (!g.when.empty()) throw Error(name + ": arcs with `when` are not built in this release");
      if (g.timing_type != "combinational") throw Error(name + ": timing_type " + g.timing_type + " is not built in this release");
      if (!p.function) throw Error(name + ": the output pin has no function");
      for (const auto& o : out)
        if (o.spec.related_pin == g.related_pin && o.spec.output_pin == p.name)
          throw Error(name + ": more than one shipped timing group (split arcs are not built in this release)");
      const liberty::Table* cr = g.table("cell_rise");
      if (!cr || cr->index1.empty() || cr->index2.empty()) throw Error(name + ": shipped arc has no 2-D cell_rise");
      for (const char* n : {"cell_fall", "rise_transition", "fall_transition"}) {
        const liberty::Table* t = g.table(n);
        if (!t || t->index1 != cr->index1 || t->index2 != cr->index2)
          throw Error(name + ": shipped " + n + " is missing or on another grid than cell_rise");
      }
      // Side inputs per section 5: a group without `when` takes its sensitizing vector; with
      // several, the worst-vector search would choose (not built).
      const auto vectors = sensitizingVectors(*p.function, g.related_pin, inputs);
      if (vectors.empty()) throw Error(name + ": " + g.related_pin + " does not sensitize " + p.name);
      if (vectors.size() > 1)
        throw Error(name + ": " + std::to_string(vectors.size()) +
                    " sensitizing side-input vectors; the worst-vector search is not built in this release");
      ArcWork w;
      w.index = out.size();
      w.spec.related_pin = g.related_pin;
      w.spec.output_pin = p.name;
      w.spec.timing_sense = g.timing_sense;
      w.spec.side_inputs = vectors[0];
      w.spec.slews_ns = cr->index1;
      w.spec.loads_pf = cr->index2;
      w.spec.thr = thr;
      w.timing_type = g.timing_type;
      w.template_name = cr->template_name;
      out.push_back(std::move(w));
    }
  }
  if (out.empty())
    throw Error(cell + ": no shipped timing group" + (related_only.empty() ? std::string() : " from " + related_only) +
                (output_only.empty() ? std::string() : " to " + output_only));
  return out;
}

double searchMarginPs() { return 0.5 * signoff::kA1ConvergencePs; }

std::vector<PilotRow> runPilot(const Prepared& pr, std::size_t parallel) {
  const std::string run = pr.options.run_dir;
  if (pr.pilot_jobs.size() != pr.arcs.size()) throw Error("plan: the arcs and their single decks disagree");
  std::size_t copies = 0;
  for (const auto& a : pr.arcs) copies += 2 * a.spec.slews_ns.size() * a.spec.loads_pf.size();
  std::cerr << "plan: pilot runs of each arc's single deck (" << pr.arcs.size() << " arcs, " << copies << " copies, nominal)\n";
  std::vector<std::vector<PilotRow>> per_arc(pr.arcs.size());
  parallelFor(pr.arcs.size(), parallel, [&](std::size_t k) {
    spice::ServedWorker w(pr.options.program, pr.pilot_jobs[k], run + "/pilot/a" + std::to_string(pr.arcs[k].index) + "/worker");
    w.nominal();
    const spice::ServedRun r = w.run();
    for (const auto& c : r.copies) per_arc[k].push_back({c.tag, c.delay_ns, c.transition_ns, c.stop_ns, c.out_start_v, c.out_end_v});
  });
  std::vector<PilotRow> rows;
  for (const auto& v : per_arc) rows.insert(rows.end(), v.begin(), v.end());
  const std::string path = run + "/pilot/pilot.tsv";
  std::ofstream f(path);
  f << "# Pilot of the grouping rule: each arc's single deck at z = 0, its own settings; the output's level at the\n"
       "# run's first and last time point (V) show the edge each copy made (the run record's observed sense).\n";
  f << "copy\tdelay_ns\ttransition_ns\tstop_ns\tout_start_v\tout_end_v\n";
  for (const auto& c : rows)
    f << c.tag << '\t' << fmt(c.delay_ns) << '\t' << fmt(c.transition_ns) << '\t' << fmt(c.stop_ns) << '\t' << fmt(c.out_start_v)
      << '\t' << fmt(c.out_end_v) << '\n';
  if (!f) throw Error("cannot write " + path);
  return rows;
}

std::vector<PilotRow> readPilot(const std::string& path, bool* has_levels) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read the pilot " + path);
  std::vector<PilotRow> rows;
  bool header = false, levels = false;
  int lineno = 0;
  for (std::string line; std::getline(in, line);) {
    ++lineno;
    if (line.empty() || line[0] == '#') continue;
    const std::string where = path + ":" + std::to_string(lineno);
    std::vector<std::string> c;
    std::istringstream fl(line);
    for (std::string t; std::getline(fl, t, '\t');) c.push_back(t);
    if (!header) {
      if (line == "copy\tdelay_ns\ttransition_ns\tstop_ns\tout_start_v\tout_end_v") levels = true;
      else if (line != "copy\tdelay_ns\ttransition_ns\tstop_ns") throw Error(where + ": not a pilot header");
      header = true;
      continue;
    }
    if (c.size() != (levels ? 6u : 4u)) throw Error(where + ": " + std::to_string(levels ? 6 : 4) + " fields expected");
    decks::parseCopy(c[0]);
    PilotRow r;
    r.tag = c[0];
    r.delay_ns = parseNumber(c[1], where);
    r.transition_ns = parseNumber(c[2], where);
    r.stop_ns = parseNumber(c[3], where);
    if (levels) {
      r.out_start_v = parseNumber(c[4], where);
      r.out_end_v = parseNumber(c[5], where);
    }
    rows.push_back(r);
  }
  if (!header) throw Error(path + ": no pilot header");
  if (rows.empty()) throw Error(path + ": no copies");
  if (has_levels) *has_levels = levels;
  return rows;
}

Plan planGroups(const Prepared& pr, std::size_t parallel) {
  const auto t0 = std::chrono::steady_clock::now();
  const std::string run = pr.options.run_dir;
  Plan plan;
  plan.groups_path = run + "/groups.tsv";
  // The ramps of every arc start together (decks/arc_deck.cpp): the start of the first arc's.
  double ramp_start = 0;
  {
    const auto first = spice::readJob(pr.pilot_jobs.at(0));
    if (first.arcs.empty() || first.arcs[0].stimulus.empty()) throw Error("plan: the first arc's single deck has no stimulus");
    ramp_start = std::min(first.arcs[0].stimulus[0].t1, first.arcs[0].stimulus[0].t3);
  }
  {
    // A resumed run folder: the plan it made is read back (the rule is deterministic, and the
    // group jobs there are checked against freshly rendered ones).
    std::ifstream old(plan.groups_path);
    if (old) {
      plan.groups = decks::readGroups(plan.groups_path);
      for (const auto& g : plan.groups) {
        decks::DeckEnd end;
        end.tstop_ns = g.tstop_ns;
        plan.job_paths.push_back(writeDeckJob(pr, run + "/group_" + std::to_string(g.id), g.copies, stepsOf(g.setting), end,
                                              "Group " + std::to_string(g.id) + " of the grouping rule (groups.tsv)."));
      }
      plan.reused = true;
      std::cerr << "plan: " << plan.groups.size() << " group decks read back from " << plan.groups_path << "\n";
      return plan;
    }
  }

  // 1. The pilot: each arc's single deck, nominal.
  plan.pilot = runPilot(pr, parallel);
  std::vector<decks::PilotCopy> pilot;
  for (const auto& c : plan.pilot) {
    const decks::Copy cp = decks::parseCopy(c.tag);
    if (cp.arc >= pr.arcs.size()) throw Error("plan: pilot copy " + c.tag + " names no arc of the run");
    // The threshold-to-threshold time of the edge (the written transition times the derate).
    pilot.push_back({cp, c.transition_ns * pr.arcs[cp.arc].spec.thr.derate, c.stop_ns});
  }
  // 2. Clusters of the copies of every arc together: copies of different arcs that need a like
  // time scale share a group deck.
  const auto clusters = decks::clusterCopies(pilot, pr.options.max_groups, ramp_start);
  plan.groups.resize(clusters.size());
  for (std::size_t g = 0; g < clusters.size(); ++g) {
    auto& gp = plan.groups[g];
    gp.id = g;
    gp.copies = clusters[g];
    const auto fig = decks::groupPilotFigures(gp.copies, pilot);
    gp.pilot_stop_ns = fig.latest_stop_ns;
    gp.pilot_edge_ns = fig.fastest_edge_ns;
    gp.tstop_ns = decks::groupStopBoundNs(gp.pilot_stop_ns, ramp_start);
  }
  // 3. Each group's setting: the ladder search against its own A1 reference.
  const double margin = searchMarginPs();
  const double sr = signoff::kA1StepRatio, rr = signoff::kA1ReltolRatio;  // A1's reference
  std::mutex io;
  parallelFor(plan.groups.size(), parallel, [&](std::size_t g) {
    auto& gp = plan.groups[g];
    const std::string folder = run + "/group_" + std::to_string(gp.id);
    const std::size_t start = decks::ladderStart(gp.pilot_edge_ns);
    decks::DeckEnd end;
    end.tstop_ns = gp.tstop_ns;
    const std::string search_job = writeDeckJob(pr, folder + "/search", gp.copies, stepsOf(decks::stepLadder()[start]), end,
                                                "Group " + std::to_string(gp.id) + ", step search of the grouping rule.");
    spice::ServedWorker w(pr.options.program, search_job, folder + "/search/worker");
    w.nominal();
    std::map<std::pair<double, double>, spice::ServedRun> runs;
    auto at = [&](const decks::LadderStep& s) -> const spice::ServedRun& {
      const auto key = std::make_pair(s.tmax_ps, s.reltol);
      auto it = runs.find(key);
      if (it == runs.end()) {
        const spice::RunSettings rs = runOf(s);
        it = runs.emplace(key, w.run(&rs)).first;
      }
      return it->second;
    };
    const std::size_t chosen = decks::searchLadder(
        start,
        [&](std::size_t k) {
          const auto& s = decks::stepLadder()[k];
          return largestDiffPs(at(s), at(decks::referenceOf(s, sr, rr)));
        },
        margin, &gp.trials);
    gp.setting = decks::stepLadder()[chosen];
    const auto& r = at(gp.setting);
    gp.cost = static_cast<double>(r.points) * static_cast<double>(gp.copies.size());
    std::lock_guard<std::mutex> lk(io);
    std::cerr << "plan: group " << gp.id << " (" << gp.copies.size() << " copies, fastest edge " << fmt(gp.pilot_edge_ns * 1e3)
              << " ps, ends by " << fmt(gp.pilot_stop_ns) << " ns): largest step " << fmt(gp.setting.tmax_ps) << " ps, reltol "
              << fmt(gp.setting.reltol) << " after " << gp.trials.size() << " trials\n";
  });
  for (const auto& gp : plan.groups) {
    decks::DeckEnd end;
    end.tstop_ns = gp.tstop_ns;
    plan.job_paths.push_back(writeDeckJob(pr, run + "/group_" + std::to_string(gp.id), gp.copies, stepsOf(gp.setting), end,
                                          "Group " + std::to_string(gp.id) + " of the grouping rule (groups.tsv)."));
  }
  std::string arcs;
  for (const auto& a : pr.arcs) arcs += (arcs.empty() ? "" : ", ") + std::string("a") + std::to_string(a.index) + " = " + a.name();
  decks::writeGroups(plan.groups_path, plan.groups,
                     "Group decks of " + pr.cell + " at " + pr.corner.name + ", every copy of the arcs " + arcs +
                         " (copy a<k>r<i>_<j>: arc k; the grouping rule: docs/grouping.md).\n"
                         "Columns: the group's largest step and reltol, its stop-time bound, the pilot's latest stop crossing\n"
                         "and fastest edge of its copies, its cost estimate (time points x copies), the search's trials\n"
                         "(largest step/reltol:largest difference from the A1 reference in ps:verdict at margin " +
                         fmt(margin) + " ps), its copies.");
  plan.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return plan;
}

std::vector<spice::PoolTask> planTasks(const Plan& plan, const std::string& run_dir, std::size_t samples, std::size_t parallel) {
  if (plan.groups.size() != plan.job_paths.size()) throw Error("plan: groups and job files disagree");
  double total = 0;
  for (const auto& g : plan.groups) total += g.cost;
  const double share = total / static_cast<double>(std::max<std::size_t>(1, parallel));
  struct Chunk {
    spice::PoolTask task;
    double cost;
  };
  std::vector<Chunk> chunks;
  for (std::size_t g = 0; g < plan.groups.size(); ++g) {
    const auto& gp = plan.groups[g];
    std::size_t n = share > 0 ? static_cast<std::size_t>(std::ceil(gp.cost / share - 0.25)) : 1;
    n = std::max<std::size_t>(1, std::min(n, samples));
    for (std::size_t k = 0; k < n; ++k) {
      spice::PoolTask t;
      t.job = plan.job_paths[g];
      t.dir = run_dir + "/group_" + std::to_string(gp.id) + "/worker_" + std::to_string(k);
      t.offset = k;
      t.stride = n;
      t.label = "group " + std::to_string(gp.id) + (n > 1 ? "." + std::to_string(k) : "");
      chunks.push_back({t, gp.cost / static_cast<double>(n)});
    }
  }
  std::stable_sort(chunks.begin(), chunks.end(), [](const Chunk& a, const Chunk& b) { return a.cost > b.cost; });
  std::vector<spice::PoolTask> out;
  for (auto& c : chunks) out.push_back(std::move(c.task));
  return out;
}

}  // namespace gbw::bench
