// Writer: the typed model (model.h) as Liberty text. Separate from the reader; a written file is
// read back through the flex/bison parser by every check that judges it.
#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cctype>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>
#include <string>

#include "core/error.h"
#include "liberty/model.h"

namespace gbw::liberty {

// Shortest text of x, at least 10 significant digits of precision, that reads back as the same
// double.
std::string formatNumber(double x) {
  char buf[64];
  for (int p = 10; p <= 17; ++p) {
    std::snprintf(buf, sizeof buf, "%.*g", p, x);
    if (std::strtod(buf, nullptr) == x) break;
  }
  return buf;
}

namespace {

bool looksNumeric(const std::string& s) {
  if (s.empty()) return false;
  const char* b = s.c_str();
  char* end = nullptr;
  std::strtod(b, &end);
  if (end == b || *end != '\0') return false;
  // strtod also takes inf, nan and hex; Liberty numbers are decimal.
  for (char c : s)
    if (!(std::isdigit(static_cast<unsigned char>(c)) || c == '.' || c == '-' || c == '+' ||
          c == 'e' || c == 'E'))
      return false;
  return true;
}

// Attributes whose values are strings in Liberty even when they look like numbers.
const std::set<std::string>& stringAttributes() {
  static const std::set<std::string> s = {
      "function", "three_state", "when", "sdf_cond", "related_pin", "related_power_pin",
      "related_ground_pin", "related_bias_pin", "voltage_name", "pg_type", "cell_footprint",
      "power_down_function", "x_function", "next_state", "clocked_on", "data_in", "enable",
      "clear", "preset", "direction", "timing_sense", "timing_type", "physical_connection",
      "driver_waveform_rise", "driver_waveform_fall", "time_unit", "voltage_unit", "current_unit",
      "pulling_resistance_unit", "leakage_power_unit", "tree_type", "default_operating_conditions"};
  return s;
}

std::string quoted(const std::string& v, const std::string& where) {
  for (std::size_t i = 0; i < v.size(); ++i) {
    if (v[i] == '\\') {
      ++i;  // an escaped character is kept as read
      continue;
    }
    if (v[i] == '"' || v[i] == '\n')
      throw Error("Liberty writer: value of " + where + " holds a bare quote or newline: " + v);
  }
  return "\"" + v + "\"";
}

std::string attrValue(const std::string& name, const std::string& v) {
  if (stringAttributes().count(name) || !looksNumeric(v)) return quoted(v, name);
  return v;
}

class Writer {
 public:
  explicit Writer(std::ostream& os) : os_(os) {}

  void library(const Library& lib, const std::vector<std::string>& header) {
    if (!header.empty()) {
      os_ << "/*\n";
      for (const auto& line : header) {
        if (line.find("*/") != std::string::npos)
          throw Error("Liberty writer: header comment line holds \"*/\": " + line);
        os_ << (line.empty() ? " *" : " * " + line) << "\n";
      }
      os_ << " */\n";
    }
    if (lib.name.empty()) throw Error("Liberty writer: library has no name");
    os_ << "library (" << quoted(lib.name, "library name") << ") {\n";
    const int d = 1;
    for (const auto& c : lib.complex_attrs) {
      if (c.first == "define" || c.first == "define_group" || c.first == "define_cell_area") {
        indent(d);
        os_ << c.first << "(";
        for (std::size_t i = 0; i < c.second.size(); ++i) os_ << (i ? "," : "") << c.second[i];
        os_ << ");\n";
      }
    }
    for (const auto& c : lib.complex_attrs) {
      if (c.first == "define" || c.first == "define_group" || c.first == "define_cell_area")
        continue;
      indent(d);
      os_ << c.first << "(";
      for (std::size_t i = 0; i < c.second.size(); ++i)
        os_ << (i ? ", " : "") << (looksNumeric(c.second[i]) ? c.second[i]
                                                              : quoted(c.second[i], c.first));
      os_ << ");\n";
    }
    for (const auto& a : lib.attrs) simple(d, a.first, a.second);
    for (const auto& oc : lib.operating_conditions) {
      indent(d);
      os_ << "operating_conditions (" << quoted(oc.name, "operating_conditions") << ") {\n";
      for (const auto& a : oc.attrs) simple(d + 1, a.first, a.second);
      indent(d);
      os_ << "}\n";
    }
    for (const auto& t : lib.templates) {
      indent(d);
      os_ << "lu_table_template (" << quoted(t.name, "lu_table_template") << ") {\n";
      if (!t.variable_1.empty()) simple(d + 1, "variable_1", t.variable_1);
      if (!t.variable_2.empty()) simple(d + 1, "variable_2", t.variable_2);
      if (!t.index1.empty()) index(d + 1, "index_1", t.index1);
      if (!t.index2.empty()) index(d + 1, "index_2", t.index2);
      indent(d);
      os_ << "}\n";
    }
    for (const auto& c : lib.cells) cell(d, c);
    os_ << "}\n";
  }

 private:
  std::ostream& os_;

  void indent(int d) {
    for (int i = 0; i < d; ++i) os_ << "    ";
  }

  void simple(int d, const std::string& name, const std::string& value) {
    indent(d);
    os_ << name << " : " << attrValue(name, value) << ";\n";
  }

  void simpleNumber(int d, const std::string& name, double v) {
    indent(d);
    os_ << name << " : " << formatNumber(v) << ";\n";
  }

  static std::string list(const std::vector<double>& v, std::size_t from, std::size_t n) {
    std::string s;
    for (std::size_t i = 0; i < n; ++i) {
      if (i) s += ", ";
      s += formatNumber(v[from + i]);
    }
    return s;
  }

  void index(int d, const char* name, const std::vector<double>& v) {
    indent(d);
    os_ << name << "(\"" << list(v, 0, v.size()) << "\");\n";
  }

  void table(int d, const Table& t) {
    const std::size_t n1 = t.index1.size(), n2 = t.index2.size();
    const std::size_t expect = n1 == 0 ? 1 : (n2 == 0 ? n1 : n1 * n2);
    if (n1 == 0 && n2 > 0)
      throw Error("Liberty writer: table " + t.name + " has index_2 but no index_1");
    if (t.values.size() != expect)
      throw Error("Liberty writer: table " + t.name + " holds " + std::to_string(t.values.size()) +
                  " values, its indexes give " + std::to_string(expect));
    indent(d);
    os_ << t.name << " ("
        << (t.template_name.empty() ? std::string() : quoted(t.template_name, t.name)) << ") {\n";
    if (!t.sigma_type.empty()) {
      indent(d + 1);
      os_ << "sigma_type : " << t.sigma_type << ";\n";
    }
    if (n1) index(d + 1, "index_1", t.index1);
    if (n2) index(d + 1, "index_2", t.index2);
    indent(d + 1);
    os_ << "values(";
    if (n2 == 0) {
      os_ << "\"" << list(t.values, 0, t.values.size()) << "\"";
    } else {
      for (std::size_t i = 0; i < n1; ++i) {
        if (i) {
          os_ << ", \\\n";
          indent(d + 2);
        }
        os_ << "\"" << list(t.values, i * n2, n2) << "\"";
      }
    }
    os_ << ");\n";
    indent(d);
    os_ << "}\n";
  }

  void timing(int d, const TimingGroup& g) {
    indent(d);
    os_ << "timing () {\n";
    for (const auto& c : g.comments) {
      if (c.find("*/") != std::string::npos)
        throw Error("Liberty writer: timing group comment holds \"*/\": " + c);
      indent(d + 1);
      os_ << "/* " << c << " */\n";
    }
    if (!g.related_pin.empty()) simple(d + 1, "related_pin", g.related_pin);
    if (!g.timing_sense.empty()) simple(d + 1, "timing_sense", g.timing_sense);
    if (!g.timing_type.empty()) simple(d + 1, "timing_type", g.timing_type);
    if (!g.when.empty()) simple(d + 1, "when", g.when);
    for (const auto& a : g.other_attrs) simple(d + 1, a.first, a.second);
    for (const auto& t : g.tables) table(d + 1, t);
    indent(d);
    os_ << "}\n";
  }

  void pin(int d, const Pin& p) {
    indent(d);
    os_ << "pin (" << quoted(p.name, "pin") << ") {\n";
    if (!p.direction.empty()) simple(d + 1, "direction", p.direction);
    if (p.function) simple(d + 1, "function", *p.function);
    if (p.three_state) simple(d + 1, "three_state", *p.three_state);
    if (p.capacitance) simpleNumber(d + 1, "capacitance", *p.capacitance);
    if (p.rise_capacitance) simpleNumber(d + 1, "rise_capacitance", *p.rise_capacitance);
    if (p.fall_capacitance) simpleNumber(d + 1, "fall_capacitance", *p.fall_capacitance);
    if (p.max_capacitance) simpleNumber(d + 1, "max_capacitance", *p.max_capacitance);
    if (p.max_transition) simpleNumber(d + 1, "max_transition", *p.max_transition);
    if (p.related_power_pin) simple(d + 1, "related_power_pin", *p.related_power_pin);
    if (p.related_ground_pin) simple(d + 1, "related_ground_pin", *p.related_ground_pin);
    for (const auto& a : p.other_attrs) simple(d + 1, a.first, a.second);
    for (const auto& t : p.timing) timing(d + 1, t);
    indent(d);
    os_ << "}\n";
  }

  void cell(int d, const Cell& c) {
    indent(d);
    os_ << "cell (" << quoted(c.name, "cell") << ") {\n";
    if (c.area) simpleNumber(d + 1, "area", *c.area);
    for (const auto& a : c.other_attrs) simple(d + 1, a.first, a.second);
    for (const auto& pg : c.pg_pins) {
      indent(d + 1);
      os_ << "pg_pin (" << quoted(pg.name, "pg_pin") << ") {\n";
      for (const auto& a : pg.attrs) simple(d + 2, a.first, a.second);
      indent(d + 1);
      os_ << "}\n";
    }
    for (const auto& p : c.pins) pin(d + 1, p);
    indent(d);
    os_ << "}\n";
  }
};

}  // namespace

std::string writeLibraryString(const Library& lib, const std::vector<std::string>& header_comment) {
  std::ostringstream os;
  Writer(os).library(lib, header_comment);
  return os.str();
}

void writeLibraryFile(const std::string& path, const Library& lib,
                      const std::vector<std::string>& header_comment) {
  const std::string text = writeLibraryString(lib, header_comment);
  std::ofstream f(path, std::ios::binary | std::ios::trunc);
  if (!f) throw Error("Liberty writer: cannot open " + path + " for writing: " + std::strerror(errno));
  f << text;
  f.close();
  if (!f) throw Error("Liberty writer: writing " + path + " failed");
}

}  // namespace gbw::liberty
