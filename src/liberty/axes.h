// A delay or transition table read in physical terms: the written file's own units (time_unit,
// capacitive_load_unit) and its own lu_table_template (which index is the input transition and
// which the output load). Sign-off reads every written table through this, never by assuming
// index_1 is the transition or the values are in ns (the GuardbandWatch specification, section 7:
// "Every comparison reads the written Liberty back through the project's reader").
#pragma once
#include <string>
#include <vector>

#include "liberty/model.h"

namespace gbw::liberty {

// The template variables of a delay or transition table.
inline constexpr const char* kSlewVariable = "input_net_transition";
inline constexpr const char* kLoadVariable = "total_output_net_capacitance";

// A library's units as factors: one time unit in ns, one capacitance unit in pF.
struct Units {
  double ns_per_time_unit = 1.0;
  double pf_per_cap_unit = 1.0;
  std::string time_text;  // the time_unit as written ("1ns")
  std::string cap_text;   // the capacitive_load_unit as written ("1.0000000000, pf")
};

// time_unit: a positive number and "ps", "ns" or "us" ("1ns", "10ps", "1ps", case of the unit
// letters ignored); capacitive_load_unit (N, pf | ff). Throws gbw::Error naming the attribute and
// its text when either is missing, given twice or not understood.
Units readUnits(const Library& lib);

// The lu_table_template a table names; throws gbw::Error when the table names none or the library
// holds no template of that name.
const TableTemplate& templateOf(const Library& lib, const Table& t);

// One 2-D delay, transition or sigma table of a library, in ns and pF.
class TimingTable {
 public:
  // Throws gbw::Error (naming the table, its line and the reason) when the units cannot be read,
  // the template is missing, its variables are not input_net_transition and
  // total_output_net_capacitance (in either order), or the table is not 2-D.
  TimingTable(const Library& lib, const Table& t);

  const Table& table() const { return *t_; }
  bool slewIsIndex1() const { return slew_first_; }
  const Units& units() const { return units_; }
  // The axes in ns and pF, whichever index of the file holds them.
  std::vector<double> slewsNs() const;
  std::vector<double> loadsPf() const;
  // The value at slew index i and load index j, in ns.
  double valueNs(std::size_t slew_index, std::size_t load_index) const;
  // Bilinear interpolation (linear extrapolation beyond the grid, as OpenSTA) at a slew in ns and
  // a load in pF; the result in ns.
  double interpolateNs(double slew_ns, double load_pf) const;

 private:
  const Table* t_;
  bool slew_first_ = true;
  Units units_;
};

}  // namespace gbw::liberty
