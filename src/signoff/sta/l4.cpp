// Gate L4 of the GuardbandWatch specification, section 7: OpenSTA's delay and slew, mean and
// sigma, both edges, against the bench's own interpolation of the written tables.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "core/error.h"
#include "liberty/axes.h"
#include "signoff/sta/sta.h"

namespace gbw::signoff::sta {

using liberty::Library;
using liberty::Table;
using liberty::TimingGroup;

ArcSetup arcSetupFromLibrary(const Library& lib, const std::string& liberty_path,
                             const std::string& cell, const std::string& related_pin,
                             const std::string& output_pin, const std::string& run_dir) {
  const liberty::Cell* c = lib.cell(cell);
  if (!c) throw Error("Liberty " + liberty_path + ": no cell '" + cell + "'");
  ArcSetup s;
  s.liberty_path = liberty_path;
  s.cell = cell;
  s.related_pin = related_pin;
  s.output_pin = output_pin;
  s.run_dir = run_dir;
  for (const auto& p : c->pins) {
    if (p.direction == "input") s.inputs.push_back(p.name);
    else if (p.direction == "output") s.outputs.push_back(p.name);
  }
  return s;
}

static std::vector<std::string> splitWords(const std::string& text) {
  std::vector<std::string> w;
  std::istringstream in(text);
  std::string x;
  while (in >> x) w.push_back(x);
  return w;
}

std::string arcName(const ArcSetup& s) {
  std::string suffix;
  if (s.timing_sense == "positive_unate") suffix = ".pos";
  else if (s.timing_sense == "negative_unate") suffix = ".neg";
  else if (!s.timing_sense.empty()) suffix = "." + s.timing_sense;
  return s.cell + " " + s.related_pin + ">" + s.output_pin + suffix;
}

// The timing group of the output pin whose related_pin names the arc's input: the only one, or,
// with the setup's timing_sense, the only one of that sense.
static const TimingGroup& arcGroup(const Library& lib, const ArcSetup& s) {
  const liberty::Cell* c = lib.cell(s.cell);
  if (!c) throw Error("Liberty " + s.liberty_path + ": no cell '" + s.cell + "'");
  const liberty::Pin* p = c->pin(s.output_pin);
  if (!p) throw Error("Liberty " + s.liberty_path + ": cell " + s.cell + " has no pin '" +
                      s.output_pin + "'");
  const TimingGroup* found = nullptr;
  int n = 0;
  for (const auto& g : p->timing) {
    const auto rel = splitWords(g.related_pin);
    if (std::find(rel.begin(), rel.end(), s.related_pin) == rel.end()) continue;
    if (!s.timing_sense.empty() && g.timing_sense != s.timing_sense) continue;
    found = &g;
    ++n;
  }
  const std::string of_sense = s.timing_sense.empty() ? "" : " and timing_sense " + s.timing_sense;
  if (n == 0)
    throw Error("Liberty " + s.liberty_path + ": no timing group with related_pin " +
                s.related_pin + of_sense + " on " + s.cell + "/" + s.output_pin);
  if (n > 1)
    throw Error("Liberty " + s.liberty_path + ": " + std::to_string(n) +
                " timing groups with related_pin " + s.related_pin + of_sense + " on " + s.cell + "/" +
                s.output_pin + " (the bench cannot tell which one OpenSTA timed)");
  return *found;
}

double benchValue(const Library& lib, const ArcSetup& s, const std::string& table) {
  const TimingGroup& g = arcGroup(lib, s);
  int count = 0;
  for (const auto& t : g.tables)
    if (t.name == table) ++count;
  if (count == 0)
    throw Error("Liberty " + s.liberty_path + ": no " + table + " in " + arcName(s));
  if (count > 1)
    throw Error("Liberty " + s.liberty_path + ": " + std::to_string(count) + " " + table +
                " tables in " + arcName(s));
  const Table& t = *g.table(table);
  if (table.rfind("ocv_sigma_", 0) == 0 && t.sigma_type != "early_and_late")
    throw Error("Liberty " + s.liberty_path + ": " + table + " of " + arcName(s) +
                " has sigma_type '" + t.sigma_type + "', not early_and_late");
  // Read by the table's own lu_table_template and the file's units, as OpenSTA reads it (its
  // script reports in ns and pF: "GBW units time ns capacitance pF").
  const liberty::TimingTable tt(lib, t);
  return tt.interpolateNs(s.conditions.input_transition_ns, s.conditions.output_load_pf);
}

static std::string ps(double ns) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.6f ps", ns * 1000.0);
  return buf;
}

static const char* kQuantities[] = {"delay_mean", "delay_sigma", "slew_mean", "slew_sigma"};

static std::string limitText() {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%g ps", kStaVsBenchAbsPs);
  return buf;
}

static std::string tableOf(const std::string& edge, const std::string& q) {
  if (q == "delay_mean") return "cell_" + edge;
  if (q == "delay_sigma") return "ocv_sigma_cell_" + edge;
  if (q == "slew_mean") return edge + "_transition";
  return "ocv_sigma_" + edge + "_transition";
}

std::vector<Verdict> gateL4(const Library& lib, const ArcSetup& setup,
                            const TimeArcResult& result) {
  std::vector<Verdict> out;
  for (const std::string edge : {"rise", "fall"}) {
    const EdgeResult* e = result.edge(edge);
    for (const std::string q : kQuantities) {
      Verdict v;
      v.gate = "L4";
      v.limit = limitText();
      const std::string table = tableOf(edge, q);
      v.item = arcName(setup) + " " + edge + " " + q + " (" + table + ")";
      try {
        if (!e) throw Error("OpenSTA result has no " + edge + " edge");
        const double bench = benchValue(lib, setup, table);
        double dev_ns = 0;
        std::string sta_text;
        if (q == "delay_mean" || q == "slew_mean") {
          const double sta = q == "delay_mean" ? e->delay_mean : e->slew_mean;
          dev_ns = std::fabs(sta - bench);
          sta_text = "OpenSTA " + ps(sta);
        } else {
          const double early = q == "delay_sigma" ? e->delay_sigma_early : e->slew_sigma_early;
          const double late = q == "delay_sigma" ? e->delay_sigma_late : e->slew_sigma_late;
          dev_ns = std::max(std::fabs(early - bench), std::fabs(late - bench));
          sta_text = "OpenSTA early " + ps(early) + " late " + ps(late);
        }
        const double dev_ps = dev_ns * 1000.0;
        v.pass = dev_ps <= kStaVsBenchAbsPs;  // false for NaN
        v.measured = "|OpenSTA - bench| " + ps(dev_ns) + " (" + sta_text + ", bench " +
                     ps(bench) + ")";
      } catch (const std::exception& ex) {
        v.pass = false;
        v.measured = std::string("error: ") + ex.what();
      }
      out.push_back(v);
    }
  }
  return out;
}

std::vector<Verdict> checkL4(const ArcSetup& setup_in) {
  try {
    const Library lib = liberty::readLibraryFile(setup_in.liberty_path);
    ArcSetup setup = setup_in;
    if (setup.inputs.empty() && setup.outputs.empty()) {
      const ArcSetup from_lib = arcSetupFromLibrary(lib, setup.liberty_path, setup.cell,
                                                    setup.related_pin, setup.output_pin,
                                                    setup.run_dir);
      setup.inputs = from_lib.inputs;
      setup.outputs = from_lib.outputs;
    }
    if (!setup.side_inputs_fall || *setup.side_inputs_fall == setup.side_inputs) {
      setup.side_inputs_fall.reset();
      return gateL4(lib, setup, runTimeArc(setup));
    }
    // The two output edges' tables were made at different side-input vectors: one session per
    // output edge at its own vector (case analysis only enables or disables whole arcs, so both
    // sessions time the same arc; each edge is taken from the session of its own vector).
    ArcSetup rise = setup, fall = setup;
    rise.side_inputs_fall.reset();
    fall.side_inputs = *setup.side_inputs_fall;
    fall.side_inputs_fall.reset();
    rise.run_dir = setup.run_dir + "/rise";
    fall.run_dir = setup.run_dir + "/fall";
    TimeArcResult r = runTimeArc(rise);
    const TimeArcResult f = runTimeArc(fall);
    if (f.sense != r.sense) throw Error("OpenSTA timed a " + r.sense + " arc at the rise vector and a " + f.sense + " arc at the fall vector");
    const EdgeResult* fe = f.edge("fall");
    if (!fe) throw Error("OpenSTA result of the fall session has no fall edge");
    for (auto& e : r.edges)
      if (e.edge == "fall") e = *fe;
    r.log += "\n# the fall session (" + fall.run_dir + ")\n" + f.log;
    return gateL4(lib, setup, r);
  } catch (const std::exception& ex) {
    std::vector<Verdict> out;
    for (const std::string edge : {"rise", "fall"})
      for (const std::string q : kQuantities) {
        Verdict v;
        v.gate = "L4";
        v.limit = limitText();
        v.item = arcName(setup_in) + " " + edge + " " + q + " (" + tableOf(edge, q) + ")";
        v.pass = false;
        v.measured = std::string("error: ") + ex.what();
        out.push_back(v);
      }
    return out;
  }
}

}  // namespace gbw::signoff::sta
