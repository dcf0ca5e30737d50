// Parser and reader: the shipped hd and hdll Liberty files, a small case file, garbled inputs.
#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

#include "core/error.h"
#include "liberty/model.h"
#include "liberty/tree.h"

using namespace gbw::liberty;

namespace {

std::string pdkRoot() {
  const char* r = std::getenv("PDK_ROOT");
  if (!r || !*r) throw gbw::Error("PDK_ROOT is not set: the shipped Liberty files cannot be found");
  return r;
}

std::string hdTt() {
  return pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

std::string cases(const std::string& f) { return std::string(GBW_LIBERTY_CASES) + "/" + f; }

// The error of reading `path`, which must throw gbw::Error.
std::string errorOf(const std::string& path) {
  try {
    readLibraryFile(path);
  } catch (const gbw::Error& e) {
    return e.what();
  }
  ADD_FAILURE() << path << " was read without an error";
  return "";
}

const TimingGroup* arc(const Pin& p, const std::string& related) {
  for (const auto& t : p.timing)
    if (t.related_pin == related) return &t;
  return nullptr;
}

}  // namespace

TEST(LibertyParse, ShippedHdTtOr4_2) {
  const Library lib = readLibraryFile(hdTt());
  EXPECT_EQ(lib.name, "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_EQ(lib.cells.size(), 428u);
  EXPECT_EQ(lib.attr("time_unit").value_or(""), "1ns");
  EXPECT_DOUBLE_EQ(lib.number("slew_derate_from_library").value_or(-1), 1.0);
  EXPECT_DOUBLE_EQ(lib.number("nom_voltage").value_or(-1), 1.8);
  ASSERT_EQ(lib.operating_conditions.size(), 1u);
  EXPECT_EQ(lib.operating_conditions[0].name, "tt_025C_1v80");
  EXPECT_EQ(lib.operating_conditions[0].attrs.at("tree_type"), "balanced_tree");

  const Cell* c = lib.cell("sky130_fd_sc_hd__or4_2");
  ASSERT_NE(c, nullptr);
  ASSERT_TRUE(c->area.has_value());
  EXPECT_DOUBLE_EQ(*c->area, 8.7584);
  ASSERT_EQ(c->pg_pins.size(), 4u);
  EXPECT_EQ(c->pg_pins[0].name, "VGND");
  EXPECT_EQ(c->pg_pins[0].attrs.at("pg_type"), "primary_ground");
  const Pin* x = c->pin("X");
  ASSERT_NE(x, nullptr);
  EXPECT_EQ(x->direction, "output");
  EXPECT_EQ(x->function.value_or(""), "(A) | (B) | (C) | (D)");
  EXPECT_DOUBLE_EQ(x->max_capacitance.value_or(-1), 0.310374);
  EXPECT_DOUBLE_EQ(x->max_transition.value_or(-1), 1.506419);
  EXPECT_EQ(x->related_power_pin.value_or(""), "VPWR");
  EXPECT_EQ(x->timing.size(), 4u);
  const TimingGroup* a = arc(*x, "A");
  ASSERT_NE(a, nullptr);
  EXPECT_EQ(a->timing_sense, "positive_unate");
  EXPECT_EQ(a->timing_type, "combinational");
  EXPECT_TRUE(a->when.empty());
  const Table* cr = a->table("cell_rise");
  ASSERT_NE(cr, nullptr);
  EXPECT_EQ(cr->template_name, "del_1_7_7");
  const std::vector<double> i1 = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
  const std::vector<double> i2 = {0.0005,    0.00146035, 0.00426522, 0.0124574,
                                  0.0363842, 0.106267,   0.310374};
  EXPECT_EQ(cr->index1, i1);
  EXPECT_EQ(cr->index2, i2);
  ASSERT_EQ(cr->values.size(), 49u);
  EXPECT_DOUBLE_EQ(cr->at(0, 0), 0.0779247);
  EXPECT_DOUBLE_EQ(cr->at(0, 6), 1.1212551);
  EXPECT_DOUBLE_EQ(cr->at(6, 6), 1.349882);
  EXPECT_DOUBLE_EQ(a->table("cell_fall")->at(0, 0), 0.6186276);
  const Pin* in = c->pin("A");
  ASSERT_NE(in, nullptr);
  EXPECT_DOUBLE_EQ(in->capacitance.value_or(-1), 0.001425);
  EXPECT_DOUBLE_EQ(in->rise_capacitance.value_or(-1), 0.001506);
  EXPECT_DOUBLE_EQ(in->fall_capacitance.value_or(-1), 0.001344);
}

TEST(LibertyParse, ShippedHdllGzipOr4_2) {
  const std::string path = pdkRoot() + "/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz";
  const Library lib = readLibraryFile(path);
  EXPECT_EQ(lib.name, "sky130_fd_sc_hdll__tt_025C_1v80");
  EXPECT_DOUBLE_EQ(lib.number("slew_derate_from_library").value_or(-1), 0.75);
  const Cell* c = lib.cell("sky130_fd_sc_hdll__or4_2");
  ASSERT_NE(c, nullptr);
  EXPECT_DOUBLE_EQ(c->area.value_or(-1), 10.0096);
  const Pin* x = c->pin("X");
  ASSERT_NE(x, nullptr);
  const TimingGroup* a = arc(*x, "A");
  ASSERT_NE(a, nullptr);
  EXPECT_EQ(a->when, "(!B&!C&!D)");
  const Table* cr = a->table("cell_rise");
  ASSERT_NE(cr, nullptr);
  ASSERT_EQ(cr->index2.size(), 7u);
  EXPECT_DOUBLE_EQ(cr->index2.back(), 0.21081);
}

TEST(LibertyParse, ShippedHdllAllCornersParse) {
  for (const char* corner : {"tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"}) {
    const std::string path =
        pdkRoot() + "/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__" + corner + ".lib.gz";
    const Library lib = readLibraryFile(path);
    EXPECT_EQ(lib.name, std::string("sky130_fd_sc_hdll__") + corner);
    EXPECT_NE(lib.cell("sky130_fd_sc_hdll__or4_2"), nullptr) << corner;
  }
}

// The reader refuses a table without values and a table given twice in one timing group: the
// shipped files of the set hold neither, and every one of them still reads.
TEST(LibertyParse, ShippedHdAllCornersParse) {
  for (const char* corner : {"tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"}) {
    const std::string path = pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner + ".lib";
    const Library lib = readLibraryFile(path);
    EXPECT_EQ(lib.name, std::string("sky130_fd_sc_hd__") + corner);
    EXPECT_NE(lib.cell("sky130_fd_sc_hd__or4_2"), nullptr) << corner;
  }
}

TEST(LibertyParse, TableWithoutValuesNamesFileAndLine) {
  const std::string e = errorOf(cases("table_without_values.lib"));
  EXPECT_NE(e.find("table_without_values.lib:26:"), std::string::npos) << e;
  EXPECT_NE(e.find("table cell_fall has no values"), std::string::npos) << e;
}

TEST(LibertyParse, TableTwiceInOneTimingGroupNamesFileAndLine) {
  const std::string e = errorOf(cases("duplicate_table.lib"));
  EXPECT_NE(e.find("duplicate_table.lib:26:"), std::string::npos) << e;
  EXPECT_NE(e.find("table cell_rise given twice in one timing group (first at line 21)"), std::string::npos) << e;
}

TEST(LibertyParse, SmallCaseFile) {
  const Library lib = readLibraryFile(cases("mini.lib"));
  EXPECT_EQ(lib.name, "gbw_mini");
  EXPECT_EQ(lib.attr("default_wire_load_mode").value_or(""), "top");
  ASSERT_GE(lib.complex_attrs.size(), 4u);
  EXPECT_EQ(lib.complex_attrs[0].first, "define");
  EXPECT_EQ(lib.complex_attrs[0].second, (std::vector<std::string>{"sim_opt", "timing", "string"}));
  bool cap_unit = false;
  for (const auto& c : lib.complex_attrs)
    if (c.first == "capacitive_load_unit") {
      cap_unit = true;
      EXPECT_EQ(c.second, (std::vector<std::string>{"1.0000000000", "pf"}));
    }
  EXPECT_TRUE(cap_unit);
  const Cell* c = lib.cell("gbw_mini_or2");
  ASSERT_NE(c, nullptr);
  EXPECT_DOUBLE_EQ(c->pin("B")->capacitance.value_or(-1), 1.5e-3);
  const Pin* x = c->pin("X");
  ASSERT_NE(x, nullptr);
  // A backslash-newline inside a quoted string continues it.
  EXPECT_EQ(x->function.value_or(""), "(A) | (B)");
  ASSERT_EQ(x->timing.size(), 1u);
  const TimingGroup& g = x->timing[0];
  EXPECT_EQ(g.when, "!B");
  ASSERT_EQ(g.comments.size(), 1u);
  EXPECT_EQ(g.comments[0], "side inputs: B=0");
  const Table* cr = g.table("cell_rise");
  ASSERT_NE(cr, nullptr);
  EXPECT_EQ(cr->index2, (std::vector<double>{0.0005, 0.01, 0.3}));
  EXPECT_DOUBLE_EQ(cr->at(2, 2), -0.9);
  EXPECT_DOUBLE_EQ(cr->at(1, 0), 0.4);
  EXPECT_EQ(g.table("ocv_sigma_cell_rise")->sigma_type, "early_and_late");
  // Indexes left out of a table come from its lu_table_template.
  const Table* rt = g.table("rise_transition");
  ASSERT_NE(rt, nullptr);
  EXPECT_EQ(rt->index1, (std::vector<double>{1, 2, 3}));
  EXPECT_DOUBLE_EQ(rt->at(2, 1), 8.0);
  const Table* ft = g.table("fall_transition");
  ASSERT_NE(ft, nullptr);
  EXPECT_TRUE(ft->isScalar());
  EXPECT_DOUBLE_EQ(ft->values.at(0), 0.0);
}

TEST(LibertyParse, TreeKeepsDefineAndLines) {
  const ParseResult pr = parseLibertyFile(cases("mini.lib"));
  ASSERT_TRUE(pr.root);
  EXPECT_EQ(pr.root->type, "library");
  EXPECT_EQ(pr.root->line, 3);
  ASSERT_FALSE(pr.root->children.empty());
  EXPECT_EQ(pr.root->children[0].kind, LibStatement::Kind::Define);
  EXPECT_EQ(pr.root->children[0].line, 4);
  ASSERT_FALSE(pr.comments.empty());
  EXPECT_EQ(pr.comments[0].line, 1);
  EXPECT_EQ(pr.comments[0].end_line, 2);
}

TEST(LibertyParse, UnterminatedGroupNamesLine) {
  const std::string e = errorOf(cases("unterminated_group.lib"));
  EXPECT_NE(e.find("unterminated_group.lib:8:"), std::string::npos) << e;
  EXPECT_NE(e.find("end of file"), std::string::npos) << e;
  EXPECT_NE(e.find("opened on line 3"), std::string::npos) << e;
}

TEST(LibertyParse, BadTokenNamesLine) {
  const std::string e = errorOf(cases("bad_token.lib"));
  EXPECT_NE(e.find("bad_token.lib:4:"), std::string::npos) << e;
  EXPECT_NE(e.find("'@'"), std::string::npos) << e;
}

TEST(LibertyParse, TruncatedFileNamesLine) {
  const std::string e = errorOf(cases("truncated.lib"));
  EXPECT_NE(e.find("truncated.lib:9:"), std::string::npos) << e;
}

TEST(LibertyParse, MissingFileNamesFile) {
  const std::string e = errorOf(cases("no_such_file.lib"));
  EXPECT_NE(e.find("no_such_file.lib"), std::string::npos) << e;
}

TEST(LibertyParse, OtherGarbledInputsNameLine) {
  EXPECT_NE(errorOf(cases("bad_number.lib")).find("bad_number.lib:10:"), std::string::npos);
  EXPECT_NE(errorOf(cases("bad_count.lib")).find("bad_count.lib:6:"), std::string::npos);
  EXPECT_NE(errorOf(cases("open_string.lib")).find("open_string.lib:2:"), std::string::npos);
  EXPECT_NE(errorOf(cases("open_comment.lib")).find("line 3"), std::string::npos);
  EXPECT_NE(errorOf(cases("missing_colon.lib")).find("missing_colon.lib:3:"), std::string::npos);
  EXPECT_THROW(readLibraryString("", "empty"), gbw::Error);
  EXPECT_THROW(readLibraryString("cell (\"c\") { area : 1; }", "notlib"), gbw::Error);
}

TEST(LibertyParse, TruncatedGzipFails) {
  // The first part of a gzip stream, cut: zlib reports the cut stream or the text stops mid-file.
  const std::string src =
      pdkRoot() + "/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz";
  const std::string dir = GBW_TEST_RUN_DIR;
  std::system(("mkdir -p '" + dir + "'").c_str());
  const std::string cut = dir + "/cut.lib.gz";
  ASSERT_EQ(std::system(("head -c 200000 '" + src + "' > '" + cut + "'").c_str()), 0);
  EXPECT_THROW(readLibraryFile(cut), gbw::Error);
}
