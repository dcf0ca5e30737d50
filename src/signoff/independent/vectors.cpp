// The independent nominal runs of the worst-vector check. See vectors.h.
#include "core/text.h"
#include "signoff/independent/vectors.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "core/error.h"
#include "signoff/independent/cdl.h"
#include "signoff/independent/kit_files.h"
#include "signoff/independent/liberty_scan.h"

#include "signoff/independent/textio.h"

namespace gbw::independent {

namespace fs = std::filesystem;

namespace {

const char* senseName(Sense s) { return s == Sense::positive_unate ? "positive_unate" : "negative_unate"; }

bool gridPointName(const std::string& p) {
  const auto us = p.find('_');
  auto digits = [](const std::string& x) {
    return !x.empty() && x.size() <= 3 && x.find_first_not_of("0123456789") == std::string::npos;
  };
  return us != std::string::npos && digits(p.substr(0, us)) && digits(p.substr(us + 1));
}

}  // namespace

std::vector<Point> vectorCheckPoints(const std::vector<double>& slews_ns,
                                     const std::vector<double>& loads_pf, const std::string& what) {
  if (slews_ns.size() < 7 || loads_pf.size() < 7)
    throw Error(what + ": the shipped grid has " + std::to_string(slews_ns.size()) + " slews and " +
                std::to_string(loads_pf.size()) +
                " loads; the worst-vector check points need indexes 0 to 6 of each");
  std::vector<Point> pts;
  for (const auto& ij : kVectorCheckPoints) {
    Point p;
    p.i = ij[0];
    p.j = ij[1];
    p.name = std::to_string(p.i) + "_" + std::to_string(p.j);
    p.kind = "grid";
    p.slew_ns = slews_ns[static_cast<std::size_t>(p.i)];
    p.load_pf = loads_pf[static_cast<std::size_t>(p.j)];
    pts.push_back(p);
  }
  return pts;
}

const std::string& VectorsFile::need(const std::string& key) const {
  for (const auto& [k, v] : run)
    if (k == key) return v;
  throw Error("vectors file: no run row '" + key + "'");
}

std::string formatVectors(const VectorsFile& f, const std::vector<std::string>& comments) {
  std::ostringstream o;
  for (const auto& c : comments) o << "# " << c << "\n";
  for (const auto& [k, v] : f.run) o << "run\t" << k << "\t" << v << "\n";
  o << "edge\tvector\tpoint\tdelay_ns\n";
  for (const auto& r : f.rows) {
    char b[40];
    std::snprintf(b, sizeof b, "%.12g", r.delay_ns);
    o << edgeName(r.edge) << "\t" << r.vector << "\t" << r.point << "\t" << b << "\n";
  }
  return o.str();
}

VectorsFile parseVectors(const std::string& text, const std::string& source) {
  VectorsFile f;
  bool header = false;
  int no = 0;
  std::set<std::string> seen;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) {
    ++no;
    if (!l.empty() && l.back() == '\r') l.pop_back();
    if (l.empty() || l[0] == '#') continue;
    const std::string where = source + " line " + std::to_string(no);
    const auto c = tabFields(l);
    if (c[0] == "run") {
      if (header) throw Error(where + ": a run row after the header");
      if (c.size() != 3 || c[1].empty() || c[2].empty())
        throw Error(where + ": a run row is 'run<TAB>key<TAB>value'");
      const std::size_t k = f.run.size();
      if (k >= 5 || c[1] != kVectorsRunKeys[k])
        throw Error(where + ": run row '" + c[1] + "' where '" +
                    (k < 5 ? std::string(kVectorsRunKeys[k]) : std::string("the header")) +
                    "' was expected (run rows cell, arc, corner, sense, candidates in this order)");
      f.run.emplace_back(c[1], c[2]);
      continue;
    }
    if (!header) {
      if (c.size() != 4 || c[0] != "edge" || c[1] != "vector" || c[2] != "point" || c[3] != "delay_ns")
        throw Error(where + ": the header 'edge<TAB>vector<TAB>point<TAB>delay_ns' expected, found '" + l + "'");
      if (f.run.size() != 5)
        throw Error(where + ": no run row '" + std::string(kVectorsRunKeys[f.run.size()]) + "' before the header");
      header = true;
      continue;
    }
    if (c.size() != 4) throw Error(where + ": " + std::to_string(c.size()) + " fields, expected 4");
    VectorRow r;
    if (c[0] == "rise") r.edge = Edge::rise;
    else if (c[0] == "fall") r.edge = Edge::fall;
    else throw Error(where + ": edge '" + c[0] + "' is not rise or fall");
    r.vector = c[1];
    if (r.vector.empty()) throw Error(where + ": empty vector");
    r.point = c[2];
    if (!gridPointName(r.point)) throw Error(where + ": point '" + r.point + "' is not i_j");
    char* end = nullptr;
    errno = 0;
    r.delay_ns = std::strtod(c[3].c_str(), &end);
    if (c[3].empty() || end != c[3].c_str() + c[3].size() || errno == ERANGE || !std::isfinite(r.delay_ns) ||
        !(r.delay_ns > 0))
      throw Error(where + ": delay_ns '" + c[3] + "' is not a number > 0");
    if (!seen.insert(c[0] + "\t" + c[1] + "\t" + c[2]).second)
      throw Error(where + ": " + c[0] + " " + c[1] + " " + c[2] + " given twice");
    f.rows.push_back(r);
  }
  if (!header) {
    if (f.run.size() != 5) throw Error(source + ": no run row '" + std::string(kVectorsRunKeys[f.run.size()]) + "'");
    throw Error(source + ": no header line 'edge<TAB>vector<TAB>point<TAB>delay_ns'");
  }
  // Complete: every output edge x vector x check point, `candidates` vectors.
  const std::string& cand = f.need("candidates");
  if (cand.empty() || cand.size() > 6 || cand.find_first_not_of("0123456789") != std::string::npos || std::stoul(cand) == 0)
    throw Error(source + ": run candidates '" + cand + "' is not a whole number > 0");
  std::vector<std::string> vectors;
  for (const auto& r : f.rows)
    if (std::find(vectors.begin(), vectors.end(), r.vector) == vectors.end()) vectors.push_back(r.vector);
  for (const Edge e : {Edge::rise, Edge::fall})
    for (const auto& v : vectors)
      for (const auto& ij : kVectorCheckPoints) {
        const std::string key = std::string(edgeName(e)) + "\t" + v + "\t" + std::to_string(ij[0]) + "_" +
                                std::to_string(ij[1]);
        if (!seen.count(key))
          throw Error(source + ": no row for output edge " + edgeName(e) + ", vector " + v + ", point " +
                      std::to_string(ij[0]) + "_" + std::to_string(ij[1]));
      }
  if (vectors.size() != std::stoul(cand))
    throw Error(source + ": " + std::to_string(vectors.size()) + " vectors in the rows, run candidates " + cand);
  if (f.rows.size() != 2 * vectors.size() * 5)
    throw Error(source + ": " + std::to_string(f.rows.size()) + " rows, expected " +
                std::to_string(2 * vectors.size() * 5) + " (2 output edges x " + std::to_string(vectors.size()) +
                " vectors x 5 points)");
  return f;
}

VectorsFile runVectors(const VectorsConfig& c, std::ostream& progress) {
  if (c.jobs < 1) throw Error("--jobs must be at least 1");
  if (c.run_dir.empty()) throw Error("no run folder given (--run-dir)");
  if (c.out.empty()) throw Error("no output file given (--out)");
  const IndepCorner& corner = cornerOf(c.corner);
  const std::string full = fullCellName(c.library, c.cell);
  const KitFiles files = findKitFiles(c.pdk_root, c.library, corner, c.cdl, c.liberty);
  const CellNetlist cell = convertCdlCell(readFile(files.cdl, "CDL"), full, files.cdl);
  const ShippedArc arc =
      scanShippedLiberty(readLibertyFile(files.liberty), files.liberty, full, c.related, c.output);
  std::string arcName;
  const SenseGroup group = pickSenseGroup(arc, c.sense, &arcName);
  const ShippedGrid grid = shippedGrid(arc);
  const std::vector<Point> points =
      vectorCheckPoints(grid.slews_ns, grid.loads_pf, files.liberty + ": " + full + " " + arcName);

  DeckOptions o;
  o.section = corner.section;
  o.temp_c = corner.temp_c;
  o.vdd = corner.vdd;
  o.related = c.related;
  o.output = c.output;
  o.sense = group.sense;
  for (const auto& [pin, type] : arc.pg_pins) {
    if (type == "primary_power" || type == "nwell")
      o.power.push_back(pin);
    else if (type == "primary_ground" || type == "pwell")
      o.ground.push_back(pin);
    else
      throw Error(files.liberty + ": pg_pin " + pin + " of " + full + " has pg_type '" + type +
                  "' (known: primary_power, nwell, primary_ground, pwell)");
  }
  o.thresholds = arc.thresholds;
  o.derate = arc.derate;
  o.kit_devices = c.kit_devices;
  o.tstop_ns = c.tstop_ns;

  progress << "gbw-independent --vectors: " << full << " " << arcName << " at " << corner.name << " ("
           << senseName(group.sense) << "): " << group.candidates.size() << " candidate vector(s): "
           << listVectors(group.candidates) << "; " << cell.devices.size()
           << " devices converted from the CDL " << shownPath(files.cdl, c.pdk_root) << "\n"
           << std::flush;

  fs::create_directories(c.run_dir);
  const fs::path root = fs::absolute(c.run_dir);
  o.model_lib = fs::absolute(files.model_lib).string();
  if (!o.kit_devices) {
    const std::string models = readFile(files.models_fet, "kit device models");
    o.nfet_copy_path = (root / (std::string(kNfetCopy) + ".spice")).string();
    o.pfet_copy_path = (root / (std::string(kPfetHvtCopy) + ".spice")).string();
    writeFile(o.nfet_copy_path, makeDeviceCopy(models, kNfet, kNfetCopy));
    writeFile(o.pfet_copy_path, makeDeviceCopy(models, kPfetHvt, kPfetHvtCopy));
  }

  // The devices at z = 0: one "sample" whose z are all 0.
  SampleSet nominal;
  for (const auto& d : cell.devices) nominal.devices.push_back(d.name);
  nominal.ids = {"nominal"};
  nominal.z = {std::vector<double>(nominal.devices.size(), 0.0)};
  std::vector<std::size_t> all(points.size());
  for (std::size_t p = 0; p < points.size(); ++p) all[p] = p;

  const std::size_t nv = group.candidates.size();
  std::vector<DeckOptions> ov(nv, o);
  std::vector<std::string> pilotNames;
  for (std::size_t v = 0; v < nv; ++v) {
    ov[v].ties = group.candidates[v].ties;
    pilotNames.push_back("pilot_v" + std::to_string(v));
  }
  // Every input error shows before any run: each vector's decks written once first.
  for (std::size_t v = 0; v < nv; ++v)
    for (const Edge e : {Edge::rise, Edge::fall}) writeDeck(cell, nominal, 0, 1, points, all, ov[v], 0, "", {}, {e});

  const bool pilot = o.tstop_ns <= 0;
  DeckRunner runner(c.ngspice, root.string(), std::min<std::size_t>(static_cast<std::size_t>(c.jobs), 2 * nv),
                    points, progress);
  std::vector<std::vector<PointSteps>> steps(nv, std::vector<PointSteps>(points.size(), bothEdges(fixedStep())));
  std::vector<std::vector<std::array<double, 2>>> stopOf;
  if (pilot) stopOf = runPilots(runner, cell, nominal.devices, points, ov, steps, pilotNames);

  // Per vector a rise deck and a fall deck (input edges) of the five points, each at the finest
  // step of its points on its edge and the latest pilot stop time among them.
  struct Plan {
    std::size_t vector;
    Edge edge;
    std::string name;
  };
  std::vector<Plan> plan;
  std::vector<Deck> decks;
  for (std::size_t v = 0; v < nv; ++v)
    for (const Edge e : {Edge::rise, Edge::fall}) {
      double stop = 0;
      if (pilot)
        for (std::size_t p = 0; p < points.size(); ++p) stop = std::max(stop, stopOf[v][p][static_cast<int>(e)]);
      plan.push_back({v, e, "v" + std::to_string(v) + "_" + edgeName(e)});
      decks.push_back(writeDeck(cell, nominal, 0, 1, points, all, ov[v], stop, pilot ? "pilot" : "", steps[v], {e}));
    }
  // delay[vector][point][output edge]
  std::vector<std::vector<std::array<double, 2>>> delay(
      nv, std::vector<std::array<double, 2>>(points.size(), {NAN, NAN}));
  runner.run(decks, nominal, [&](std::size_t d) { return plan[d].name; }, "vector decks",
             [&](std::size_t d, const std::string&, const std::vector<double>& v) {
               for (std::size_t k = 0; k < decks[d].meas.size(); ++k) {
                 const MeasKey& key = decks[d].meas[k];
                 if (key.table != Table::cell_rise && key.table != Table::cell_fall) continue;
                 delay[plan[d].vector][key.point][key.table == Table::cell_rise ? 0 : 1] = v[k] * 1e9;
               }
             });

  VectorsFile f;
  f.run = {{"cell", full},
           {"arc", arcName},
           {"corner", corner.name},
           {"sense", senseName(group.sense)},
           {"candidates", std::to_string(nv)}};
  for (const Edge e : {Edge::rise, Edge::fall})
    for (std::size_t v = 0; v < nv; ++v)
      for (std::size_t p = 0; p < points.size(); ++p) {
        const double x = delay[v][p][e == Edge::rise ? 0 : 1];
        if (std::isnan(x))
          throw Error("vectors run: vector " + group.candidates[v].text() + ", point " + points[p].name +
                      ", output " + edgeName(e) + ": no delay measured");
        f.rows.push_back({e, group.candidates[v].text(), points[p].name, x});
      }

  std::vector<std::string> comments = {
      "GuardbandWatch independent nominal runs of the worst-vector check (gbw-independent --vectors)",
      "cell: " + full + " " + arcName + " (" + senseName(group.sense) + "), section " + o.section + ", " +
          num(o.temp_c) + " C, " + num(o.vdd) + " V, derate " + num(o.derate) +
          (o.kit_devices ? ", kit devices" : ", devices at z = 0 (mmz = 0 in the check's device copies)"),
      "kit: " + shownPath(files.cdl, c.pdk_root) + " (converted by the independent check), " +
          shownPath(files.liberty, c.pdk_root) + ", " + shownPath(files.model_lib, c.pdk_root) + " section " +
          o.section,
      "candidates (the check's own enumeration: sensitizing vectors of the group's sense" +
          (group.whens.empty() ? std::string() : ", allowed by the when " + group.whens) +
          "; binary count over the side inputs in shipped pin order, 0 first): " + listVectors(group.candidates),
      "check points (slew index, load index of the shipped grid " + grid.from + "): (0,0) (3,3) (6,6) (0,6) (6,0)",
      "edge: the OUTPUT edge (rise: cell_rise, fall: cell_fall); delay_ns from ngspice's .meas tran between "
      "the input's and the output's delay thresholds",
  };
  for (std::size_t p = 0; p < points.size(); ++p)
    comments.push_back("point " + points[p].name + ": slew " + num(points[p].slew_ns) + " ns, load " +
                       num(points[p].load_pf) + " pF");
  for (std::size_t d = 0; d < decks.size(); ++d)
    comments.push_back(plan[d].name + ": vector " + group.candidates[plan[d].vector].text() + ", input " +
                       edgeName(plan[d].edge) + ", largest step " + num(decks[d].tmax_ps) + " ps, reltol " +
                       num(decks[d].reltol) + ", stop time " + num(decks[d].tstop_ns) + " ns (" +
                       decks[d].stop_rule + ")");
  writeFile(c.out, formatVectors(f, comments));
  return f;
}

}  // namespace gbw::independent
