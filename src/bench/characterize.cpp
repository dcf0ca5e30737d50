#include "bench/characterize.h"

#include <sys/stat.h>

#include <cstdlib>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <iostream>
#include <set>

#include "core/error.h"
#include "core/fs.h"
#include "liberty/boolexpr.h"
#include "spice/pool.h"
#include "spice/worker.h"
#include "stats/estimates.h"
#include "stats/mismatch.h"
#include "stats/samples.h"

namespace gbw::bench {
namespace {

double pct(const liberty::Library& lib, const std::string& name) {
  const auto v = lib.number(name);
  if (!v) throw Error("shipped Liberty " + lib.name + " has no " + name);
  return *v / 100.0;
}

const liberty::TimingGroup& findArc(const liberty::Pin& out, const std::string& related, const std::string& cell) {
  const liberty::TimingGroup* found = nullptr;
  for (const auto& t : out.timing) {
    if (t.related_pin != related) continue;
    if (found) throw Error(cell + " " + related + "->" + out.name + ": more than one shipped timing group (split arcs are not built in this release)");
    found = &t;
  }
  if (!found) throw Error(cell + ": no shipped timing group " + related + "->" + out.name);
  return *found;
}

}  // namespace

std::vector<std::map<std::string, int>> sensitizingVectors(const std::string& function, const std::string& related,
                                                           const std::vector<std::string>& inputs) {
  std::vector<std::string> others;
  for (const auto& p : inputs)
    if (p != related) others.push_back(p);
  if (others.size() > 16) throw Error("too many side inputs to enumerate");
  std::vector<std::map<std::string, int>> out;
  for (unsigned m = 0; m < (1u << others.size()); ++m) {
    std::vector<std::string> on;
    std::map<std::string, int> vec;
    for (std::size_t b = 0; b < others.size(); ++b) {
      const int bit = (m >> b) & 1u;
      vec[others[b]] = bit;
      if (bit) on.push_back(others[b]);
    }
    const bool f0 = liberty::evaluateBool(function, on);
    on.push_back(related);
    const bool f1 = liberty::evaluateBool(function, on);
    if (f0 != f1) out.push_back(vec);
  }
  return out;
}

liberty::Library buildLibrary(const liberty::Library& shipped, const ArcTables& arc) {
  liberty::Library lib;
  lib.name = shipped.name + "_gbw";
  // Header attributes: every simple attribute of the shipped header except those naming groups
  // this one-cell library does not carry (wire loads).
  for (const auto& [k, v] : shipped.attrs)
    if (k != "default_wire_load" && k != "default_wire_load_mode" && k != "default_wire_load_selection")
      lib.attrs.emplace_back(k, v);
  for (const auto& [k, v] : shipped.complex_attrs)
    if (k == "capacitive_load_unit" || k == "voltage_map" || k == "technology") lib.complex_attrs.emplace_back(k, v);
  lib.operating_conditions = shipped.operating_conditions;
  const liberty::Cell* sc = shipped.cell(arc.cell);
  if (!sc) throw Error("shipped Liberty has no cell " + arc.cell);
  const liberty::Pin* sp = sc->pin(arc.output_pin);
  if (!sp) throw Error("shipped cell " + arc.cell + " has no pin " + arc.output_pin);
  const liberty::TimingGroup& sg = findArc(*sp, arc.related_pin, arc.cell);
  const liberty::Table* ref = sg.table("cell_rise");
  if (!ref) throw Error("shipped arc has no cell_rise table");
  for (const auto& t : shipped.templates)
    if (t.name == ref->template_name) lib.templates.push_back(t);
  if (lib.templates.empty()) throw Error("shipped Liberty has no lu_table_template " + ref->template_name);

  liberty::Cell c;
  c.name = sc->name;
  c.area = sc->area;
  c.pg_pins = sc->pg_pins;
  for (const auto& p : sc->pins) {
    liberty::Pin np;
    np.name = p.name;
    np.direction = p.direction;
    np.function = p.function;
    np.three_state = p.three_state;
    np.related_power_pin = p.related_power_pin;
    np.related_ground_pin = p.related_ground_pin;
    np.max_transition = p.max_transition;
    np.max_capacitance = p.max_capacitance;
    // Input pin capacitance is characterized from the project's own runs (specification,
    // section 5); not built yet, so not written (listed in unmet.tsv).
    if (p.name == arc.output_pin) {
      liberty::TimingGroup g;
      g.related_pin = arc.related_pin;
      g.timing_sense = arc.timing_sense;
      g.timing_type = arc.timing_type;
      g.comments.push_back("side inputs: " + arc.side_vector + " (the only sensitizing vector); " +
                           std::to_string(arc.samples) + " samples");
      for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "ocv_sigma_cell_rise",
                               "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition"}) {
        auto it = arc.tables.find(name);
        if (it == arc.tables.end()) throw Error(std::string("no characterized table ") + name);
        liberty::Table t;
        t.name = name;
        t.template_name = ref->template_name;
        t.index1 = arc.slews_ns;
        t.index2 = arc.loads_pf;
        t.values = it->second;
        if (std::string(name).rfind("ocv_sigma_", 0) == 0) t.sigma_type = "early_and_late";
        g.tables.push_back(std::move(t));
      }
      np.timing.push_back(std::move(g));
    }
    c.pins.push_back(std::move(np));
  }
  lib.cells.push_back(std::move(c));
  return lib;
}

Prepared prepare(const Options& opts) {
  if (opts.run_dir.empty()) throw Error("no run folder given");
  if (opts.samples < 2) throw Error("at least 2 samples are needed for a standard deviation");
  makeDirs(opts.run_dir);
  Options o = opts;
  o.run_dir = absolutePath(o.run_dir);
  const kit::Kit kt = kit::Kit::find(o.kit);
  const kit::CellLibrary cl = kit::parseLibrary(o.library);
  const kit::Corner& corner = kit::corner(o.corner);
  const std::string cell = kt.fullCellName(cl, o.cell);
  std::cerr << "characterization: " << cell << " " << o.related_pin << "->" << o.output_pin << " at " << corner.name
            << ", " << o.samples << " samples, seed " << o.seed << ", " << o.workers << " workers\n";

  // Shipped Liberty: conditions, grids, arc attributes (compared against, never copied as tables).
  const liberty::Library shipped = liberty::readLibraryFile(kt.liberty(cl, corner));
  const liberty::Cell* sc = shipped.cell(cell);
  if (!sc) throw Error("shipped Liberty " + kt.liberty(cl, corner) + " has no cell " + cell);
  const liberty::Pin* out = sc->pin(o.output_pin);
  if (!out || !out->function) throw Error(cell + ": no output pin " + o.output_pin + " with a function");
  const liberty::TimingGroup& sg = findArc(*out, o.related_pin, cell);
  if (!sg.when.empty()) throw Error(cell + ": arcs with `when` are not built in this release");
  if (sg.timing_type != "combinational") throw Error(cell + ": timing_type " + sg.timing_type + " is not built in this release");
  const liberty::Table* cr = sg.table("cell_rise");
  if (!cr || cr->index1.empty() || cr->index2.empty()) throw Error(cell + ": shipped arc has no 2-D cell_rise");
  for (const char* n : {"cell_fall", "rise_transition", "fall_transition"}) {
    const liberty::Table* t = sg.table(n);
    if (!t || t->index1 != cr->index1 || t->index2 != cr->index2)
      throw Error(cell + ": shipped " + n + " is missing or on another grid than cell_rise");
  }

  std::vector<std::string> inputs;
  for (const auto& p : sc->pins)
    if (p.direction == "input") inputs.push_back(p.name);
  const auto vectors = sensitizingVectors(*out->function, o.related_pin, inputs);
  if (vectors.empty()) throw Error(cell + ": " + o.related_pin + " does not sensitize " + o.output_pin);
  if (vectors.size() > 1)
    throw Error(cell + ": " + std::to_string(vectors.size()) + " sensitizing side-input vectors; the worst-vector search is not built in this release");

  decks::ArcSpec arc;
  arc.related_pin = o.related_pin;
  arc.output_pin = o.output_pin;
  arc.timing_sense = sg.timing_sense;
  arc.side_inputs = vectors[0];
  arc.slews_ns = cr->index1;
  arc.loads_pf = cr->index2;
  arc.thr.input_rise = pct(shipped, "input_threshold_pct_rise");
  arc.thr.input_fall = pct(shipped, "input_threshold_pct_fall");
  arc.thr.output_rise = pct(shipped, "output_threshold_pct_rise");
  arc.thr.output_fall = pct(shipped, "output_threshold_pct_fall");
  arc.thr.slew_lower_rise = pct(shipped, "slew_lower_threshold_pct_rise");
  arc.thr.slew_upper_rise = pct(shipped, "slew_upper_threshold_pct_rise");
  arc.thr.slew_lower_fall = pct(shipped, "slew_lower_threshold_pct_fall");
  arc.thr.slew_upper_fall = pct(shipped, "slew_upper_threshold_pct_fall");
  const auto derate = shipped.number("slew_derate_from_library");
  if (!derate) throw Error("shipped Liberty has no slew_derate_from_library");
  arc.thr.derate = *derate;

  // Netlist, mismatch expression, sample set, deck.
  const kit::Netlist net = kit::convertCdl(kt, cl, o.cell, o.rules);
  Prepared pr;
  Result& res = pr.result;
  res.netlist_path = o.run_dir + "/" + cell + ".sp";
  { std::ofstream f(res.netlist_path); f << net.spice(); if (!f) throw Error("cannot write " + res.netlist_path); }
  const std::string model_lib = kt.combinedModelLibrary();
  const stats::MismatchModel mm = stats::MismatchModel::load(model_lib, corner.section);
  std::vector<std::string> names;
  spice::Job job;
  for (const auto& d : net.devices) {
    names.push_back(d.name);
    job.devices.push_back({d.name, d.model, d.w, d.l, mm.coefficient(d.model, d.w, d.l)});
  }
  const stats::SampleSet ss = stats::drawSamples(o.seed, o.samples, names, cell);
  res.samples_path = o.run_dir + "/samples.tsv";
  {
    // A run folder holds one run: resuming it with other samples would mix two sample sets.
    std::ifstream old(res.samples_path);
    if (old) {
      const stats::SampleSet prev = stats::readSamples(res.samples_path);
      if (prev.z != ss.z || prev.devices != ss.devices)
        throw Error("run folder " + o.run_dir + " holds another sample set (seed " + std::to_string(prev.seed) +
                    ", " + std::to_string(prev.size()) + " samples); use a new run folder");
    }
  }
  stats::writeSamples(res.samples_path, ss);
  const decks::ArcDeck deck = decks::buildArcDeck(arc, net, model_lib, corner, o.time_steps);
  res.deck_path = o.run_dir + "/deck.sp";
  {
    std::ofstream f(res.deck_path);
    for (const auto& l : deck.lines) f << l << '\n';
    if (!f) throw Error("cannot write " + res.deck_path);
  }
  job.deck = "deck.sp";        // relative to the run folder
  job.samples = "samples.tsv";
  job.corner = corner.name;
  job.section = corner.section;
  job.temperature_c = corner.temperature_c;
  job.supply_v = corner.supply_v;
  for (const auto& d : job.devices) {
    if (d.model == "sky130_fd_pr__nfet_01v8" && job.probe_nfet_delvto == 0)
      job.probe_nfet_delvto = mm.delvto(d.model, d.w, d.l, 0.0);
  }
  {
    bool n = false, p = false;
    for (const auto& d : job.devices) {
      if (!n && d.model == "sky130_fd_pr__nfet_01v8") { job.probe_nfet_delvto = mm.delvto(d.model, d.w, d.l, 0.0); n = true; }
      if (!p && d.model == "sky130_fd_pr__pfet_01v8_hvt") { job.probe_pfet_delvto = mm.delvto(d.model, d.w, d.l, 0.0); p = true; }
    }
  }
  job.tstop_ns = deck.tstop_ns;
  job.timing_sense = arc.timing_sense;
  job.in_rise = arc.thr.input_rise;
  job.in_fall = arc.thr.input_fall;
  job.out_rise = arc.thr.output_rise;
  job.out_fall = arc.thr.output_fall;
  job.lo_rise = arc.thr.slew_lower_rise;
  job.up_rise = arc.thr.slew_upper_rise;
  job.lo_fall = arc.thr.slew_lower_fall;
  job.up_fall = arc.thr.slew_upper_fall;
  job.derate = arc.thr.derate;
  job.n_slews = arc.slews_ns.size();
  job.n_loads = arc.loads_pf.size();
  for (const auto& s : deck.stimulus) job.stimulus.push_back({s.t1, s.t2, s.t3, s.t4});
  job.background = o.background;
  const std::string job_path = o.run_dir + "/job.tsv";
  {
    const std::string fresh = o.run_dir + "/job.tsv.new";
    spice::writeJob(fresh, job);
    std::ifstream a(job_path), b(fresh);
    if (a) {
      const std::string ta((std::istreambuf_iterator<char>(a)), {}), tb((std::istreambuf_iterator<char>(b)), {});
      if (ta != tb) throw Error("run folder " + o.run_dir + " holds another job (deck, corner or devices differ); use a new run folder");
    }
    std::rename(fresh.c_str(), job_path.c_str());
  }

  pr.options = o;
  pr.job_path = job_path;
  pr.arc = arc;
  pr.timing_sense = sg.timing_sense;
  pr.timing_type = sg.timing_type;
  pr.corner = corner;
  pr.cell = cell;
  pr.shipped = shipped;
  return pr;
}

Result characterize(const Options& opts) {
  const auto t_start = std::chrono::steady_clock::now();
  Prepared pr = prepare(opts);
  const Options& o = pr.options;
  Result res = pr.result;
  const decks::ArcSpec& arc = pr.arc;
  const kit::Corner& corner = pr.corner;
  const std::string& cell = pr.cell;
  const liberty::Library& shipped = pr.shipped;
  const std::string& job_path = pr.job_path;
  struct { std::string timing_sense, timing_type; } sg{pr.timing_sense, pr.timing_type};
  spice::PoolOptions po;
  po.program = o.program;
  po.job = job_path;
  po.run_dir = o.run_dir;
  po.workers = std::max<std::size_t>(1, std::min(o.workers, o.samples));
  po.samples = o.samples;
  const spice::PoolReport rep = spice::runPool(po);

  // Estimates per grid point and edge; every sample must be present.
  const std::size_t ns = arc.slews_ns.size(), nl = arc.loads_pf.size();
  std::vector<std::vector<double>> d[2], tr[2];
  for (int e = 0; e < 2; ++e) {
    d[e].assign(ns * nl, {});
    tr[e].assign(ns * nl, {});
  }
  std::set<std::tuple<std::size_t, std::size_t, std::size_t, bool>> seen;
  for (const auto& r : rep.results) {
    if (r.sample >= o.samples || r.i >= ns || r.j >= nl) throw Error("a worker result is outside the run's samples or grid");
    if (!seen.insert({r.sample, r.i, r.j, r.output_rising}).second)
      throw Error("sample " + std::to_string(r.sample) + " grid point (" + std::to_string(r.i) + ", " + std::to_string(r.j) + ") measured twice");
    const int e = r.output_rising ? 0 : 1;
    d[e][r.i * nl + r.j].push_back(r.delay_ns);
    tr[e][r.i * nl + r.j].push_back(r.transition_ns);
  }
  for (int e = 0; e < 2; ++e)
    for (std::size_t p = 0; p < ns * nl; ++p)
      if (d[e][p].size() != o.samples)
        throw Error("grid point (" + std::to_string(p / nl) + ", " + std::to_string(p % nl) + ") " + (e ? "fall" : "rise") +
                    ": " + std::to_string(d[e][p].size()) + " of " + std::to_string(o.samples) + " samples measured; no table is written");
  ArcTables& at = res.arc;
  at.cell = cell;
  at.related_pin = o.related_pin;
  at.output_pin = o.output_pin;
  at.timing_sense = sg.timing_sense;
  at.timing_type = sg.timing_type;
  for (const auto& [p, v] : arc.side_inputs) at.side_vector += (at.side_vector.empty() ? "" : " ") + p + "=" + std::to_string(v);
  at.slews_ns = arc.slews_ns;
  at.loads_pf = arc.loads_pf;
  at.samples = o.samples;
  const char* edge[2] = {"rise", "fall"};
  for (int e = 0; e < 2; ++e) {
    auto& cm = at.tables[std::string("cell_") + edge[e]];
    auto& cs = at.tables[std::string("ocv_sigma_cell_") + edge[e]];
    auto& tm = at.tables[std::string(edge[e]) + "_transition"];
    auto& tsg = at.tables[std::string("ocv_sigma_") + edge[e] + "_transition"];
    for (std::size_t p = 0; p < ns * nl; ++p) {
      cm.push_back(stats::mean(d[e][p]));
      cs.push_back(stats::stddev(d[e][p]));
      tm.push_back(stats::mean(tr[e][p]));
      tsg.push_back(stats::stddev(tr[e][p]));
    }
  }
  // Liberty.
  const liberty::Library lib = buildLibrary(shipped, at);
  res.liberty_path = o.out_lib.empty() ? o.run_dir + "/" + cell + "__" + corner.lib_suffix + ".lib" : o.out_lib;
  const auto now = std::chrono::system_clock::to_time_t(std::chrono::system_clock::now());
  char date[32];
  std::strftime(date, sizeof date, "%Y-%m-%d", std::gmtime(&now));
  char cond[96];
  std::snprintf(cond, sizeof cond, "section %s, %g C, %g V", corner.section.c_str(), corner.temperature_c, corner.supply_v);
  std::vector<std::string> header = {
      "GuardbandWatch library: " + cell + " " + o.related_pin + "->" + o.output_pin + " at corner " + corner.name +
          " (" + cond + ")",
      "NLDM tables: sample mean; ocv_sigma tables: sample standard deviation (n - 1), sigma_type early_and_late.",
      "Made by: " + (o.command_line.empty() ? std::string("gbw characterize") : o.command_line),
      "Run: " + std::string(date) + ", " + std::to_string(o.samples) + " samples, seed " + std::to_string(o.seed) +
          ", generator " + stats::kGeneratorName + ", " + std::to_string(po.workers) + " workers.",
      "Header attributes, index grids and pin attributes follow the shipped " + shipped.name + ".",
      "Input pin capacitance is not written (not built; see unmet.tsv)."};
  liberty::writeLibraryFile(res.liberty_path, lib, header);

  PerfRecord& pf = res.perf;
  pf.workers = po.workers;
  pf.samples = o.samples;
  pf.deck_loads = rep.deck_loads;
  pf.replacements = rep.replacements;
  pf.deck_load_s = rep.deck_loads ? rep.deck_load_s / rep.deck_loads : 0;
  if (rep.timed_samples) {
    pf.alter_s = rep.alter_s / rep.timed_samples;
    pf.transient_s = rep.transient_s / rep.timed_samples;
    pf.measure_s = rep.measure_s / rep.timed_samples;
  }
  pf.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count();
  return res;
}

}  // namespace gbw::bench
