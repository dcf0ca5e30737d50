// Gate L11: written input pin capacitance vs the independent run. See pincap.h.
#include "signoff/gates/pincap.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>

#include "core/error.h"
#include "liberty/axes.h"

namespace gbw::signoff {

const char* const kPinCapRunFields[5] = {"cell", "corner", "samples", "seed", "sample_set"};

namespace {

const char* kHeader[7] = {"pin", "edge", "n", "mean_pf", "sigma_pf", "slew_ns", "load_pf"};

std::vector<std::string> splitTabs(const std::string& s) {
  std::vector<std::string> out;
  std::string cur;
  for (char c : s) {
    if (c == '\t') {
      out.push_back(cur);
      cur.clear();
    } else if (c != '\r') {
      cur += c;
    }
  }
  out.push_back(cur);
  return out;
}

double number(const std::string& s, const std::string& what) {
  char* end = nullptr;
  errno = 0;
  const double v = std::strtod(s.c_str(), &end);
  if (s.empty() || end != s.c_str() + s.size() || errno == ERANGE || !std::isfinite(v))
    throw Error(what + ": '" + s + "' is not a finite number");
  return v;
}

std::string ff(double pf) {
  char b[48];
  std::snprintf(b, sizeof b, "%.4f fF", pf * 1e3);
  return b;
}

std::string pct(double v) {
  char b[48];
  std::snprintf(b, sizeof b, "%.2f %%", v * 100);
  return b;
}

std::string limitText(double lim_pf) {
  return pct(kL11PinCapRel) + " of the independent value or " + ff(kL11PinCapAbsFf * 1e-3) +
         ", whichever is larger" + (lim_pf > 0 ? ": " + ff(lim_pf) : std::string());
}

std::string limitText() { return limitText(0); }

Verdict fail(const std::string& item, const std::string& measured) {
  return makeVerdict("L11", item, false, measured, limitText());
}

}  // namespace

const PinCapResultRow* PinCapResults::row(const std::string& pin, const std::string& edge) const {
  for (const auto& r : rows)
    if (r.pin == pin && r.edge == edge) return &r;
  return nullptr;
}

PinCapResults parsePinCapResults(const std::string& text, const std::string& source) {
  PinCapResults res;
  res.path = source;
  bool header = false;
  int no = 0;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    ++no;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const std::string where = source + " line " + std::to_string(no);
    if (line.empty() || line[0] == '#') continue;
    const auto f = splitTabs(line);
    if (f[0] == "run") {
      if (header) throw Error(where + ": a run row after the header");
      if (f.size() != 3) throw Error(where + ": a run row has " + std::to_string(f.size()) + " fields, expected 3 (run, key, value)");
      if (f[1].empty()) throw Error(where + ": a run row without a key");
      if (!res.run.emplace(f[1], f[2]).second) throw Error(where + ": run " + f[1] + " given twice");
      continue;
    }
    if (!header) {
      bool ok = f.size() == 7;
      for (std::size_t k = 0; ok && k < 7; ++k) ok = f[k] == kHeader[k];
      if (!ok)
        throw Error(where + ": the header 'pin<TAB>edge<TAB>n<TAB>mean_pf<TAB>sigma_pf<TAB>slew_ns<TAB>load_pf' "
                            "expected, found '" + line + "'");
      for (const char* k : kPinCapRunFields)
        if (!res.run.count(k)) throw Error(where + ": no run row '" + k + "' before the header");
      header = true;
      continue;
    }
    if (f.size() != 7) throw Error(where + ": " + std::to_string(f.size()) + " fields, expected 7");
    PinCapResultRow r;
    r.line = no;
    r.pin = f[0];
    r.edge = f[1];
    if (r.pin.empty()) throw Error(where + ": empty pin name");
    if (r.edge != "rise" && r.edge != "fall") throw Error(where + ": edge '" + r.edge + "' is not rise or fall");
    const std::string what = where + " pin " + r.pin + " " + r.edge;
    if (f[2].empty() || f[2].size() > 9 || f[2].find_first_not_of("0123456789") != std::string::npos)
      throw Error(what + " n: '" + f[2] + "' is not a whole number");
    r.n = static_cast<std::size_t>(std::stoul(f[2]));
    if (r.n < 2) throw Error(what + " n: " + f[2] + " samples give no sigma");
    r.mean_pf = number(f[3], what + " mean_pf");
    r.sigma_pf = number(f[4], what + " sigma_pf");
    r.slew_ns = number(f[5], what + " slew_ns");
    r.load_pf = number(f[6], what + " load_pf");
    if (!(r.mean_pf > 0)) throw Error(what + " mean_pf " + f[3] + " is not > 0");
    if (r.sigma_pf < 0) throw Error(what + " sigma_pf " + f[4] + " is negative");
    if (!(r.slew_ns > 0)) throw Error(what + " slew_ns " + f[5] + " is not > 0");
    if (!(r.load_pf > 0)) throw Error(what + " load_pf " + f[6] + " is not > 0");
    if (res.row(r.pin, r.edge)) throw Error(where + ": pin " + r.pin + " " + r.edge + " given twice");
    res.rows.push_back(r);
  }
  if (!header) {
    for (const char* k : kPinCapRunFields)
      if (!res.run.count(k)) throw Error(source + ": no run row '" + k + "'");
    throw Error(source + ": no header line 'pin<TAB>edge<TAB>n<TAB>mean_pf<TAB>sigma_pf<TAB>slew_ns<TAB>load_pf'");
  }
  if (res.rows.empty()) throw Error(source + ": no pin rows after the header");
  return res;
}

PinCapResults readPinCapResults(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read the independent pin capacitance '" + path + "'");
  std::ostringstream s;
  s << in.rdbuf();
  return parsePinCapResults(s.str(), path);
}

PinCapRun pinCapRunOf(const RunRecord& record) {
  PinCapRun r;
  r.cell = record.need("cell");
  r.corner = record.need("corner");
  r.samples = record.need("samples");
  r.seed = record.need("seed");
  r.sample_set = record.need("sample_set");
  return r;
}

namespace {

const std::string& expectedField(const PinCapRun& e, const std::string& k) {
  if (k == "cell") return e.cell;
  if (k == "corner") return e.corner;
  if (k == "samples") return e.samples;
  if (k == "seed") return e.seed;
  return e.sample_set;
}

}  // namespace

void checkPinCapRun(const PinCapResults& results, const PinCapRun& expected) {
  for (const char* k : kPinCapRunFields) {
    const auto it = results.run.find(k);
    const std::string& want = expectedField(expected, k);
    if (it == results.run.end())
      throw Error(results.path + ": no run row '" + k + "' (the bench's run: " + want + ")");
    if (it->second != want)
      throw Error(results.path + ": run " + k + " " + it->second + ", the bench's run " + want +
                  ": the independent pin capacitance is of another run");
  }
}

PinCapResults readPinCapResults(const std::string& path, const PinCapRun& expected) {
  PinCapResults r = readPinCapResults(path);
  checkPinCapRun(r, expected);
  return r;
}

Verdict gateL11(const std::string& item, double w, double ind) {
  if (!std::isfinite(w) || !std::isfinite(ind))
    return fail(item, "a value is not a number (written " + ff(w) + ", independent " + ff(ind) + ")");
  const double d = std::fabs(w - ind);
  const double lim = std::max(kL11PinCapRel * std::fabs(ind), kL11PinCapAbsFf * 1e-3);
  return makeVerdict("L11", item, d <= lim,
                     "|" + ff(w) + " - " + ff(ind) + "| = " + ff(d) +
                         (ind != 0 ? " (" + pct(d / std::fabs(ind)) + " of the independent value)" : std::string()),
                     limitText(lim));
}

std::vector<Verdict> pinCapVerdicts(const liberty::Library& written, const std::string& cell,
                                    const PinCapResults& independent, const PinCapRun& expected) {
  std::vector<Verdict> out;
  // The refusal: values of another run are not compared.
  for (const char* k : kPinCapRunFields) {
    const auto it = independent.run.find(k);
    const std::string& want = expectedField(expected, k);
    const std::string got = it == independent.run.end() ? std::string("(missing)") : it->second;
    if (it == independent.run.end() || got != want)
      out.push_back(fail(cell + " independent_pincap " + k,
                         "independent " + std::string(k) + " " + got + ", run " + want + " (" +
                             independent.path + ")"));
  }
  if (!out.empty()) return out;

  const liberty::Cell* c = written.cell(cell);
  if (!c) return {fail(cell + " pins", "the written library " + written.name + " has no cell " + cell)};
  std::vector<const liberty::Pin*> inputs;
  for (const auto& p : c->pins)
    if (p.direction == "input") inputs.push_back(&p);
  if (inputs.empty()) return {fail(cell + " pins", "the written cell has no input pin")};
  double pfPerUnit = 0;
  std::string unitText, unitError;
  try {
    const liberty::Units u = liberty::readUnits(written);
    pfPerUnit = u.pf_per_cap_unit;
    unitText = u.cap_text;
  } catch (const Error& e) {
    unitError = e.what();
  }
  std::size_t samples = 0;
  {
    const std::string& s = expected.samples;
    if (s.empty() || s.size() > 9 || s.find_first_not_of("0123456789") != std::string::npos)
      return {fail(cell + " independent_pincap samples", "the run's samples '" + s + "' is not a whole number")};
    samples = static_cast<std::size_t>(std::stoul(s));
  }

  std::set<std::string> writtenInputs;
  for (const liberty::Pin* p : inputs) {
    writtenInputs.insert(p->name);
    const std::string base = cell + " pin " + p->name + " ";
    const PinCapResultRow* rise = independent.row(p->name, "rise");
    const PinCapResultRow* fall = independent.row(p->name, "fall");
    // A row's own trouble: missing, or of another sample count.
    auto rowTrouble = [&](const PinCapResultRow* r, const char* edge) -> std::string {
      if (!r) return std::string("no independent ") + edge + " row for pin " + p->name + " in " + independent.path;
      if (r->n != samples)
        return std::string("independent ") + edge + " n " + std::to_string(r->n) + ", run " + std::to_string(samples);
      return "";
    };
    const std::string riseTrouble = rowTrouble(rise, "rise"), fallTrouble = rowTrouble(fall, "fall");
    struct Term {
      const char* attr;
      const std::optional<double>* value;
      std::string trouble;
      double independent_pf;
    };
    const std::vector<Term> terms = {
        {"capacitance", &p->capacitance,
         !riseTrouble.empty() ? riseTrouble : fallTrouble,
         rise && fall ? (rise->mean_pf + fall->mean_pf) / 2 : NAN},
        {"rise_capacitance", &p->rise_capacitance, riseTrouble, rise ? rise->mean_pf : NAN},
        {"fall_capacitance", &p->fall_capacitance, fallTrouble, fall ? fall->mean_pf : NAN},
    };
    for (const auto& t : terms) {
      const std::string item = base + t.attr;
      if (!unitError.empty()) {
        out.push_back(fail(item, "the written capacitive_load_unit cannot be read: " + unitError));
      } else if (!t.value->has_value()) {
        out.push_back(fail(item, std::string("the written pin has no ") + t.attr));
      } else if (!t.trouble.empty()) {
        out.push_back(fail(item, t.trouble));
      } else {
        Verdict v = gateL11(item, **t.value * pfPerUnit, t.independent_pf);
        v.measured += " (written " + liberty::formatNumber(**t.value) + " x capacitive_load_unit " + unitText + ")";
        out.push_back(v);
      }
    }

    // The point: the written arc's grid point (slew index 3, load index 3).
    const std::string item = base + "point";
    const liberty::Table* table = nullptr;
    std::string arc;
    for (const auto& op : c->pins)
      for (const auto& g : op.timing)
        if (!table && g.related_pin == p->name) {
          for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
            if (!table && g.table(name)) table = g.table(name);
          if (table) arc = p->name + "->" + op.name;
        }
    if (!table) {
      out.push_back(fail(item, "the written cell has no timing table related to pin " + p->name +
                                   " (the independent value's grid point is that arc's)"));
      continue;
    }
    try {
      const liberty::TimingTable tt(written, *table);
      const auto slews = tt.slewsNs();
      const auto loads = tt.loadsPf();
      const std::size_t i = 3, j = 3;
      if (slews.size() <= i || loads.size() <= j)
        throw Error("the written " + table->name + " of " + arc + " has " + std::to_string(slews.size()) +
                    " slews and " + std::to_string(loads.size()) + " loads, no index 3");
      auto same = [](double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); };
      std::string bad;
      for (const PinCapResultRow* r : {rise, fall}) {
        if (!r) continue;
        if (!same(r->slew_ns, slews[i]) || !same(r->load_pf, loads[j])) {
          char b[200];
          std::snprintf(b, sizeof b, "independent %s at slew %.9g ns, load %.9g pF; ", r->edge.c_str(), r->slew_ns,
                        r->load_pf);
          bad += b;
        }
      }
      char b[200];
      std::snprintf(b, sizeof b, "the written %s (%s) at slew index 3, load index 3: slew %.9g ns, load %.9g pF",
                    table->name.c_str(), arc.c_str(), slews[i], loads[j]);
      if (!rise || !fall)
        out.push_back(fail(item, std::string(b) + "; independent rows missing"));
      else
        out.push_back(makeVerdict("L11", item, bad.empty(), bad.empty() ? std::string(b) + ": the same" : bad + std::string(b),
                                  "the same grid point (1e-9 relative)"));
    } catch (const Error& e) {
      out.push_back(fail(item, e.what()));
    }
  }
  // Independent rows of a pin that the written cell does not have as an input.
  std::set<std::string> extra;
  for (const auto& r : independent.rows)
    if (!writtenInputs.count(r.pin) && extra.insert(r.pin).second)
      out.push_back(fail(cell + " pin " + r.pin,
                         "independent rows (" + independent.path + " line " + std::to_string(r.line) +
                             ") for a pin that is not an input pin of the written cell"));
  return out;
}

std::vector<Verdict> pinCapVerdicts(const liberty::Library& written, const std::string& cell,
                                    const PinCapResults& independent, const RunRecord& record) {
  PinCapRun run;
  std::vector<Verdict> missing;
  for (const char* k : kPinCapRunFields) {
    const auto v = record.get(k);
    if (!v) {
      missing.push_back(fail(cell + " independent_pincap " + k, "the run record " + record.path + " has no " + k));
      continue;
    }
    std::string& slot = std::string(k) == "cell"      ? run.cell
                        : std::string(k) == "corner"  ? run.corner
                        : std::string(k) == "samples" ? run.samples
                        : std::string(k) == "seed"    ? run.seed
                                                      : run.sample_set;
    slot = *v;
  }
  if (!missing.empty()) return missing;
  return pinCapVerdicts(written, cell, independent, run);
}

}  // namespace gbw::signoff
