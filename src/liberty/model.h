// Typed Liberty model: what the reader builds from the parse tree and what the writer emits.
// Names follow Liberty's own (cell_rise, ocv_sigma_cell_rise, related_pin, timing_sense, ...).
#pragma once
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

namespace gbw::liberty {

// A 1-D or 2-D lookup table. index1 is variable_1 (rows), index2 is variable_2 (columns);
// values are row-major: values[i * index2.size() + j]. A scalar table has empty indexes and
// one value.
struct Table {
  std::string name;           // group type: "cell_rise", "ocv_sigma_cell_rise", ...
  std::string template_name;  // lu_table_template name given in the group's parenthesis
  std::vector<double> index1;
  std::vector<double> index2;
  std::vector<double> values;
  std::string sigma_type;  // "early_and_late", "early", "late" for ocv tables; empty otherwise
  int line = 0;            // source line of the group (0 when built in memory)

  double at(std::size_t i, std::size_t j) const { return values.at(i * index2.size() + j); }
  bool isScalar() const { return index1.empty() && index2.empty(); }
};

// Bilinear interpolation on a 2-D table as OpenSTA does it: inside the grid bilinear, beyond it
// linear extrapolation from the nearest interval (no clamping). Throws gbw::Error on a table
// whose value count does not match its indexes.
double interpolate(const Table& t, double x1, double x2);

struct TimingGroup {
  std::string related_pin;
  std::string timing_sense;  // positive_unate, negative_unate, non_unate
  std::string timing_type;   // combinational, three_state_enable, ...
  std::string when;          // empty when the group has none
  std::map<std::string, std::string> other_attrs;  // other simple attributes, raw text
  std::vector<Table> tables;                       // in file order
  std::vector<std::string> comments;               // comments written beside the group
  int line = 0;

  const Table* table(const std::string& name) const;
  Table* table(const std::string& name);
};

struct Pin {
  std::string name;
  std::string direction;
  std::optional<std::string> function;
  std::optional<std::string> three_state;
  std::optional<std::string> related_power_pin;
  std::optional<std::string> related_ground_pin;
  std::optional<double> max_transition;
  std::optional<double> max_capacitance;
  std::optional<double> capacitance;
  std::optional<double> rise_capacitance;
  std::optional<double> fall_capacitance;
  std::map<std::string, std::string> other_attrs;  // other simple attributes, raw text
  std::vector<TimingGroup> timing;
  int line = 0;
};

struct PgPin {
  std::string name;
  std::map<std::string, std::string> attrs;  // pg_type, voltage_name, related_bias_pin, ...
};

struct Cell {
  std::string name;
  std::optional<double> area;
  std::map<std::string, std::string> other_attrs;  // cell_footprint, ... raw text
  std::vector<PgPin> pg_pins;
  std::vector<Pin> pins;
  int line = 0;

  const Pin* pin(const std::string& name) const;
};

struct OperatingConditions {
  std::string name;
  std::map<std::string, std::string> attrs;  // voltage, process, temperature, tree_type (raw)
};

struct TableTemplate {
  std::string name;
  std::string variable_1, variable_2;
  std::vector<double> index1, index2;
};

struct Library {
  std::string name;
  // Simple library attributes in file order, raw value text without quotes
  // (time_unit, input_threshold_pct_rise, slew_derate_from_library, nom_voltage, ...).
  std::vector<std::pair<std::string, std::string>> attrs;
  // Complex library attributes, e.g. capacitive_load_unit (1.0, "pf"), voltage_map ("VPWR", 1.8)
  std::vector<std::pair<std::string, std::vector<std::string>>> complex_attrs;
  std::vector<OperatingConditions> operating_conditions;
  std::vector<TableTemplate> templates;  // lu_table_template groups
  std::vector<Cell> cells;

  const Cell* cell(const std::string& name) const;
  std::optional<std::string> attr(const std::string& name) const;
  std::optional<double> number(const std::string& name) const;  // attr parsed as a number
};

// Read a whole Liberty file (plain or .gz) through the flex/bison parser and the reader.
// Throws gbw::Error naming the file and line on any syntax error or unreadable file.
Library readLibraryFile(const std::string& path);
Library readLibraryString(const std::string& text, const std::string& source_name);

// Write a library. header_comment lines are written as a /* */ block before the library group.
void writeLibraryFile(const std::string& path, const Library& lib,
                      const std::vector<std::string>& header_comment);
std::string writeLibraryString(const Library& lib, const std::vector<std::string>& header_comment);

// The text the writer gives a number: the shortest of 10 to 17 significant digits that reads back
// as the same double.
std::string formatNumber(double x);

}  // namespace gbw::liberty
