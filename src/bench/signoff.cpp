#include "bench/signoff.h"

#include "bench/cellgates.h"
#include "bench/worstvector.h"

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>

#include "core/error.h"
#include "core/fs.h"
#include "core/text.h"
#include "decks/groups.h"
#include "kit/kit.h"
#include "liberty/axes.h"
#include "liberty/model.h"
#include "signoff/gates/gates.h"
#include "signoff/gates/worst_vector.h"
#include "signoff/header/l9.h"
#include "signoff/lvs/lvs.h"
#include "signoff/sta/process.h"
#include "signoff/sta/sta.h"
#include "signoff/yosys/yosys.h"

namespace gbw::bench {
namespace {

using signoff::Verdict;

Verdict failed(const std::string& gate, const std::string& item, const std::string& why) {
  return signoff::makeVerdict(gate, item, false, "could not run: " + why, "the check runs");
}

std::string dirOf(const std::string& p) {
  const auto s = p.rfind('/');
  return s == std::string::npos ? "." : p.substr(0, s);
}

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.17g", v);
  return b;
}

}  // namespace


const char* const kRunFields[6] = {"cell", "arc", "corner", "samples", "seed", "sample_set"};

namespace {

// A non-negative integer written in decimal digits only; false otherwise.
bool wholeNumber(const std::string& s, unsigned long long& v) {
  if (s.empty() || s.size() > 19) return false;
  v = 0;
  for (const char c : s) {
    if (c < '0' || c > '9') return false;
    v = v * 10 + static_cast<unsigned long long>(c - '0');
  }
  return true;
}

}  // namespace

IndependentResults readIndependent(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read the independent results " + path);
  IndependentResults out;
  out.path = path;
  std::map<std::string, int> run_line;
  bool header = false;
  int lineno = 0;
  for (std::string l; std::getline(in, l);) {
    ++lineno;
    if (!l.empty() && l.back() == '\r') l.pop_back();
    if (l.empty() || l[0] == '#') continue;
    const std::string where = path + ":" + std::to_string(lineno);
    const auto c = tabFields(l);
    if (c[0] == "run") {
      if (header) throw Error(where + ": a run row after the point header");
      if (c.size() != 3 || c[1].empty()) throw Error(where + ": a run row is 'run<TAB>key<TAB>value'");
      if (run_line.count(c[1]))
        throw Error(where + ": run key '" + c[1] + "' given again (first at line " + std::to_string(run_line[c[1]]) + ")");
      run_line[c[1]] = lineno;
      out.run[c[1]] = c[2];
      continue;
    }
    if (!header) {
      if (c.size() != 5 || c[0] != "point" || c[1] != "table" || c[2] != "n" || c[3] != "mean_ns" || c[4] != "sigma_ns")
        throw Error(where + ": no header row 'point table n mean_ns sigma_ns'");
      header = true;
      continue;
    }
    if (c.size() != 5) throw Error(where + ": unparsed line (5 fields expected, " + std::to_string(c.size()) + " found)");
    IndependentRow r;
    unsigned long long n = 0;
    if (!wholeNumber(c[2], n)) throw Error(where + ": unparsed line (n '" + c[2] + "' is not a count)");
    r.n = static_cast<std::size_t>(n);
    r.mean_ns = parseNumber(c[3], where + ": mean_ns");
    r.sigma_ns = parseNumber(c[4], where + ": sigma_ns");
    if (!out.rows.emplace(std::make_pair(c[0], c[1]), r).second)
      throw Error(where + ": point " + c[0] + " table " + c[1] + " given twice");
  }
  if (!header) throw Error(path + ": no header row 'point table n mean_ns sigma_ns'");
  if (out.rows.empty()) throw Error(path + ": no point rows");
  return out;
}

std::vector<Verdict> independentRunVerdicts(const std::string& item, const IndependentResults& ind,
                                            const signoff::RunRecord& record, const std::string& cell,
                                            const std::string& arc, const std::string& corner) {
  std::vector<Verdict> v;
  const std::string limit = "the run record " + record.path.substr(record.path.rfind('/') + 1) + " of the written library's run";
  auto refuse = [&](const std::string& what, const std::string& measured) {
    for (const char* g : {"L1", "L2", "L3"}) v.push_back(signoff::makeVerdict(g, item + " " + what, false, measured, limit));
  };
  // The run record is of this sign-off's cell and corner, and its arcs name the arc.
  const std::pair<const char*, std::string> own[] = {{"cell", cell}, {"corner", corner}};
  for (const auto& [k, want] : own) {
    const auto r = record.get(k);
    if (!r || *r != want)
      refuse(std::string("run record ") + k, std::string("run record ") + k + " " + (r ? *r : std::string("(missing)")) + ", sign-off " + want);
  }
  bool run_has_arc = false;
  {
    std::string arcs = "(missing)";
    try {
      const auto list = signoff::recordArcs(record);
      arcs = record.need("arcs");
      run_has_arc = std::find(list.begin(), list.end(), arc) != list.end();
    } catch (const std::exception& e) {
      arcs = e.what();
    }
    if (!run_has_arc) refuse("run record arcs", "run record arcs " + arcs + ", sign-off " + arc);
  }
  for (const char* k : kRunFields) {
    const auto it = ind.run.find(k);
    const bool is_arc = std::string(k) == "arc";
    // The run's arc is the signed-off one when its record names it.
    const auto r = is_arc ? (run_has_arc ? std::optional<std::string>(arc) : std::nullopt) : record.get(k);
    const std::string iv = it == ind.run.end() ? "(missing)" : it->second;
    const std::string rv = r ? *r : "(missing)";
    bool same = it != ind.run.end() && r.has_value();
    if (same) {
      unsigned long long a = 0, b = 0;
      if (std::string(k) == "samples" || std::string(k) == "seed")
        same = wholeNumber(it->second, a) && wholeNumber(*r, b) && a == b;
      else
        same = it->second == *r;
    }
    if (!same) refuse(std::string("independent ") + k, std::string("independent ") + k + " " + iv + ", run " + rv);
  }
  // The side inputs of each OUTPUT edge (issue 8): a record that holds the arc's per-edge vectors
  // or its candidate count (the bench's run records since the worst-vector pick) ties the
  // independent run's side_inputs_rise/side_inputs_fall rows to side_inputs_rise:/side_inputs_fall:.
  // (Records made before it hold neither; the independent check then took the arc's only
  // sensitizing vector itself.)
  if (run_has_arc && (record.get("side_inputs_rise:" + arc) || record.get("side_inputs_fall:" + arc) || record.get("vectors:" + arc)))
    for (const char* edge : {"rise", "fall"}) {
      const std::string key = std::string("side_inputs_") + edge;
      const auto r = record.get(key + ":" + arc);
      const auto it = ind.run.find(key);
      if (!r || it == ind.run.end() || it->second != *r)
        refuse("independent " + key, "independent " + key + " " + (it == ind.run.end() ? std::string("(missing)") : it->second) +
                                         ", run " + key + ":" + arc + " " + (r ? *r : std::string("(missing)")));
    }
  // A split arc ("S>X.neg") is the group of its suffix's sense.
  try {
    const std::string sense = arcParts(arc).sense;
    if (!sense.empty()) {
      const auto it = ind.run.find("sense");
      if (it == ind.run.end() || it->second != sense)
        refuse("independent sense", "independent sense " + (it == ind.run.end() ? std::string("(missing)") : it->second) + ", arc " + arc +
                                        " " + sense);
    }
  } catch (const std::exception& e) {
    refuse("independent sense", e.what());
  }
  return v;
}

std::vector<signoff::CheckPoint> writtenCheckPoints(const liberty::Library& lib, const liberty::TimingGroup& g) {
  const liberty::Table* ref = g.table("cell_rise");
  if (!ref) throw Error("the written group has no cell_rise table");
  const liberty::TimingTable t(lib, *ref);
  return signoff::checkPoints(t.slewsNs(), t.loadsPf());
}

std::vector<Verdict> independentVerdicts(const std::string& item, const liberty::Library& lib, const liberty::TimingGroup& wg,
                                         const std::vector<signoff::CheckPoint>& pts, const IndependentRows& rows,
                                         std::size_t samples) {
  std::vector<Verdict> v;
  const std::pair<const char*, const char*> sigma_of[] = {{"cell_rise", "ocv_sigma_cell_rise"},
                                                          {"cell_fall", "ocv_sigma_cell_fall"},
                                                          {"rise_transition", "ocv_sigma_rise_transition"},
                                                          {"fall_transition", "ocv_sigma_fall_transition"}};
  if (pts.empty()) {
    v.push_back(failed("L1", item, "no check points"));
    v.push_back(failed("L2", item, "no check points"));
    v.push_back(failed("L3", item, "no check points"));
  }
  for (const auto& [mean_name, sigma_name] : sigma_of) {
    // Each table through its own template and the written file's units.
    std::optional<liberty::TimingTable> tm, ts;
    std::string why_m, why_s;
    try {
      const liberty::Table* t = wg.table(mean_name);
      if (!t) throw Error(std::string("no written ") + mean_name + " table");
      tm.emplace(lib, *t);
    } catch (const std::exception& e) {
      why_m = e.what();
    }
    try {
      const liberty::Table* t = wg.table(sigma_name);
      if (!t) throw Error(std::string("no written ") + sigma_name + " table");
      ts.emplace(lib, *t);
    } catch (const std::exception& e) {
      why_s = e.what();
    }
    for (const auto& c : pts) {
      const std::string it = item + " " + mean_name + " " + c.name;
      const std::string is = item + " " + sigma_name + " " + c.name;
      const bool grid = c.kind == "grid";
      const char* gm = grid ? "L3" : "L2";
      const char* gs = grid ? "L3" : "L1";
      // The independent file gives mean and sigma of a point on the mean table's row.
      auto r = rows.find({c.name, mean_name});
      const IndependentRow* mrow = r == rows.end() ? nullptr : &r->second;
      const IndependentRow* srow = mrow;
      const std::string none = "no independent result for this point and table";
      // One verdict of a table at this point: a missing result, a row of another sample count or a
      // missing table fails; else the gate on the written value (grid: as written; off-grid:
      // interpolated by the table's own template and units).
      auto judge = [&](const char* gate, const std::string& what, const IndependentRow* row, const liberty::TimingTable* t,
                       const std::string& why_not, double independent_ns, auto gate_grid, auto gate_off) {
        if (!row) return v.push_back(failed(gate, what, none));
        if (row->n != samples)
          return v.push_back(signoff::makeVerdict(gate, what, false, "independent n " + std::to_string(row->n) + ", run " + std::to_string(samples),
                                                  "n equal to the run's samples (run record)"));
        if (!t) return v.push_back(failed(gate, what, why_not));
        try {
          v.push_back(grid ? gate_grid(what, t->valueNs(c.i, c.j), independent_ns)
                           : gate_off(what, t->interpolateNs(c.slew_ns, c.load_pf), independent_ns));
        } catch (const std::exception& e) {
          v.push_back(failed(gate, what, e.what()));
        }
      };
      judge(gm, it, mrow, tm ? &*tm : nullptr, why_m, mrow ? mrow->mean_ns : 0.0, signoff::gateL3Mean, signoff::gateL2);
      judge(gs, is, srow, ts ? &*ts : nullptr, why_s, srow ? srow->sigma_ns : 0.0, signoff::gateL3Sigma, signoff::gateL1);
    }
  }
  return v;
}

std::vector<signoff::CheckPoint> readPoints(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read the points of the independent run " + path);
  std::vector<signoff::CheckPoint> out;
  bool header = false;
  int lineno = 0;
  for (std::string l; std::getline(in, l);) {
    ++lineno;
    if (!l.empty() && l.back() == '\r') l.pop_back();
    if (l.empty() || l[0] == '#') continue;
    const std::string where = path + ":" + std::to_string(lineno);
    const auto c = tabFields(l);
    if (!header) {
      if (l != "point\tkind\ti\tj\tslew_ns\tload_pf") throw Error(where + ": no header row 'point kind i j slew_ns load_pf'");
      header = true;
      continue;
    }
    if (c.size() != 6) throw Error(where + ": unparsed line (6 fields expected, " + std::to_string(c.size()) + " found)");
    signoff::CheckPoint p;
    p.name = c[0];
    p.kind = c[1];
    if (p.kind != "grid" && p.kind != "offgrid") throw Error(where + ": unknown kind '" + p.kind + "'");
    for (int k = 0; k < 2; ++k) {
      const std::string& f = c[2 + k];
      unsigned long long x = 0;
      if (f == "-" && p.kind == "offgrid") continue;
      if (p.kind != "grid" || !wholeNumber(f, x)) throw Error(where + ": grid index '" + f + "' does not fit the kind " + p.kind);
      (k == 0 ? p.i : p.j) = static_cast<int>(x);
    }
    p.slew_ns = parseNumber(c[4], where + ": slew_ns");
    p.load_pf = parseNumber(c[5], where + ": load_pf");
    for (const auto& q : out)
      if (q.name == p.name) throw Error(where + ": point " + p.name + " given twice");
    out.push_back(p);
  }
  if (!header) throw Error(path + ": no header row 'point kind i j slew_ns load_pf'");
  if (out.empty()) throw Error(path + ": no points");
  return out;
}

std::vector<Verdict> pointVerdicts(const std::string& item, const std::vector<signoff::CheckPoint>& written,
                                   const std::vector<signoff::CheckPoint>& ran) {
  std::vector<Verdict> v;
  auto close = [](double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); };
  auto where = [](const signoff::CheckPoint& p) {
    char b[160];
    std::snprintf(b, sizeof b, "slew %.9g ns, load %.9g pF", p.slew_ns, p.load_pf);
    return p.kind + (p.kind == "grid" ? " (" + std::to_string(p.i) + ", " + std::to_string(p.j) + ")" : std::string()) + " " + b;
  };
  for (const auto& w : written) {
    const char* gate = w.kind == "grid" ? "L3" : "L2";
    const signoff::CheckPoint* r = nullptr;
    for (const auto& x : ran)
      if (x.name == w.name) r = &x;
    const std::string it = item + " point " + w.name;
    const std::string limit = "the point the independent check ran (its points.tsv), slew and load to 1e-9 relative";
    if (!r) {
      v.push_back(signoff::makeVerdict(gate, it, false, "written " + where(w) + "; the independent check ran no point " + w.name, limit));
      continue;
    }
    const bool same = r->kind == w.kind && r->i == w.i && r->j == w.j && close(r->slew_ns, w.slew_ns) && close(r->load_pf, w.load_pf);
    v.push_back(signoff::makeVerdict(gate, it, same, "written " + where(w) + "; independent ran at " + where(*r), limit));
  }
  return v;
}

std::vector<Verdict> independentGates(const std::string& item, const liberty::Library& lib, const liberty::TimingGroup& wg,
                                      const std::vector<signoff::CheckPoint>& pts, const std::vector<signoff::CheckPoint>& ran,
                                      const IndependentResults& ind, const signoff::RunRecord& record, const std::string& cell,
                                      const std::string& arc, const std::string& corner) {
  auto v = independentRunVerdicts(item, ind, record, cell, arc, corner);
  if (!v.empty()) return v;  // refused: the values are of another run
  unsigned long long samples = 0;
  wholeNumber(record.need("samples"), samples);  // equal to the file's, checked above
  v = pointVerdicts(item, pts, ran);
  for (auto& x : independentVerdicts(item, lib, wg, pts, ind.rows, static_cast<std::size_t>(samples))) v.push_back(x);
  return v;
}

Verdict l5Verdict(const std::string& item, const liberty::Library& wlib, const liberty::TimingGroup& wg,
                  const liberty::Library& slib, const liberty::TimingGroup& sg) {
  return l5Verdict(item, wlib, std::vector<L5Arc>{L5Arc{"", &wg, &sg}}, slib);
}

Verdict l5Verdict(const std::string& item, const liberty::Library& wlib, const std::vector<L5Arc>& arcs,
                  const liberty::Library& slib) {
  try {
    if (arcs.empty()) throw Error("no written arc");
    std::vector<std::pair<double, double>> pairs;
    std::vector<std::string> labels;
    auto sameGrid = [](const std::vector<double>& a, const std::vector<double>& b) {
      if (a.size() != b.size()) return false;
      for (std::size_t k = 0; k < a.size(); ++k)
        if (!(std::fabs(a[k] - b[k]) <= 1e-9 * std::fabs(b[k]))) return false;
      return true;
    };
    for (const auto& a : arcs) {
      if (!a.written || !a.shipped) throw Error("arc " + a.arc + " without its written or shipped group");
      const liberty::TimingGroup& wg = *a.written;
      const liberty::TimingGroup& sg = *a.shipped;
      // Labels name the arc ("B>X cell_rise g3_3") when it is given.
      const std::string of = a.arc.empty() ? "" : " of " + a.arc;
      for (const char* name : {"cell_rise", "cell_fall"}) {
        const liberty::Table* wt = wg.table(name);
        const liberty::Table* st = sg.table(name);
        if (!wt) throw Error(std::string("no written ") + name + " table" + of);
        if (!st) throw Error(std::string("no shipped ") + name + " table" + of);
        const liberty::TimingTable w(wlib, *wt), s(slib, *st);
        const auto ws = w.slewsNs(), wc = w.loadsPf(), ss = s.slewsNs(), sc = s.loadsPf();
        // L5's population is the written arc's points on the shipped grid (read in ns and pF by
        // each file's own units and template). A written grid that is not the shipped one (L9
        // fails on it too) fails L5 by the values that differ, never as a check that cannot run.
        auto g9 = [](double x) {
          char b[32];
          std::snprintf(b, sizeof b, "%.9g", x);
          return std::string(b);
        };
        const std::string tname = (a.arc.empty() ? std::string() : a.arc + " ") + name;
        auto differ = [&](const char* axis, const char* unit, const std::vector<double>& a, const std::vector<double>& b) {
          std::string d;
          for (std::size_t k = 0; k < std::max(a.size(), b.size()) && d.empty(); ++k)
            if (k >= a.size() || k >= b.size() || !(std::fabs(a[k] - b[k]) <= 1e-9 * std::fabs(b[k])))
              d = tname + " " + axis + " index " + std::to_string(k) + ": written " +
                  (k < a.size() ? g9(a[k]) + " " + unit : std::string("none")) + ", shipped " +
                  (k < b.size() ? g9(b[k]) + " " + unit : std::string("none"));
          return d;
        };
        if (!sameGrid(ws, ss) || !sameGrid(wc, sc)) {
          std::string d = differ("slew", "ns", ws, ss);
          if (d.empty()) d = differ("load", "pF", wc, sc);
          return signoff::makeVerdict("L5", item, false, "the written grid is not the shipped one (" + d + ", read by each file's units and template)",
                                      "the shipped grid, then a median of " + std::to_string(static_cast<int>(signoff::kL5MedianRel * 100)) + " %");
        }
        for (std::size_t i = 0; i < ws.size(); ++i)
          for (std::size_t j = 0; j < wc.size(); ++j) {
            pairs.emplace_back(w.valueNs(i, j), s.valueNs(i, j));
            labels.push_back(tname + " g" + std::to_string(i) + "_" + std::to_string(j));
          }
      }
    }
    return signoff::gateL5(item, pairs, labels);
  } catch (const std::exception& e) {
    return failed("L5", item, e.what());
  }
}

std::vector<Verdict> senseVerdicts(const liberty::Cell& wc, const std::string& corner, const signoff::RunRecord& record) {
  std::vector<Verdict> v;
  const std::string limit = "the sense the bench's own simulation shows (run record observed_sense:<arc>; specification, section 11, F8)";
  for (const auto& p : wc.pins)
    for (const auto& g : p.timing) {
      // The arc's name as the run names it: "A>Y", or "S>X.pos"/"S>X.neg" by the written sense
      // where the related pin has several groups to the output. Two written groups of one related
      // pin and one sense (a sense flipped on one of them) would share a name: both fail here.
      const std::string arc = arcNameOf(wc, p.name, g);
      const std::string item = wc.name + " " + arc + " " + corner + " timing_sense";
      const std::string written = g.timing_sense.empty() ? "(none)" : g.timing_sense;
      const auto same = groupsOfPin(wc, g.related_pin, p.name);
      std::size_t named_alike = 0;
      for (const auto* o : same) named_alike += arcNameOf(wc, p.name, *o) == arc ? 1 : 0;
      if (named_alike > 1) {
        v.push_back(signoff::makeVerdict(kSenseGate, item, false,
                                         "written " + written + " on " + std::to_string(named_alike) + " of the " +
                                             std::to_string(same.size()) + " groups of " + g.related_pin + ">" + p.name,
                                         limit));
        continue;
      }
      std::string seen;
      bool recorded = false;
      try {
        recorded = signoff::observedSense(record, arc, &seen);
      } catch (const std::exception& e) {
        v.push_back(signoff::makeVerdict(kSenseGate, item, false, "written " + written + "; " + e.what(), limit));
        continue;
      }
      if (!recorded) {
        v.push_back(signoff::makeVerdict(kSenseGate, item, false, "written " + written + "; no observed_sense:" + arc + " in " + record.path,
                                         limit));
        continue;
      }
      const auto evidence = record.get("observed_sense_evidence:" + arc);
      v.push_back(signoff::makeVerdict(kSenseGate, item, written == seen,
                                       "written " + written + ", simulated " + seen + (evidence ? " (" + *evidence + ")" : std::string()),
                                       limit));
    }
  if (v.empty()) v.push_back(signoff::makeVerdict(kSenseGate, wc.name + " " + corner, false, "no timing group written", limit));
  return v;
}

Verdict l10OnRunNetlist(const std::string& lvs_dir, const kit::Kit& kt, kit::CellLibrary cl, const std::string& cell,
                        const std::string& run_dir, const signoff::RunRecord& record) {
  std::string item = cell + " layout vs simulated netlist";
  try {
    item = kt.fullCellName(cl, cell) + " layout vs simulated netlist";
    const std::string name = record.need("netlist");
    item += " " + name;
    if (name.empty() || name[0] == '/' || name.find("..") != std::string::npos)
      throw Error("the run record's netlist '" + name + "' is not a file name relative to the run folder");
    const std::string path = run_dir + "/" + name;
    const std::string want = record.need("netlist_hash");
    std::string got;
    try {
      got = signoff::fnv1a64File(path);
    } catch (const std::exception& e) {
      throw Error("the simulated netlist " + path + " cannot be read");
    }
    if (got != want)
      return signoff::makeVerdict("L10", item, false, "netlist " + name + " hashes to " + got + ", run record netlist_hash " + want,
                                  "the file the bench simulated (its run record hash), unique match, no property errors");
    return signoff::lvs::runLvsOnFile(lvs_dir, kt, cl, cell, path);
  } catch (const std::exception& e) {
    return failed("L10", item, e.what());
  }
}

liberty::Library withoutFailedCells(const liberty::Library& lib, const std::vector<Verdict>& verdicts,
                                    std::vector<std::string>* left_out) {
  liberty::Library out = lib;
  out.cells.clear();
  // The limits of section 7 and the worst-vector check of section 5 (a table of the least-delay
  // vector is a wrong model of the cell).
  auto limitGate = [](const std::string& g) {
    if (g == signoff::kWorstVectorGate) return true;
    if (g.size() < 2 || g[0] != 'L') return false;
    const int n = std::atoi(g.c_str() + 1);
    return n >= 1 && n <= 12;
  };
  for (const auto& c : lib.cells) {
    bool keep = true;
    for (const auto& v : verdicts) {
      if (v.pass || !limitGate(v.gate)) continue;
      bool names_a_cell = false;
      for (const auto& other : lib.cells) names_a_cell = names_a_cell || v.item.find(other.name) != std::string::npos;
      if (names_a_cell && v.item.find(c.name) == std::string::npos) continue;
      keep = false;
      if (left_out) left_out->push_back(c.name + "\t" + v.gate + "\t" + v.item + "\t" + v.measured + "\t" + v.limit);
    }
    if (keep) out.cells.push_back(c);
  }
  return out;
}

std::string arcFolder(const std::string& arc) {
  std::string f = arc;
  for (auto& c : f)
    if (c == '>') c = '-';
  if (f.empty() || f.find('/') != std::string::npos || f == "." || f == "..") throw Error("arc '" + arc + "' cannot name a folder");
  return f;
}

ArcParts arcParts(const std::string& arc) {
  ArcParts p;
  const auto gt = arc.find('>');
  if (gt == std::string::npos || gt == 0 || gt + 1 == arc.size() || arc.find('>', gt + 1) != std::string::npos)
    throw Error("arc '" + arc + "' is not <related>><output>[.pos|.neg]");
  p.related = arc.substr(0, gt);
  p.output = arc.substr(gt + 1);
  const auto dot = p.output.find('.');
  if (dot != std::string::npos) {
    const std::string suffix = p.output.substr(dot + 1);
    p.output = p.output.substr(0, dot);
    if (suffix == "pos") p.sense = "positive_unate";
    else if (suffix == "neg") p.sense = "negative_unate";
    else throw Error("arc '" + arc + "': suffix '." + suffix + "' is neither .pos nor .neg");
    if (p.output.empty()) throw Error("arc '" + arc + "' names no output");
  }
  return p;
}

std::vector<const liberty::TimingGroup*> groupsOfPin(const liberty::Cell& c, const std::string& related, const std::string& output) {
  std::vector<const liberty::TimingGroup*> out;
  const liberty::Pin* p = c.pin(output);
  if (!p) return out;
  for (const auto& g : p->timing)
    if (g.related_pin == related) out.push_back(&g);
  return out;
}

std::string arcNameOf(const liberty::Cell& c, const std::string& output, const liberty::TimingGroup& g) {
  const std::string base = g.related_pin + ">" + output;
  if (groupsOfPin(c, g.related_pin, output).size() < 2) return base;
  if (g.timing_sense == "positive_unate") return base + ".pos";
  if (g.timing_sense == "negative_unate") return base + ".neg";
  return base + "." + (g.timing_sense.empty() ? std::string("no_sense") : g.timing_sense);
}

const liberty::TimingGroup* groupOf(const liberty::Cell* c, const std::string& arc) {
  if (!c) return nullptr;
  ArcParts p;
  try {
    p = arcParts(arc);
  } catch (const std::exception&) {
    return nullptr;
  }
  const auto all = groupsOfPin(*c, p.related, p.output);
  if (p.sense.empty()) return all.size() == 1 ? all[0] : nullptr;
  const liberty::TimingGroup* found = nullptr;
  for (const auto* g : all)
    if (g->timing_sense == p.sense) {
      if (found) return nullptr;  // two groups of one sense: neither is the arc's
      found = g;
    }
  return found;
}

std::string benchGroupsOfArc(const std::string& groups_tsv, std::size_t arc_index) {
  const auto groups = decks::readGroups(groups_tsv);
  std::ostringstream o;
  o << "# The bench's group decks (" << groups_tsv.substr(groups_tsv.rfind('/') + 1) << ") that hold copies of arc a" << arc_index
    << ", with those copies only, named as gbw-independent reads them (r<i>_<j>, f<i>_<j>).\n";
  o << "group\ttmax_ps\treltol\tcopies\n";
  std::size_t rows = 0;
  for (const auto& g : groups) {
    std::string copies;
    for (const auto& c : g.copies)
      if (c.arc == arc_index)
        copies += (copies.empty() ? "" : ",") + std::string(c.input_rise ? "r" : "f") + std::to_string(c.i) + "_" + std::to_string(c.j);
    if (copies.empty()) continue;
    o << g.id << '\t' << exactNumber(g.setting.tmax_ps) << '\t' << exactNumber(g.setting.reltol) << '\t' << copies << '\n';
    ++rows;
  }
  if (!rows) throw Error(groups_tsv + ": no group deck holds a copy of arc a" + std::to_string(arc_index));
  return o.str();
}

namespace {

std::string selfDir() {
  char self[4096];
  const ssize_t n = readlink("/proc/self/exe", self, sizeof self - 1);
  if (n <= 0) throw Error("cannot find this program's folder");
  self[n] = 0;
  return dirOf(self);
}

std::map<std::string, int> sideInputsOf(const std::string& text) {
  std::map<std::string, int> out;
  if (text == "none") return out;
  std::istringstream f(text);
  for (std::string w; f >> w;) {
    const auto eq = w.find('=');
    if (eq == std::string::npos || eq == 0 || (w.substr(eq + 1) != "0" && w.substr(eq + 1) != "1"))
      throw Error("side inputs '" + text + "': '" + w + "' is not <pin>=0 or <pin>=1");
    out[w.substr(0, eq)] = w[eq + 1] - '0';
  }
  return out;
}

// L1-L3 of one arc: gbw-independent on the run's sample set at the written group's check points
// (or the reused results of `reuse_dir`), judged against the written tables.
std::vector<Verdict> arcIndependentGates(const Options& o, const SignOffInputs& in, const std::string& sign_dir,
                                         const liberty::Library& lib, const liberty::TimingGroup& wg, const std::string& cell,
                                         const std::string& arc, std::size_t arc_index, const kit::Corner& corner,
                                         const signoff::RunRecord& record) {
  const std::string item = cell + " " + arc + " " + corner.name;
  std::vector<signoff::CheckPoint> pts;
  try {
    pts = writtenCheckPoints(lib, wg);
  } catch (const std::exception& e) {
    std::vector<Verdict> v;
    for (const char* g : {"L1", "L2", "L3"}) v.push_back(failed(g, item, e.what()));
    return v;
  }
  const std::string folder = arcFolder(arc);
  std::string indep;
  if (!in.independent_dir.empty()) {
    indep = in.independent_dir + "/" + folder + "/independent.tsv";
  } else {
    const std::string dir = sign_dir + "/independent/" + folder;
    makeDirs(dir);
    std::ostringstream p;
    p << "point\tkind\ti\tj\tslew_ns\tload_pf\n";
    for (const auto& c : pts)
      p << c.name << '\t' << c.kind << '\t' << (c.i < 0 ? "-" : std::to_string(c.i)) << '\t' << (c.j < 0 ? "-" : std::to_string(c.j))
        << '\t' << num(c.slew_ns) << '\t' << num(c.load_pf) << '\n';
    signoff::writeTextFile(dir + "/points.tsv", p.str());
    indep = dir + "/independent.tsv";
    // An earlier result of this folder is never judged: the check runs again.
    std::remove(indep.c_str());
    const std::string program = selfDir() + "/gbw-independent";
    // The bench's group plan: gbw-independent checks that every point runs finer than the bench
    // copies behind it; this arc's groups and copies, in the names it reads. A characterization
    // writes groups.tsv; without it the sign-off fails.
    const std::string groups = in.run_dir + "/groups.tsv";
    if (!std::ifstream(groups)) throw Error("the bench's group plan " + groups + " is missing (the finer-than-bench check of the independent run needs it)");
    signoff::writeTextFile(dir + "/bench_groups.tsv", benchGroupsOfArc(groups, arc_index));
    const ArcParts ap = arcParts(arc);
    // docs/formats.md, "The independent check's command line": gbw-independent finds the kit,
    // converts the CDL, reads the shipped Liberty and chooses side inputs, sense and thresholds
    // itself; it is given only what names the arc and the files of this run (and, issue 8, the
    // group's sense for a related pin with several groups, and the bench's chosen vector of each
    // output edge for a group with several candidate vectors, which it checks itself).
    std::vector<std::string> args = {
        "--library", o.library, "--cell", o.cell, "--corner", corner.name, "--related", ap.related, "--output",
        ap.output, "--samples", in.run_dir + "/samples.tsv", "--points", dir + "/points.tsv", "--run-dir", dir, "--out", indep,
        "--jobs", std::to_string(std::max<std::size_t>(1, o.workers)),
        // --batch 50: samples per deck of gbw-independent (every deck holds one point and one
        // input edge). Each deck loads the kit's library (about 6 s of CPU), and a deck's
        // analysis grows faster than its sample count (each sample's device copies hold every
        // model bin: about 8 MB per sample, 424 MB at 50 samples, 814 MB at 100). hd or4_2
        // A->X at tt, 100 samples, 2026-12-17, CPU seconds (user + sys) of the whole check at
        // --jobs 4, one run after another: batch 10 1734, 25 883, 50 858 / 897 / 1085, 100
        // 827 / 989 / 808; 50 and 100 side by side at --jobs 2 each, twice: 796 against 823
        // and 872 against 895.
        "--batch", "50", "--bench-groups", dir + "/bench_groups.tsv"};
    if (!ap.sense.empty()) {
      args.push_back("--sense");
      args.push_back(ap.sense);
    }
    const auto count = record.get("vectors:" + arc);
    if (count && *count != "1") {
      if (count->empty() || count->find_first_not_of("0123456789") != std::string::npos || *count == "0")
        throw Error(record.path + ": vectors:" + arc + " '" + *count + "' is not a count");
      for (const char* edge : {"rise", "fall"}) {
        args.push_back(std::string("--side-") + edge);
        args.push_back(record.need(std::string("side_inputs_") + edge + ":" + arc));
      }
    }
    std::cerr << "independent check of " << arc << ": " << program << " (" << pts.size() << " points)\n";
    const auto run = signoff::runTool(program, args, dir, {}, "independent.log");
    if (!run.ok()) throw Error("gbw-independent " + run.status() + ": " + run.output.substr(run.output.size() > 600 ? run.output.size() - 600 : 0));
  }
  // The points the independent results were run at: points.tsv beside them (written above for a
  // fresh run; the reused run's own for writer faults).
  const std::string ran = dirOf(indep) + "/points.tsv";
  return independentGates(item, lib, wg, pts, readPoints(ran), readIndependent(indep), record, cell, arc, corner.name);
}

}  // namespace

std::vector<Verdict> signOff(const Options& o, const SignOffInputs& in_given, const std::string& report_path) {
  std::vector<Verdict> v;
  SignOffInputs in = in_given;
  in.run_dir = absolutePath(in.run_dir);
  if (!in.independent_dir.empty()) in.independent_dir = absolutePath(in.independent_dir);
  const kit::Kit kt = kit::Kit::find(o.kit);
  const kit::CellLibrary cl = kit::parseLibrary(o.library);
  const kit::Corner& corner = kit::corner(o.corner);
  const std::string cell = kt.fullCellName(cl, o.cell);
  const std::string shipped_path = kt.liberty(cl, corner);
  const liberty::Library shipped = liberty::readLibraryFile(shipped_path);
  liberty::Library lib;
  try {
    lib = liberty::readLibraryFile(in.liberty_path);
  } catch (const std::exception& e) {
    v.push_back(failed("read", in.liberty_path, e.what()));
    return v;
  }
  const liberty::Cell* wc = lib.cell(cell);
  if (!wc) {
    v.push_back(failed("read", cell + " " + corner.name, "the written library has no cell " + cell));
    return v;
  }
  const liberty::Cell* sc = shipped.cell(cell);
  const std::string sign_dir = in.run_dir + "/signoff";
  for (const char* sub : {"", "/sta", "/yosys", "/lvs", "/independent"}) makeDirs(sign_dir + sub);

  // The bench's run record: what the run simulated. Every gate that ties to the run fails without it.
  std::optional<signoff::RunRecord> record;
  std::string record_error;
  try {
    record = signoff::readRunRecord(in.run_dir + "/run.tsv");
  } catch (const std::exception& e) {
    record_error = e.what();
  }
  // The arcs signed off: the run's (its record's `arcs`, the order of its copies a0, a1, ...);
  // without a record, the written groups (the gates tied to the run fail on them).
  std::vector<std::string> arcs;
  try {
    if (!record) throw Error(record_error);
    arcs = signoff::recordArcs(*record);
  } catch (const std::exception& e) {
    if (record_error.empty()) record_error = e.what();
    for (const auto& p : wc->pins)
      for (const auto& g : p.timing) arcs.push_back(arcNameOf(*wc, p.name, g));
  }

  // L9: header match, templates included.
  for (auto& x : signoff::checkHeaderFile(in.liberty_path, shipped)) v.push_back(x);
  // Every shipped timing group is written (specification, section 6: an integrator's STA must
  // never meet a cell with a silently missing arc): L9 on the cell's groups.
  if (sc)
    for (const auto& p : sc->pins)
      for (const auto& g : p.timing) {
        // Named as the run names its arcs ("S>X.pos" for a related pin with several groups) and
        // found in the written cell by the same rule (groupOf).
        const std::string arc = arcNameOf(*sc, p.name, g);
        const bool written = groupOf(wc, arc) != nullptr;
        v.push_back(signoff::makeVerdict("L9", cell + " timing " + arc + " written", written,
                                         written ? "written" : "missing in written",
                                         "every shipped timing group written (specification, sections 6 and 7)"));
      }

  std::vector<L5Arc> l5_arcs;
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const std::string& arc = arcs[k];
    const std::string item = cell + " " + arc + " " + corner.name;
    const liberty::TimingGroup* wg = groupOf(wc, arc);
    if (!wg) {
      for (const char* g : {"L1", "L2", "L3", "L4"})
        v.push_back(failed(g, item, "the written library has no timing group " + arc + " of " + cell));
      continue;
    }
    // L4: OpenSTA with POCV on, the arc's side inputs held by set_case_analysis. A split arc
    // ("S>X.neg") times OpenSTA's arc of its group's sense (time_arc.tcl: the side inputs at the
    // group's own vector disable the arc of the other sense). The side inputs of each OUTPUT edge
    // are the bench's (side_inputs_rise:/side_inputs_fall:); when they differ, one session per edge.
    try {
      const ArcParts ap = arcParts(arc);
      auto setup = signoff::sta::arcSetupFromLibrary(lib, in.liberty_path, cell, ap.related, ap.output,
                                                      sign_dir + "/sta/" + arcFolder(arc));
      setup.timing_sense = ap.sense;
      if (record) {
        const auto rise = record->get("side_inputs_rise:" + arc), fall = record->get("side_inputs_fall:" + arc);
        if (rise || fall) {
          if (!rise || !fall) throw Error(record->path + ": side_inputs_" + (rise ? "fall" : "rise") + ":" + arc + " missing");
          setup.side_inputs = sideInputsOf(*rise);
          const auto f = sideInputsOf(*fall);
          if (f != setup.side_inputs) setup.side_inputs_fall = f;
        } else if (const auto side = record->get("side_inputs:" + arc)) {
          setup.side_inputs = sideInputsOf(*side);
        }
      }
      makeDirs(setup.run_dir);
      for (auto& x : signoff::sta::checkL4(setup)) v.push_back(x);
    } catch (const std::exception& e) {
      v.push_back(failed("L4", item, e.what()));
    }
    // L1-L3: the independent Monte Carlo of this arc on the same sample set, tied to the run.
    try {
      if (!record) throw Error(record_error);
      const auto copies = record->get("copies:" + arc);
      if (!copies || copies->size() < 2 || (*copies)[0] != 'a')
        throw Error(record->path + ": no copies:" + arc + " (the arc's copy prefix a<k>)");
      const std::size_t index = static_cast<std::size_t>(std::stoul(copies->substr(1)));
      for (auto& x : arcIndependentGates(o, in, sign_dir, lib, *wg, cell, arc, index, corner, *record)) v.push_back(x);
    } catch (const std::exception& e) {
      for (const char* g : {"L1", "L2", "L3"}) v.push_back(failed(g, item, e.what()));
    }
    l5_arcs.push_back({arc, wg, groupOf(sc, arc)});
  }

  // L5: written mean delays against the shipped tables, all 49 points of cell_rise and cell_fall
  // of every written arc together (one median per library and corner).
  {
    std::string names;
    for (const auto& a : l5_arcs) names += " " + a.arc;
    const std::string item5 = o.library + " " + corner.name + " (" + cell + names + ")";
    v.push_back(l5Verdict(item5, lib, l5_arcs, shipped));
  }

  // F8sense: the written timing_sense of every arc against the sense the bench's own simulation
  // showed on it.
  if (record)
    for (auto& x : senseVerdicts(*wc, corner.name, *record)) v.push_back(x);
  else
    v.push_back(failed(kSenseGate, cell + " " + corner.name + " timing_sense", record_error));

  // WV: the worst side-input vector (specification, section 5) of every arc with several
  // candidates, against gbw-independent --vectors (bench/worstvector.h); a record whose arcs all
  // have one candidate calls for none.
  if (needsWorstVectorCheck(in.run_dir))
    for (auto& x : checkWorstVectors(in.run_dir, selfDir(), o.workers)) v.push_back(x);

  // Yosys reads the library; stat -liberty gives the shipped area.
  try {
    signoff::yosys::AreaSetup ys;
    ys.liberty_path = in.liberty_path;
    ys.cell = cell;
    for (const auto& p : wc->pins) (p.direction == "input" ? ys.inputs : ys.outputs).push_back(p.name);
    if (!sc || !sc->area) throw Error("shipped library has no area for " + cell);
    ys.expected_area = *sc->area;
    ys.run_dir = sign_dir + "/yosys";
    v.push_back(signoff::yosys::checkYosys(ys));
  } catch (const std::exception& e) {
    v.push_back(failed("Yosys", cell + " " + corner.name, e.what()));
  }

  // L10: LVS of the netlist the bench simulated (named in the run record) against the kit's layout.
  if (record)
    v.push_back(l10OnRunNetlist(sign_dir + "/lvs", kt, cl, o.cell, in.run_dir, *record));
  else
    v.push_back(failed("L10", cell + " layout vs simulated netlist", record_error));

  // L11 (input pin capacitance against the independent check's own measurement) and L12 (the
  // timed path of section 12 in OpenSTA on this library against a direct transistor-level Monte
  // Carlo). With --independent DIR (writer faults) their results are reused from DIR's sibling
  // folders pincap/ and path/direct/ of the same run's sign-off.
  {
    CellGateSetup cs;
    cs.library = o.library;
    cs.cell_short = o.cell;
    cs.corner = corner.name;
    cs.cell = cell;
    cs.liberty_path = absolutePath(in.liberty_path);
    cs.run_dir = in.run_dir;
    cs.sign_dir = sign_dir;
    cs.program_dir = selfDir();
    cs.jobs = o.workers;
    if (!in.independent_dir.empty()) {
      const std::string reused = in.independent_dir.substr(0, in.independent_dir.find_last_not_of('/') + 1);
      const std::string parent = reused.substr(0, reused.rfind('/'));
      cs.reuse_pincap = parent + "/pincap/independent_pincap.tsv";
      cs.reuse_path_direct = parent + "/path/direct/path_direct.tsv";
    }
    for (auto& x : pinCapGates(cs, lib, record ? &*record : nullptr, record_error)) v.push_back(x);
    for (auto& x : pathGates(cs)) v.push_back(x);
  }

  std::size_t fails = 0;
  for (const auto& x : v) {
    if (!x.pass) ++fails;
    std::cout << x.text() << "\n";
  }
  std::cout << "sign-off: " << (v.size() - fails) << " passed, " << fails << " failed\n";
  if (!report_path.empty()) {
    std::ofstream r(report_path);
    const std::string lib_name = in.liberty_path.substr(in.liberty_path.rfind('/') + 1);
    r << "# GuardbandWatch sign-off report\n# library: " << lib_name << "\n# gate\tpass\titem\tmeasured\tlimit\n";
    for (const auto& x : v) r << x.gate << '\t' << (x.pass ? "PASS" : "FAIL") << '\t' << x.item << '\t' << x.measured << '\t' << x.limit << '\n';
  }
  return v;
}

}  // namespace gbw::bench
