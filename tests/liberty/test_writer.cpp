// Writer: every number written reads back identically; layout as Liberty writes it.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <string>

#include "core/error.h"
#include "liberty/model.h"

using namespace gbw::liberty;

namespace {

std::string cases(const std::string& f) { return std::string(GBW_LIBERTY_CASES) + "/" + f; }

std::string runDir() {
  const std::string d = GBW_TEST_RUN_DIR;
  std::system(("mkdir -p '" + d + "'").c_str());
  return d;
}

// Numbers that need 17 significant digits, negative, tiny and large ones.
std::vector<double> awkward(std::size_t n, double seed) {
  std::vector<double> v;
  for (std::size_t k = 0; k < n; ++k)
    v.push_back((k % 3 == 0 ? -1.0 : 1.0) * std::pow(10.0, static_cast<double>(k % 7) - 4.0) *
                (seed + 1.0 / 3.0 + std::sqrt(2.0) * static_cast<double>(k)));
  return v;
}

Library built() {
  Library lib = readLibraryFile(cases("mini.lib"));
  Cell& c = lib.cells.at(0);
  Pin& x = c.pins.at(2);
  TimingGroup& g = x.timing.at(0);
  g.comments = {"side inputs: B=0 (largest nominal delay)", "sample set seed 7"};
  Table* cr = g.table("cell_rise");
  cr->index1 = {0.01, 0.0230506, 1.0 / 7.0};
  cr->index2 = {0.0005, 0.00146035, std::acos(-1.0) / 10.0};
  cr->values = awkward(9, 0.123456789012345678);
  Table sig = *cr;
  sig.name = "ocv_sigma_cell_fall";
  sig.sigma_type = "early_and_late";
  sig.values = awkward(9, 2.0e-3);
  for (auto& v : sig.values) v = std::fabs(v);
  g.tables.push_back(sig);
  x.max_transition = 1.5064190000000001;
  x.max_capacitance = 0.1 + 0.2;
  c.area = 8.7584;
  return lib;
}

void expectSameTables(const Library& a, const Library& b) {
  ASSERT_EQ(a.cells.size(), b.cells.size());
  for (std::size_t ci = 0; ci < a.cells.size(); ++ci) {
    const Cell& ca = a.cells[ci];
    const Cell& cb = b.cells[ci];
    EXPECT_EQ(ca.name, cb.name);
    EXPECT_EQ(ca.area, cb.area);
    ASSERT_EQ(ca.pins.size(), cb.pins.size());
    for (std::size_t pi = 0; pi < ca.pins.size(); ++pi) {
      const Pin& pa = ca.pins[pi];
      const Pin& pb = cb.pins[pi];
      EXPECT_EQ(pa.name, pb.name);
      EXPECT_EQ(pa.direction, pb.direction);
      EXPECT_EQ(pa.function, pb.function);
      EXPECT_EQ(pa.max_transition, pb.max_transition);
      EXPECT_EQ(pa.max_capacitance, pb.max_capacitance);
      EXPECT_EQ(pa.capacitance, pb.capacitance);
      ASSERT_EQ(pa.timing.size(), pb.timing.size());
      for (std::size_t ti = 0; ti < pa.timing.size(); ++ti) {
        const TimingGroup& ga = pa.timing[ti];
        const TimingGroup& gb = pb.timing[ti];
        EXPECT_EQ(ga.related_pin, gb.related_pin);
        EXPECT_EQ(ga.timing_sense, gb.timing_sense);
        EXPECT_EQ(ga.timing_type, gb.timing_type);
        EXPECT_EQ(ga.when, gb.when);
        EXPECT_EQ(ga.comments, gb.comments);
        ASSERT_EQ(ga.tables.size(), gb.tables.size());
        for (std::size_t k = 0; k < ga.tables.size(); ++k) {
          EXPECT_EQ(ga.tables[k].name, gb.tables[k].name);
          EXPECT_EQ(ga.tables[k].template_name, gb.tables[k].template_name);
          EXPECT_EQ(ga.tables[k].sigma_type, gb.tables[k].sigma_type);
          // Identical doubles, not merely close ones.
          EXPECT_EQ(ga.tables[k].index1, gb.tables[k].index1);
          EXPECT_EQ(ga.tables[k].index2, gb.tables[k].index2);
          EXPECT_EQ(ga.tables[k].values, gb.tables[k].values);
        }
      }
    }
  }
}

}  // namespace

TEST(LibertyWriter, FormatNumberRoundTrips) {
  for (double x : {0.1, 1.0 / 3.0, -2.0 / 7.0, 1e-300, 6.02214076e23, 0.0779247, 1.349882,
                   0.1 + 0.2, -0.0, 5e-324}) {
    const std::string s = formatNumber(x);
    EXPECT_EQ(std::strtod(s.c_str(), nullptr), x) << s;
  }
  EXPECT_EQ(formatNumber(0.0779247), "0.0779247");
  EXPECT_EQ(formatNumber(1.0 / 3.0).size(), std::string("0.3333333333333333").size());
}

TEST(LibertyWriter, RoundTripIdenticalNumbers) {
  const Library lib = built();
  const std::string path = runDir() + "/roundtrip.lib";
  writeLibraryFile(path, lib, {"GuardbandWatch writer test", "second line"});
  const Library back = readLibraryFile(path);
  EXPECT_EQ(back.name, lib.name);
  EXPECT_EQ(back.attrs, lib.attrs);
  EXPECT_EQ(back.complex_attrs, lib.complex_attrs);
  ASSERT_EQ(back.operating_conditions.size(), 1u);
  EXPECT_EQ(back.operating_conditions[0].attrs, lib.operating_conditions[0].attrs);
  ASSERT_EQ(back.templates.size(), 1u);
  EXPECT_EQ(back.templates[0].index1, lib.templates[0].index1);
  EXPECT_EQ(back.cells[0].pg_pins[0].attrs, lib.cells[0].pg_pins[0].attrs);
  expectSameTables(lib, back);
  // A second write of what was read gives the same text.
  EXPECT_EQ(writeLibraryString(back, {"x"}), writeLibraryString(lib, {"x"}));
}

TEST(LibertyWriter, LayoutAsLibertyWritesIt) {
  const std::string text = writeLibraryString(built(), {"GuardbandWatch writer test"});
  EXPECT_EQ(text.rfind("/*\n * GuardbandWatch writer test\n */\nlibrary (\"gbw_mini\") {\n", 0), 0u)
      << text.substr(0, 200);
  EXPECT_NE(text.find("sigma_type : early_and_late;"), std::string::npos);
  EXPECT_NE(text.find("capacitive_load_unit(1.0000000000, \"pf\");"), std::string::npos);
  EXPECT_NE(text.find("define(sim_opt,timing,string);"), std::string::npos);
  EXPECT_NE(text.find("/* side inputs: B=0 (largest nominal delay) */"), std::string::npos);
  // Rows of a 2-D table are split by backslash-continued lines.
  EXPECT_NE(text.find("\", \\\n"), std::string::npos);
  EXPECT_NE(text.find("timing_sense : \"positive_unate\";"), std::string::npos);
  EXPECT_NE(text.find("area : 8.7584;"), std::string::npos);
}

TEST(LibertyWriter, ShippedCellRoundTrip) {
  const char* r = std::getenv("PDK_ROOT");
  ASSERT_TRUE(r && *r) << "PDK_ROOT is not set";
  Library lib = readLibraryFile(std::string(r) +
                                "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  const Cell c = *lib.cell("sky130_fd_sc_hd__or4_2");
  lib.cells = {c};
  const std::string path = runDir() + "/or4_2_roundtrip.lib";
  writeLibraryFile(path, lib, {"round trip of one cell"});
  const Library back = readLibraryFile(path);
  expectSameTables(lib, back);
}

TEST(LibertyWriter, RefusesInconsistentTable) {
  Library lib = built();
  lib.cells[0].pins[2].timing[0].tables[0].values.pop_back();
  EXPECT_THROW(writeLibraryString(lib, {}), gbw::Error);
  Library lib2 = built();
  EXPECT_THROW(writeLibraryString(lib2, {"a comment that closes */ early"}), gbw::Error);
  EXPECT_THROW(writeLibraryFile(runDir() + "/no_dir/x.lib", lib2, {}), gbw::Error);
}
