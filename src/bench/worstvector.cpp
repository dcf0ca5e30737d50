// The worst-vector check of a run. See worstvector.h.
#include "bench/worstvector.h"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>

#include "bench/signoff.h"
#include "core/error.h"
#include "core/fs.h"
#include "core/text.h"
#include "signoff/gates/worst_vector.h"
#include "signoff/record/run_record.h"
#include "signoff/sta/process.h"

namespace gbw::bench {
namespace {

using signoff::Verdict;

bool count(const std::string& s, std::size_t& v) {
  if (s.empty() || s.size() > 9 || s.find_first_not_of("0123456789") != std::string::npos) return false;
  v = static_cast<std::size_t>(std::stoul(s));
  return true;
}

const char* kEdges[2] = {"rise", "fall"};

std::string itemOf(const std::string& cell, const std::string& arc, const std::string& corner, const std::string& edge) {
  return cell + " " + arc + " " + corner + " cell_" + edge + " vector";
}

Verdict couldNotRun(const std::string& item, const std::string& why) {
  return signoff::makeVerdict(signoff::kWorstVectorGate, item, false, "could not run: " + why, "the worst-vector check runs");
}

// The short cell name gbw-independent takes ("mux2_1") from the record's full one
// ("sky130_fd_sc_hd__mux2_1"): the part after the library prefix's "__".
std::string shortCell(const std::string& full) {
  const auto at = full.rfind("__");
  return at == std::string::npos ? full : full.substr(at + 2);
}

}  // namespace

BenchVectors parseBenchVectors(const std::string& text, const std::string& source) {
  BenchVectors out;
  out.path = source;
  std::istringstream in(text);
  bool header = false;
  int lineno = 0;
  std::size_t rows = 0;
  std::map<std::pair<std::string, std::string>, int> chosen_count;
  for (std::string l; std::getline(in, l);) {
    ++lineno;
    if (!l.empty() && l.back() == '\r') l.pop_back();
    if (l.empty() || l[0] == '#') continue;
    const std::string where = source + ":" + std::to_string(lineno);
    if (!header) {
      if (l != "arc\tedge\tvector\tmean_delay_ns\tpoints\tchosen")
        throw Error(where + ": no header row 'arc edge vector mean_delay_ns points chosen'");
      header = true;
      continue;
    }
    const auto c = tabFields(l);
    if (c.size() != 6) throw Error(where + ": unparsed line (6 fields expected, " + std::to_string(c.size()) + " found)");
    if (c[0].empty() || c[0].find('>') == std::string::npos) throw Error(where + ": arc '" + c[0] + "' is not <related>><output>");
    if (c[1] != "rise" && c[1] != "fall") throw Error(where + ": edge '" + c[1] + "' is not rise or fall");
    if (c[2].empty()) throw Error(where + ": empty vector");
    const double mean = parseNumber(c[3], where + ": mean_delay_ns");
    std::size_t points = 0;
    if (!count(c[4], points) || points == 0) throw Error(where + ": points '" + c[4] + "' is not a count");
    if (c[5] != "yes" && c[5] != "no") throw Error(where + ": chosen '" + c[5] + "' is not yes or no");
    auto& e = out.arcs[c[0]][c[1]];
    for (const auto& v : e.candidates)
      if (v == c[2]) throw Error(where + ": arc " + c[0] + " edge " + c[1] + " vector '" + c[2] + "' given twice");
    e.candidates.push_back(c[2]);
    e.mean_ns.push_back(mean);
    if (c[5] == "yes") {
      e.chosen = c[2];
      ++chosen_count[{c[0], c[1]}];
    }
    ++rows;
  }
  if (!header) throw Error(source + ": no header row 'arc edge vector mean_delay_ns points chosen'");
  if (!rows) throw Error(source + ": no rows");
  for (const auto& [arc, edges] : out.arcs) {
    for (const char* e : kEdges)
      if (!edges.count(e)) throw Error(source + ": arc " + arc + " has no " + e + " rows");
    for (const auto& [edge, x] : edges)
      if (chosen_count[{arc, edge}] != 1)
        throw Error(source + ": arc " + arc + " edge " + edge + " has " + std::to_string(chosen_count[{arc, edge}]) +
                    " rows 'chosen yes' (one expected)");
  }
  return out;
}

BenchVectors readBenchVectors(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read the bench's vector pick " + path);
  std::ostringstream s;
  s << in.rdbuf();
  return parseBenchVectors(s.str(), path);
}

bool needsWorstVectorCheck(const std::string& run_dir) {
  try {
    const auto rec = signoff::readRunRecord(run_dir + "/run.tsv");
    for (const auto& arc : signoff::recordArcs(rec)) {
      const auto v = rec.get("vectors:" + arc);
      if (!v || *v != "1") return true;
    }
    return false;
  } catch (const std::exception&) {
    return true;
  }
}

std::vector<Verdict> checkWorstVectors(const std::string& run_dir_given, const std::string& program_dir, std::size_t jobs) {
  const std::string run_dir = absolutePath(run_dir_given);
  std::vector<Verdict> v;
  std::optional<signoff::RunRecord> rec;
  std::vector<std::string> arcs;
  try {
    rec = signoff::readRunRecord(run_dir + "/run.tsv");
    arcs = signoff::recordArcs(*rec);
  } catch (const std::exception& e) {
    return {couldNotRun(run_dir + " worst vector", e.what())};
  }
  const std::string cell = rec->get("cell").value_or("(no cell)");
  const std::string corner = rec->get("corner").value_or("(no corner)");
  // The arcs with several candidates; a missing or garbled count fails that arc.
  std::vector<std::pair<std::string, std::size_t>> multi;
  for (const auto& arc : arcs) {
    const auto k = rec->get("vectors:" + arc);
    std::size_t n = 0;
    if (!k || !count(*k, n) || n == 0) {
      for (const char* e : kEdges)
        v.push_back(couldNotRun(itemOf(cell, arc, corner, e), rec->path + ": vectors:" + arc + " " +
                                                                   (k ? "'" + *k + "' is not a count" : std::string("missing"))));
      continue;
    }
    if (n > 1) multi.emplace_back(arc, n);
  }
  if (multi.empty()) return v;

  std::optional<BenchVectors> bench;
  std::string bench_error;
  try {
    bench = readBenchVectors(run_dir + "/vectors.tsv");
  } catch (const std::exception& e) {
    bench_error = e.what();
  }
  for (const auto& [arc, n] : multi) {
    auto failBoth = [&](const std::string& why) {
      for (const char* e : kEdges) v.push_back(couldNotRun(itemOf(cell, arc, corner, e), why));
    };
    if (!bench) {
      failBoth(bench_error);
      continue;
    }
    const auto b = bench->arcs.find(arc);
    if (b == bench->arcs.end()) {
      failBoth(bench->path + " has no rows of arc " + arc);
      continue;
    }
    // The bench's pick against its own record: the count of candidates and each edge's vector.
    std::string disagree;
    for (const char* e : kEdges) {
      const auto& pick = b->second.at(e);
      if (pick.candidates.size() != n)
        disagree += std::string(disagree.empty() ? "" : "; ") + bench->path + " " + e + " " + std::to_string(pick.candidates.size()) +
                    " candidates, run record vectors:" + arc + " " + std::to_string(n);
      const auto side = rec->get(std::string("side_inputs_") + e + ":" + arc);
      if (!side || *side != pick.chosen)
        disagree += std::string(disagree.empty() ? "" : "; ") + bench->path + " " + e + " chosen '" + pick.chosen +
                    "', run record side_inputs_" + e + ":" + arc + " " + (side ? "'" + *side + "'" : std::string("(missing)"));
    }
    if (!disagree.empty()) {
      for (const char* e : kEdges)
        v.push_back(signoff::makeVerdict(signoff::kWorstVectorGate, itemOf(cell, arc, corner, e), false, disagree,
                                         "vectors.tsv agrees with the run record (candidate count, chosen vector per edge)"));
      continue;
    }
    // gbw-independent --vectors: its own enumeration of the candidates and its own nominal runs.
    signoff::VectorDelays ind;
    try {
      const std::string dir = run_dir + "/signoff/vectors/" + arcFolder(arc);
      makeDirs(dir);
      const std::string out = dir + "/" + kIndependentVectorsFile;
      std::remove(out.c_str());  // an earlier result is never judged
      const auto gt = arc.find('>');
      const auto dot = arc.find('.', gt);
      const std::string related = arc.substr(0, gt);
      const std::string output = arc.substr(gt + 1, dot == std::string::npos ? std::string::npos : dot - gt - 1);
      std::vector<std::string> args = {"--vectors", "--library", rec->need("library"), "--cell", shortCell(cell), "--corner", corner,
                                       "--related", related, "--output", output};
      if (dot != std::string::npos) {
        const std::string suffix = arc.substr(dot + 1);
        if (suffix != "pos" && suffix != "neg") throw Error("arc " + arc + ": suffix '." + suffix + "' is neither .pos nor .neg");
        args.push_back("--sense");
        args.push_back(suffix == "pos" ? "positive_unate" : "negative_unate");
      }
      for (const std::string& a : {std::string("--run-dir"), dir, std::string("--out"), out, std::string("--jobs"),
                                   std::to_string(jobs < 1 ? 1 : jobs)})
        args.push_back(a);
      const std::string program = program_dir + "/gbw-independent";
      std::cerr << "worst-vector check of " << arc << ": " << program << " --vectors (" << n << " candidates)\n";
      const auto r = signoff::runTool(program, args, dir, {}, "independent_vectors.log");
      if (!r.ok())
        throw Error("gbw-independent --vectors " + r.status() + ": " + r.output.substr(r.output.size() > 600 ? r.output.size() - 600 : 0));
      ind = signoff::readVectorDelays(out);
    } catch (const std::exception& e) {
      failBoth(e.what());
      continue;
    }
    // The results must be of this run's cell, arc and corner, with the group's sense and count.
    std::string refused;
    std::vector<std::pair<std::string, std::string>> want = {{"cell", cell}, {"arc", arc}, {"corner", corner}, {"candidates", std::to_string(n)}};
    if (const auto s = rec->get("shipped_timing_sense:" + arc)) want.emplace_back("sense", *s);
    for (const auto& [key, value] : want) {
      const auto it = ind.run.find(key);
      if (it == ind.run.end() || it->second != value)
        refused += std::string(refused.empty() ? "" : "; ") + "independent " + key + " " + (it == ind.run.end() ? "(missing)" : it->second) +
                   ", run " + value;
    }
    for (const char* e : kEdges) {
      const std::string item = itemOf(cell, arc, corner, e);
      if (!refused.empty()) {
        v.push_back(signoff::makeVerdict(signoff::kWorstVectorGate, item, false, refused + " (" + ind.path + ")",
                                         "independent vector delays of this run's arc"));
        continue;
      }
      const auto& pick = b->second.at(e);
      const auto d = ind.delays.find(e);
      static const std::map<std::string, signoff::PointDelays> none;
      v.push_back(signoff::gateWorstVector(item, pick.chosen, pick.candidates, d == ind.delays.end() ? none : d->second));
    }
  }
  return v;
}

}  // namespace gbw::bench
