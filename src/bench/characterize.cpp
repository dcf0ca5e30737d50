#include "bench/characterize.h"

#include <sys/stat.h>

#include <cstdlib>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <iterator>
#include <iostream>
#include <map>
#include <optional>
#include <tuple>
#include <set>
#include <sstream>

#include "core/error.h"
#include "core/fs.h"
#include "core/hash.h"
#include "core/paths.h"
#include "core/record.h"
#include "liberty/axes.h"
#include "liberty/boolexpr.h"
#include "measure/charge.h"
#include "bench/plan.h"
#include "decks/groups.h"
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

// A deck's text with the model library's absolute path written as $PDK_ROOT/...: decks are
// compared and hashed in this form, so a run folder resumed where the kit lies elsewhere is the
// same run.
std::string portableDeck(std::string text, const std::string& model_lib) {
  const std::string to = portablePath(model_lib);
  if (model_lib.empty() || to == model_lib) return text;
  for (std::size_t at = 0; (at = text.find(model_lib, at)) != std::string::npos; at += to.size()) text.replace(at, model_lib.size(), to);
  return text;
}

bool fileExists(const std::string& path) {
  struct stat st {};
  return stat(path.c_str(), &st) == 0;
}

std::string joined(const std::vector<std::string>& v, const std::string& sep) {
  std::string out;
  for (const auto& x : v) out += (out.empty() ? "" : sep) + x;
  return out;
}

std::string listOf(const std::vector<double>& v) {
  std::vector<std::string> t;
  for (double x : v) t.push_back(recordNumber(x));
  return joined(t, ",");
}

// What the written library does not carry of the shipped cell, said plainly for its header:
// the shipped timing arcs not characterized, the input pin capacitance not measured, the power
// groups and the shipped attributes the writer does not carry.
std::string lacking(const liberty::Library& shipped, const std::string& cell, const std::vector<ArcTables>& arcs,
                    const std::vector<PinCap>& caps) {
  const liberty::Cell* sc = shipped.cell(cell);
  if (!sc) return "";
  std::vector<std::string> missing_arcs, missing_caps, pin_attrs;
  for (const auto& p : sc->pins) {
    for (const auto& t : p.timing) {
      bool done = false;
      for (const auto& a : arcs)
        done = done || (p.name == a.output_pin && t.related_pin == a.related_pin && t.timing_sense == a.timing_sense);
      if (done) continue;
      std::string a = t.related_pin + ">" + p.name + " (" + t.timing_sense + ")";
      if (t.timing_type != "combinational" && !t.timing_type.empty()) a += " (" + t.timing_type + ")";
      if (!t.when.empty()) a += " when " + t.when;
      missing_arcs.push_back(a);
    }
    bool measured = false;
    for (const auto& c : caps) measured = measured || c.pin == p.name;
    if (p.direction == "input" && !measured && (p.capacitance || p.rise_capacitance || p.fall_capacitance)) missing_caps.push_back(p.name);
    for (const auto& [k, v] : p.other_attrs) {
      const std::string a = "pin " + k;
      if (std::find(pin_attrs.begin(), pin_attrs.end(), a) == pin_attrs.end()) pin_attrs.push_back(a);
    }
  }
  std::vector<std::string> parts;
  if (!missing_arcs.empty()) parts.push_back("timing arcs " + joined(missing_arcs, ", "));
  if (!missing_caps.empty())
    parts.push_back("input pin capacitance (capacitance, rise_capacitance, fall_capacitance) of " + joined(missing_caps, ", "));
  parts.push_back("power (cell_leakage_power, leakage_power and internal_power groups: not characterized)");
  std::vector<std::string> cell_attrs;
  for (const auto& [k, v] : sc->other_attrs)
    if (k != "cell_leakage_power") cell_attrs.push_back(k);
  for (const auto& a : pin_attrs) cell_attrs.push_back(a);
  if (!cell_attrs.empty()) parts.push_back("the shipped attributes " + joined(cell_attrs, ", "));
  return "Not in this library (the cell still lacks them; see unmet.tsv): " + joined(parts, "; ") + ".";
}

}  // namespace

std::string recordNumber(double v) {
  if (!std::isfinite(v)) throw Error("run record: a number that is not finite");
  char b[48];
  const bool sci = v != 0 && std::fabs(v) < 1e-3;
  for (int p = 1; p <= 17; ++p) {
    std::snprintf(b, sizeof b, sci ? "%.*e" : "%.*g", sci ? p - 1 : p, v);
    // Plain digits for magnitudes from 1e-3 up ("100", not "1e+02").
    if (std::strtod(b, nullptr) == v && (sci || std::fabs(v) >= 1e16 || !std::strchr(b, 'e'))) break;
  }
  std::string t = b;
  // "1e-04" -> "1e-4", "2.5e+06" -> "2.5e6"
  const auto e = t.find_first_of("eE");
  if (e != std::string::npos) {
    std::string mant = t.substr(0, e), ex = t.substr(e + 1);
    std::string sign;
    if (!ex.empty() && (ex[0] == '+' || ex[0] == '-')) {
      if (ex[0] == '-') sign = "-";
      ex.erase(0, 1);
    }
    while (ex.size() > 1 && ex[0] == '0') ex.erase(0, 1);
    t = mant + "e" + sign + ex;
  }
  return t;
}

void checkResume(const KeyValueRecord& before, const KeyValueRecord& now, const std::vector<std::string>& keys,
                 const std::string& run_dir) {
  std::vector<std::string> diffs;
  for (const auto& k : keys) {
    const auto n = now.get(k);
    if (!n) continue;
    const auto b = before.get(k);
    if (!b) diffs.push_back(k + ": not recorded in " + kRunRecordFile + ", this run has '" + *n + "'");
    else if (*b != *n) diffs.push_back(k + ": '" + *b + "' in " + kRunRecordFile + ", this run has '" + *n + "'");
  }
  if (diffs.empty()) return;
  std::string msg = "run folder " + run_dir + " holds a run made with other settings; a resumed run folder keeps every setting of its run record (" +
                    std::string(kRunRecordFile) + "), so this run is refused (use a new run folder, or the recorded settings):";
  for (const auto& d : diffs) msg += "\n  " + d;
  throw Error(msg);
}

ObservedSense observeSense(const std::string& arc, const std::vector<SenseCopy>& copies, double supply_v) {
  if (!(supply_v > 0)) throw Error("observed sense: the supply must be positive");
  if (copies.empty()) throw Error("observed sense of " + arc + ": no copies");
  const double mid = 0.5 * supply_v;
  std::size_t pos = 0, neg = 0, rises = 0, falls = 0;
  const SenseCopy* first_rise = nullptr;
  const SenseCopy* first_fall = nullptr;
  decks::Copy best_rise{}, best_fall{};
  for (const auto& c : copies) {
    const decks::Copy cp = decks::parseCopy(c.tag);
    const bool out_up = c.out_start_v < mid && c.out_end_v > mid;
    const bool out_down = c.out_start_v > mid && c.out_end_v < mid;
    if (!out_up && !out_down) {
      char b[200];
      std::snprintf(b, sizeof b, "observed sense of %s: copy %s shows no output edge (output %.4f V -> %.4f V, half the supply %.4f V)",
                    arc.c_str(), c.tag.c_str(), c.out_start_v, c.out_end_v, mid);
      throw Error(b);
    }
    ((out_up == cp.input_rise) ? pos : neg) += 1;
    if (cp.input_rise) {
      ++rises;
      if (!first_rise || cp < best_rise) first_rise = &c, best_rise = cp;
    } else {
      ++falls;
      if (!first_fall || cp < best_fall) first_fall = &c, best_fall = cp;
    }
  }
  if (pos && neg)
    throw Error("observed sense of " + arc + ": the copies disagree (" + std::to_string(pos) + " show a positive-unate edge, " +
                std::to_string(neg) + " a negative-unate one)");
  if (!first_rise || !first_fall) throw Error("observed sense of " + arc + ": needs copies of both input edges");
  ObservedSense o;
  o.sense = pos ? "positive_unate" : "negative_unate";
  char b[240];
  std::snprintf(b, sizeof b, "%s input rise: output %.4f V -> %.4f V; input fall: output %.4f V -> %.4f V", arc.c_str(),
                first_rise->out_start_v, first_rise->out_end_v, first_fall->out_start_v, first_fall->out_end_v);
  o.evidence = b;
  o.copies = std::to_string(pos + neg) + " of " + std::to_string(copies.size()) + " pilot copies (" + std::to_string(rises) +
             " input rise, " + std::to_string(falls) + " input fall) show " + o.sense + "; the evidence is copies " +
             first_rise->tag + " and " + first_fall->tag;
  return o;
}

std::vector<SideVector> sensitizingVectors(const std::string& function, const std::string& related,
                                           const std::vector<std::string>& inputs) {
  std::vector<std::string> others;
  for (const auto& p : inputs)
    if (p != related) others.push_back(p);
  if (others.size() > 16) throw Error("too many side inputs to enumerate");
  std::vector<SideVector> out;
  // Binary count over the side inputs in the order given, the first the most significant, 0 first.
  const std::size_t n = others.size();
  for (unsigned m = 0; m < (1u << n); ++m) {
    SideVector vec;
    for (std::size_t b = 0; b < n; ++b) vec[others[b]] = static_cast<int>((m >> (n - 1 - b)) & 1u);
    if (!vectorSense(function, related, vec).empty()) out.push_back(vec);
  }
  return out;
}

std::string vectorSense(const std::string& function, const std::string& related, const SideVector& v) {
  std::vector<std::string> on;
  for (const auto& [p, bit] : v) {
    if (p == related) throw Error("a side-input vector holds the related pin " + related);
    if (bit != 0 && bit != 1) throw Error("side input " + p + " at " + std::to_string(bit) + " (0 or 1)");
    if (bit) on.push_back(p);
  }
  const bool f0 = liberty::evaluateBool(function, on);
  on.push_back(related);
  const bool f1 = liberty::evaluateBool(function, on);
  if (f0 == f1) return "";
  return f1 ? "positive_unate" : "negative_unate";
}

std::vector<SideVector> candidateVectors(const std::string& function, const std::string& related,
                                         const std::vector<std::string>& inputs, const std::string& timing_sense) {
  std::vector<SideVector> out;
  for (auto& v : sensitizingVectors(function, related, inputs))
    if (vectorSense(function, related, v) == timing_sense) out.push_back(std::move(v));
  return out;
}

std::string vectorText(const SideVector& v, const std::vector<std::string>& order) {
  std::string out;
  for (const auto& p : order) {
    const auto it = v.find(p);
    if (it == v.end()) throw Error("side-input vector: no value of " + p);
    out += (out.empty() ? "" : " ") + p + "=" + std::to_string(it->second);
  }
  for (const auto& [p, bit] : v)
    if (std::find(order.begin(), order.end(), p) == order.end()) throw Error("side-input vector: " + p + " is not a side input");
  return out.empty() ? "none" : out;
}

namespace {

// The comments of a written group on its side inputs (specification, section 5): a group with
// several candidate vectors names the vector of each edge's table (the first comment), and every
// group the candidates' mean nominal delays from the pilot.
void vectorComments(liberty::TimingGroup& g, const ArcTables& arc) {
  if (arc.candidates.empty()) return;
  if (g.comments.empty()) throw Error("arc " + arc.name() + ": the written group has no side-input comment");
  if (arc.candidates.size() > 1)
    g.comments.front() = "side inputs: cell_rise " + arc.side_rise + "; cell_fall " + arc.side_fall + " (per output edge the worst of " +
                         std::to_string(arc.candidates.size()) +
                         " sensitizing vectors: the largest mean nominal delay over the grid points); " +
                         std::to_string(arc.samples) + " samples";
  if (arc.mean_rise_ns.size() != arc.candidates.size() || arc.mean_fall_ns.size() != arc.candidates.size())
    throw Error("arc " + arc.name() + ": candidate vectors without their mean delays");
  std::string text = "mean nominal delay (ns) over the " + std::to_string(arc.points) + " grid points of each candidate vector (the pilot):";
  for (const bool rise : {true, false}) {
    text += rise ? " cell_rise " : "; cell_fall ";
    for (std::size_t m = 0; m < arc.candidates.size(); ++m)
      text += (m ? ", " : "") + arc.candidates[m] + " " + meanDelayText((rise ? arc.mean_rise_ns : arc.mean_fall_ns)[m]) +
              ((rise ? arc.side_rise : arc.side_fall) == arc.candidates[m] ? " (chosen)" : "");
  }
  g.comments.push_back(text);
}

}  // namespace

liberty::Library buildLibrary(const liberty::Library& shipped, const std::vector<ArcTables>& arcs, const std::vector<PinCap>& caps) {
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
  if (arcs.empty()) throw Error("no characterized arc to write");
  const std::string cell = arcs[0].cell;
  const liberty::Cell* sc = shipped.cell(cell);
  if (!sc) throw Error("shipped Liberty has no cell " + cell);
  for (const auto& arc : arcs) {
    if (arc.cell != cell) throw Error("the characterized arcs are of two cells (" + cell + ", " + arc.cell + ")");
    bool have = false;
    for (const auto& t : lib.templates) have = have || t.name == arc.template_name;
    if (have) continue;
    for (const auto& t : shipped.templates)
      if (t.name == arc.template_name) lib.templates.push_back(t);
    if (lib.templates.empty() || lib.templates.back().name != arc.template_name)
      throw Error("shipped Liberty has no lu_table_template " + arc.template_name);
  }
  // The pin capacitance is written in the written library's own capacitive_load_unit.
  const double pf_per_unit = caps.empty() ? 1.0 : liberty::readUnits(lib).pf_per_cap_unit;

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
    // Input pin capacitance from the project's own runs (specification, section 5): the mean over
    // the sample set of each edge, and their mean (docs/pincap.md).
    for (const auto& pc : caps)
      if (pc.pin == p.name) {
        if (p.direction != "input") throw Error("pin capacitance measured on " + p.name + ", which is not an input of " + cell);
        np.capacitance = pc.capacitancePf() / pf_per_unit;
        np.rise_capacitance = pc.rise_pf / pf_per_unit;
        np.fall_capacitance = pc.fall_pf / pf_per_unit;
      }
    for (const ArcTables& arc : arcs) {
      if (p.name != arc.output_pin) continue;
      const ArcTables* ref = &arc;  // the arc whose template the tables name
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
      vectorComments(np.timing.back(), arc);
    }
    c.pins.push_back(std::move(np));
  }
  for (const auto& pc : caps)
    if (!sc->pin(pc.pin)) throw Error("pin capacitance measured on " + pc.pin + ", which is not a pin of " + cell);
  for (const auto& arc : arcs)
    if (!sc->pin(arc.output_pin)) throw Error("arc " + arc.name() + ": " + cell + " has no pin " + arc.output_pin);
  lib.cells.push_back(std::move(c));
  return lib;
}

std::string ArcWork::candidateText(std::size_t m) const {
  if (m >= candidates.size()) throw Error("arc " + name() + " has no candidate vector " + std::to_string(m));
  return vectorText(candidates[m], side_pins);
}

std::string ArcWork::vectorOf(bool output_rise) const { return candidateText(output_rise ? rise_vector : fall_vector); }

std::string ArcWork::sideVector() const {
  const std::string r = vectorOf(true), f = vectorOf(false);
  return r == f ? r : "cell_rise " + r + "; cell_fall " + f;
}

void ArcWork::choose(std::size_t rise, std::size_t fall) {
  if (rise >= candidates.size() || fall >= candidates.size())
    throw Error("arc " + name() + ": no candidate vector " + std::to_string(std::max(rise, fall)));
  rise_vector = rise;
  fall_vector = fall;
  // An input rise makes the output rise on a positive_unate arc, fall on a negative_unate one.
  const std::size_t on_input_rise = outputRises(true) ? rise : fall, on_input_fall = outputRises(false) ? rise : fall;
  spec.side_inputs = candidates[on_input_rise];
  if (on_input_fall == on_input_rise) spec.side_inputs_falling.reset();
  else spec.side_inputs_falling = candidates[on_input_fall];
}

std::vector<decks::ArcSpec> Prepared::specs() const {
  std::vector<decks::ArcSpec> out;
  for (const auto& a : arcs) out.push_back(a.spec);
  return out;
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

  // Shipped Liberty: conditions, grids, arc attributes (compared against, never copied as tables).
  const liberty::Library shipped = liberty::readLibraryFile(kt.liberty(cl, corner));
  if (!shipped.cell(cell)) throw Error("shipped Liberty " + kt.liberty(cl, corner) + " has no cell " + cell);
  decks::Thresholds thr;
  thr.input_rise = pct(shipped, "input_threshold_pct_rise");
  thr.input_fall = pct(shipped, "input_threshold_pct_fall");
  thr.output_rise = pct(shipped, "output_threshold_pct_rise");
  thr.output_fall = pct(shipped, "output_threshold_pct_fall");
  thr.slew_lower_rise = pct(shipped, "slew_lower_threshold_pct_rise");
  thr.slew_upper_rise = pct(shipped, "slew_upper_threshold_pct_rise");
  thr.slew_lower_fall = pct(shipped, "slew_lower_threshold_pct_fall");
  thr.slew_upper_fall = pct(shipped, "slew_upper_threshold_pct_fall");
  const auto derate = shipped.number("slew_derate_from_library");
  if (!derate) throw Error("shipped Liberty has no slew_derate_from_library");
  thr.derate = *derate;
  // The work of this cell and corner: every shipped arc with its side-input vector (plan.cpp).
  const std::vector<ArcWork> arcs = planArcs(shipped, cell, o.related_pin, o.output_pin, thr);
  std::string arc_names;
  for (const auto& a : arcs) arc_names += (arc_names.empty() ? "" : " ") + a.name();
  std::cerr << "characterization: " << cell << " arcs " << arc_names << " at " << corner.name << ", " << o.samples
            << " samples, seed " << o.seed << ", " << o.workers << " workers\n";

  // Netlist, mismatch expression, sample set, decks.
  const kit::Netlist net = kit::convertCdl(kt, cl, o.cell, o.rules);
  Prepared pr;
  Result& res = pr.result;
  res.netlist_path = o.run_dir + "/" + cell + ".sp";
  const std::string netlist_text = net.spice();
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
  res.run_record_path = o.run_dir + "/" + kRunRecordFile;
  // The sample set as it will be stored, hashed before anything in the run folder changes.
  const std::string fresh_samples = res.samples_path + ".new";
  stats::writeSamples(fresh_samples, ss);
  const std::string samples_bytes = fileBytes(fresh_samples);

  // The run record's settings (docs/formats.md, "Run record"). Every arc's own settings are keys
  // of their own ("side_inputs:A>X"), so a resumed run folder keeps every arc as recorded.
  KeyValueRecord rec;
  {
    std::string rules;
    for (const auto& r : o.rules) rules += (rules.empty() ? "" : "; ") + std::string("device ") + r.device + " width_scale " + recordNumber(r.width_scale);
    std::string ladder;
    for (const auto& l : decks::stepLadder()) ladder += (ladder.empty() ? "" : " ") + recordNumber(l.tmax_ps) + "/" + recordNumber(l.reltol);
    const auto& th = thr;
    rec.set("cell", cell);
    rec.set("library", o.library);
    rec.set("corner", corner.name);
    rec.set("arcs", arc_names);
    rec.set("samples", std::to_string(o.samples));
    rec.set("seed", std::to_string(o.seed));
    rec.set("sample_set", textHash(samples_bytes));
    rec.set("netlist", cell + ".sp");
    rec.set("netlist_hash", textHash(netlist_text));
    for (const auto& a : arcs) {
      const std::string k = ":" + a.name();
      rec.set("copies" + k, "a" + std::to_string(a.index));
      // An arc with one candidate vector has its side inputs now; one with several gets them from
      // the pilot's pick (recordVectors, after the pilot).
      if (a.candidates.size() == 1) rec.set("side_inputs" + k, a.sideVector());
      rec.set("shipped_timing_sense" + k, a.spec.timing_sense);
      rec.set("timing_type" + k, a.timing_type);
      rec.set("slews_ns" + k, listOf(a.spec.slews_ns));
      rec.set("loads_pf" + k, listOf(a.spec.loads_pf));
      rec.set("vectors" + k, std::to_string(a.candidates.size()));
      if (a.candidates.size() == 1) {
        rec.set("side_inputs_rise" + k, a.vectorOf(true));
        rec.set("side_inputs_fall" + k, a.vectorOf(false));
      }
    }
    rec.set("pincap_point", "slew index " + std::to_string(decks::kPinCapSlewIndex) + ", load index " +
                                std::to_string(decks::kPinCapLoadIndex) + " of each arc; charge over the input ramp 0-100 % / supply");
    rec.set("pilot_tmax_ps", recordNumber(o.pilot_steps.tmax_ps));
    rec.set("pilot_reltol", recordNumber(o.pilot_steps.reltol));
    rec.set("template_hash", textHash(decks::arcDeckTemplate()));
    rec.set("model_lib", portablePath(model_lib));
    rec.set("model_lib_hash", fileHash(model_lib));
    rec.set("kit", kt.name());
    rec.set("section", corner.section);
    rec.set("temperature_c", recordNumber(corner.temperature_c));
    rec.set("supply_v", recordNumber(corner.supply_v));
    rec.set("shipped_liberty", portablePath(kt.liberty(cl, corner)));
    rec.set("shipped_liberty_hash", fileHash(kt.liberty(cl, corner)));
    rec.set("thresholds", "input rise " + recordNumber(th.input_rise) + " fall " + recordNumber(th.input_fall) + "; output rise " +
                              recordNumber(th.output_rise) + " fall " + recordNumber(th.output_fall) + "; slew rise " +
                              recordNumber(th.slew_lower_rise) + "-" + recordNumber(th.slew_upper_rise) + " fall " +
                              recordNumber(th.slew_lower_fall) + "-" + recordNumber(th.slew_upper_fall));
    rec.set("slew_derate", recordNumber(th.derate));
    rec.set("generator", stats::kGeneratorName);
    rec.set("netlist_rules", rules.empty() ? "none" : rules);
    rec.set("pilot_tstep_ps", recordNumber(o.pilot_steps.tstep_ps));
    rec.set("pilot_fine_ramp_ps", recordNumber(o.pilot_steps.fine_ramp_ps));
    rec.set("pilot_ramp_segments", std::to_string(o.pilot_steps.ramp_segments));
    rec.set("pilot_settle_ns", recordNumber(decks::DeckEnd{}.settle_ns));
    rec.set("max_groups", std::to_string(o.max_groups));
    rec.set("search_margin_ps", recordNumber(searchMarginPs()));
    rec.set("a1_step_ratio", recordNumber(signoff::kA1StepRatio));
    rec.set("a1_reltol_ratio", recordNumber(signoff::kA1ReltolRatio));
    rec.set("ladder_start_edge_over_step", recordNumber(decks::kStartEdgeOverStep));
    rec.set("step_ladder", ladder);
  }
  std::vector<std::string> setting_keys;
  for (const auto& [k, v] : rec.rows()) setting_keys.push_back(k);
  const bool had_record = fileExists(res.run_record_path);
  try {
    if (had_record) {
      // A resumed run folder: every setting as recorded, and the plan it made unchanged.
      const KeyValueRecord before = KeyValueRecord::read(res.run_record_path);
      checkResume(before, rec, setting_keys, o.run_dir);
      const std::string groups = o.run_dir + "/groups.tsv";
      if (const auto gh = before.get("groups_hash"); gh && fileExists(groups) && fileHash(groups) != *gh)
        throw Error("run folder " + o.run_dir + ": groups.tsv changed since the run record was written (groups_hash '" + *gh +
                    "' in " + kRunRecordFile + ", the file now '" + fileHash(groups) + "'); use a new run folder");
    } else if (fileExists(res.samples_path)) {
      // A run folder made before run records: resumed only on byte-identical inputs.
      if (fileBytes(res.samples_path) != samples_bytes) {
        const stats::SampleSet prev = stats::readSamples(res.samples_path);
        throw Error("run folder " + o.run_dir + " holds another sample set (seed " + std::to_string(prev.seed) + ", " +
                    std::to_string(prev.size()) + " samples; this run: seed " + std::to_string(o.seed) + ", " +
                    std::to_string(o.samples) + " samples) and no run record; use a new run folder");
      }
      if (fileExists(res.netlist_path) && fileBytes(res.netlist_path) != netlist_text)
        throw Error("run folder " + o.run_dir + " holds another netlist " + cell + ".sp and no run record; use a new run folder");
    }
  } catch (...) {
    std::remove(fresh_samples.c_str());
    throw;
  }
  if (std::rename(fresh_samples.c_str(), res.samples_path.c_str()) != 0) throw Error("cannot write " + res.samples_path);
  { std::ofstream f(res.netlist_path); f << netlist_text; if (!f) throw Error("cannot write " + res.netlist_path); }
  if (!had_record)
    rec.write(res.run_record_path,
              {"GuardbandWatch run record (docs/formats.md, Run record): the settings this run folder was made with,",
               "then the plan and the sense the bench's own nominal simulation shows on each arc. Paths are relative",
               "to the run folder or written as $PDK_ROOT/...; hashes are 64-bit FNV-1a of the named file's bytes."});
  pr.settings = rec;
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
  job.in_rise = thr.input_rise;
  job.in_fall = thr.input_fall;
  job.out_rise = thr.output_rise;
  job.out_fall = thr.output_fall;
  job.lo_rise = thr.slew_lower_rise;
  job.up_rise = thr.slew_upper_rise;
  job.lo_fall = thr.slew_lower_fall;
  job.up_fall = thr.slew_upper_fall;
  job.derate = thr.derate;
  job.background = o.background;

  pr.options = o;
  pr.arcs = arcs;
  pr.netlist = net;
  pr.model_lib = model_lib;
  pr.job = job;
  pr.corner = corner;
  pr.cell = cell;
  pr.shipped = shipped;
  // The pilot's single decks: per arc and candidate vector every copy of the arc, at the pilot's
  // settings, each copy ending the run at its stop level (the grouping rule's pilot,
  // docs/grouping.md, and the worst-vector pick).
  for (const auto& a : arcs)
    for (std::size_t m = 0; m < a.candidates.size(); ++m) {
      Prepared::PilotDeck d;
      d.arc = a.index;
      d.candidate = m;
      d.folder = o.run_dir + "/pilot/a" + std::to_string(a.index) + (a.candidates.size() > 1 ? "_v" + std::to_string(m) : "");
      std::vector<decks::ArcSpec> specs = pr.specs();
      specs[a.index].side_inputs = a.candidates[m];
      specs[a.index].side_inputs_falling.reset();
      d.job = writeDeckJob(pr, specs, d.folder, decks::allCopies(a.spec.slews_ns.size(), a.spec.loads_pf.size(), a.index),
                           o.pilot_steps, decks::DeckEnd{},
                           "The single deck of arc " + a.name() +
                               (a.candidates.size() > 1 ? " at side inputs " + a.candidateText(m) + " (candidate " + std::to_string(m) +
                                                              " of " + std::to_string(a.candidates.size()) + ")"
                                                        : std::string()) +
                               ": every grid point, both edges (the grouping rule's pilot).");
      pr.pilot_decks.push_back(d);
    }
  res.deck_path = pr.pilot_decks.front().folder + "/deck.sp";
  pr.job_path = pr.pilot_decks.front().job;
  return pr;
}

std::string writeDeckJob(const Prepared& pr, const std::string& folder, const std::vector<decks::Copy>& copies,
                         const decks::TimeSteps& ts, const decks::DeckEnd& end, const std::string& contents) {
  return writeDeckJob(pr, pr.specs(), folder, copies, ts, end, contents);
}

std::string writeDeckJob(const Prepared& pr, const std::vector<decks::ArcSpec>& specs, const std::string& folder,
                         const std::vector<decks::Copy>& copies, const decks::TimeSteps& ts, const decks::DeckEnd& end,
                         const std::string& contents) {
  if (specs.size() != pr.arcs.size()) throw Error("deck: the specs and the run's arcs disagree");
  makeDirs(folder);
  const decks::ArcDeck deck = decks::buildArcDeck(specs, pr.netlist, pr.model_lib, pr.corner, ts, copies, end, contents);
  {
    std::string text;
    for (const auto& l : deck.lines) text += l + '\n';
    const std::string path = folder + "/deck.sp";
    // A run folder holds one run: a deck that differs from the one there (template, netlist,
    // model library, corner, copies or settings) is refused, never mixed.
    if (fileExists(path) && portableDeck(fileBytes(path), pr.model_lib) != portableDeck(text, pr.model_lib))
      throw Error("run folder " + folder + " holds another deck (deck.sp: template, netlist, model library, corner, copies or settings differ); use a new run folder");
    std::ofstream f(path);
    f << text;
    if (!f) throw Error("cannot write " + path);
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
  // Every arc of the deck set (the copies' arc indexes are the set's), each with its ramps.
  job.arcs.clear();
  for (std::size_t k = 0; k < pr.arcs.size(); ++k) {
    spice::JobArc a;
    a.name = pr.arcs[k].name();
    a.timing_sense = pr.arcs[k].spec.timing_sense;
    a.n_slews = pr.arcs[k].spec.slews_ns.size();
    a.n_loads = pr.arcs[k].spec.loads_pf.size();
    for (const auto& st : deck.stimulus.at(k)) a.stimulus.push_back({st.t1, st.t2, st.t3, st.t4});
    job.arcs.push_back(a);
  }
  job.copies.clear();
  job.pincap.clear();
  for (const auto& c : deck.copies) {
    job.copies.push_back({c.i, c.j, c.input_rise, c.arc});
    if (decks::measuresPinCap(c)) job.pincap.push_back({c.i, c.j, c.input_rise, c.arc});
  }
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

std::vector<ArcTables> arcTables(const Prepared& pr, const std::vector<spice::PointResult>& results, std::size_t samples) {
  // Estimates per arc, grid point and edge; every sample must be present.
  std::vector<std::vector<std::vector<double>>> d[2], tr[2];  // [edge][arc][point]
  for (int e = 0; e < 2; ++e) {
    d[e].resize(pr.arcs.size());
    tr[e].resize(pr.arcs.size());
    for (std::size_t k = 0; k < pr.arcs.size(); ++k) {
      const std::size_t n = pr.arcs[k].spec.slews_ns.size() * pr.arcs[k].spec.loads_pf.size();
      d[e][k].assign(n, {});
      tr[e][k].assign(n, {});
    }
  }
  std::set<std::tuple<std::size_t, std::size_t, std::size_t, std::size_t, bool>> seen;
  for (const auto& r : results) {
    if (r.arc >= pr.arcs.size()) throw Error("a worker result names arc " + std::to_string(r.arc) + ", which is not in the run");
    const decks::ArcSpec& a = pr.arcs[r.arc].spec;
    if (r.sample >= samples || r.i >= a.slews_ns.size() || r.j >= a.loads_pf.size())
      throw Error("a worker result is outside the run's samples or the grid of arc " + a.name());
    if (!seen.insert({r.sample, r.arc, r.i, r.j, r.output_rising}).second)
      throw Error("sample " + std::to_string(r.sample) + " arc " + a.name() + " grid point (" + std::to_string(r.i) + ", " +
                  std::to_string(r.j) + ") measured twice");
    const int e = r.output_rising ? 0 : 1;
    const std::size_t p = r.i * a.loads_pf.size() + r.j;
    d[e][r.arc][p].push_back(r.delay_ns);
    tr[e][r.arc][p].push_back(r.transition_ns);
  }
  std::vector<ArcTables> out;
  const char* edge[2] = {"rise", "fall"};
  for (std::size_t k = 0; k < pr.arcs.size(); ++k) {
    const ArcWork& w = pr.arcs[k];
    const std::size_t nl = w.spec.loads_pf.size(), np = w.spec.slews_ns.size() * nl;
    for (int e = 0; e < 2; ++e)
      for (std::size_t p = 0; p < np; ++p)
        if (d[e][k][p].size() != samples)
          throw Error("arc " + w.name() + " grid point (" + std::to_string(p / nl) + ", " + std::to_string(p % nl) + ") " +
                      (e ? "fall" : "rise") + ": " + std::to_string(d[e][k][p].size()) + " of " + std::to_string(samples) +
                      " samples measured; no table is written");
    ArcTables at;
    at.cell = pr.cell;
    at.related_pin = w.spec.related_pin;
    at.output_pin = w.spec.output_pin;
    at.timing_sense = w.spec.timing_sense;
    at.timing_type = w.timing_type;
    at.side_vector = w.sideVector();
    at.name_suffix = w.spec.name_suffix;
    at.side_rise = w.vectorOf(true);
    at.side_fall = w.vectorOf(false);
    if (w.mean_rise_ns.size() == w.candidates.size() && w.mean_fall_ns.size() == w.candidates.size()) {
      for (std::size_t m = 0; m < w.candidates.size(); ++m) at.candidates.push_back(w.candidateText(m));
      at.mean_rise_ns = w.mean_rise_ns;
      at.mean_fall_ns = w.mean_fall_ns;
      at.points = w.points;
    }
    at.slews_ns = w.spec.slews_ns;
    at.loads_pf = w.spec.loads_pf;
    at.samples = samples;
    at.template_name = w.template_name;
    for (int e = 0; e < 2; ++e) {
      auto& cm = at.tables[std::string("cell_") + edge[e]];
      auto& cs = at.tables[std::string("ocv_sigma_cell_") + edge[e]];
      auto& tm = at.tables[std::string(edge[e]) + "_transition"];
      auto& tsg = at.tables[std::string("ocv_sigma_") + edge[e] + "_transition"];
      for (std::size_t p = 0; p < np; ++p) {
        cm.push_back(stats::mean(d[e][k][p]));
        cs.push_back(stats::stddev(d[e][k][p]));
        tm.push_back(stats::mean(tr[e][k][p]));
        tsg.push_back(stats::stddev(tr[e][k][p]));
      }
    }
    out.push_back(std::move(at));
  }
  return out;
}

std::vector<PinCap> pinCaps(const Prepared& pr, const std::vector<spice::PointResult>& results, std::size_t samples) {
  // Per input pin, the first arc whose related pin it is (the arc P->X with its side inputs).
  std::vector<PinCap> out;
  std::map<std::size_t, std::size_t> of_arc;  // arc index -> entry of `out`
  const liberty::Cell* sc = pr.shipped.cell(pr.cell);
  if (!sc) throw Error("shipped Liberty has no cell " + pr.cell);
  for (const auto& p : sc->pins) {
    if (p.direction != "input") continue;
    for (const auto& a : pr.arcs) {
      if (a.spec.related_pin != p.name) continue;
      if (a.spec.slews_ns.size() <= decks::kPinCapSlewIndex || a.spec.loads_pf.size() <= decks::kPinCapLoadIndex)
        throw Error("arc " + a.name() + ": the pin-capacitance point (slew index " + std::to_string(decks::kPinCapSlewIndex) +
                    ", load index " + std::to_string(decks::kPinCapLoadIndex) + ") is outside its grid");
      PinCap c;
      c.pin = p.name;
      c.arc = a.name();
      // Each copy at its own vector: that of the output edge its input edge makes.
      c.side_rise = a.vectorOf(a.outputRises(true));
      c.side_fall = a.vectorOf(a.outputRises(false));
      c.slew_ns = a.spec.slews_ns[decks::kPinCapSlewIndex];
      c.load_pf = a.spec.loads_pf[decks::kPinCapLoadIndex];
      of_arc[a.index] = out.size();
      out.push_back(c);
      break;
    }
  }
  std::vector<std::vector<double>> rise(out.size()), fall(out.size());
  std::set<std::tuple<std::size_t, std::size_t, bool>> seen;
  for (const auto& r : results) {
    if (!r.has_charge) continue;
    const auto it = of_arc.find(r.arc);
    if (it == of_arc.end()) continue;  // a second arc of a pin measured already
    if (r.i != decks::kPinCapSlewIndex || r.j != decks::kPinCapLoadIndex)
      throw Error("a worker result carries an input charge off the pin-capacitance point: " + r.copy().tag());
    if (!seen.insert({r.sample, r.arc, r.input_rise}).second)
      throw Error("sample " + std::to_string(r.sample) + ": the input charge of " + r.copy().tag() + " measured twice");
    (r.input_rise ? rise : fall)[it->second].push_back(measure::capacitancePf(r.charge_fc * 1e-15, pr.corner.supply_v));
  }
  for (std::size_t q = 0; q < out.size(); ++q) {
    for (const auto& [v, e] : {std::pair<const std::vector<double>*, const char*>{&rise[q], "rise"}, {&fall[q], "fall"}})
      if (v->size() != samples)
        throw Error("pin " + out[q].pin + " " + e + " capacitance (arc " + out[q].arc + "): " + std::to_string(v->size()) + " of " +
                    std::to_string(samples) + " samples measured; no capacitance is written");
    out[q].n = samples;
    out[q].rise_pf = stats::mean(rise[q]);
    out[q].fall_pf = stats::mean(fall[q]);
    out[q].rise_sigma_pf = stats::stddev(rise[q]);
    out[q].fall_sigma_pf = stats::stddev(fall[q]);
  }
  return out;
}

namespace {

const std::vector<std::string>& recordComments() {
  static const std::vector<std::string> c = {
      "GuardbandWatch run record (docs/formats.md, Run record): the settings this run folder was made with,",
      "then the plan and the sense the bench's own nominal simulation shows on each arc. Paths are relative",
      "to the run folder or written as $PDK_ROOT/...; hashes are 64-bit FNV-1a of the named file's bytes."};
  return c;
}

// The run record's keys of the pilot's pick: per arc with several candidate vectors its side
// inputs (side_inputs, side_inputs_rise, side_inputs_fall: the arcs with one have them among the
// settings), then per arc the sense its deck-set copies' pilot rows show (`chosen`).
KeyValueRecord pickRecord(const Prepared& pr, const std::vector<PilotRow>& chosen, std::vector<ObservedSense>* observed) {
  KeyValueRecord rec;
  for (const auto& a : pr.arcs)
    if (a.candidates.size() > 1) {
      const std::string k = ":" + a.name();
      rec.set("side_inputs" + k, a.sideVector());
      rec.set("side_inputs_rise" + k, a.vectorOf(true));
      rec.set("side_inputs_fall" + k, a.vectorOf(false));
    }
  observed->clear();
  for (const auto& a : pr.arcs) {
    std::vector<SenseCopy> sc;
    for (const auto& p : chosen)
      if (decks::parseCopy(p.tag).arc == a.index) sc.push_back({p.tag, p.out_start_v, p.out_end_v});
    observed->push_back(observeSense(a.name(), sc, pr.corner.supply_v));
  }
  for (std::size_t k = 0; k < pr.arcs.size(); ++k) {
    const std::string key = ":" + pr.arcs[k].name();
    rec.set("observed_sense" + key, (*observed)[k].sense);
    rec.set("observed_sense_evidence" + key, (*observed)[k].evidence);
    rec.set("observed_sense_copies" + key, (*observed)[k].copies);
  }
  return rec;
}

// Adds `add` to `record`; the keys an earlier run recorded must hold the same values (a folder
// whose run stopped before its plan has none).
void mergeRecord(KeyValueRecord& record, const KeyValueRecord& add, const std::string& run_dir) {
  std::vector<std::string> recorded;
  for (const auto& [k, v] : add.rows())
    if (record.get(k)) recorded.push_back(k);
  checkResume(record, add, recorded, run_dir);
  for (const auto& [k, v] : add.rows()) record.set(k, v);
}

}  // namespace

VectorsResult pickWorstVectors(const Options& opts) {
  Prepared pr = prepare(opts);
  const std::size_t parallel = std::max<std::size_t>(1, pr.options.workers);
  VectorsResult out;
  const std::vector<PilotRow> pilot = pilotAndPick(pr, parallel, &out.vectors_path);
  std::vector<ObservedSense> observed;
  const KeyValueRecord pick_rec = pickRecord(pr, chosenPilotRows(pr.arcs, pilot), &observed);
  KeyValueRecord record = KeyValueRecord::read(pr.result.run_record_path);
  mergeRecord(record, pick_rec, pr.options.run_dir);
  record.write(pr.result.run_record_path, recordComments());
  out.run_dir = pr.options.run_dir;
  out.pilot_path = pr.options.run_dir + "/pilot/pilot.tsv";
  out.run_record_path = pr.result.run_record_path;
  out.arcs = pr.arcs;
  for (const auto& o : observed) out.observed_sense.push_back(o.sense);
  return out;
}

Result characterize(const Options& opts) {
  const auto t_start = std::chrono::steady_clock::now();
  Prepared pr = prepare(opts);
  const Options& o = pr.options;
  Result res = pr.result;
  const kit::Corner& corner = pr.corner;
  const std::string& cell = pr.cell;
  const liberty::Library& shipped = pr.shipped;
  // The grouping rule over every copy of every arc, then one worker process per task (a group
  // deck and a share of the samples).
  const std::size_t parallel = std::max<std::size_t>(1, o.workers);
  const Plan plan = planGroups(pr, parallel);
  res.groups_path = plan.groups_path;
  // The sense the bench's own nominal simulation shows on each arc: the pilot's output levels of
  // the deck set's copies (each at the vector its input edge takes).
  std::vector<ObservedSense> observed;
  const KeyValueRecord pick_rec = pickRecord(pr, plan.chosen_pilot, &observed);
  // The run record: the plan and the observed senses, checked against a resumed folder's record.
  KeyValueRecord record = KeyValueRecord::read(res.run_record_path);
  checkResume(record, pr.settings, [&] {
    std::vector<std::string> k;
    for (const auto& [key, v] : pr.settings.rows()) k.push_back(key);
    return k;
  }(), o.run_dir);
  {
    KeyValueRecord plan_rec = pick_rec;
    std::string settings;
    std::string decks_bytes;
    for (std::size_t g = 0; g < plan.groups.size(); ++g) {
      const auto& gp = plan.groups[g];
      settings += (settings.empty() ? "" : " ") + std::to_string(gp.id) + ":" + recordNumber(gp.setting.tmax_ps) + "/" +
                  recordNumber(gp.setting.reltol);
      decks_bytes += portableDeck(fileBytes(o.run_dir + "/group_" + std::to_string(gp.id) + "/deck.sp"), pr.model_lib);
    }
    plan_rec.set("groups", std::to_string(plan.groups.size()));
    plan_rec.set("groups_hash", fileHash(plan.groups_path));
    plan_rec.set("group_settings", settings);
    plan_rec.set("group_decks_hash", textHash(decks_bytes));  // model library as $PDK_ROOT/...
    mergeRecord(record, plan_rec, o.run_dir);
  }
  const std::vector<std::string>& record_comments = recordComments();
  record.write(res.run_record_path, record_comments);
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

  res.arcs = arcTables(pr, rep.results, o.samples);
  res.pincaps = pinCaps(pr, rep.results, o.samples);
  // The pin capacitance of the run folder, with the shipped values beside it (not gated).
  {
    std::vector<std::string> shipped_lines;
    const liberty::Cell* sc = shipped.cell(cell);
    for (const auto& c : res.pincaps) {
      const liberty::Pin* p = sc ? sc->pin(c.pin) : nullptr;
      auto val = [](const std::optional<double>& v) { return v ? recordNumber(*v) : std::string("(none)"); };
      char b[240];
      std::snprintf(b, sizeof b, "pin %s: written capacitance %.6g pF, rise %.6g pF, fall %.6g pF; shipped %s, %s, %s (%s units)",
                    c.pin.c_str(), c.capacitancePf(), c.rise_pf, c.fall_pf, p ? val(p->capacitance).c_str() : "-",
                    p ? val(p->rise_capacitance).c_str() : "-", p ? val(p->fall_capacitance).c_str() : "-", shipped.name.c_str());
      shipped_lines.push_back(b);
      std::cout << "pin capacitance: " << b << "\n";
    }
    res.pincap_path = o.run_dir + "/" + kPinCapFile;
    writePinCaps(res.pincap_path, res.pincaps, shipped_lines);
  }
  // Liberty.
  const liberty::Library lib = buildLibrary(shipped, res.arcs, res.pincaps);
  res.liberty_path = o.out_lib.empty() ? o.run_dir + "/" + cell + "__" + corner.lib_suffix + ".lib" : o.out_lib;
  const auto now = std::chrono::system_clock::to_time_t(std::chrono::system_clock::now());
  char date[32];
  std::strftime(date, sizeof date, "%Y-%m-%d", std::gmtime(&now));
  char cond[96];
  std::snprintf(cond, sizeof cond, "section %s, %g C, %g V", corner.section.c_str(), corner.temperature_c, corner.supply_v);
  const std::string sample_set = record.need("sample_set");
  std::string arc_list, senses;
  for (std::size_t k = 0; k < res.arcs.size(); ++k) {
    arc_list += (arc_list.empty() ? "" : ", ") + res.arcs[k].related_pin + "->" + res.arcs[k].output_pin + res.arcs[k].name_suffix;
    senses += (senses.empty() ? "" : ", ") + res.arcs[k].name() + " " + observed[k].sense;
  }
  std::string cap_pins;
  for (const auto& c : res.pincaps) cap_pins += (cap_pins.empty() ? "" : ", ") + c.pin;
  std::vector<std::string> header = {
      "GuardbandWatch library: " + cell + " " + arc_list + " at corner " + corner.name + " (" + cond + ")",
      "NLDM tables: sample mean; ocv_sigma tables: sample standard deviation (n - 1), sigma_type early_and_late.",
      "Made by: " + portableText(o.command_line.empty() ? std::string("gbw characterize") : o.command_line, o.run_dir),
      "Run: " + std::string(date) + ", " + std::to_string(o.samples) + " samples, seed " + std::to_string(o.seed) +
          ", generator " + stats::kGeneratorName + "; " + std::to_string(res.arcs.size()) + " arcs in " +
          std::to_string(plan.groups.size()) +
          " group decks (each sample's draws applied to every copy of every arc in every group deck), " +
          std::to_string(po.tasks.size()) + " worker tasks, " + std::to_string(parallel) + " at a time.",
      "Sample set: " + sample_set + " (FNV-1a 64 of the run folder's samples.tsv); run record: the run folder's " + kRunRecordFile +
          " (observed senses " + senses + ").",
      "Input pin capacitance of " + (cap_pins.empty() ? std::string("no pin") : cap_pins) +
          ": mean over the sample set of the charge the input source delivers over its ramp (0-100 %) divided by the supply, "
          "at slew index " + std::to_string(decks::kPinCapSlewIndex) + " and load index " + std::to_string(decks::kPinCapLoadIndex) +
          " of each pin's arc (docs/pincap.md); capacitance = (rise + fall) / 2.",
      "Header attributes, index grids and pin attributes follow the shipped " + shipped.name + ".",
      lacking(shipped, cell, res.arcs, res.pincaps)};
  liberty::writeLibraryFile(res.liberty_path, lib, header);
  {
    // The written library and the pin capacitance in the run record (relative to the run folder
    // when they are there).
    std::string rel = portablePath(res.liberty_path, o.run_dir);
    if (rel.rfind("<run folder>/", 0) == 0) rel = rel.substr(13);
    record.set("liberty", rel);
    record.set("pincap", kPinCapFile);
    record.set("pincap_hash", fileHash(res.pincap_path));
    record.write(res.run_record_path, record_comments);
  }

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
