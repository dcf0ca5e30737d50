// Tables read in physical terms (liberty/axes.h): the library's time_unit and
// capacitive_load_unit, and the table's own lu_table_template deciding which index is the input
// transition. The same physical table written slew-first, load-first, and in ps and fF reads the
// same everywhere: at grid points, off the grid in both axes, in the first, a mixed and the last
// interval of both axes, on a table whose corners all differ and whose surface is not bilinear.
#include <gtest/gtest.h>

#include "core/error.h"
#include "liberty/axes.h"
#include "liberty/model.h"

using namespace gbw::liberty;

namespace {

const std::vector<double> kSlews = {0.01, 0.05, 0.2};          // ns
const std::vector<double> kLoads = {0.001, 0.004, 0.01, 0.03};  // pF
// ns, rows by slew: corners 0.01, 0.07, 0.06, 0.20 all differ.
const double kValues[3][4] = {{0.01, 0.02, 0.04, 0.07}, {0.03, 0.05, 0.08, 0.12}, {0.06, 0.09, 0.15, 0.20}};

// A library of one table: slew_first or load-first, the time in `ns_per` ns and the capacitance
// in `pf_per` pF per unit.
Library library(bool slew_first, const std::string& time_unit, double ns_per, const std::string& cap_unit, double pf_per) {
  Library lib;
  lib.name = "gbw_axes";
  lib.attrs = {{"time_unit", time_unit}};
  lib.complex_attrs = {{"capacitive_load_unit", {"1.0000000000", cap_unit}}};
  TableTemplate tp;
  tp.name = "t";
  tp.variable_1 = slew_first ? kSlewVariable : kLoadVariable;
  tp.variable_2 = slew_first ? kLoadVariable : kSlewVariable;
  lib.templates = {tp};
  Table t;
  t.name = "cell_rise";
  t.template_name = "t";
  std::vector<double> s, c;
  for (double x : kSlews) s.push_back(x / ns_per);
  for (double x : kLoads) c.push_back(x / pf_per);
  t.index1 = slew_first ? s : c;
  t.index2 = slew_first ? c : s;
  if (slew_first) {
    for (std::size_t i = 0; i < 3; ++i)
      for (std::size_t j = 0; j < 4; ++j) t.values.push_back(kValues[i][j] / ns_per);
  } else {
    for (std::size_t j = 0; j < 4; ++j)
      for (std::size_t i = 0; i < 3; ++i) t.values.push_back(kValues[i][j] / ns_per);
  }
  Cell cell;
  cell.name = "c";
  Pin pin;
  pin.name = "X";
  TimingGroup g;
  g.tables = {t};
  pin.timing = {g};
  cell.pins = {pin};
  lib.cells = {cell};
  return lib;
}

const Table& tableOf(const Library& lib) { return lib.cells[0].pins[0].timing[0].tables[0]; }

// Off the grid: first interval of both axes, a mixed interval, the last interval of both axes,
// and the expected bilinear values by the formula of each cell (see each comment).
struct Probe {
  double slew, load, want;
};
const Probe kProbes[] = {
    // d1 = 0.5 in [0.01, 0.05], d2 = 0.5 in [0.001, 0.004]: (1 + 2 + 3 + 5) / 4 hundredths.
    {0.03, 0.0025, 0.0275},
    // d1 = 0.25 in [0.05, 0.2], d2 = 0.5 in [0.004, 0.01]:
    // 0.375 * 5 + 0.125 * 9 + 0.125 * 15 + 0.375 * 8 = 7.875 hundredths.
    {0.0875, 0.007, 0.07875},
    // Last interval of both: d1 = 0.5 in [0.05, 0.2], d2 = 0.5 in [0.01, 0.03]: (8 + 12 + 15 + 20) / 4.
    {0.125, 0.02, 0.1375},
};

}  // namespace

TEST(LibertyUnits, KnownUnits) {
  auto u = readUnits(library(true, "1ns", 1, "pf", 1));
  EXPECT_DOUBLE_EQ(u.ns_per_time_unit, 1.0);
  EXPECT_DOUBLE_EQ(u.pf_per_cap_unit, 1.0);
  EXPECT_DOUBLE_EQ(readUnits(library(true, "1ps", 1, "ff", 1)).ns_per_time_unit, 1e-3);
  EXPECT_DOUBLE_EQ(readUnits(library(true, "1ps", 1, "ff", 1)).pf_per_cap_unit, 1e-3);
  EXPECT_DOUBLE_EQ(readUnits(library(true, "10ps", 1, "pf", 1)).ns_per_time_unit, 1e-2);
  EXPECT_DOUBLE_EQ(readUnits(library(true, "100ps", 1, "pF", 1)).ns_per_time_unit, 0.1);
  EXPECT_DOUBLE_EQ(readUnits(library(true, "1us", 1, "pf", 1)).ns_per_time_unit, 1e3);
  EXPECT_DOUBLE_EQ(readUnits(library(true, "1NS", 1, "PF", 1)).ns_per_time_unit, 1.0);
}

TEST(LibertyUnits, UnknownOrMissingUnitsThrowNamingThem) {
  for (const char* bad : {"1xs", "ns", "1", "-1ns", "0ns", "1 ns extra", ""}) {
    try {
      readUnits(library(true, bad, 1, "pf", 1));
      ADD_FAILURE() << "time_unit '" << bad << "' was read";
    } catch (const gbw::Error& e) {
      EXPECT_NE(std::string(e.what()).find("time_unit"), std::string::npos) << e.what();
    }
  }
  EXPECT_THROW(readUnits(library(true, "1ns", 1, "nf", 1)), gbw::Error);
  EXPECT_THROW(readUnits(library(true, "1ns", 1, "", 1)), gbw::Error);
  Library l = library(true, "1ns", 1, "pf", 1);
  l.complex_attrs[0].second = {"x", "pf"};
  EXPECT_THROW(readUnits(l), gbw::Error);
  l.complex_attrs[0].second = {"1"};
  EXPECT_THROW(readUnits(l), gbw::Error);
  l.complex_attrs.clear();
  EXPECT_THROW(readUnits(l), gbw::Error);
  Library t = library(true, "1ns", 1, "pf", 1);
  t.attrs.clear();
  EXPECT_THROW(readUnits(t), gbw::Error);
  t = library(true, "1ns", 1, "pf", 1);
  t.attrs.push_back({"time_unit", "1ns"});
  EXPECT_THROW(readUnits(t), gbw::Error);  // given twice
}

TEST(LibertyTimingTable, SlewFirstReadsAsInterpolate) {
  const Library a = library(true, "1ns", 1, "pf", 1);
  const TimingTable t(a, tableOf(a));
  EXPECT_TRUE(t.slewIsIndex1());
  EXPECT_EQ(t.slewsNs(), kSlews);
  EXPECT_EQ(t.loadsPf(), kLoads);
  for (const auto& p : kProbes) {
    EXPECT_NEAR(t.interpolateNs(p.slew, p.load), p.want, 1e-15) << p.slew << " " << p.load;
    EXPECT_DOUBLE_EQ(t.interpolateNs(p.slew, p.load), interpolate(tableOf(a), p.slew, p.load));
  }
  EXPECT_DOUBLE_EQ(t.valueNs(2, 0), 0.06);
  EXPECT_DOUBLE_EQ(t.valueNs(0, 3), 0.07);
}

// The same physical table written load-first (template variable_1 the load), and in ps and fF:
// every grid value, every off-grid probe and both axes read the same.
TEST(LibertyTimingTable, LoadFirstAndOtherUnitsReadTheSamePhysicalTable) {
  struct Form {
    bool slew_first;
    const char* time_unit;
    double ns_per;
    const char* cap;
    double pf_per;
  };
  for (const Form& f : {Form{false, "1ns", 1, "pf", 1}, Form{true, "1ps", 1e-3, "ff", 1e-3}, Form{false, "1ps", 1e-3, "ff", 1e-3},
                        Form{true, "10ps", 1e-2, "pf", 1}}) {
    const Library l = library(f.slew_first, f.time_unit, f.ns_per, f.cap, f.pf_per);
    const TimingTable t(l, tableOf(l));
    EXPECT_EQ(t.slewIsIndex1(), f.slew_first);
    for (std::size_t i = 0; i < 3; ++i) EXPECT_NEAR(t.slewsNs()[i], kSlews[i], 1e-15 * 1e3);
    for (std::size_t j = 0; j < 4; ++j) EXPECT_NEAR(t.loadsPf()[j], kLoads[j], 1e-15 * 1e3);
    for (std::size_t i = 0; i < 3; ++i)
      for (std::size_t j = 0; j < 4; ++j) EXPECT_NEAR(t.valueNs(i, j), kValues[i][j], 1e-12) << f.time_unit << " " << i << "," << j;
    for (const auto& p : kProbes)
      EXPECT_NEAR(t.interpolateNs(p.slew, p.load), p.want, 1e-12) << f.time_unit << " " << f.slew_first << " " << p.slew;
  }
}

// A load-first table read as if it were slew-first gives other values: the swap matters.
TEST(LibertyTimingTable, SwappedVariablesMoveTheValues) {
  Library l = library(true, "1ns", 1, "pf", 1);
  std::swap(l.templates[0].variable_1, l.templates[0].variable_2);
  const TimingTable t(l, tableOf(l));
  EXPECT_FALSE(t.slewIsIndex1());
  EXPECT_NE(t.valueNs(2, 0), 0.06);
  EXPECT_EQ(t.slewsNs(), kLoads);
}

TEST(LibertyTimingTable, MissingTemplateOrOtherVariablesThrow) {
  Library l = library(true, "1ns", 1, "pf", 1);
  l.templates.clear();
  EXPECT_THROW(TimingTable(l, tableOf(l)), gbw::Error);
  l = library(true, "1ns", 1, "pf", 1);
  l.templates[0].variable_2 = "related_pin_transition";
  EXPECT_THROW(TimingTable(l, tableOf(l)), gbw::Error);
  l = library(true, "1ns", 1, "pf", 1);
  l.cells[0].pins[0].timing[0].tables[0].template_name.clear();
  EXPECT_THROW(TimingTable(l, tableOf(l)), gbw::Error);
  l = library(true, "1ns", 1, "pf", 1);
  l.templates.push_back(l.templates[0]);  // two templates of one name
  EXPECT_THROW(TimingTable(l, tableOf(l)), gbw::Error);
  l = library(true, "1ns", 1, "pf", 1);
  l.cells[0].pins[0].timing[0].tables[0].index2.clear();
  EXPECT_THROW(TimingTable(l, tableOf(l)), gbw::Error);
  l = library(true, "1xs", 1, "pf", 1);
  EXPECT_THROW(TimingTable(l, tableOf(l)), gbw::Error);
}
