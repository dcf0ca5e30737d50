// Reader: the Liberty parse tree (tree.h) into the typed model (model.h). Groups the model does not
// hold (wire_load, power_lut_template, internal_power, leakage_power, ...) are parsed and left out.
#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <string>

#include "core/error.h"
#include "liberty/model.h"
#include "liberty/tree.h"

namespace gbw::liberty {

namespace {

class Reader {
 public:
  Reader(const ParseResult& pr) : pr_(pr) {}

  Library read() {
    const LibGroup& g = *pr_.root;
    if (g.type != "library")
      fail(g.line, "the outermost group is '" + g.type + "', expected 'library'");
    Library lib;
    lib.name = name(g);
    for (const auto& s : g.children) {
      switch (s.kind) {
        case LibStatement::Kind::Simple:
          lib.attrs.emplace_back(s.name, s.values.at(0).text);
          break;
        case LibStatement::Kind::Complex:
        case LibStatement::Kind::Define: {
          std::vector<std::string> v;
          for (const auto& x : s.values) v.push_back(x.text);
          lib.complex_attrs.emplace_back(s.name, std::move(v));
          break;
        }
        case LibStatement::Kind::Group:
          if (s.name == "operating_conditions")
            lib.operating_conditions.push_back(readOperatingConditions(*s.group));
          else if (s.name == "lu_table_template")
            lib.templates.push_back(readTemplate(*s.group));
          else if (s.name == "cell")
            lib.cells.push_back(readCell(*s.group, lib));
          break;
      }
    }
    return lib;
  }

 private:
  const ParseResult& pr_;

  [[noreturn]] void fail(int line, const std::string& what) const {
    throw Error("Liberty: " + pr_.source + ":" + std::to_string(line) + ": " + what);
  }

  std::string name(const LibGroup& g) const {
    if (g.params.empty()) fail(g.line, "group '" + g.type + "' has no name");
    return g.params[0].text;
  }

  double number(const LibValue& v, const std::string& what) const {
    if (v.kind == LibValue::Kind::Number) return v.number;
    return parseNumber(v.text, v.line, what);
  }

  double parseNumber(const std::string& text, int line, const std::string& what) const {
    const char* s = text.c_str();
    while (*s == ' ' || *s == '\t') ++s;
    char* end = nullptr;
    errno = 0;
    double x = std::strtod(s, &end);
    if (end == s) fail(line, what + ": '" + text + "' is not a number");
    while (*end == ' ' || *end == '\t') ++end;
    if (*end != '\0') fail(line, what + ": '" + text + "' is not a number");
    if (errno == ERANGE && (x == HUGE_VAL || x == -HUGE_VAL))
      fail(line, what + ": '" + text + "' is out of range");
    return x;
  }

  // Numbers of a complex attribute: quoted lists "1, 2, 3" or bare numbers.
  std::vector<double> numberList(const LibStatement& s, const std::string& what) const {
    std::vector<double> out;
    for (const auto& v : s.values) appendNumbers(v, what, out);
    return out;
  }

  void appendNumbers(const LibValue& v, const std::string& what, std::vector<double>& out) const {
    if (v.kind == LibValue::Kind::Number) {
      out.push_back(v.number);
      return;
    }
    const std::string& t = v.text;
    std::size_t i = 0;
    const std::size_t n = t.size();
    bool expect_item = true;
    while (i < n) {
      while (i < n && (t[i] == ' ' || t[i] == '\t' || t[i] == '\n' || t[i] == '\r')) ++i;
      if (i >= n) break;
      if (t[i] == ',') {
        if (expect_item) fail(v.line, what + ": empty item in \"" + t + "\"");
        expect_item = true;
        ++i;
        continue;
      }
      std::size_t j = i;
      while (j < n && t[j] != ',' && t[j] != ' ' && t[j] != '\t' && t[j] != '\n' && t[j] != '\r')
        ++j;
      out.push_back(parseNumber(t.substr(i, j - i), v.line, what));
      expect_item = false;
      i = j;
    }
    if (expect_item && !out.empty() && !t.empty())
      fail(v.line, what + ": list \"" + t + "\" ends with a comma");
  }

  OperatingConditions readOperatingConditions(const LibGroup& g) const {
    OperatingConditions oc;
    oc.name = name(g);
    for (const auto& s : g.children)
      if (s.kind == LibStatement::Kind::Simple) oc.attrs[s.name] = s.values.at(0).text;
    return oc;
  }

  TableTemplate readTemplate(const LibGroup& g) const {
    TableTemplate t;
    t.name = name(g);
    for (const auto& s : g.children) {
      if (s.kind == LibStatement::Kind::Simple) {
        if (s.name == "variable_1") t.variable_1 = s.values.at(0).text;
        if (s.name == "variable_2") t.variable_2 = s.values.at(0).text;
      } else if (s.kind == LibStatement::Kind::Complex) {
        if (s.name == "index_1") t.index1 = numberList(s, "index_1 of " + t.name);
        if (s.name == "index_2") t.index2 = numberList(s, "index_2 of " + t.name);
      }
    }
    return t;
  }

  Table readTable(const LibGroup& g, const Library& lib) const {
    Table t;
    t.name = g.type;
    t.line = g.line;
    if (!g.params.empty()) t.template_name = g.params[0].text;
    bool has1 = false, has2 = false, hasv = false;
    std::size_t rows = 0;
    std::vector<std::size_t> row_sizes;
    for (const auto& s : g.children) {
      if (s.kind == LibStatement::Kind::Simple) {
        if (s.name == "sigma_type") t.sigma_type = s.values.at(0).text;
      } else if (s.kind == LibStatement::Kind::Complex) {
        if (s.name == "index_1") {
          t.index1 = numberList(s, "index_1 of " + t.name);
          has1 = true;
        } else if (s.name == "index_2") {
          t.index2 = numberList(s, "index_2 of " + t.name);
          has2 = true;
        } else if (s.name == "values") {
          for (const auto& v : s.values) {
            std::size_t before = t.values.size();
            appendNumbers(v, "values of " + t.name, t.values);
            row_sizes.push_back(t.values.size() - before);
          }
          rows = s.values.size();
          hasv = true;
        }
      }
    }
    if (!hasv) fail(g.line, "table " + t.name + " has no values");
    // Indexes left out of the table come from its lu_table_template, as OpenSTA takes them.
    if ((!has1 || !has2) && !t.template_name.empty() && t.template_name != "scalar") {
      for (const auto& tp : lib.templates) {
        if (tp.name != t.template_name) continue;
        if (!has1 && !tp.index1.empty()) t.index1 = tp.index1;
        if (!has2 && !tp.index2.empty() && !t.index1.empty()) t.index2 = tp.index2;
      }
    }
    const std::size_t n1 = t.index1.size(), n2 = t.index2.size();
    if (n1 == 0 && n2 > 0) fail(g.line, "table " + t.name + " has index_2 but no index_1");
    const std::size_t expect = n1 == 0 ? 1 : (n2 == 0 ? n1 : n1 * n2);
    if (t.values.size() != expect)
      fail(g.line, "table " + t.name + " holds " + std::to_string(t.values.size()) +
                       " values, its indexes give " + std::to_string(expect));
    if (n2 > 0 && rows > 1) {
      if (rows != n1)
        fail(g.line, "table " + t.name + " has " + std::to_string(rows) + " rows, index_1 has " +
                         std::to_string(n1));
      for (std::size_t r = 0; r < row_sizes.size(); ++r)
        if (row_sizes[r] != n2)
          fail(g.line, "table " + t.name + " row " + std::to_string(r + 1) + " holds " +
                           std::to_string(row_sizes[r]) + " values, index_2 has " +
                           std::to_string(n2));
    }
    return t;
  }

  TimingGroup readTiming(const LibGroup& g, const Library& lib) const {
    TimingGroup tg;
    tg.line = g.line;
    for (const auto& s : g.children) {
      if (s.kind == LibStatement::Kind::Simple) {
        const std::string& v = s.values.at(0).text;
        if (s.name == "related_pin")
          tg.related_pin = v;
        else if (s.name == "timing_sense")
          tg.timing_sense = v;
        else if (s.name == "timing_type")
          tg.timing_type = v;
        else if (s.name == "when")
          tg.when = v;
        else
          tg.other_attrs[s.name] = v;
      } else if (s.kind == LibStatement::Kind::Group) {
        // Every group of a timing group is a table (cell_rise, ocv_sigma_cell_rise,
        // rise_constraint, ...; the shipped hd and hdll files hold no other kind): one without
        // `values` is an error (readTable), and so is a second table of the same name in one
        // timing group, which would leave a reader to pick one of the two.
        for (const auto& t : tg.tables)
          if (t.name == s.name)
            fail(s.group->line, "table " + s.name + " given twice in one timing group (first at line " +
                                    std::to_string(t.line) + ")");
        tg.tables.push_back(readTable(*s.group, lib));
      }
    }
    // Comments inside the timing group and outside its tables are the comments beside it.
    auto it = std::lower_bound(pr_.comments.begin(), pr_.comments.end(), g.line,
                               [](const LibComment& c, int line) { return c.line < line; });
    for (; it != pr_.comments.end() && it->line <= g.end_line; ++it) {
      bool in_child = false;
      for (const auto& s : g.children)
        if (s.kind == LibStatement::Kind::Group && it->line >= s.group->line &&
            it->line <= s.group->end_line)
          in_child = true;
      if (!in_child) tg.comments.push_back(trim(it->text));
    }
    return tg;
  }

  static std::string trim(const std::string& s) {
    std::size_t a = s.find_first_not_of(" \t\r\n");
    if (a == std::string::npos) return "";
    std::size_t b = s.find_last_not_of(" \t\r\n");
    return s.substr(a, b - a + 1);
  }

  Pin readPin(const LibGroup& g, const std::string& pin_name, const Library& lib) const {
    Pin p;
    p.name = pin_name;
    p.line = g.line;
    for (const auto& s : g.children) {
      if (s.kind == LibStatement::Kind::Simple) {
        const LibValue& v = s.values.at(0);
        const std::string what = s.name + " of pin " + pin_name;
        if (s.name == "direction")
          p.direction = v.text;
        else if (s.name == "function")
          p.function = v.text;
        else if (s.name == "three_state")
          p.three_state = v.text;
        else if (s.name == "related_power_pin")
          p.related_power_pin = v.text;
        else if (s.name == "related_ground_pin")
          p.related_ground_pin = v.text;
        else if (s.name == "max_transition")
          p.max_transition = number(v, what);
        else if (s.name == "max_capacitance")
          p.max_capacitance = number(v, what);
        else if (s.name == "capacitance")
          p.capacitance = number(v, what);
        else if (s.name == "rise_capacitance")
          p.rise_capacitance = number(v, what);
        else if (s.name == "fall_capacitance")
          p.fall_capacitance = number(v, what);
        else
          p.other_attrs[s.name] = v.text;
      } else if (s.kind == LibStatement::Kind::Group && s.name == "timing") {
        p.timing.push_back(readTiming(*s.group, lib));
      }
    }
    return p;
  }

  Cell readCell(const LibGroup& g, const Library& lib) const {
    Cell c;
    c.name = name(g);
    c.line = g.line;
    for (const auto& s : g.children) {
      if (s.kind == LibStatement::Kind::Simple) {
        if (s.name == "area")
          c.area = number(s.values.at(0), "area of cell " + c.name);
        else
          c.other_attrs[s.name] = s.values.at(0).text;
      } else if (s.kind == LibStatement::Kind::Group) {
        const LibGroup& sg = *s.group;
        if (s.name == "pg_pin") {
          PgPin pg;
          pg.name = name(sg);
          for (const auto& a : sg.children)
            if (a.kind == LibStatement::Kind::Simple) pg.attrs[a.name] = a.values.at(0).text;
          c.pg_pins.push_back(std::move(pg));
        } else if (s.name == "pin") {
          if (sg.params.empty()) fail(sg.line, "pin group has no name");
          for (const auto& pn : sg.params) c.pins.push_back(readPin(sg, pn.text, lib));
        }
      }
    }
    return c;
  }
};

}  // namespace

Library readLibraryString(const std::string& text, const std::string& source_name) {
  ParseResult pr = parseLibertyText(text, source_name);
  return Reader(pr).read();
}

Library readLibraryFile(const std::string& path) {
  ParseResult pr = parseLibertyFile(path);
  return Reader(pr).read();
}

}  // namespace gbw::liberty
