#include "bench/library.h"

#include <sys/stat.h>

#include <chrono>
#include <cstdio>
#include <cmath>
#include <ctime>
#include <fstream>
#include <iostream>
#include <set>
#include <algorithm>

#include "bench/signoff.h"
#include "core/error.h"
#include "core/fs.h"
#include "core/hash.h"
#include "core/paths.h"
#include "kit/kit.h"
#include "signoff/path/chain.h"
#include "signoff/path/path.h"
#include "signoff/record/run_record.h"
#include "signoff/sta/process.h"
#include "signoff/yosys/yosys.h"

namespace gbw::bench {
namespace {

using signoff::Verdict;

Verdict failedVerdict(const std::string& gate, const std::string& item, const std::string& why) {
  return signoff::makeVerdict(gate, item, false, "could not run: " + why, "the check runs");
}

std::string readAll(const std::string& path) {
  std::ifstream f(path, std::ios::binary);
  if (!f) throw Error("cannot read " + path);
  return std::string(std::istreambuf_iterator<char>(f), std::istreambuf_iterator<char>());
}

bool sameTemplate(const liberty::TableTemplate& a, const liberty::TableTemplate& b) {
  return a.variable_1 == b.variable_1 && a.variable_2 == b.variable_2 && a.index1 == b.index1 && a.index2 == b.index2;
}

bool isDirectory(const std::string& p) {
  struct stat st {};
  return ::stat(p.c_str(), &st) == 0 && S_ISDIR(st.st_mode);
}

bool isFile(const std::string& p) {
  struct stat st {};
  return ::stat(p.c_str(), &st) == 0 && S_ISREG(st.st_mode);
}

std::string shortNumber(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%g", v);
  return b;
}

std::string today() {
  const auto now = std::chrono::system_clock::to_time_t(std::chrono::system_clock::now());
  char date[32];
  std::strftime(date, sizeof date, "%Y-%m-%d %H:%M UTC", std::gmtime(&now));
  return date;
}

std::string dirOf(const std::string& path) {
  const auto slash = path.rfind('/');
  return slash == std::string::npos ? std::string(".") : path.substr(0, slash);
}

// L12's second timed path (specification, section 12): inv_8 -> nor4_2 -> mux2_1 (A0) -> xor2_1
// (A, B low) on the written library, against the direct transistor-level Monte Carlo of gbw-path
// (400 samples, its fixed seed). mux2_1's A1 on each output edge is the vector the bench chose for
// that edge of A0>X (the run record of mux2_1, side_inputs_rise:/side_inputs_fall:), so the direct
// run simulates what the library's tables hold.
std::vector<Verdict> readPortPathGates(const std::string& library_path, const std::string& corner, const std::string& run_abs,
                                       const std::string& program_dir, std::size_t jobs, const std::string& reuse_direct) {
  signoff::path::PathSetup p;
  p.liberty_path = library_path;
  p.corner = corner;
  p.chain = signoff::path::readPortChain();
  p.run_dir = run_abs + "/signoff/path2/sta";
  try {
    const auto rec = signoff::readRunRecord(run_abs + "/mux2_1/" + kRunRecordFile);
    std::vector<std::string> sides;
    for (const char* edge : {"rise", "fall"}) {
      const std::string v = rec.need(std::string("side_inputs_") + edge + ":A0>X");
      sides.push_back(std::string("mux2_1 ") + edge + " " + v);
      signoff::path::applySideOption(p.chain, sides.back());
    }
    makeDirs(p.run_dir);
    if (!reuse_direct.empty()) {
      p.direct_results = reuse_direct;
    } else {
      const std::string dir = run_abs + "/signoff/path2/direct";
      makeDirs(dir);
      p.direct_results = dir + "/path_direct.tsv";
      std::vector<std::string> args = {"direct", "--path", signoff::path::kReadPortPath, "--samples",
                                       std::to_string(signoff::path::kPathDirectSamplesMin), "--jobs", std::to_string(jobs < 1 ? 1 : jobs),
                                       "--run-dir", dir, "--out", p.direct_results};
      for (const auto& sd : sides) {
        args.push_back("--side");
        args.push_back(sd);
      }
      std::cerr << "timed path read_port: " << program_dir << "/gbw-path direct (" << signoff::path::kPathDirectSamplesMin << " samples)\n";
      const auto r = signoff::runTool(program_dir + "/gbw-path", args, dir, {}, "path_direct.log");
      if (!r.ok()) throw Error("gbw-path " + r.status() + ": " + r.output.substr(r.output.size() > 600 ? r.output.size() - 600 : 0));
    }
    return signoff::path::checkL12(p);
  } catch (const std::exception& e) {
    std::vector<Verdict> v;
    for (const char* edge : {"rise", "fall"})
      for (const char* term : {"mean", "mean+3sigma"})
        v.push_back(failedVerdict("L12", signoff::path::verdictItem(p, edge, term), e.what()));
    return v;
  }
}

}  // namespace

std::vector<std::string> readPortCells() { return {"or4_2", "nor4_2", "mux2_1", "a211oi_1", "xor2_1", "inv_8"}; }

liberty::Library mergeLibraries(const std::vector<liberty::Library>& libs) {
  if (libs.empty()) throw Error("merge: no library");
  liberty::Library out = libs[0];
  out.cells.clear();
  std::set<std::string> names;
  for (std::size_t k = 0; k < libs.size(); ++k) {
    const auto& l = libs[k];
    const std::string what = "merge: library " + std::to_string(k) + " (" + (l.cells.empty() ? std::string("no cell") : l.cells[0].name) + ")";
    if (l.name != out.name) throw Error(what + " is named " + l.name + ", the first " + out.name);
    if (l.attrs != out.attrs) throw Error(what + " has other header attributes than the first");
    if (l.complex_attrs != out.complex_attrs) throw Error(what + " has other complex header attributes than the first");
    if (l.operating_conditions.size() != out.operating_conditions.size())
      throw Error(what + " has other operating conditions than the first");
    for (std::size_t i = 0; i < l.operating_conditions.size(); ++i)
      if (l.operating_conditions[i].name != out.operating_conditions[i].name ||
          l.operating_conditions[i].attrs != out.operating_conditions[i].attrs)
        throw Error(what + " has other operating conditions than the first");
    for (const auto& t : l.templates) {
      bool found = false;
      for (const auto& u : out.templates)
        if (u.name == t.name) {
          if (!sameTemplate(u, t)) throw Error(what + ": lu_table_template " + t.name + " differs from the one of an earlier library");
          found = true;
        }
      if (!found) out.templates.push_back(t);
    }
    for (const auto& c : l.cells) {
      if (!names.insert(c.name).second) throw Error(what + ": cell " + c.name + " given twice");
      out.cells.push_back(c);
    }
  }
  return out;
}

const liberty::TimingGroup* matchingGroup(const liberty::Pin& pin, const liberty::TimingGroup& g) {
  for (const auto& s : pin.timing)
    if (s.related_pin == g.related_pin && s.timing_type == g.timing_type && s.timing_sense == g.timing_sense && s.when == g.when)
      return &s;
  return nullptr;
}

Verdict libraryL5(const std::string& item, const liberty::Library& written, const liberty::Library& shipped) {
  try {
    std::vector<L5Arc> arcs;
    for (const auto& wc : written.cells) {
      const liberty::Cell* sc = shipped.cell(wc.name);
      if (!sc) throw Error("the shipped library has no cell " + wc.name);
      for (const auto& p : wc.pins)
        for (const auto& g : p.timing) {
          const std::string label = wc.name + " " + g.related_pin + ">" + p.name + " " + g.timing_sense;
          const liberty::Pin* sp = sc->pin(p.name);
          const liberty::TimingGroup* sg = sp ? matchingGroup(*sp, g) : nullptr;
          if (!sg) throw Error("no shipped timing group for " + label);
          arcs.push_back({label, &g, sg});
        }
    }
    return l5Verdict(item, written, arcs, shipped);
  } catch (const std::exception& e) {
    return failedVerdict("L5", item, e.what());
  }
}

std::vector<std::string> libraryL5PerArc(const liberty::Library& written, const liberty::Library& shipped) {
  std::vector<std::string> out;
  for (const auto& wc : written.cells) {
    const liberty::Cell* sc = shipped.cell(wc.name);
    for (const auto& p : wc.pins)
      for (const auto& g : p.timing) {
        const std::string label = wc.name + " " + g.related_pin + ">" + p.name + " " + g.timing_sense;
        const liberty::Pin* sp = sc ? sc->pin(p.name) : nullptr;
        const liberty::TimingGroup* sg = sp ? matchingGroup(*sp, g) : nullptr;
        if (!sg) {
          out.push_back(label + ": no shipped timing group");
          continue;
        }
        const Verdict v = l5Verdict(label, written, std::vector<L5Arc>{L5Arc{"", &g, sg}}, shipped);
        out.push_back(label + ": " + v.measured);
      }
  }
  return out;
}

void writeLibraryReport(const std::string& path, const std::string& library_path, const std::vector<Verdict>& verdicts,
                        const std::vector<std::string>& comments) {
  const std::string hash = textHash(readAll(library_path));
  std::ofstream r(path);
  r << "# GuardbandWatch sign-off report\n# library: " << library_path.substr(library_path.rfind('/') + 1) << "\n";
  r << "# library_hash: " << hash << "\n";
  for (const auto& c : comments) r << "# " << c << "\n";
  r << "# gate\tpass\titem\tmeasured\tlimit\n";
  for (const auto& x : verdicts)
    r << x.gate << '\t' << (x.pass ? "PASS" : "FAIL") << '\t' << x.item << '\t' << x.measured << '\t' << x.limit << '\n';
  if (!r) throw Error("cannot write " + path);
}

LibraryJobResult runLibraryJob(const LibraryJobOptions& o) {
  if (o.cells.empty()) throw Error("library job: no cell");
  const auto t0 = std::chrono::steady_clock::now();
  const kit::Corner& corner = kit::corner(o.corner);
  const kit::Kit kt = kit::Kit::find();
  const kit::CellLibrary cl = kit::parseLibrary(o.library);
  const liberty::Library shipped = liberty::readLibraryFile(kt.liberty(cl, corner));
  makeDirs(o.run_dir);
  const std::string run_abs = absolutePath(o.run_dir);

  LibraryJobResult res;
  res.library_path = o.out_lib.empty() ? run_abs + "/" + kit::libraryName(cl) + "__" + corner.lib_suffix + ".lib" : o.out_lib;
  res.report_path = o.report.empty() ? run_abs + "/report.tsv" : o.report;

  std::vector<liberty::Library> kept_libs;
  std::vector<std::string> left_out_rows;
  std::vector<std::string> cell_lines;
  for (std::size_t k = 0; k < o.cells.size(); ++k) {
    const std::string& cell = o.cells[k];
    std::cerr << "library job: cell " << (k + 1) << " of " << o.cells.size() << ": " << cell << "\n";
    Options co;
    co.library = o.library;
    co.cell = cell;
    co.corner = o.corner;
    co.samples = o.samples;
    co.seed = o.seed;
    co.workers = o.workers;
    co.max_groups = o.max_groups;
    co.run_dir = run_abs + "/" + cell;
    co.program = o.program;
    co.command_line = o.command_line + " (cell " + cell + ")";
    std::vector<Verdict> cv;
    std::string full = cell;
    try {
      full = kt.fullCellName(cl, cell);
      const Result r = characterize(co);
      SignOffInputs in;
      in.liberty_path = r.liberty_path;
      in.run_dir = co.run_dir;
      if (!o.reuse_root.empty()) {
        const std::string reuse = absolutePath(o.reuse_root) + "/" + cell + "/signoff/independent";
        if (isDirectory(reuse)) in.independent_dir = reuse;
      }
      cv = signOff(co, in, co.run_dir + "/report.tsv");
      const liberty::Library lib = buildLibrary(shipped, r.arcs, r.pincaps);
      if (signoff::allPass(cv)) {
        kept_libs.push_back(lib);
        res.written_cells.push_back(full);
        cell_lines.push_back(full + ": " + std::to_string(r.arcs.size()) + " timing groups, " + std::to_string(cv.size()) +
                             " verdicts passed (" + portablePath(co.run_dir, run_abs) + ")");
      } else {
        std::vector<std::string> lo;
        withoutFailedCells(lib, cv, &lo);
        for (const auto& l : lo) left_out_rows.push_back(l);
        if (lo.empty())
          for (const auto& x : cv)
            if (!x.pass) left_out_rows.push_back(full + "\t" + x.gate + "\t" + x.item + "\t" + x.measured + "\t" + x.limit);
        res.left_out_cells.push_back(full);
      }
    } catch (const std::exception& e) {
      cv.push_back(failedVerdict("run", full + " " + o.corner, e.what()));
      left_out_rows.push_back(full + "\trun\t" + full + " " + o.corner + "\tcould not run: " + e.what() + "\tthe cell is characterized");
      res.left_out_cells.push_back(full);
    }
    // The report holds the verdicts of the written cells; a left-out cell's are in its own
    // <cell>/report.tsv and its failed ones in left_out.tsv.
    if (std::find(res.written_cells.begin(), res.written_cells.end(), full) != res.written_cells.end())
      for (auto& x : cv) res.verdicts.push_back(x);
  }

  // The library of the cells that passed every gate.
  std::vector<Verdict> lv;
  if (kept_libs.empty()) {
    lv.push_back(failedVerdict("library", o.library + " " + o.corner, "no cell passed every gate"));
  } else {
    const liberty::Library merged = mergeLibraries(kept_libs);
    std::string cells;
    for (const auto& c : res.written_cells) cells += (cells.empty() ? "" : ", ") + c;
    std::vector<std::string> header = {
        "GuardbandWatch library " + merged.name + ": " + o.library + " at corner " + o.corner + " (section " + corner.section + ", " +
            shortNumber(corner.temperature_c) + " C, " + shortNumber(corner.supply_v) + " V)",
        "Cells: " + cells + "; every shipped timing group of each, every input pin's capacitance.",
        "NLDM tables: sample mean; ocv_sigma tables: sample standard deviation (n - 1), sigma_type early_and_late.",
        "Made by: " + portableText(o.command_line, run_abs) + " on " + today() + "; " + std::to_string(o.samples) +
            " samples of seed " + std::to_string(o.seed) + " per cell, each cell characterized and signed off in its own "
            "run folder <run folder>/<cell>/ (its run.tsv, its report.tsv).",
        "Each cell's timing groups are the ones its own sign-off judged (one-cell library of the same writer); the side-input "
        "vector of every table is named in a comment beside its group."};
    if (!res.left_out_cells.empty()) {
      std::string lo;
      for (const auto& c : res.left_out_cells) lo += (lo.empty() ? "" : ", ") + c;
      header.push_back("Left out whole (a gate failed; specification, section 6): " + lo + "; see <run folder>/left_out.tsv.");
    }
    liberty::writeLibraryFile(res.library_path, merged, header);
    // Library gates: L5 over every written arc of the library and corner, Yosys on the library,
    // the second timed path of L12 where its four cells are written.
    const liberty::Library back = liberty::readLibraryFile(res.library_path);
    std::vector<std::string> path_cells;
    for (const char* c : {"inv_8", "nor4_2", "mux2_1", "xor2_1"}) path_cells.push_back(kit::libraryName(cl) + "__" + c);
    std::string missing;
    for (const auto& c : path_cells)
      if (!back.cell(c)) missing += (missing.empty() ? "" : ", ") + c;
    if (missing.empty()) {
      std::string reuse;
      if (!o.reuse_root.empty()) {
        const std::string f = absolutePath(o.reuse_root) + "/signoff/path2/direct/path_direct.tsv";
        if (isFile(f)) reuse = f;
      }
      for (auto& x : readPortPathGates(res.library_path, o.corner, run_abs, dirOf(o.program), o.workers, reuse)) lv.push_back(x);
    } else {
      res.notes.push_back("L12 second timed path (inv_8 > nor4_2 > mux2_1 A0 > xor2_1): not run, the library does not hold " + missing +
                          " (left out; see left_out.tsv)");
    }
    // The Yosys mapping of section 12 (read_liberty -lib, libcache -scl -disable, abc -liberty
    // +strash;map;topo of a 4-input OR and an inverter) where the library holds inv_8 and a 2-input
    // gate, else structural matching (read_liberty, extract -map) of two 4-input ORs. ABC's run is
    // reported beside the verdicts; the structural matching on the same library is a verdict.
    try {
      auto ms = signoff::yosys::libraryMapSetup(res.library_path, run_abs + "/signoff/yosys/map");
      makeDirs(ms.run_dir);
      const Verdict mv = signoff::yosys::checkYosysMap(ms);
      if (ms.method == signoff::yosys::MapMethod::Abc) {
        res.notes.push_back("Yosys abc mapping (" + std::string(mv.pass ? "PASS" : "FAIL, a listed miss in unmet.tsv") + "): " + mv.item +
                            ": measured " + mv.measured + ", limit " + mv.limit);
        auto es = ms;
        es.method = signoff::yosys::MapMethod::Extract;
        es.run_dir = run_abs + "/signoff/yosys/map_extract";
        makeDirs(es.run_dir);
        lv.push_back(signoff::yosys::checkYosysMap(es));
      } else {
        lv.push_back(mv);
      }
    } catch (const std::exception& e) {
      lv.push_back(failedVerdict("Yosys", back.name + " mapping", e.what()));
    }
    lv.push_back(libraryL5(o.library + " " + o.corner + " library (" + std::to_string(back.cells.size()) + " cells)", back, shipped));
    // The per-arc medians beside the library's (reported; L5's limit is on the library's median).
    for (const auto& m : libraryL5PerArc(back, shipped)) res.notes.push_back("L5 per arc (reported beside the library's median): " + m);
    for (const auto& wc : back.cells) {
      try {
        signoff::yosys::AreaSetup ys;
        ys.liberty_path = res.library_path;
        ys.cell = wc.name;
        for (const auto& p : wc.pins) (p.direction == "input" ? ys.inputs : ys.outputs).push_back(p.name);
        const liberty::Cell* sc = shipped.cell(wc.name);
        if (!sc || !sc->area) throw Error("shipped library has no area for " + wc.name);
        ys.expected_area = *sc->area;
        ys.run_dir = run_abs + "/signoff/yosys/" + wc.name;
        makeDirs(ys.run_dir);
        lv.push_back(signoff::yosys::checkYosys(ys));
      } catch (const std::exception& e) {
        lv.push_back(failedVerdict("Yosys", wc.name + " in " + back.name, e.what()));
      }
    }
  }
  for (auto& x : lv) res.verdicts.push_back(x);

  {
    std::ofstream f(run_abs + "/left_out.tsv");
    f << "cell\tgate\titem\tmeasured\tlimit\n";
    for (const auto& l : left_out_rows) f << portableText(l, run_abs) << "\n";
  }
  std::size_t fails = 0;
  for (const auto& x : res.verdicts)
    if (!x.pass) ++fails;
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  std::vector<std::string> comments = {
      "run: " + portableText(o.command_line, run_abs) + ", " + today() + ", wall " + std::to_string(static_cast<long>(wall)) + " s",
      "cells written: " + std::to_string(res.written_cells.size()) + ", left out: " + std::to_string(res.left_out_cells.size()) +
          (res.left_out_cells.empty() ? std::string() : " (" + [&] {
            std::string t;
            for (const auto& c : res.left_out_cells) t += (t.empty() ? "" : ", ") + c;
            return t;
          }() + "; their failed verdicts: left_out.tsv, all their verdicts: <cell>/report.tsv)"),
      "verdicts: " + std::to_string(res.verdicts.size() - fails) + " passed, " + std::to_string(fails) + " failed"};
  for (const auto& c : cell_lines) comments.push_back(c);
  for (const auto& n : res.notes) comments.push_back(n);
  if (isFile(res.library_path)) writeLibraryReport(res.report_path, res.library_path, res.verdicts, comments);
  res.pass = fails == 0 && !res.verdicts.empty() && res.left_out_cells.empty();
  std::cout << "library job: " << res.written_cells.size() << " cells written to " << res.library_path << ", "
            << res.left_out_cells.size() << " left out; " << (res.verdicts.size() - fails) << " verdicts passed, " << fails
            << " failed\n";
  return res;
}

}  // namespace gbw::bench
