#include "bench/signoff.h"

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include "core/error.h"
#include "core/fs.h"
#include "kit/kit.h"
#include "liberty/model.h"
#include "signoff/gates/gates.h"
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


// Reads independent.tsv: point, table, n, mean_ns, sigma_ns.
IndependentRows readIndependent(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read the independent results " + path);
  IndependentRows out;
  bool header = false;
  int lineno = 0;
  for (std::string l; std::getline(in, l);) {
    ++lineno;
    if (l.empty() || l[0] == '#') continue;
    std::istringstream f(l);
    std::vector<std::string> c;
    for (std::string t; std::getline(f, t, '\t');) c.push_back(t);
    if (!header) {
      if (c.size() != 5 || c[0] != "point") throw Error(path + ": no header row 'point table n mean_ns sigma_ns'");
      header = true;
      continue;
    }
    if (c.size() != 5) throw Error(path + ":" + std::to_string(lineno) + ": unparsed line");
    IndependentRow r;
    try {
      std::size_t u1 = 0, u2 = 0, u3 = 0;
      r.n = std::stoul(c[2], &u1);
      r.mean_ns = std::stod(c[3], &u2);
      r.sigma_ns = std::stod(c[4], &u3);
      if (u1 != c[2].size() || u2 != c[3].size() || u3 != c[4].size()) throw Error("");
    } catch (const std::exception&) {
      throw Error(path + ":" + std::to_string(lineno) + ": unparsed line");
    }
    out[{c[0], c[1]}] = r;
  }
  if (!header) throw Error(path + ": empty");
  return out;
}


std::vector<Verdict> independentVerdicts(const std::string& item, const liberty::TimingGroup& wg,
                                         const std::vector<signoff::CheckPoint>& pts, const IndependentRows& rows) {
  std::vector<Verdict> v;
  const std::map<std::string, std::string> sigma_of = {{"cell_rise", "ocv_sigma_cell_rise"},
                                                       {"cell_fall", "ocv_sigma_cell_fall"},
                                                       {"rise_transition", "ocv_sigma_rise_transition"},
                                                       {"fall_transition", "ocv_sigma_fall_transition"}};
  if (pts.empty()) v.push_back(failed("L1", item, "no check points"));
  for (const auto& [mean_name, sigma_name] : sigma_of) {
    const liberty::Table* tm = wg.table(mean_name);
    const liberty::Table* ts = wg.table(sigma_name);
    for (const auto& c : pts) {
      const std::string it = item + " " + mean_name + " " + c.name;
      const std::string is = item + " " + sigma_name + " " + c.name;
      const bool grid = c.kind == "grid";
      auto r = rows.find({c.name, mean_name});
      if (r == rows.end() || !tm || !ts) {
        const std::string why = r == rows.end() ? "no independent result for this point and table" : "no written table";
        v.push_back(failed(grid ? "L3" : "L2", it, why));
        v.push_back(failed(grid ? "L3" : "L1", is, why));
        continue;
      }
      if (grid) {
        v.push_back(signoff::gateL3Mean(it, tm->at(c.i, c.j), r->second.mean_ns));
        v.push_back(signoff::gateL3Sigma(is, ts->at(c.i, c.j), r->second.sigma_ns));
      } else {
        v.push_back(signoff::gateL2(it, liberty::interpolate(*tm, c.slew_ns, c.load_pf), r->second.mean_ns));
        v.push_back(signoff::gateL1(is, liberty::interpolate(*ts, c.slew_ns, c.load_pf), r->second.sigma_ns));
      }
    }
  }
  return v;
}

liberty::Library withoutFailedCells(const liberty::Library& lib, const std::vector<Verdict>& verdicts,
                                    std::vector<std::string>* left_out) {
  liberty::Library out = lib;
  out.cells.clear();
  auto limitGate = [](const std::string& g) {
    if (g.size() < 2 || g[0] != 'L') return false;
    const int n = std::atoi(g.c_str() + 1);
    return n >= 1 && n <= 11;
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

std::vector<Verdict> signOff(const Options& o, const SignOffInputs& in_given, const std::string& report_path) {
  std::vector<Verdict> v;
  SignOffInputs in = in_given;
  in.run_dir = absolutePath(in.run_dir);
  const kit::Kit kt = kit::Kit::find(o.kit);
  const kit::CellLibrary cl = kit::parseLibrary(o.library);
  const kit::Corner& corner = kit::corner(o.corner);
  const std::string cell = kt.fullCellName(cl, o.cell);
  const std::string shipped_path = kt.liberty(cl, corner);
  const std::string item = cell + " " + o.related_pin + ">" + o.output_pin + " " + corner.name;
  const liberty::Library shipped = liberty::readLibraryFile(shipped_path);
  liberty::Library lib;
  try {
    lib = liberty::readLibraryFile(in.liberty_path);
  } catch (const std::exception& e) {
    v.push_back(failed("read", in.liberty_path, e.what()));
    return v;
  }
  const liberty::Cell* wc = lib.cell(cell);
  const liberty::Pin* wp = wc ? wc->pin(o.output_pin) : nullptr;
  const liberty::TimingGroup* wg = nullptr;
  if (wp)
    for (const auto& g : wp->timing)
      if (g.related_pin == o.related_pin) wg = &g;
  if (!wg) {
    v.push_back(failed("read", item, "the written library has no timing group " + o.related_pin + "->" + o.output_pin + " of " + cell));
    return v;
  }
  const std::string sign_dir = absolutePath(in.run_dir) + "/signoff";
  for (const char* sub : {"", "/sta", "/yosys", "/lvs", "/independent"}) makeDirs(sign_dir + sub);

  // L9: header match.
  for (auto& x : signoff::checkHeaderFile(in.liberty_path, shipped)) v.push_back(x);

  // L4: OpenSTA with POCV on.
  try {
    const auto setup = signoff::sta::arcSetupFromLibrary(lib, in.liberty_path, cell, o.related_pin, o.output_pin, sign_dir + "/sta");
    for (auto& x : signoff::sta::checkL4(setup)) v.push_back(x);
  } catch (const std::exception& e) {
    v.push_back(failed("L4", item, e.what()));
  }

  // Yosys reads the library; stat -liberty gives the shipped area.
  try {
    signoff::yosys::AreaSetup ys;
    ys.liberty_path = in.liberty_path;
    ys.cell = cell;
    for (const auto& p : wc->pins) (p.direction == "input" ? ys.inputs : ys.outputs).push_back(p.name);
    const liberty::Cell* sc = shipped.cell(cell);
    if (!sc || !sc->area) throw Error("shipped library has no area for " + cell);
    ys.expected_area = *sc->area;
    ys.run_dir = sign_dir + "/yosys";
    v.push_back(signoff::yosys::checkYosys(ys));
  } catch (const std::exception& e) {
    v.push_back(failed("Yosys", item, e.what()));
  }

  // L10: LVS of the converted netlist against the kit's layout.
  try {
    const kit::Netlist net = kit::convertCdl(kt, cl, o.cell, o.rules);
    v.push_back(signoff::lvs::runLvs(sign_dir + "/lvs", kt, cl, cell, net));
  } catch (const std::exception& e) {
    v.push_back(failed("L10", item, e.what()));
  }

  // L1-L3: the independent Monte Carlo on the same sample set.
  const liberty::Table* ref = wg->table("cell_rise");
  std::vector<signoff::CheckPoint> pts;
  try {
    if (!ref) throw Error("no cell_rise table");
    pts = signoff::checkPoints(ref->index1, ref->index2);
  } catch (const std::exception& e) {
    v.push_back(failed("L1", item, e.what()));
  }
  if (!pts.empty()) {
    try {
      std::string indep = in.independent_tsv;
      if (indep.empty()) {
        const std::string dir = sign_dir + "/independent";
        std::ostringstream p;
        p << "point\tkind\ti\tj\tslew_ns\tload_pf\n";
        for (const auto& c : pts)
          p << c.name << '\t' << c.kind << '\t' << (c.i < 0 ? "-" : std::to_string(c.i)) << '\t'
            << (c.j < 0 ? "-" : std::to_string(c.j)) << '\t' << num(c.slew_ns) << '\t' << num(c.load_pf) << '\n';
        signoff::writeTextFile(dir + "/points.tsv", p.str());
        indep = dir + "/independent.tsv";
        auto pct = [&](const char* k) { return num(*lib.number(k) / 100.0); };
        for (const char* k : {"input_threshold_pct_rise", "output_threshold_pct_rise", "slew_lower_threshold_pct_rise",
                              "slew_upper_threshold_pct_rise", "slew_derate_from_library"})
          if (!lib.number(k)) throw Error(std::string("the written library has no ") + k);
        char self[4096];
        const ssize_t n = readlink("/proc/self/exe", self, sizeof self - 1);
        if (n <= 0) throw Error("cannot find this program's folder");
        self[n] = 0;
        const std::string program = dirOf(self) + "/gbw-independent";
        std::vector<std::string> args = {
            "--netlist", in.run_dir + "/" + cell + ".sp", "--cell", cell, "--samples", in.run_dir + "/samples.tsv",
            "--points", dir + "/points.tsv", "--model-lib", kt.combinedModelLibrary(), "--models-fet",
            kt.modelFile("continuous/models_fet.spice"), "--section", corner.section, "--temp", num(corner.temperature_c),
            "--vdd", num(corner.supply_v), "--related", o.related_pin, "--output", o.output_pin, "--sense",
            wg->timing_sense, "--power", "VPWR,VPB", "--ground", "VGND,VNB", "--input-threshold",
            pct("input_threshold_pct_rise"), "--output-threshold", pct("output_threshold_pct_rise"), "--slew-lower",
            pct("slew_lower_threshold_pct_rise"), "--slew-upper", pct("slew_upper_threshold_pct_rise"), "--derate",
            num(*lib.number("slew_derate_from_library")), "--jobs", std::to_string(std::max<std::size_t>(1, o.workers)),
            "--batch", "50", "--run-dir", dir, "--out", indep};
        // --batch 50: samples per deck of gbw-independent (every deck holds one point and one
        // input edge). Each deck loads the kit's library (about 6 s of CPU), and a deck's analysis
        // grows faster than its sample count (each sample's device copies hold every model bin:
        // about 8 MB per sample, 424 MB at 50 samples, 814 MB at 100). hd or4_2 A->X at tt, 100
        // samples, 2026-12-17, CPU seconds (user + sys) of the whole check at --jobs 4, one run
        // after another: batch 10 1734, 25 883, 50 858 / 897 / 1085, 100 827 / 989 / 808; 50 and
        // 100 side by side at --jobs 2 each, twice: 796 against 823 and 872 against 895.
        // The bench's group plan: gbw-independent checks that every point runs finer than the
        // bench copies behind it. A characterization writes it; without it the sign-off fails.
        const std::string groups = in.run_dir + "/groups.tsv";
        if (!std::ifstream(groups)) throw Error("the bench's group plan " + groups + " is missing (the finer-than-bench check of the independent run needs it)");
        args.push_back("--bench-groups");
        args.push_back(groups);
        // Side inputs: the vector named beside the written group ("side inputs: B=0 C=0 D=0 ...").
        bool got_side = false;
        for (const auto& c : wg->comments) {
          const auto p0 = c.find("side inputs: ");
          if (p0 == std::string::npos) continue;
          std::istringstream f(c.substr(p0 + 13));
          for (std::string t; f >> t;) {
            if (t.find('=') == std::string::npos) break;
            args.push_back("--tie");
            args.push_back(t);
          }
          got_side = true;
        }
        if (!got_side) throw Error("the written group names no side-input vector");
        std::cerr << "independent check: " << program << " (" << pts.size() << " points)\n";
        const auto run = signoff::runTool(program, args, dir, {}, "independent.log");
        if (!run.ok()) throw Error("gbw-independent " + run.status() + ": " + run.output.substr(run.output.size() > 600 ? run.output.size() - 600 : 0));
      }
      for (auto& x : independentVerdicts(item, *wg, pts, readIndependent(indep))) v.push_back(x);
    } catch (const std::exception& e) {
      v.push_back(failed("L1", item, e.what()));
      v.push_back(failed("L2", item, e.what()));
      v.push_back(failed("L3", item, e.what()));
    }
  }

  // L5: written mean delays against the shipped tables, all 49 points of cell_rise and cell_fall.
  try {
    const liberty::Cell* sc = shipped.cell(cell);
    const liberty::Pin* sp = sc ? sc->pin(o.output_pin) : nullptr;
    const liberty::TimingGroup* sg = nullptr;
    if (sp)
      for (const auto& g : sp->timing)
        if (g.related_pin == o.related_pin) sg = &g;
    if (!sg) throw Error("shipped library has no " + o.related_pin + "->" + o.output_pin + " group");
    std::vector<std::pair<double, double>> pairs;
    for (const char* t : {"cell_rise", "cell_fall"}) {
      const liberty::Table* w = wg->table(t);
      const liberty::Table* s = sg->table(t);
      if (!w || !s || w->values.size() != s->values.size() || w->index1 != s->index1 || w->index2 != s->index2)
        throw Error(std::string(t) + ": written and shipped tables differ in shape or grid");
      for (std::size_t k = 0; k < w->values.size(); ++k) pairs.emplace_back(w->values[k], s->values[k]);
    }
    v.push_back(signoff::gateL5(o.library + " " + corner.name + " (" + cell + " " + o.related_pin + ">" + o.output_pin + ")", pairs));
  } catch (const std::exception& e) {
    v.push_back(failed("L5", item, e.what()));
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
