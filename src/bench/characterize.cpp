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
#include <sstream>

#include "core/error.h"
#include "core/fs.h"
#include "liberty/boolexpr.h"
#include "bench/plan.h"
#include "signoff/gates/gates.h"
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

// The worker tasks of a run: the split written to <run>/tasks.tsv the first time (folders relative
// to the run folder), read back when the run folder is resumed, so that a resumed run re-simulates
// nothing whatever its worker count.
std::vector<spice::PoolTask> taskList(const Plan& plan, const std::string& run_dir, std::size_t samples, std::size_t parallel) {
  const std::string path = run_dir + "/tasks.tsv";
  std::ifstream old(path);
  if (old) {
    std::vector<spice::PoolTask> tasks;
    int lineno = 0;
    for (std::string line; std::getline(old, line);) {
      ++lineno;
      if (line.empty() || line[0] == '#' || line.rfind("job\t", 0) == 0) continue;
      std::vector<std::string> f;
      std::istringstream in(line);
      for (std::string t; std::getline(in, t, '\t');) f.push_back(t);
      if (f.size() != 5) throw Error(path + ":" + std::to_string(lineno) + ": 5 fields expected");
      spice::PoolTask t;
      t.job = run_dir + "/" + f[0];
      t.dir = run_dir + "/" + f[1];
      t.offset = std::stoul(f[2]);
      t.stride = std::stoul(f[3]);
      t.label = f[4];
      if (t.stride == 0 || t.offset >= t.stride) throw Error(path + ":" + std::to_string(lineno) + ": bad offset or stride");
      if (std::find(plan.job_paths.begin(), plan.job_paths.end(), t.job) == plan.job_paths.end())
        throw Error(path + ":" + std::to_string(lineno) + ": " + f[0] + " is not a group deck's job of this plan");
      tasks.push_back(t);
    }
    if (tasks.empty()) throw Error(path + ": no tasks");
    std::cerr << "characterization: " << tasks.size() << " worker tasks read back from " << path << "\n";
    return tasks;
  }
  auto tasks = planTasks(plan, run_dir, samples, parallel);
  std::ofstream f(path);
  f << "# Worker tasks: a group deck's job, the worker's folder (both relative to the run folder), and its samples k\n"
       "# with k % stride == offset. Read back when the run folder is resumed.\n"
       "job\tdir\toffset\tstride\tlabel\n";
  auto rel = [&](const std::string& p) { return p.rfind(run_dir + "/", 0) == 0 ? p.substr(run_dir.size() + 1) : p; };
  for (const auto& t : tasks) f << rel(t.job) << '\t' << rel(t.dir) << '\t' << t.offset << '\t' << t.stride << '\t' << t.label << '\n';
  if (!f) throw Error("cannot write " + path);
  return tasks;
}

// A command line as written into a library's header: the run folder's absolute path replaced by
// "<run folder>" and any other absolute path by its file name, so that no path of the machine is
// written into a file that may be committed.
std::string machineFree(const std::string& cmd, const std::string& run_dir) {
  std::string out;
  std::istringstream in(cmd);
  for (std::string w; in >> w;) {
    if (!run_dir.empty() && w.rfind(run_dir, 0) == 0) w = "<run folder>" + w.substr(run_dir.size());
    else if (!w.empty() && w[0] == '/') w = w.substr(w.rfind('/') + 1);
    out += (out.empty() ? "" : " ") + w;
  }
  return out;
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
  job.samples = "samples.tsv";
  job.corner = corner.name;
  job.section = corner.section;
  job.temperature_c = corner.temperature_c;
  job.supply_v = corner.supply_v;
  {
    bool n = false, p = false;
    for (const auto& d : job.devices) {
      if (!n && d.model == "sky130_fd_pr__nfet_01v8") { job.probe_nfet_delvto = mm.delvto(d.model, d.w, d.l, 0.0); n = true; }
      if (!p && d.model == "sky130_fd_pr__pfet_01v8_hvt") { job.probe_pfet_delvto = mm.delvto(d.model, d.w, d.l, 0.0); p = true; }
    }
  }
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
  job.background = o.background;

  pr.options = o;
  pr.arc = arc;
  pr.netlist = net;
  pr.model_lib = model_lib;
  pr.job = job;
  pr.corner = corner;
  pr.cell = cell;
  // The arc's single deck: every copy, at the pilot's settings, each copy ending the run at its
  // stop level.
  const std::string job_path = writeDeckJob(pr, o.run_dir, {}, o.pilot_steps, decks::DeckEnd{},
                                            "The arc's single deck: every grid point, both edges (the grouping rule's pilot).");
  res.deck_path = o.run_dir + "/deck.sp";
  pr.job_path = job_path;
  pr.timing_sense = sg.timing_sense;
  pr.timing_type = sg.timing_type;
  pr.shipped = shipped;
  return pr;
}

std::string writeDeckJob(const Prepared& pr, const std::string& folder, const std::vector<decks::Copy>& copies,
                         const decks::TimeSteps& ts, const decks::DeckEnd& end, const std::string& contents) {
  makeDirs(folder);
  const decks::ArcDeck deck = decks::buildArcDeck(pr.arc, pr.netlist, pr.model_lib, pr.corner, ts, copies, end, contents);
  {
    std::ofstream f(folder + "/deck.sp");
    for (const auto& l : deck.lines) f << l << '\n';
    if (!f) throw Error("cannot write " + folder + "/deck.sp");
  }
  spice::Job job = pr.job;
  job.deck = "deck.sp";  // relative to the job's folder
  // The sample set stays in the run folder: the job names it relative to its own folder.
  std::string rel = "samples.tsv";
  {
    const std::string root = pr.options.run_dir;
    if (folder != root) {
      if (folder.rfind(root + "/", 0) != 0) throw Error("deck folder " + folder + " is not inside the run folder " + root);
      std::string sub = folder.substr(root.size() + 1);
      rel.clear();
      for (std::size_t at = 0; at != std::string::npos; at = sub.find('/', at + 1)) rel += "../";
      rel += "samples.tsv";
    }
  }
  job.samples = rel;
  job.tstop_ns = deck.tstop_ns;
  job.has_settings = true;
  job.settings = spice::RunSettings{ts.tstep_ps, ts.tmax_ps, ts.reltol};
  job.autostop = deck.autostop;
  job.stop_rise = deck.stop_rise;
  job.stop_fall = deck.stop_fall;
  job.stimulus.clear();
  for (const auto& st : deck.stimulus) job.stimulus.push_back({st.t1, st.t2, st.t3, st.t4});
  job.copies.clear();
  for (const auto& c : deck.copies) job.copies.push_back({c.i, c.j, c.input_rise});
  const std::string job_path = folder + "/job.tsv";
  const std::string fresh = folder + "/job.tsv.new";
  spice::writeJob(fresh, job);
  {
    // A run folder holds one run: a job that differs from the one there (deck, corner, devices,
    // settings) is refused, never mixed.
    std::ifstream a(job_path), b(fresh);
    if (a) {
      const std::string ta((std::istreambuf_iterator<char>(a)), {}), tb((std::istreambuf_iterator<char>(b)), {});
      if (ta != tb) throw Error("run folder " + folder + " holds another job (deck, corner, devices or settings differ); use a new run folder");
    }
  }
  std::rename(fresh.c_str(), job_path.c_str());
  return job_path;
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
  struct { std::string timing_sense, timing_type; } sg{pr.timing_sense, pr.timing_type};
  // The grouping rule, then one worker process per task (a group deck and a share of the samples).
  const std::size_t parallel = std::max<std::size_t>(1, o.workers);
  const Plan plan = planGroups(pr, parallel);
  res.groups_path = plan.groups_path;
  spice::PoolOptions po;
  po.program = o.program;
  po.samples = o.samples;
  po.tasks = taskList(plan, o.run_dir, o.samples, parallel);
  po.parallel = parallel;
  std::cerr << "characterization: " << plan.groups.size() << " group decks, " << po.tasks.size() << " worker tasks, " << parallel
            << " at a time\n";
  const spice::PoolReport rep = spice::runPool(po);
  // Models are parsed once per worker and deck (specification, section 8): every worker's
  // session counted one deck load.
  {
    const auto v = signoff::gateDeckLoads(cell + " deck loads", rep.most_loads_in_a_worker, rep.deck_loads);
    if (!v.pass) throw Error(v.text());
  }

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
      "Made by: " + machineFree(o.command_line.empty() ? std::string("gbw characterize") : o.command_line, o.run_dir),
      "Run: " + std::string(date) + ", " + std::to_string(o.samples) + " samples, seed " + std::to_string(o.seed) +
          ", generator " + stats::kGeneratorName + "; " + std::to_string(plan.groups.size()) +
          " group decks (each sample's draws applied to every copy of every group deck), " + std::to_string(po.tasks.size()) +
          " worker tasks, " + std::to_string(parallel) + " at a time.",
      "Header attributes, index grids and pin attributes follow the shipped " + shipped.name + ".",
      "Input pin capacitance is not written (not built; see unmet.tsv)."};
  liberty::writeLibraryFile(res.liberty_path, lib, header);

  PerfRecord& pf = res.perf;
  pf.workers = parallel;
  pf.samples = o.samples;
  pf.groups = plan.groups.size();
  pf.tasks = po.tasks.size();
  pf.deck_loads = rep.deck_loads;
  pf.most_loads_in_a_worker = rep.most_loads_in_a_worker;
  pf.replacements = rep.replacements;
  pf.deck_load_s = rep.deck_loads ? rep.deck_load_s / rep.deck_loads : 0;
  pf.plan_s = plan.wall_s;
  if (rep.timed_samples) {
    // Per sample: every group deck's share of it.
    pf.alter_s = rep.alter_s / static_cast<double>(o.samples);
    pf.transient_s = rep.transient_s / static_cast<double>(o.samples);
    pf.measure_s = rep.measure_s / static_cast<double>(o.samples);
  }
  pf.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count();
  return res;
}

}  // namespace gbw::bench
