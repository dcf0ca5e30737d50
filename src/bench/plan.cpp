#include "bench/plan.h"

#include <algorithm>
#include <array>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <mutex>
#include <set>
#include <sstream>
#include <thread>
#include <tuple>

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
    // Groups per related pin to this output: several take the sense in their name.
    std::map<std::string, std::size_t> groups_of;
    for (const auto& g : p.timing) ++groups_of[g.related_pin];
    for (const auto& g : p.timing) {
      if (!related_only.empty() && g.related_pin != related_only) continue;
      std::string suffix;
      if (groups_of[g.related_pin] > 1) {
        if (g.timing_sense == "positive_unate") suffix = ".pos";
        else if (g.timing_sense == "negative_unate") suffix = ".neg";
        else
          throw Error(cell + " " + g.related_pin + ">" + p.name + ": one of several timing groups of the related pin has timing_sense '" +
                      g.timing_sense + "' (positive_unate or negative_unate)");
      }
      const std::string name = cell + " " + g.related_pin + ">" + p.name + suffix;
      if (!g.when.empty()) throw Error(name + ": arcs with `when` are not built in this release");
      if (g.timing_type != "combinational") throw Error(name + ": timing_type " + g.timing_type + " is not built in this release");
      if (!p.function) throw Error(name + ": the output pin has no function");
      for (const auto& o : out)
        if (o.spec.related_pin == g.related_pin && o.spec.output_pin == p.name && o.spec.timing_sense == g.timing_sense)
          throw Error(name + ": two shipped timing groups of one related pin, output and sense (" + g.timing_sense + ")");
      const liberty::Table* cr = g.table("cell_rise");
      if (!cr || cr->index1.empty() || cr->index2.empty()) throw Error(name + ": shipped arc has no 2-D cell_rise");
      for (const char* n : {"cell_fall", "rise_transition", "fall_transition"}) {
        const liberty::Table* t = g.table(n);
        if (!t || t->index1 != cr->index1 || t->index2 != cr->index2)
          throw Error(name + ": shipped " + n + " is missing or on another grid than cell_rise");
      }
      if (g.timing_sense != "positive_unate" && g.timing_sense != "negative_unate")
        throw Error(name + ": timing_sense '" + g.timing_sense + "' is not built in this release (positive_unate or negative_unate)");
      // Side inputs per section 5: a group without `when` takes every sensitizing vector of its
      // sense as a candidate; the pilot's pick chooses the worst per output edge.
      ArcWork w;
      w.candidates = candidateVectors(*p.function, g.related_pin, inputs, g.timing_sense);
      if (w.candidates.empty())
        throw Error(name + ": no side-input vector sensitizes " + g.related_pin + " with the group's sense " + g.timing_sense);
      for (const auto& i : inputs)
        if (i != g.related_pin) w.side_pins.push_back(i);
      w.index = out.size();
      w.spec.related_pin = g.related_pin;
      w.spec.output_pin = p.name;
      w.spec.name_suffix = suffix;
      w.spec.timing_sense = g.timing_sense;
      w.spec.slews_ns = cr->index1;
      w.spec.loads_pf = cr->index2;
      w.spec.thr = thr;
      w.timing_type = g.timing_type;
      w.template_name = cr->template_name;
      w.choose(0, 0);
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
  if (pr.pilot_decks.empty()) throw Error("plan: no pilot deck");
  std::size_t copies = 0;
  for (const auto& d : pr.pilot_decks) {
    if (d.arc >= pr.arcs.size() || d.candidate >= pr.arcs[d.arc].candidates.size())
      throw Error("plan: a pilot deck names no arc or candidate vector of the run");
    copies += 2 * pr.arcs[d.arc].spec.slews_ns.size() * pr.arcs[d.arc].spec.loads_pf.size();
  }
  std::cerr << "plan: pilot runs of each arc's single deck at each candidate vector (" << pr.arcs.size() << " arcs, "
            << pr.pilot_decks.size() << " decks, " << copies << " copies, nominal)\n";
  std::vector<std::vector<PilotRow>> per_deck(pr.pilot_decks.size());
  parallelFor(pr.pilot_decks.size(), parallel, [&](std::size_t k) {
    const auto& d = pr.pilot_decks[k];
    const std::string side = pr.arcs[d.arc].candidateText(d.candidate);
    spice::ServedWorker w(pr.options.program, d.job, d.folder + "/worker");
    w.nominal();
    const spice::ServedRun r = w.run();
    for (const auto& c : r.copies) {
      if (decks::parseCopy(c.tag).arc != pr.arcs[d.arc].index)
        throw Error("plan: the pilot deck " + d.folder + " measured copy " + c.tag + " of another arc");
      per_deck[k].push_back({c.tag, side, c.delay_ns, c.transition_ns, c.stop_ns, c.out_start_v, c.out_end_v});
    }
  });
  std::vector<PilotRow> rows;
  for (const auto& v : per_deck) rows.insert(rows.end(), v.begin(), v.end());
  const std::string path = run + "/pilot/pilot.tsv";
  std::ofstream f(path);
  f << "# Pilot of the grouping rule and of the worst side-input vector: each arc's single deck at each of its\n"
       "# candidate vectors (side_inputs) at z = 0, its own settings; the output's level at the run's first and last\n"
       "# time point (V) show the edge each copy made (the run record's observed sense).\n";
  f << "copy\tdelay_ns\ttransition_ns\tstop_ns\tout_start_v\tout_end_v\tside_inputs\n";
  for (const auto& c : rows)
    f << c.tag << '\t' << fmt(c.delay_ns) << '\t' << fmt(c.transition_ns) << '\t' << fmt(c.stop_ns) << '\t' << fmt(c.out_start_v)
      << '\t' << fmt(c.out_end_v) << '\t' << c.side_inputs << '\n';
  if (!f) throw Error("cannot write " + path);
  return rows;
}

std::vector<PilotRow> readPilot(const std::string& path, bool* has_levels, bool* has_sides) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read the pilot " + path);
  std::vector<PilotRow> rows;
  bool header = false;
  std::size_t fields = 0;
  int lineno = 0;
  for (std::string line; std::getline(in, line);) {
    ++lineno;
    if (line.empty() || line[0] == '#') continue;
    const std::string where = path + ":" + std::to_string(lineno);
    std::vector<std::string> c;
    std::istringstream fl(line);
    for (std::string t; std::getline(fl, t, '\t');) c.push_back(t);
    if (!header) {
      if (line == "copy\tdelay_ns\ttransition_ns\tstop_ns\tout_start_v\tout_end_v\tside_inputs") fields = 7;
      else if (line == "copy\tdelay_ns\ttransition_ns\tstop_ns\tout_start_v\tout_end_v") fields = 6;
      else if (line == "copy\tdelay_ns\ttransition_ns\tstop_ns") fields = 4;
      else throw Error(where + ": not a pilot header");
      header = true;
      continue;
    }
    if (c.size() != fields) throw Error(where + ": " + std::to_string(fields) + " fields expected");
    decks::parseCopy(c[0]);
    PilotRow r;
    r.tag = c[0];
    r.delay_ns = parseNumber(c[1], where);
    r.transition_ns = parseNumber(c[2], where);
    r.stop_ns = parseNumber(c[3], where);
    if (fields >= 6) {
      r.out_start_v = parseNumber(c[4], where);
      r.out_end_v = parseNumber(c[5], where);
    }
    if (fields == 7) {
      if (c[6].empty()) throw Error(where + ": an empty side_inputs");
      r.side_inputs = c[6];
    }
    rows.push_back(r);
  }
  if (!header) throw Error(path + ": no pilot header");
  if (rows.empty()) throw Error(path + ": no copies");
  if (has_levels) *has_levels = fields >= 6;
  if (has_sides) *has_sides = fields == 7;
  return rows;
}

std::vector<PilotRow> pilotOf(const Prepared& pr, std::size_t parallel) {
  const std::string path = pr.options.run_dir + "/pilot/pilot.tsv";
  bool levels = false, sides = false;
  std::vector<PilotRow> old;
  {
    std::ifstream probe(path);
    if (probe) old = readPilot(path, &levels, &sides);
  }
  bool one_each = true;
  for (const auto& a : pr.arcs) one_each = one_each && a.candidates.size() == 1;
  if (levels && (sides || one_each)) {
    if (!sides)
      for (auto& r : old) {
        const decks::Copy c = decks::parseCopy(r.tag);
        if (c.arc >= pr.arcs.size()) throw Error(path + ": copy " + r.tag + " names no arc of the run");
        r.side_inputs = pr.arcs[c.arc].candidateText(0);
      }
    std::cerr << "plan: the pilot read back from " << path << " (" << old.size() << " copies)\n";
    return old;
  }
  std::vector<PilotRow> pilot = runPilot(pr, parallel);
  if (!old.empty() && !levels) {
    // A four-column pilot.tsv of an earlier run: the new run must give the same figures, equal to
    // the six significant digits it holds.
    if (old.size() != pilot.size()) throw Error(path + ": the pilot run again measured another set of copies");
    for (std::size_t k = 0; k < old.size(); ++k)
      if (old[k].tag != pilot[k].tag || fmt(old[k].delay_ns) != fmt(pilot[k].delay_ns) ||
          fmt(old[k].transition_ns) != fmt(pilot[k].transition_ns) || fmt(old[k].stop_ns) != fmt(pilot[k].stop_ns))
        throw Error(path + ": the pilot run again differs from the recorded one at copy " + old[k].tag + " (delay " +
                    fmt(old[k].delay_ns) + " against " + fmt(pilot[k].delay_ns) + " ns)");
  }
  return pilot;
}

std::string meanDelayText(double ns) {
  if (!std::isfinite(ns)) throw Error("a mean delay that is not finite");
  char b[48];
  std::snprintf(b, sizeof b, "%.6f", ns);
  return b;
}

std::size_t worstVector(const std::vector<double>& mean_delays_ns) {
  if (mean_delays_ns.empty()) throw Error("worst vector: no candidate");
  std::size_t best = 0;
  double best_v = std::strtod(meanDelayText(mean_delays_ns[0]).c_str(), nullptr);
  for (std::size_t m = 1; m < mean_delays_ns.size(); ++m) {
    const double v = std::strtod(meanDelayText(mean_delays_ns[m]).c_str(), nullptr);
    if (v > best_v) {  // the largest mean nominal delay; a tie keeps the first
      best = m;
      best_v = v;
    }
  }
  return best;
}

void pickVectors(std::vector<ArcWork>& arcs, const std::vector<PilotRow>& pilot) {
  // [arc][candidate][output edge 0 rise, 1 fall] -> delays, one per grid point
  std::vector<std::vector<std::array<std::vector<double>, 2>>> d(arcs.size());
  std::set<std::tuple<std::size_t, std::size_t, std::string>> seen;  // arc, candidate, tag
  std::vector<std::map<std::string, std::size_t>> cand_of(arcs.size());
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    if (arcs[k].index != k) throw Error("pick: arc " + arcs[k].name() + " is not at its index");
    d[k].resize(arcs[k].candidates.size());
    for (std::size_t m = 0; m < arcs[k].candidates.size(); ++m) cand_of[k][arcs[k].candidateText(m)] = m;
  }
  for (const auto& r : pilot) {
    const decks::Copy c = decks::parseCopy(r.tag);
    if (c.arc >= arcs.size()) throw Error("pick: pilot copy " + r.tag + " names no arc of the run");
    const ArcWork& a = arcs[c.arc];
    const auto it = cand_of[c.arc].find(r.side_inputs);
    if (it == cand_of[c.arc].end())
      throw Error("pick: pilot copy " + r.tag + " of arc " + a.name() + " at side inputs '" + r.side_inputs +
                  "', which is not a candidate vector of the arc");
    if (c.i >= a.spec.slews_ns.size() || c.j >= a.spec.loads_pf.size())
      throw Error("pick: pilot copy " + r.tag + " is outside the grid of arc " + a.name());
    if (!seen.insert({c.arc, it->second, r.tag}).second)
      throw Error("pick: pilot copy " + r.tag + " of arc " + a.name() + " at " + r.side_inputs + " given twice");
    if (!std::isfinite(r.delay_ns)) throw Error("pick: pilot copy " + r.tag + " has a delay that is not finite");
    d[c.arc][it->second][a.outputRises(c.input_rise) ? 0 : 1].push_back(r.delay_ns);
  }
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    ArcWork& a = arcs[k];
    const std::size_t n = a.spec.slews_ns.size() * a.spec.loads_pf.size();
    a.mean_rise_ns.assign(a.candidates.size(), 0);
    a.mean_fall_ns.assign(a.candidates.size(), 0);
    for (std::size_t m = 0; m < a.candidates.size(); ++m)
      for (int e = 0; e < 2; ++e) {
        const auto& v = d[k][m][e];
        if (v.size() != n)
          throw Error("pick: arc " + a.name() + " at " + a.candidateText(m) + ", output " + (e ? "fall" : "rise") + ": " +
                      std::to_string(v.size()) + " of " + std::to_string(n) + " grid points in the pilot");
        double sum = 0;
        for (double x : v) sum += x;
        (e ? a.mean_fall_ns : a.mean_rise_ns)[m] = sum / static_cast<double>(n);
      }
    a.points = n;
    a.choose(worstVector(a.mean_rise_ns), worstVector(a.mean_fall_ns));
  }
}

std::vector<PilotRow> chosenPilotRows(const std::vector<ArcWork>& arcs, const std::vector<PilotRow>& pilot) {
  std::vector<PilotRow> out;
  std::set<std::string> seen;
  for (const auto& r : pilot) {
    const decks::Copy c = decks::parseCopy(r.tag);
    if (c.arc >= arcs.size()) throw Error("plan: pilot copy " + r.tag + " names no arc of the run");
    const ArcWork& a = arcs[c.arc];
    if (r.side_inputs != a.vectorOf(a.outputRises(c.input_rise))) continue;
    if (!seen.insert(r.tag).second) throw Error("plan: pilot copy " + r.tag + " at " + r.side_inputs + " given twice");
    out.push_back(r);
  }
  for (const auto& a : arcs)
    for (const auto& c : decks::allCopies(a.spec.slews_ns.size(), a.spec.loads_pf.size(), a.index))
      if (!seen.count(c.tag()))
        throw Error("plan: the pilot has no copy " + c.tag() + " of arc " + a.name() + " at its chosen vector " +
                    a.vectorOf(a.outputRises(c.input_rise)));
  return out;
}

void writeVectors(const std::string& path, const std::vector<ArcWork>& arcs, const std::vector<std::string>& comments) {
  std::ofstream f(path);
  f << "# GuardbandWatch worst side-input vectors (the GuardbandWatch specification, section 5): per arc and OUTPUT edge\n"
       "# (rise: the cell_rise table, fall: cell_fall), every candidate vector (the sensitizing vectors of the group's\n"
       "# sense, binary count over the side inputs in shipped pin order, 0 first) with its mean nominal delay over the\n"
       "# grid points (the pilot: each arc's single deck at that vector, z = 0). The chosen one (yes) has the largest\n"
       "# mean as printed; a tie goes to the first candidate.\n";
  for (const auto& c : comments) f << "# " << c << '\n';
  f << "arc\tedge\tvector\tmean_delay_ns\tpoints\tchosen\n";
  for (const auto& a : arcs) {
    if (a.mean_rise_ns.size() != a.candidates.size() || a.mean_fall_ns.size() != a.candidates.size())
      throw Error("vectors: arc " + a.name() + " has no pick");
    for (const bool rise : {true, false})
      for (std::size_t m = 0; m < a.candidates.size(); ++m)
        f << a.name() << '\t' << (rise ? "rise" : "fall") << '\t' << a.candidateText(m) << '\t'
          << meanDelayText((rise ? a.mean_rise_ns : a.mean_fall_ns)[m]) << '\t' << a.points << '\t'
          << (m == (rise ? a.rise_vector : a.fall_vector) ? "yes" : "no") << '\n';
  }
  if (!f) throw Error("cannot write " + path);
}

std::vector<VectorRow> readVectors(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read the vectors " + path);
  std::vector<VectorRow> out;
  std::set<std::tuple<std::string, std::string, std::string>> seen;
  std::map<std::pair<std::string, std::string>, int> chosen;
  bool header = false;
  int lineno = 0;
  for (std::string line; std::getline(in, line);) {
    ++lineno;
    if (line.empty() || line[0] == '#') continue;
    const std::string where = path + ":" + std::to_string(lineno);
    if (!header) {
      if (line != "arc\tedge\tvector\tmean_delay_ns\tpoints\tchosen")
        throw Error(where + ": no header 'arc edge vector mean_delay_ns points chosen'");
      header = true;
      continue;
    }
    std::vector<std::string> c;
    std::istringstream fl(line);
    for (std::string t; std::getline(fl, t, '\t');) c.push_back(t);
    if (c.size() != 6) throw Error(where + ": 6 fields expected");
    if (c[0].empty() || c[2].empty()) throw Error(where + ": an empty arc or vector");
    if (c[1] != "rise" && c[1] != "fall") throw Error(where + ": edge '" + c[1] + "' (rise or fall)");
    if (c[5] != "yes" && c[5] != "no") throw Error(where + ": chosen '" + c[5] + "' (yes or no)");
    if (!seen.insert({c[0], c[1], c[2]}).second) throw Error(where + ": " + c[0] + " " + c[1] + " " + c[2] + " given twice");
    VectorRow r;
    r.arc = c[0];
    r.edge = c[1];
    r.vector = c[2];
    r.mean_delay_ns = parseNumber(c[3], where + ": mean_delay_ns");
    const double n = parseNumber(c[4], where + ": points");
    if (!(n >= 1) || n != static_cast<double>(static_cast<std::size_t>(n))) throw Error(where + ": points '" + c[4] + "' is not a count");
    r.points = static_cast<std::size_t>(n);
    r.chosen = c[5] == "yes";
    chosen[{r.arc, r.edge}] += r.chosen ? 1 : 0;
    out.push_back(r);
  }
  if (!header) throw Error(path + ": no header 'arc edge vector mean_delay_ns points chosen'");
  if (out.empty()) throw Error(path + ": no rows");
  for (const auto& [k, n] : chosen)
    if (n != 1) throw Error(path + ": arc " + k.first + " " + k.second + " has " + std::to_string(n) + " chosen vectors (one expected)");
  for (const auto& r : out)
    if (!chosen.count({r.arc, r.edge == "rise" ? "fall" : "rise"}))
      throw Error(path + ": arc " + r.arc + " lacks an edge");
  return out;
}

std::vector<PilotRow> pilotAndPick(Prepared& pr, std::size_t parallel, std::string* vectors_path) {
  std::vector<PilotRow> pilot = pilotOf(pr, parallel);
  pickVectors(pr.arcs, pilot);
  const std::string path = pr.options.run_dir + "/" + kVectorsFile;
  writeVectors(path, pr.arcs, {"cell " + pr.cell + " at " + pr.corner.name + "; rows from the run folder's pilot/pilot.tsv"});
  for (const auto& a : pr.arcs)
    if (a.candidates.size() > 1)
      std::cerr << "plan: " << a.name() << ": " << a.candidates.size() << " candidate vectors; cell_rise " << a.vectorOf(true)
                << ", cell_fall " << a.vectorOf(false) << " (the largest mean nominal delay)\n";
  if (vectors_path) *vectors_path = path;
  return pilot;
}

Plan planGroups(Prepared& pr, std::size_t parallel) {
  const auto t0 = std::chrono::steady_clock::now();
  const std::string run = pr.options.run_dir;
  Plan plan;
  plan.groups_path = run + "/groups.tsv";
  // 1. The pilot of every candidate vector and the pick: the arcs' side inputs from here on are
  // the chosen vectors.
  plan.pilot = pilotAndPick(pr, parallel, &plan.vectors_path);
  plan.chosen_pilot = chosenPilotRows(pr.arcs, plan.pilot);
  // The ramps of every arc start together (decks/arc_deck.cpp): the start of the first arc's.
  double ramp_start = 0;
  {
    if (pr.pilot_decks.empty()) throw Error("plan: no pilot deck");
    const auto first = spice::readJob(pr.pilot_decks.front().job);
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
      plan.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      return plan;
    }
  }

  // The chosen vectors' pilot copies (the deck set's copies).
  std::vector<decks::PilotCopy> pilot;
  for (const auto& c : plan.chosen_pilot) {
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
