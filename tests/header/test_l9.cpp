// L9 header match: a written library built from the shipped or4_2 passes; each planted change
// fails, one item at a time, with the rest passing.
#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "core/error.h"
#include "liberty/model.h"
#include "signoff/header/l9.h"

using namespace gbw::liberty;
using gbw::signoff::checkHeader;
using gbw::signoff::checkHeaderFile;
using gbw::signoff::checkHeaderFiles;
using gbw::signoff::kHeaderNumRel;
using gbw::signoff::Verdict;

namespace {

std::string pdkRoot() {
  const char* r = std::getenv("PDK_ROOT");
  if (!r || !*r) throw gbw::Error("PDK_ROOT is not set: the shipped Liberty files cannot be found");
  return r;
}

std::string hdTtPath() {
  return pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

std::string runDir() {
  const std::string d = GBW_TEST_RUN_DIR;
  std::system(("mkdir -p '" + d + "'").c_str());
  return d;
}

const Library& shippedHd() {
  static const Library lib = readLibraryFile(hdTtPath());
  return lib;
}

const Library& shippedHdll() {
  static const Library lib = readLibraryFile(
      pdkRoot() + "/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz");
  return lib;
}

// A written library of one cell with the shipped header, pins and timing keys, ocv_sigma tables
// on the NLDM grids; table values are placeholders (L9 does not judge them).
Library writtenFrom(const Library& shipped, const std::string& cell) {
  Library w;
  w.name = shipped.name;
  w.attrs = shipped.attrs;
  w.complex_attrs = shipped.complex_attrs;
  w.operating_conditions = shipped.operating_conditions;
  w.templates = shipped.templates;
  const Cell* c = shipped.cell(cell);
  if (!c) throw gbw::Error("no cell " + cell);
  Cell wc = *c;
  for (auto& p : wc.pins) {
    for (auto& g : p.timing) {
      std::vector<Table> tables;
      for (const auto& t : g.tables) {
        Table m = t;
        for (std::size_t k = 0; k < m.values.size(); ++k) m.values[k] = 0.5 + 0.01 * k;
        tables.push_back(m);
        Table s = m;
        s.name = "ocv_sigma_" + t.name;
        s.sigma_type = "early_and_late";
        for (std::size_t k = 0; k < s.values.size(); ++k) s.values[k] = 0.001 * (k + 1);
        tables.push_back(s);
      }
      g.tables = tables;
      g.comments = {"placeholder values for the L9 test"};
    }
  }
  w.cells = {wc};
  return w;
}

// Write, read back through the reader, judge.
std::vector<Verdict> judge(const Library& written, const Library& shipped, const std::string& tag) {
  const std::string path = runDir() + "/" + tag + ".lib";
  writeLibraryFile(path, written, {"GuardbandWatch L9 test: " + tag});
  return checkHeaderFile(path, shipped);
}

std::vector<Verdict> failures(const std::vector<Verdict>& v) {
  std::vector<Verdict> f;
  for (const auto& x : v)
    if (!x.pass) f.push_back(x);
  return f;
}

std::string texts(const std::vector<Verdict>& v) {
  std::string s;
  for (const auto& x : v) s += x.text() + "\n";
  return s;
}

// Exactly one failing verdict, whose item holds `what`, and every other verdict passes.
void expectSingleFailure(const std::vector<Verdict>& v, const std::string& what) {
  const auto f = failures(v);
  ASSERT_EQ(f.size(), 1u) << texts(f);
  EXPECT_NE(f[0].item.find(what), std::string::npos) << f[0].text();
  EXPECT_EQ(f[0].gate, "L9");
  EXPECT_GT(v.size(), 50u);
}

const char* kOr4 = "sky130_fd_sc_hd__or4_2";

Pin& pinOf(Library& l, const std::string& p) {
  for (auto& x : l.cells[0].pins)
    if (x.name == p) return x;
  throw gbw::Error("no pin " + p);
}

TimingGroup& arcOf(Library& l, const std::string& out, const std::string& rel) {
  for (auto& g : pinOf(l, out).timing)
    if (g.related_pin == rel) return g;
  throw gbw::Error("no arc " + rel);
}

void setAttr(Library& l, const std::string& name, const std::string& value) {
  for (auto& a : l.attrs)
    if (a.first == name) a.second = value;
}

}  // namespace

TEST(HeaderL9, LimitMatchesLimitsTable) {
  std::ifstream f(GBW_LIMITS_TSV);
  ASSERT_TRUE(f) << GBW_LIMITS_TSV;
  std::string line;
  bool found = false;
  while (std::getline(f, line)) {
    std::istringstream is(line);
    std::string id, key, value;
    std::getline(is, id, '\t');
    std::getline(is, key, '\t');
    std::getline(is, value, '\t');
    if (id == "L9" && key == "header_num_rel") {
      EXPECT_EQ(std::stod(value), kHeaderNumRel);
      found = true;
    }
  }
  EXPECT_TRUE(found);
}

TEST(HeaderL9, WrittenFromShippedOr4_2Passes) {
  const auto v = judge(writtenFrom(shippedHd(), kOr4), shippedHd(), "pass_hd");
  EXPECT_TRUE(gbw::signoff::allPass(v)) << texts(failures(v));
  EXPECT_GT(v.size(), 100u);
  // Every timing group and every written table carries its verdicts.
  std::size_t index_verdicts = 0;
  for (const auto& x : v)
    if (x.item.find("ocv_sigma_cell_rise index_1") != std::string::npos) ++index_verdicts;
  EXPECT_EQ(index_verdicts, 4u);
}

TEST(HeaderL9, HdllWithWhenPasses) {
  const auto v =
      judge(writtenFrom(shippedHdll(), "sky130_fd_sc_hdll__or4_2"), shippedHdll(), "pass_hdll");
  EXPECT_TRUE(gbw::signoff::allPass(v)) << texts(failures(v));
}

TEST(HeaderL9, NumberJustPastLimitFailsBothDirections) {
  for (double sign : {+1.0, -1.0}) {
    Library w = writtenFrom(shippedHd(), kOr4);
    setAttr(w, "nom_voltage", formatNumber(1.8 * (1.0 + sign * 1.01e-9)));
    expectSingleFailure(judge(w, shippedHd(), "nom_voltage_out"), "nom_voltage");

    Library w2 = writtenFrom(shippedHd(), kOr4);
    double& mc = *pinOf(w2, "X").max_capacitance;
    mc *= 1.0 + sign * 1.01e-9;
    expectSingleFailure(judge(w2, shippedHd(), "max_cap_out"), "pin X max_capacitance");
  }
}

TEST(HeaderL9, NumberJustInsideLimitPassesBothDirections) {
  for (double sign : {+1.0, -1.0}) {
    Library w = writtenFrom(shippedHd(), kOr4);
    setAttr(w, "nom_voltage", formatNumber(1.8 * (1.0 + sign * 0.99e-9)));
    double& mc = *pinOf(w, "X").max_capacitance;
    mc *= 1.0 + sign * 0.99e-9;
    TimingGroup& g = arcOf(w, "X", "C");
    for (auto& t : g.tables) t.index2[3] *= 1.0 + sign * 0.99e-9;
    const auto v = judge(w, shippedHd(), "inside");
    EXPECT_TRUE(gbw::signoff::allPass(v)) << texts(failures(v));
  }
}

TEST(HeaderL9, ChangedUnitFails) {
  Library w = writtenFrom(shippedHd(), kOr4);
  setAttr(w, "time_unit", "1ps");
  expectSingleFailure(judge(w, shippedHd(), "time_unit"), "time_unit");
  Library w2 = writtenFrom(shippedHd(), kOr4);
  for (auto& c : w2.complex_attrs)
    if (c.first == "capacitive_load_unit") c.second = {"1.0000000000", "ff"};
  expectSingleFailure(judge(w2, shippedHd(), "cap_unit"), "capacitive_load_unit");
}

TEST(HeaderL9, ChangedTimingSenseFails) {
  Library w = writtenFrom(shippedHd(), kOr4);
  arcOf(w, "X", "B").timing_sense = "negative_unate";
  const auto v = judge(w, shippedHd(), "sense");
  expectSingleFailure(v, "timing B>X combinational negative_unate");
  EXPECT_NE(failures(v)[0].measured.find("no shipped timing group"), std::string::npos);
}

TEST(HeaderL9, WhenComparedAsBoolean) {
  // Equivalent text: passes.
  Library w = writtenFrom(shippedHdll(), "sky130_fd_sc_hdll__or4_2");
  arcOf(w, "X", "A").when = "!(B | C | D)";
  const auto ok = judge(w, shippedHdll(), "when_equivalent");
  EXPECT_TRUE(gbw::signoff::allPass(ok)) << texts(failures(ok));
  // Not equivalent: fails (no shipped group of that key).
  Library w2 = writtenFrom(shippedHdll(), "sky130_fd_sc_hdll__or4_2");
  arcOf(w2, "X", "A").when = "!B&!C";
  expectSingleFailure(judge(w2, shippedHdll(), "when_different"), "A>X");
  // A `when` written where the shipped group has none: fails.
  Library w3 = writtenFrom(shippedHd(), kOr4);
  arcOf(w3, "X", "A").when = "!B&!C&!D";
  expectSingleFailure(judge(w3, shippedHd(), "when_added"), "A>X");
  // A garbled `when`: the file is written, read back, and the group fails.
  Library w4 = writtenFrom(shippedHdll(), "sky130_fd_sc_hdll__or4_2");
  arcOf(w4, "X", "A").when = "(!B&!C&!D";
  const auto g = judge(w4, shippedHdll(), "when_garbled");
  expectSingleFailure(g, "A>X");
  EXPECT_NE(failures(g)[0].measured.find("unreadable"), std::string::npos) << texts(failures(g));
}

TEST(HeaderL9, OneChangedIndexValueFailsRestPass) {
  Library w = writtenFrom(shippedHd(), kOr4);
  TimingGroup& g = arcOf(w, "X", "D");
  g.table("ocv_sigma_fall_transition")->index1[4] *= 1.001;
  expectSingleFailure(judge(w, shippedHd(), "one_index"),
                      "D>X combinational positive_unate ocv_sigma_fall_transition index_1");
}

TEST(HeaderL9, WorstIndexPointJudgedInBothOrders) {
  // One point just inside the limit and one past it, in both orders along the axis: the largest
  // difference is the one judged and reported.
  for (int order = 0; order < 2; ++order) {
    Library w = writtenFrom(shippedHd(), kOr4);
    Table* t = arcOf(w, "X", "A").table("cell_rise");
    const std::size_t small = order == 0 ? 1 : 5, big = order == 0 ? 5 : 1;
    t->index2[small] *= 1.0 + 0.5e-9;
    t->index2[big] *= 1.0 + 2e-9;
    const auto v = judge(w, shippedHd(), "worst_order");
    const auto f = failures(v);
    ASSERT_EQ(f.size(), 1u) << texts(f);
    EXPECT_NE(f[0].item.find("A>X combinational positive_unate cell_rise index_2"),
              std::string::npos);
    EXPECT_NE(f[0].measured.find("at point " + std::to_string(big)), std::string::npos)
        << f[0].text();
  }
}

TEST(HeaderL9, IndexLengthChangeFails) {
  Library w = writtenFrom(shippedHd(), kOr4);
  Table* t = arcOf(w, "X", "A").table("ocv_sigma_cell_rise");
  t->index2.pop_back();
  t->values.resize(t->index1.size() * t->index2.size());
  expectSingleFailure(judge(w, shippedHd(), "index_len"), "ocv_sigma_cell_rise index_2");
}

TEST(HeaderL9, MissingAttributeFails) {
  Library w = writtenFrom(shippedHd(), kOr4);
  pinOf(w, "X").related_power_pin.reset();
  expectSingleFailure(judge(w, shippedHd(), "no_rpp"), "pin X related_power_pin");

  Library w2 = writtenFrom(shippedHd(), kOr4);
  std::vector<std::pair<std::string, std::string>> attrs;
  for (const auto& a : w2.attrs)
    if (a.first != "slew_derate_from_library") attrs.push_back(a);
  w2.attrs = attrs;
  expectSingleFailure(judge(w2, shippedHd(), "no_derate"), "slew_derate_from_library");

  Library w3 = writtenFrom(shippedHd(), kOr4);
  w3.cells[0].pg_pins[1].attrs.erase("physical_connection");
  expectSingleFailure(judge(w3, shippedHd(), "no_pg_attr"), "pg_pin VNB physical_connection");

  Library w4 = writtenFrom(shippedHd(), kOr4);
  w4.operating_conditions[0].attrs.erase("voltage");
  expectSingleFailure(judge(w4, shippedHd(), "no_oc_voltage"), "operating_conditions tt_025C_1v80 voltage");

  // An attribute the shipped pin does not have.
  Library w5 = writtenFrom(shippedHd(), kOr4);
  pinOf(w5, "A").max_capacitance = 0.1;
  expectSingleFailure(judge(w5, shippedHd(), "extra_attr"), "pin A max_capacitance");

  // A whole pg_pin group left out.
  Library w6 = writtenFrom(shippedHd(), kOr4);
  w6.cells[0].pg_pins.pop_back();
  expectSingleFailure(judge(w6, shippedHd(), "no_pg_pin"), "pg_pin VPWR");
}

TEST(HeaderL9, ChangedPinAttributeFails) {
  Library w = writtenFrom(shippedHd(), kOr4);
  pinOf(w, "X").function = "(A) | (B) | (C)";
  expectSingleFailure(judge(w, shippedHd(), "function"), "pin X function");
  Library w2 = writtenFrom(shippedHd(), kOr4);
  pinOf(w2, "B").direction = "inout";
  expectSingleFailure(judge(w2, shippedHd(), "direction"), "pin B direction");
  Library w3 = writtenFrom(shippedHd(), kOr4);
  w3.operating_conditions[0].attrs["temperature"] = "26.0";
  expectSingleFailure(judge(w3, shippedHd(), "oc_temp"), "operating_conditions tt_025C_1v80 temperature");
}

TEST(HeaderL9, GarbledWrittenFileFails) {
  const std::string path = runDir() + "/garbled.lib";
  writeLibraryFile(path, writtenFrom(shippedHd(), kOr4), {"to be cut"});
  std::string text;
  {
    std::ifstream f(path);
    std::stringstream ss;
    ss << f.rdbuf();
    text = ss.str();
  }
  {
    std::ofstream f(path, std::ios::trunc);
    f << text.substr(0, text.size() / 2);
  }
  const auto v = checkHeaderFile(path, shippedHd());
  ASSERT_EQ(v.size(), 1u);
  EXPECT_FALSE(v[0].pass);
  EXPECT_FALSE(gbw::signoff::allPass(v));
  EXPECT_NE(v[0].measured.find("garbled.lib:"), std::string::npos) << v[0].text();
}

TEST(HeaderL9, MissingWrittenFileFails) {
  const auto v = checkHeaderFiles(runDir() + "/never_written.lib", hdTtPath());
  ASSERT_EQ(v.size(), 1u);
  EXPECT_FALSE(v[0].pass);
  EXPECT_NE(v[0].measured.find("never_written.lib"), std::string::npos) << v[0].text();
  const auto s = checkHeaderFiles(hdTtPath(), runDir() + "/no_shipped.lib");
  ASSERT_EQ(s.size(), 1u);
  EXPECT_FALSE(s[0].pass);
}

TEST(HeaderL9, EmptyWrittenLibraryFails) {
  Library w = writtenFrom(shippedHd(), kOr4);
  w.cells.clear();
  EXPECT_FALSE(gbw::signoff::allPass(judge(w, shippedHd(), "no_cells")));
}

TEST(HeaderL9, RelDiff) {
  EXPECT_EQ(gbw::signoff::headerRelDiff(0.0, 0.0), 0.0);
  EXPECT_GT(gbw::signoff::headerRelDiff(1e-300, 0.0), kHeaderNumRel);
  EXPECT_DOUBLE_EQ(gbw::signoff::headerRelDiff(1.5, 1.0), 0.5);
  EXPECT_DOUBLE_EQ(gbw::signoff::headerRelDiff(-1.5, -1.0), 0.5);
}


// ---- lu_table_template (issue 6, item 4) -------------------------------------------------------

namespace {

TableTemplate& templateNamed(Library& l, const std::string& name) {
  for (auto& t : l.templates)
    if (t.name == name) return t;
  throw gbw::Error("no template " + name);
}

}  // namespace

// The written template's variable_1 and variable_2 swapped (tables, indexes and values kept):
// one failure, on the template, naming both variables in their written and shipped order.
TEST(HeaderL9, SwappedTemplateVariablesFail) {
  Library w = writtenFrom(shippedHd(), kOr4);
  TableTemplate& t = templateNamed(w, "del_1_7_7");
  std::swap(t.variable_1, t.variable_2);
  const auto v = judge(w, shippedHd(), "template_swapped");
  expectSingleFailure(v, "lu_table_template del_1_7_7");
  const auto f = failures(v)[0];
  EXPECT_NE(f.measured.find("variable_1 \"total_output_net_capacitance\", variable_2 \"input_net_transition\""),
            std::string::npos) << f.text();
  EXPECT_NE(f.limit.find("variable_1 \"input_net_transition\", variable_2 \"total_output_net_capacitance\""),
            std::string::npos) << f.text();
}

// One variable changed, or an index length of the template changed: one failure on the template.
TEST(HeaderL9, ChangedTemplateVariableOrIndexLengthFails) {
  Library w = writtenFrom(shippedHd(), kOr4);
  templateNamed(w, "del_1_7_7").variable_2 = "total_output_net_capacitance_x";
  expectSingleFailure(judge(w, shippedHd(), "template_var"), "lu_table_template del_1_7_7");
  for (int which = 1; which <= 2; ++which) {
    Library w2 = writtenFrom(shippedHd(), kOr4);
    auto& idx = which == 1 ? templateNamed(w2, "del_1_7_7").index1 : templateNamed(w2, "del_1_7_7").index2;
    idx.pop_back();
    const auto v = judge(w2, shippedHd(), "template_len");
    expectSingleFailure(v, "lu_table_template del_1_7_7");
    EXPECT_NE(failures(v)[0].measured.find(which == 1 ? "index_1 6 values" : "index_2 6 values"), std::string::npos)
        << failures(v)[0].text();
  }
}

// A written table whose template is not in the written file: that table fails, naming it.
TEST(HeaderL9, TableWithoutItsTemplateFails) {
  Library w = writtenFrom(shippedHd(), kOr4);
  std::vector<TableTemplate> kept;
  for (const auto& t : w.templates)
    if (t.name != "del_1_7_7") kept.push_back(t);
  w.templates = kept;
  const auto f = failures(judge(w, shippedHd(), "template_missing"));
  // Every table of the four timing groups of or4_2's X uses del_1_7_7: 4 x 8 tables fail.
  ASSERT_EQ(f.size(), 32u);
  for (const auto& x : f) {
    EXPECT_NE(x.item.find(" lu_table_template"), std::string::npos) << x.text();
    EXPECT_NE(x.measured.find("\"del_1_7_7\", not an lu_table_template of the written library"), std::string::npos) << x.text();
  }
  // One table naming a template that is nowhere: only that table fails.
  Library w2 = writtenFrom(shippedHd(), kOr4);
  arcOf(w2, "X", "C").table("ocv_sigma_cell_fall")->template_name = "gbw_no_such_template";
  expectSingleFailure(judge(w2, shippedHd(), "template_unknown"), "C>X combinational positive_unate ocv_sigma_cell_fall lu_table_template");
}

// A written template of another name than the shipped table's (a copy of del_1_7_7 renamed): the
// tables that use it fail, and so does the template, which the shipped library does not hold.
TEST(HeaderL9, TemplateOfAnotherNameFails) {
  Library w = writtenFrom(shippedHd(), kOr4);
  TableTemplate copy = templateNamed(w, "del_1_7_7");
  copy.name = "gbw_del_7_7";
  w.templates.push_back(copy);
  arcOf(w, "X", "B").table("cell_rise")->template_name = "gbw_del_7_7";
  const auto f = failures(judge(w, shippedHd(), "template_renamed"));
  ASSERT_EQ(f.size(), 2u) << texts(f);
  EXPECT_NE(f[0].item.find("B>X combinational positive_unate cell_rise lu_table_template"), std::string::npos) << texts(f);
  EXPECT_NE(f[0].limit.find("\"del_1_7_7\" as the shipped cell_rise table"), std::string::npos) << texts(f);
  EXPECT_NE(f[1].item.find("lu_table_template gbw_del_7_7"), std::string::npos) << texts(f);
  EXPECT_NE(f[1].limit.find("0 groups of this name in the shipped library"), std::string::npos) << texts(f);
}

// F12: the written time_unit "1ps" (values left in ns) fails L9 on time_unit, and nothing else
// of the header.
TEST(HeaderL9, TimeUnitPsFails) {
  Library w = writtenFrom(shippedHd(), kOr4);
  setAttr(w, "time_unit", "1ps");
  expectSingleFailure(judge(w, shippedHd(), "f12_time_unit"), "time_unit");
}
