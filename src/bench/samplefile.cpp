#include "bench/samplefile.h"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "bench/characterize.h"
#include "bench/plan.h"
#include "bench/signoff.h"
#include "core/error.h"
#include "core/fs.h"
#include "core/text.h"
#include "decks/groups.h"
#include "kit/kit.h"
#include "liberty/model.h"
#include "signoff/header/l9.h"
#include "signoff/record/run_record.h"

namespace gbw::bench {
namespace {

using signoff::Verdict;

std::vector<std::string> fields(const std::string& line) {
  std::vector<std::string> c;
  std::istringstream in(line);
  for (std::string t; std::getline(in, t, '\t');) c.push_back(t);
  if (!line.empty() && line.back() == '\t') c.push_back("");
  return c;
}

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.9g", v);
  return b;
}

const char* const kRunKeys[] = {"library", "cell", "corner", "related", "output", "arc", "samples", "seed", "sample_set", "source"};

// "r3_4" / "f0_6" -> the copy of arc 0.
decks::Copy copyOf(const std::string& tag, const std::string& where) {
  if (tag.size() < 4 || (tag[0] != 'r' && tag[0] != 'f')) throw Error(where + ": copy '" + tag + "' is not r<i>_<j> or f<i>_<j>");
  return decks::parseCopy("a0" + tag);
}

}  // namespace

SampleFile readSampleFile(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read the sample file " + path);
  SampleFile f;
  f.path = path;
  std::map<std::string, std::string> run;
  std::set<std::string> level_tags;
  std::set<std::tuple<std::size_t, std::string>> seen;
  std::vector<std::tuple<std::size_t, decks::Copy, bool, double, double, std::string>> pending;
  int lineno = 0;
  for (std::string line; std::getline(in, line);) {
    ++lineno;
    if (line.empty() || line[0] == '#') continue;
    const std::string where = path + ":" + std::to_string(lineno);
    const auto c = fields(line);
    if (c[0] == "run") {
      if (c.size() != 3) throw Error(where + ": a run row has 3 fields");
      if (std::find(std::begin(kRunKeys), std::end(kRunKeys), c[1]) == std::end(kRunKeys)) throw Error(where + ": unknown run key '" + c[1] + "'");
      if (!run.emplace(c[1], c[2]).second) throw Error(where + ": run key '" + c[1] + "' given twice");
    } else if (c[0] == "level") {
      if (c.size() != 4) throw Error(where + ": a level row has 4 fields");
      copyOf(c[1], where);
      if (!level_tags.insert(c[1]).second) throw Error(where + ": level of copy " + c[1] + " given twice");
      f.levels.push_back({c[1], parseNumber(c[2], where), parseNumber(c[3], where)});
    } else if (c[0] == "sample") {
      if (c.size() != 6) throw Error(where + ": a sample row has 6 fields");
      std::size_t used = 0;
      unsigned long k = 0;
      try {
        k = std::stoul(c[1], &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used == 0 || used != c[1].size() || c[1][0] == '-') throw Error(where + ": sample '" + c[1] + "' is not a whole number");
      const decks::Copy cp = copyOf(c[2], where);
      if (c[3] != "rise" && c[3] != "fall") throw Error(where + ": output edge '" + c[3] + "' is not rise or fall");
      if (!seen.insert({k, c[2]}).second) throw Error(where + ": sample " + c[1] + " copy " + c[2] + " given twice");
      pending.emplace_back(k, cp, c[3] == "rise", parseNumber(c[4], where), parseNumber(c[5], where), where);
    } else {
      throw Error(where + ": unknown row type '" + c[0] + "' (run, level, sample)");
    }
  }
  for (const char* k : kRunKeys)
    if (!run.count(k)) throw Error(path + ": no run key '" + std::string(k) + "'");
  f.library = run["library"];
  f.cell = run["cell"];
  f.corner = run["corner"];
  f.related = run["related"];
  f.output = run["output"];
  f.arc = run["arc"];
  f.seed = run["seed"];
  f.sample_set = run["sample_set"];
  f.source = run["source"];
  {
    std::size_t used = 0;
    try {
      f.samples = std::stoul(run["samples"], &used);
    } catch (const std::exception&) {
      used = 0;
    }
    if (used == 0 || used != run["samples"].size() || f.samples < 2) throw Error(path + ": run samples '" + run["samples"] + "' is not a whole number of at least 2");
  }
  if (f.arc != f.related + ">" + f.output) throw Error(path + ": run arc '" + f.arc + "' is not related>output (" + f.related + ">" + f.output + ")");
  if (f.levels.empty()) throw Error(path + ": no level row");
  if (pending.empty()) throw Error(path + ": no sample row");
  for (const auto& [k, cp, rising, d, t, where] : pending) {
    if (k >= f.samples) throw Error(where + ": sample " + std::to_string(k) + " is outside the file's " + std::to_string(f.samples) + " samples");
    spice::PointResult r;
    r.sample = k;
    r.i = cp.i;
    r.j = cp.j;
    r.arc = 0;
    r.input_rise = cp.input_rise;
    r.output_rising = rising;
    r.delay_ns = d;
    r.transition_ns = t;
    f.rows.push_back(r);
  }
  return f;
}

void writeSampleFile(const std::string& run_dir, const std::string& arc, std::size_t samples, const std::string& out,
                     const std::vector<std::string>& comments) {
  const auto rec = signoff::readRunRecord(run_dir + "/" + kRunRecordFile);
  const std::string copies = rec.need("copies:" + arc);
  if (copies.size() < 2 || copies[0] != 'a') throw Error(rec.path + ": copies:" + arc + " is not a<k>");
  const std::size_t index = static_cast<std::size_t>(std::stoul(copies.substr(1)));
  const auto gt = arc.find('>');
  if (gt == std::string::npos) throw Error("arc '" + arc + "' is not related>output");
  bool has_levels = false;
  const auto pilot = readPilot(run_dir + "/pilot/pilot.tsv", &has_levels);
  if (!has_levels) throw Error(run_dir + "/pilot/pilot.tsv holds no output levels");
  std::vector<spice::PointResult> rows;
  for (const auto& g : std::filesystem::directory_iterator(run_dir)) {
    if (!g.is_directory() || g.path().filename().string().rfind("group_", 0) != 0) continue;
    for (const auto& w : std::filesystem::directory_iterator(g.path())) {
      const auto res = w.path() / "results.tsv";
      if (!w.is_directory() || w.path().filename().string().rfind("worker_", 0) != 0 || !std::filesystem::exists(res)) continue;
      for (const auto& r : spice::readResults(res.string()))
        if (r.arc == index && r.sample < samples) rows.push_back(r);
    }
  }
  std::sort(rows.begin(), rows.end(), [](const spice::PointResult& a, const spice::PointResult& b) {
    return std::make_tuple(a.sample, !a.input_rise, a.i, a.j) < std::make_tuple(b.sample, !b.input_rise, b.i, b.j);
  });
  std::ofstream f(out);
  for (const auto& c : comments) f << "# " << c << "\n";
  const std::string related = arc.substr(0, gt), output = arc.substr(gt + 1);
  const std::string cell_full = rec.need("cell");
  const std::string lib = rec.need("library");
  std::string cell_short = cell_full;
  const auto us = cell_full.rfind("__");
  if (us != std::string::npos) cell_short = cell_full.substr(us + 2);
  for (const auto& [k, v] : std::vector<std::pair<std::string, std::string>>{{"library", lib},
                                                                          {"cell", cell_short},
                                                                          {"corner", rec.need("corner")},
                                                                          {"related", related},
                                                                          {"output", output},
                                                                          {"arc", arc},
                                                                          {"samples", std::to_string(samples)},
                                                                          {"seed", rec.need("seed")},
                                                                          {"sample_set", rec.need("sample_set")},
                                                                          {"source", "the first " + std::to_string(samples) +
                                                                                         " samples of a bench run folder of " +
                                                                                         rec.need("samples") + " samples"}})
    f << "run\t" << k << "\t" << v << "\n";
  const std::string prefix = "a" + std::to_string(index);
  std::size_t nlevels = 0;
  for (const auto& p : pilot)
    if (p.tag.rfind(prefix, 0) == 0 && (p.tag[prefix.size()] == 'r' || p.tag[prefix.size()] == 'f')) {
      f << "level\t" << p.tag.substr(prefix.size()) << "\t" << num(p.out_start_v) << "\t" << num(p.out_end_v) << "\n";
      ++nlevels;
    }
  for (const auto& r : rows)
    f << "sample\t" << r.sample << "\t" << (r.input_rise ? "r" : "f") << r.i << "_" << r.j << "\t" << (r.output_rising ? "rise" : "fall")
      << "\t" << num(r.delay_ns) << "\t" << num(r.transition_ns) << "\n";
  if (!f) throw Error("cannot write " + out);
  if (nlevels == 0 || rows.empty()) throw Error(run_dir + ": no pilot level or result of arc " + arc);
}

std::vector<Verdict> checkSampleFile(const std::string& sample_file, const std::string& out_dir, const std::string& report_path) {
  std::vector<Verdict> v;
  std::string item = sample_file;
  try {
    const SampleFile sf = readSampleFile(sample_file);
    const kit::Kit kt = kit::Kit::find();
    const kit::CellLibrary cl = kit::parseLibrary(sf.library);
    const kit::Corner& corner = kit::corner(sf.corner);
    const std::string shipped_path = kt.liberty(cl, corner);
    const liberty::Library shipped = liberty::readLibraryFile(shipped_path);
    Prepared pr;
    pr.cell = kt.fullCellName(cl, sf.cell);
    item = pr.cell + " " + sf.arc + " " + corner.name;
    pr.shipped = shipped;
    pr.arcs = planArcs(shipped, pr.cell, sf.related, sf.output, decks::Thresholds{});
    if (pr.arcs.size() != 1) throw Error("the shipped cell has " + std::to_string(pr.arcs.size()) + " timing groups of " + sf.arc + "; the file holds one arc");
    const auto tables = arcTables(pr, sf.rows, sf.samples);
    makeDirs(out_dir);
    const std::string lib_path = out_dir + "/" + pr.cell + "__" + corner.lib_suffix + ".lib";
    liberty::writeLibraryFile(lib_path, buildLibrary(shipped, tables, {}),
                              {"GuardbandWatch library written from the sample file " + sample_file.substr(sample_file.rfind('/') + 1) +
                               " (" + std::to_string(sf.samples) + " samples of " + sf.arc + "; " + sf.source + ")."});
    // The sense the file's levels show, as the run record of a bench run holds it.
    std::vector<SenseCopy> sc;
    for (const auto& l : sf.levels) sc.push_back({"a0" + l.tag, l.out_start_v, l.out_end_v});
    const ObservedSense os = observeSense(sf.arc, sc, corner.supply_v);
    const std::string rec_path = out_dir + "/" + kRunRecordFile;
    {
      std::ofstream r(rec_path);
      r << "# The sense the sample file's levels show (the pilot's output levels of each copy).\nkey\tvalue\n";
      r << "cell\t" << pr.cell << "\ncorner\t" << corner.name << "\narcs\t" << sf.arc << "\n";
      r << "observed_sense:" << sf.arc << "\t" << os.sense << "\n";
      r << "observed_sense_evidence:" << sf.arc << "\t" << os.evidence << "\n";
      if (!r) throw Error("cannot write " + rec_path);
    }
    for (auto& x : signoff::checkHeaderFile(lib_path, shipped)) v.push_back(x);
    const liberty::Library back = liberty::readLibraryFile(lib_path);
    const liberty::Cell* wc = back.cell(pr.cell);
    if (!wc) throw Error(lib_path + " has no cell " + pr.cell);
    for (auto& x : senseVerdicts(*wc, corner.name, signoff::readRunRecord(rec_path))) v.push_back(x);
  } catch (const std::exception& e) {
    v.push_back(signoff::makeVerdict("L9", item, false, std::string("could not run: ") + e.what(), "the check runs"));
  }
  if (!report_path.empty()) {
    std::ofstream r(report_path);
    r << "# GuardbandWatch sign-off report of a sample file run through the writer\n# gate\tpass\titem\tmeasured\tlimit\n";
    for (const auto& x : v) r << x.gate << '\t' << (x.pass ? "PASS" : "FAIL") << '\t' << x.item << '\t' << x.measured << '\t' << x.limit << '\n';
  }
  return v;
}

}  // namespace gbw::bench
