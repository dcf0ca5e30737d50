// L9 header match: written Liberty against the shipped Liberty of the same library and corner.
#include "signoff/header/l9.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <optional>
#include <set>

#include "core/error.h"
#include "liberty/boolexpr.h"

namespace gbw::signoff {

using liberty::Library;

double headerRelDiff(double written, double shipped) {
  if (shipped == 0.0) return written == 0.0 ? 0.0 : std::numeric_limits<double>::infinity();
  return std::fabs(written - shipped) / std::fabs(shipped);
}

namespace {

const char* kGate = "L9";

std::string num17(double x) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.17g", x);
  return buf;
}

std::string relLimit() {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%g", kHeaderNumRel);
  return buf;
}

std::optional<double> asNumber(const std::string& s) {
  const char* b = s.c_str();
  while (*b == ' ' || *b == '\t') ++b;
  if (*b == '\0') return std::nullopt;
  char* end = nullptr;
  errno = 0;
  double v = std::strtod(b, &end);
  if (end == b) return std::nullopt;
  while (*end == ' ' || *end == '\t') ++end;
  if (*end != '\0') return std::nullopt;
  return v;
}

class Checker {
 public:
  std::vector<Verdict> out;

  void add(const std::string& item, bool pass, const std::string& measured,
           const std::string& limit) {
    out.push_back(makeVerdict(kGate, item, pass, measured, limit));
  }

  // Presence: false (and a failing verdict) when one side has the attribute and the other not.
  // Sets `both_absent` when neither has it (a passing verdict is given).
  template <class T>
  bool present(const std::string& item, const std::optional<T>& w, const std::optional<T>& s,
               bool& both_absent) {
    both_absent = false;
    if (!w && !s) {
      add(item, true, "absent", "absent as in shipped");
      both_absent = true;
      return false;
    }
    if (!w) {
      add(item, false, "missing in written", "present in shipped");
      return false;
    }
    if (!s) {
      add(item, false, "present in written", "absent in shipped");
      return false;
    }
    return true;
  }

  void number(const std::string& item, const std::optional<double>& w,
              const std::optional<double>& s) {
    bool none = false;
    if (!present(item, w, s, none)) return;
    const double r = headerRelDiff(*w, *s);
    char rbuf[64];
    std::snprintf(rbuf, sizeof rbuf, "%.3g", r);
    add(item, r <= kHeaderNumRel, num17(*w) + " (relative difference " + rbuf + ")",
        "shipped " + num17(*s) + " within " + relLimit() + " relative");
  }

  void text(const std::string& item, const std::optional<std::string>& w,
            const std::optional<std::string>& s) {
    bool none = false;
    if (!present(item, w, s, none)) return;
    add(item, *w == *s, "\"" + *w + "\"", "\"" + *s + "\" as shipped");
  }

  // Raw attribute text: numbers when both sides read as numbers, text otherwise.
  void raw(const std::string& item, const std::optional<std::string>& w,
           const std::optional<std::string>& s) {
    if (w && s) {
      auto wn = asNumber(*w), sn = asNumber(*s);
      if (wn && sn) return number(item, wn, sn);
    }
    text(item, w, s);
  }

  void when(const std::string& item, const std::string& w, const std::string& s) {
    try {
      const bool eq = liberty::equivalentWhen(w, s);
      add(item, eq, "\"" + w + "\"", "Boolean-equivalent to shipped \"" + s + "\"");
    } catch (const std::exception& e) {
      add(item, false, std::string("unreadable: ") + e.what(),
          "Boolean-equivalent to shipped \"" + s + "\"");
    }
  }

  void index(const std::string& item, const std::vector<double>& w, const std::vector<double>& s) {
    if (w.size() != s.size()) {
      add(item, false, std::to_string(w.size()) + " points",
          std::to_string(s.size()) + " points as shipped");
      return;
    }
    if (w.empty()) {
      add(item, true, "no index", "no index as shipped");
      return;
    }
    double worst = -1.0;
    std::size_t at = 0;
    for (std::size_t k = 0; k < w.size(); ++k) {
      const double r = headerRelDiff(w[k], s[k]);
      if (r > worst || std::isnan(r)) {
        worst = r;
        at = k;
      }
    }
    char rbuf[64];
    std::snprintf(rbuf, sizeof rbuf, "%.3g", worst);
    add(item, worst <= kHeaderNumRel,
        "largest relative difference " + std::string(rbuf) + " at point " + std::to_string(at) +
            " (written " + num17(w[at]) + ")",
        "shipped " + num17(s[at]) + " within " + relLimit() + " relative at every point");
  }
};

std::optional<std::vector<std::string>> complexAttr(const Library& lib, const std::string& name) {
  for (const auto& c : lib.complex_attrs)
    if (c.first == name) return c.second;
  return std::nullopt;
}

std::string joined(const std::vector<std::string>& v) {
  std::string s;
  for (std::size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + v[i];
  return s;
}

// NLDM table whose index grid a written table must carry: ocv_sigma_cell_rise -> cell_rise, ...
std::string nldmName(const std::string& name) {
  static const char* prefixes[] = {"ocv_sigma_", "ocv_mean_shift_", "ocv_std_dev_", "ocv_skewness_"};
  for (const char* p : prefixes) {
    const std::string ps(p);
    if (name.compare(0, ps.size(), ps) == 0) return name.substr(ps.size());
  }
  return name;
}

template <class K, class V>
std::optional<V> lookup(const std::map<K, V>& m, const K& k) {
  auto it = m.find(k);
  if (it == m.end()) return std::nullopt;
  return it->second;
}

template <class T>
std::optional<std::string> optText(const T& s) {
  if (s.empty()) return std::nullopt;
  return s;
}

std::string arcName(const liberty::TimingGroup& g, const std::string& pin) {
  std::string s = g.related_pin + ">" + pin + " " +
                  (g.timing_type.empty() ? "(no timing_type)" : g.timing_type) + " " +
                  (g.timing_sense.empty() ? "(no timing_sense)" : g.timing_sense);
  if (!g.when.empty()) s += " when \"" + g.when + "\"";
  return s;
}

// The lu_table_template groups of a library with this name (normally one).
std::vector<const liberty::TableTemplate*> templatesNamed(const Library& lib, const std::string& name) {
  std::vector<const liberty::TableTemplate*> out;
  for (const auto& t : lib.templates)
    if (t.name == name) out.push_back(&t);
  return out;
}

std::string templateText(const liberty::TableTemplate& t) {
  return "variable_1 \"" + t.variable_1 + "\", variable_2 \"" + t.variable_2 + "\", index_1 " +
         std::to_string(t.index1.size()) + " values, index_2 " + std::to_string(t.index2.size()) +
         " values";
}

// Libraries and the template names the written tables use, for the template verdicts.
struct Context {
  const Library& written;
  const Library& shipped;
  std::set<std::string> used_templates;
};

void checkTiming(Checker& ck, Context& cx, const std::string& where, const std::string& pin_name,
                 const liberty::TimingGroup& w, const liberty::Pin& sp,
                 std::set<const liberty::TimingGroup*>& used) {
  const std::string item = where + " timing " + arcName(w, pin_name);
  const liberty::TimingGroup* match = nullptr;
  std::string when_error;
  for (const auto& s : sp.timing) {
    if (s.related_pin != w.related_pin || s.timing_type != w.timing_type ||
        s.timing_sense != w.timing_sense)
      continue;
    bool eq = false;
    try {
      eq = liberty::equivalentWhen(w.when, s.when);
    } catch (const std::exception& e) {
      when_error = e.what();
      continue;
    }
    if (eq && !used.count(&s)) {
      match = &s;
      break;
    }
  }
  if (!match) {
    std::string shipped;
    for (const auto& s : sp.timing)
      shipped += (shipped.empty() ? "" : "; ") + arcName(s, pin_name);
    ck.add(item, false,
           when_error.empty() ? "no shipped timing group with this related_pin, timing_type, "
                                "timing_sense and when"
                              : "when unreadable: " + when_error,
           "a shipped group of the same key (shipped: " + shipped + ")");
    return;
  }
  used.insert(match);
  ck.text(item + " related_pin", optText(w.related_pin), optText(match->related_pin));
  ck.text(item + " timing_sense", optText(w.timing_sense), optText(match->timing_sense));
  ck.text(item + " timing_type", optText(w.timing_type), optText(match->timing_type));
  if (w.when.empty() || match->when.empty()) {
    ck.text(item + " when", optText(w.when), optText(match->when));
  } else {
    ck.when(item + " when", w.when, match->when);
  }
  if (w.tables.empty()) ck.add(item + " tables", false, "no table written", "timing tables");
  for (const auto& t : w.tables) {
    const std::string base = nldmName(t.name);
    const std::string titem = item + " " + t.name;
    const liberty::Table* st = match->table(base);
    if (!st) {
      ck.add(titem, false, "written", "shipped group holds no " + base + " table");
      continue;
    }
    ck.index(titem + " index_1 (shipped " + base + ")", t.index1, st->index1);
    ck.index(titem + " index_2 (shipped " + base + ")", t.index2, st->index2);
    // The table's lu_table_template: a group of the written library, and the one the shipped
    // table of the same kind uses (the GuardbandWatch specification, section 6: sigma tables on
    // the same lu_table_template as the NLDM tables). The template itself is compared with the
    // shipped one of the same name once per library (checkHeader).
    const std::string named = t.template_name.empty() ? "(none)" : "\"" + t.template_name + "\"";
    const auto wt = templatesNamed(cx.written, t.template_name);
    if (t.template_name.empty() || wt.empty()) {
      ck.add(titem + " lu_table_template", false,
             named + ", not an lu_table_template of the written library",
             "\"" + st->template_name + "\" as shipped, defined in the written library");
      continue;
    }
    cx.used_templates.insert(t.template_name);
    ck.add(titem + " lu_table_template", t.template_name == st->template_name, named,
           "\"" + st->template_name + "\" as the shipped " + base + " table");
  }
}

void checkPin(Checker& ck, Context& cx, const std::string& where, const liberty::Pin& w,
              const liberty::Pin& s) {
  const std::string item = where + " pin " + w.name;
  ck.text(item + " direction", optText(w.direction), optText(s.direction));
  ck.text(item + " function", w.function, s.function);
  ck.text(item + " three_state", w.three_state, s.three_state);
  ck.text(item + " related_power_pin", w.related_power_pin, s.related_power_pin);
  ck.text(item + " related_ground_pin", w.related_ground_pin, s.related_ground_pin);
  ck.number(item + " max_transition", w.max_transition, s.max_transition);
  ck.number(item + " max_capacitance", w.max_capacitance, s.max_capacitance);
  std::set<const liberty::TimingGroup*> used;
  for (const auto& t : w.timing) checkTiming(ck, cx, where, w.name, t, s, used);
}

void checkCell(Checker& ck, Context& cx, const liberty::Cell& w, const liberty::Cell& s) {
  const std::string where = w.name;
  // pg_pin groups: every one of either side, every attribute.
  std::set<std::string> pg_names;
  for (const auto& p : w.pg_pins) pg_names.insert(p.name);
  for (const auto& p : s.pg_pins) pg_names.insert(p.name);
  if (pg_names.empty()) ck.add(where + " pg_pin", true, "none", "none as shipped");
  for (const auto& n : pg_names) {
    const liberty::PgPin* wp = nullptr;
    const liberty::PgPin* sp = nullptr;
    for (const auto& p : w.pg_pins)
      if (p.name == n) wp = &p;
    for (const auto& p : s.pg_pins)
      if (p.name == n) sp = &p;
    const std::string item = where + " pg_pin " + n;
    if (!wp || !sp) {
      ck.add(item, false, wp ? "present in written" : "missing in written",
             sp ? "present in shipped" : "absent in shipped");
      continue;
    }
    std::set<std::string> keys;
    for (const auto& a : wp->attrs) keys.insert(a.first);
    for (const auto& a : sp->attrs) keys.insert(a.first);
    if (keys.empty()) ck.add(item, true, "no attributes", "no attributes as shipped");
    for (const auto& k : keys) ck.raw(item + " " + k, lookup(wp->attrs, k), lookup(sp->attrs, k));
  }
  for (const auto& sp : s.pins)
    if (!w.pin(sp.name))
      ck.add(where + " pin " + sp.name, false, "missing in written", "present in shipped");
  for (const auto& wp : w.pins) {
    const liberty::Pin* sp = s.pin(wp.name);
    if (!sp) {
      ck.add(where + " pin " + wp.name, false, "present in written", "absent in shipped");
      continue;
    }
    checkPin(ck, cx, where, wp, *sp);
  }
}

}  // namespace

std::vector<Verdict> checkHeader(const Library& written, const Library& shipped) {
  Checker ck;
  Context cx{written, shipped, {}};
  const std::string lib = written.name;
  static const char* simple[] = {"time_unit",
                                 "voltage_unit",
                                 "current_unit",
                                 "pulling_resistance_unit",
                                 "leakage_power_unit",
                                 "input_threshold_pct_rise",
                                 "input_threshold_pct_fall",
                                 "output_threshold_pct_rise",
                                 "output_threshold_pct_fall",
                                 "slew_lower_threshold_pct_rise",
                                 "slew_lower_threshold_pct_fall",
                                 "slew_upper_threshold_pct_rise",
                                 "slew_upper_threshold_pct_fall",
                                 "slew_derate_from_library",
                                 "nom_process",
                                 "nom_temperature",
                                 "nom_voltage"};
  for (const char* a : simple) ck.raw(lib + " " + a, written.attr(a), shipped.attr(a));

  // capacitive_load_unit (value, unit): the number to the limit, the unit as text.
  {
    const std::string item = lib + " capacitive_load_unit";
    auto w = complexAttr(written, "capacitive_load_unit");
    auto s = complexAttr(shipped, "capacitive_load_unit");
    bool none = false;
    if (ck.present(item, w, s, none)) {
      bool ok = w->size() == s->size();
      for (std::size_t i = 0; ok && i < w->size(); ++i) {
        auto wn = asNumber((*w)[i]), sn = asNumber((*s)[i]);
        if (wn && sn)
          ok = headerRelDiff(*wn, *sn) <= kHeaderNumRel;
        else
          ok = (*w)[i] == (*s)[i];
      }
      ck.add(item, ok, "(" + joined(*w) + ")",
             "(" + joined(*s) + ") as shipped, numbers within " + relLimit() + " relative");
    }
  }

  // operating_conditions groups by name, every attribute.
  std::set<std::string> oc_names;
  for (const auto& o : written.operating_conditions) oc_names.insert(o.name);
  for (const auto& o : shipped.operating_conditions) oc_names.insert(o.name);
  if (oc_names.empty()) ck.add(lib + " operating_conditions", true, "none", "none as shipped");
  for (const auto& n : oc_names) {
    const liberty::OperatingConditions* wo = nullptr;
    const liberty::OperatingConditions* so = nullptr;
    for (const auto& o : written.operating_conditions)
      if (o.name == n) wo = &o;
    for (const auto& o : shipped.operating_conditions)
      if (o.name == n) so = &o;
    const std::string item = lib + " operating_conditions " + n;
    if (!wo || !so) {
      ck.add(item, false, wo ? "present in written" : "missing in written",
             so ? "present in shipped" : "absent in shipped");
      continue;
    }
    std::set<std::string> keys;
    for (const auto& a : wo->attrs) keys.insert(a.first);
    for (const auto& a : so->attrs) keys.insert(a.first);
    for (const auto& k : keys) ck.raw(item + " " + k, lookup(wo->attrs, k), lookup(so->attrs, k));
  }

  if (written.cells.empty()) ck.add(lib + " cells", false, "no cell written", "at least one cell");
  for (const auto& c : written.cells) {
    const liberty::Cell* s = shipped.cell(c.name);
    if (!s) {
      ck.add(c.name, false, "written", "no cell of this name in the shipped library");
      continue;
    }
    checkCell(ck, cx, c, *s);
  }

  // Every lu_table_template a written table uses, against the shipped one of the same name:
  // variable_1 and variable_2 in order and the index lengths. A swap of the variables moves
  // OpenSTA's delay (issue 6 reports hd or4_2 A->X rise at 0.080 ns, 0.020 pF going from 157 to
  // 326 ps) while every index and value stays where it was, so only this comparison sees it.
  for (const auto& name : cx.used_templates) {
    const std::string item = lib + " lu_table_template " + name;
    const auto w = templatesNamed(written, name);
    const auto s = templatesNamed(shipped, name);
    if (w.size() != 1) {
      ck.add(item, false, std::to_string(w.size()) + " groups of this name in the written library",
             "one, as shipped");
      continue;
    }
    if (s.size() != 1) {
      ck.add(item, false, templateText(*w[0]),
             std::to_string(s.size()) + " groups of this name in the shipped library (one expected)");
      continue;
    }
    const bool same = w[0]->variable_1 == s[0]->variable_1 && w[0]->variable_2 == s[0]->variable_2 &&
                      w[0]->index1.size() == s[0]->index1.size() &&
                      w[0]->index2.size() == s[0]->index2.size();
    ck.add(item, same, templateText(*w[0]), templateText(*s[0]) + " as shipped");
  }
  return ck.out;
}

std::vector<Verdict> checkHeaderFile(const std::string& written_path, const Library& shipped) {
  Library written;
  try {
    written = liberty::readLibraryFile(written_path);
  } catch (const std::exception& e) {
    Verdict v;
    v.gate = kGate;
    v.item = "written Liberty " + written_path;
    v.pass = false;
    v.measured = std::string("not read: ") + e.what();
    v.limit = "a readable Liberty file matching the shipped header";
    return {v};
  }
  return checkHeader(written, shipped);
}

std::vector<Verdict> checkHeaderFiles(const std::string& written_path,
                                      const std::string& shipped_path) {
  Library shipped;
  try {
    shipped = liberty::readLibraryFile(shipped_path);
  } catch (const std::exception& e) {
    Verdict v;
    v.gate = kGate;
    v.item = "shipped Liberty " + shipped_path;
    v.pass = false;
    v.measured = std::string("not read: ") + e.what();
    v.limit = "the shipped Liberty of the same library and corner";
    return {v};
  }
  return checkHeaderFile(written_path, shipped);
}

}  // namespace gbw::signoff
