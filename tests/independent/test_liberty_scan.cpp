// The independent check's own reading of the shipped Liberty and its own side-input choice
// (src/signoff/independent/liberty_scan.cpp): the Boolean evaluator, the scanner on the committed
// made-up file (tests/cases/independent/tiny_cell.lib) and on garbled text, and the choice on the
// kit's shipped files ($PDK_ROOT).
#include <gtest/gtest.h>

#include <filesystem>
#include <functional>
#include <map>
#include <string>

#include "core/error.h"
#include "signoff/independent/kit_files.h"
#include "signoff/independent/liberty_scan.h"
#include "test_util.h"

using namespace gbw::independent;
using gbw::independent::test::pdkRoot;
using gbw::independent::test::readText;
using gbw::independent::test::whatOf;

namespace {

const std::string kCases = GBW_CASES_DIR;
const std::string kTiny = "sky130_fd_sc_hd__tiny_cell";

bool ev(const std::string& e, const std::map<std::string, bool>& v) {
  return BoolExpr::parse(e, "test").eval(v);
}

ShippedArc kitArc(const std::string& lib, const std::string& corner, const std::string& cell,
                  const std::string& related, const std::string& output) {
  const auto files = findKitFiles(pdkRoot(), lib, cornerOf(corner));
  return scanShippedLiberty(readLibertyFile(files.liberty), files.liberty, fullCellName(lib, cell),
                            related, output);
}

}  // namespace

// ---- Boolean expressions ------------------------------------------------------------------------

TEST(IndependentBool, OperatorsAndPrecedence) {
  const std::map<std::string, bool> v = {{"A", true}, {"B", false}, {"C", true}, {"D", false}};
  EXPECT_TRUE(ev("(A) | (B) | (C) | (D)", v));
  EXPECT_FALSE(ev("(!A) | (B)", v));
  EXPECT_TRUE(ev("A&!B", v));
  EXPECT_TRUE(ev("A*C", v));
  EXPECT_TRUE(ev("A C", v));  // juxtaposition is and
  EXPECT_FALSE(ev("A B", v));
  EXPECT_TRUE(ev("A+B", v));
  EXPECT_FALSE(ev("A'", v));  // postfix not
  EXPECT_TRUE(ev("(A B)'", v));
  EXPECT_TRUE(ev("A^B", v));
  EXPECT_FALSE(ev("A^C", v));
  // and binds tighter than or; xor tighter than and: A | B & D = A | (B & D); B ^ C & D = (B ^ C) & D.
  EXPECT_TRUE(ev("A | B & D", v));
  EXPECT_FALSE(ev("B ^ C & D", v));
  EXPECT_TRUE(ev("B ^ (C & !D)", v));
  EXPECT_FALSE(ev("!A | B", v));  // ! binds to A only
  EXPECT_TRUE(ev("!(A & B)", v));
  EXPECT_TRUE(ev("1", v));
  EXPECT_FALSE(ev("0 | B", v));
  EXPECT_TRUE(ev("(A0&!S) | (A1&S)", {{"A0", true}, {"A1", false}, {"S", false}}));
  EXPECT_FALSE(ev("(A0&!S) | (A1&S)", {{"A0", true}, {"A1", false}, {"S", true}}));
  EXPECT_EQ(BoolExpr::parse("(A&!B) | (!A&B) | TE_B", "t").variables(),
            (std::vector<std::string>{"A", "B", "TE_B"}));
  // Every vector of the or4 and the xor2 function.
  for (int k = 0; k < 16; ++k) {
    const bool a = k & 8, b = k & 4, c = k & 2, d = k & 1;
    const std::map<std::string, bool> x = {{"A", a}, {"B", b}, {"C", c}, {"D", d}};
    EXPECT_EQ(ev("(A) | (B) | (C) | (D)", x), a || b || c || d) << k;
    EXPECT_EQ(ev("(A&!B) | (!A&B)", x), a != b) << k;
  }
}

TEST(IndependentBool, GarbledExpressionsThrow) {
  for (const char* bad : {"", "A &", "(A | B", "A | B)", "A & & B", "!", "A $ B", "2A", "A | | B"}) {
    const std::string w = whatOf([&] { BoolExpr::parse(bad, "cell X function"); });
    EXPECT_NE(w.find("cell X function"), std::string::npos) << "'" << bad << "': " << w;
  }
  const std::string w = whatOf([] { BoolExpr::parse("A & Q", "f").eval({{"A", true}}); });
  EXPECT_NE(w.find("'Q'"), std::string::npos) << w;
}

// ---- The scanner --------------------------------------------------------------------------------

TEST(IndependentLiberty, ScansTheTinyFile) {
  const auto a = scanShippedLiberty(readText(kCases + "/tiny_cell.lib"), "tiny_cell.lib", kTiny, "A", "Y");
  EXPECT_EQ(a.library, "tiny_tt_025C_1v80");
  // Rise and fall thresholds, each its own (the file's fall ones differ).
  EXPECT_DOUBLE_EQ(a.thresholds.rise.input, 0.5);
  EXPECT_DOUBLE_EQ(a.thresholds.fall.input, 0.4);
  EXPECT_DOUBLE_EQ(a.thresholds.rise.output, 0.5);
  EXPECT_DOUBLE_EQ(a.thresholds.fall.output, 0.6);
  EXPECT_DOUBLE_EQ(a.thresholds.rise.slew_lower, 0.2);
  EXPECT_DOUBLE_EQ(a.thresholds.fall.slew_lower, 0.1);
  EXPECT_DOUBLE_EQ(a.thresholds.rise.slew_upper, 0.8);
  EXPECT_DOUBLE_EQ(a.thresholds.fall.slew_upper, 0.9);
  EXPECT_DOUBLE_EQ(a.derate, 1.0);
  EXPECT_EQ(a.time_unit, "1ns");
  EXPECT_DOUBLE_EQ(a.time_unit_ns, 1.0);
  EXPECT_EQ(a.cap_unit, "1.0000000000,pf");
  EXPECT_DOUBLE_EQ(a.cap_unit_pf, 1.0);
  EXPECT_EQ(a.inputs, (std::vector<std::string>{"A", "B"}));
  ASSERT_EQ(a.pg_pins.size(), 4u);
  EXPECT_EQ(a.pg_pins[0], (std::pair<std::string, std::string>{"VGND", "primary_ground"}));
  EXPECT_EQ(a.pg_pins[2], (std::pair<std::string, std::string>{"VPB", "nwell"}));
  EXPECT_EQ(a.function, "(!A) | (!B)");
  EXPECT_EQ(a.three_state, "");
  // The timing group of A only (not B's, not the internal_power group of A).
  ASSERT_EQ(a.timing.size(), 1u);
  EXPECT_EQ(a.timing[0].timing_type, "combinational");
  EXPECT_EQ(a.timing[0].timing_sense, "negative_unate");
  EXPECT_FALSE(a.timing[0].has_when);
  const auto c = chooseSideInputs(a);
  EXPECT_EQ(c.text(), "B=1");
  EXPECT_EQ(c.sense, Sense::negative_unate);
  EXPECT_EQ(c.when, "");
  // The other cell of the file.
  const auto inv = scanShippedLiberty(readText(kCases + "/tiny_cell.lib"), "t.lib",
                                      "sky130_fd_sc_hd__tiny_inv", "A", "Y");
  EXPECT_EQ(chooseSideInputs(inv).text(), "-");
  EXPECT_EQ(chooseSideInputs(inv).sense, Sense::negative_unate);
}

TEST(IndependentLiberty, MissingOrGarbledThrowsNamingWhat) {
  const std::string lib = readText(kCases + "/tiny_cell.lib");
  auto scan = [&](const std::string& text, const std::string& cell = "sky130_fd_sc_hd__tiny_cell",
                  const std::string& related = "A", const std::string& output = "Y") {
    return whatOf([&] { scanShippedLiberty(text, "x.lib", cell, related, output); });
  };
  auto without = [&](const std::string& line) {
    std::string t = lib;
    const auto p = t.find(line);
    EXPECT_NE(p, std::string::npos) << line;
    t.erase(p, line.size());
    return t;
  };
  auto replaced = [&](const std::string& from, const std::string& to) {
    std::string t = lib;
    const auto p = t.find(from);
    EXPECT_NE(p, std::string::npos) << from;
    t.replace(p, from.size(), to);
    return t;
  };
  struct Case {
    std::string text, cell, related, output, what;
  };
  const std::vector<Case> cases = {
      {without("            function : \"(!A) | (!B)\";\n"), kTiny, "A", "Y", "pin Y has no function"},
      {lib, "sky130_fd_sc_hd__nokit_1", "A", "Y", "cell sky130_fd_sc_hd__nokit_1 not found in the shipped Liberty x.lib"},
      {without("    slew_derate_from_library : 1.0000000000;\n"), kTiny, "A", "Y", "has no slew_derate_from_library"},
      {without("    input_threshold_pct_fall : 40.000000000;\n"), kTiny, "A", "Y", "has no input_threshold_pct_fall"},
      {without("    time_unit : \"1ns\";\n"), kTiny, "A", "Y", "has no time_unit"},
      {replaced("time_unit : \"1ns\"", "time_unit : \"1fortnight\""), kTiny, "A", "Y", "not a time"},
      {replaced("capacitive_load_unit(1.0000000000, \"pf\")", "capacitive_load_unit(1.0, \"lb\")"), kTiny,
       "A", "Y", "not ff or pf"},
      {replaced("slew_upper_threshold_pct_rise :  80.00000000;", "slew_upper_threshold_pct_rise :  8x;"),
       kTiny, "A", "Y", "'8x' is not a number"},
      {replaced("output_threshold_pct_rise : 50.000000000;",
                "output_threshold_pct_rise : 50.000000000;\n    output_threshold_pct_rise : 50;"),
       kTiny, "A", "Y", "gives output_threshold_pct_rise twice"},
      {lib, kTiny, "Q", "Y", "Q is not an input pin"},
      {lib, kTiny, "A", "Z", "has no pin Z"},
      {lib, kTiny, "B", "A", "direction input, not output"},
      {without("                related_pin : \"B\";\n"), kTiny, "B", "Y", "has no related_pin"},
      {replaced("            timing () {\n                related_pin : \"B\";",
                "            timing_x () {\n                related_pin : \"B\";"),
       kTiny, "B", "Y", "no timing group of the related pin B"},
      {lib.substr(0, lib.size() - 3), kTiny, "A", "Y", "the file ends inside a group"},
      {replaced("pin (\"B\") {", "pin (\"B\") {{"), kTiny, "A", "Y", "line"},
      {"cell (x) { }", kTiny, "A", "Y", "does not start with a library group"},
      {replaced("/* A made-up", "/ * A made-up"), kTiny, "A", "Y", "x.lib"},
  };
  for (const auto& k : cases) {
    const std::string w = scan(k.text, k.cell, k.related, k.output);
    EXPECT_NE(w.find(k.what), std::string::npos) << "expected '" << k.what << "', got: " << w;
    EXPECT_NE(w.find("x.lib"), std::string::npos) << w;
  }
  // A cell given twice.
  std::string twice = lib;
  const auto cellAt = twice.find("    cell (\"sky130_fd_sc_hd__tiny_inv\")");
  const auto cellEnd = twice.find("    cell (\"sky130_fd_sc_hd__tiny_cell\")");
  std::string inv = twice.substr(cellAt, cellEnd - cellAt);
  twice.insert(cellEnd, inv);
  EXPECT_NE(scan(twice, "sky130_fd_sc_hd__tiny_inv").find("given twice"), std::string::npos);
}

TEST(IndependentLiberty, SideInputRules) {
  auto arcOf = [](const std::string& function, const std::vector<std::string>& whens,
                  const std::string& three_state = "", const std::string& type = "combinational") {
    ShippedArc a;
    a.source = "made-up";
    a.cell = "c";
    a.inputs = {"A", "B", "C"};
    a.related = "A";
    a.output = "X";
    a.function = function;
    a.three_state = three_state;
    if (whens.empty()) {
      a.timing.push_back({1, type, "", false, ""});
    } else {
      for (const auto& w : whens) a.timing.push_back({1, type, "", true, w});
    }
    return a;
  };
  // One sensitizing vector, positive and negative.
  EXPECT_EQ(chooseSideInputs(arcOf("A|B|C", {})).text(), "B=0 C=0");
  EXPECT_EQ(chooseSideInputs(arcOf("A|B|C", {})).sense, Sense::positive_unate);
  EXPECT_EQ(chooseSideInputs(arcOf("!(A&B&C)", {})).text(), "B=1 C=1");
  EXPECT_EQ(chooseSideInputs(arcOf("!(A&B&C)", {})).sense, Sense::negative_unate);
  // Several without when: the worst-vector choice is not built here.
  const std::string several = whatOf([&] { chooseSideInputs(arcOf("A&B | A&C", {})); });
  EXPECT_NE(several.find("several sensitizing vectors"), std::string::npos) << several;
  EXPECT_NE(several.find("the worst-vector choice is not built in the independent check"), std::string::npos);
  EXPECT_NE(several.find("B=1 C=0"), std::string::npos) << several;
  // With when: the vector it allows, also where the function alone has several.
  const auto w = chooseSideInputs(arcOf("A&B | A&C", {"(B&!C)"}));
  EXPECT_EQ(w.text(), "B=1 C=0");
  EXPECT_EQ(w.when, "(B&!C)");
  EXPECT_EQ(w.sense, Sense::positive_unate);
  // xor with one group per sense, each with its when: two vectors, not built.
  const std::string x = whatOf([&] { chooseSideInputs(arcOf("A^B", {"!B&!C", "B&!C"}, "")); });
  EXPECT_NE(x.find("several sensitizing vectors"), std::string::npos) << x;
  // One when group of an xor: negative under B=1.
  const auto xn = chooseSideInputs(arcOf("(A&!B) | (!A&B)", {"(B&C)"}));
  EXPECT_EQ(xn.text(), "B=1 C=1");
  EXPECT_EQ(xn.sense, Sense::negative_unate);
  // A when that allows a vector which does not sensitize, or reads the related pin.
  EXPECT_NE(whatOf([&] { chooseSideInputs(arcOf("A|B", {"(B)"})); }).find("does not sensitize"), std::string::npos);
  EXPECT_NE(whatOf([&] { chooseSideInputs(arcOf("A|B", {"(A&!B)"})); }).find("reads the related pin"),
            std::string::npos);
  // Three-state: a vector that disables the output does not sensitize.
  EXPECT_EQ(chooseSideInputs(arcOf("A", {}, "B|C")).text(), "B=0 C=0");
  // None, a pin that is not an input, a non-combinational group.
  EXPECT_NE(whatOf([&] { chooseSideInputs(arcOf("B|C", {})); }).find("no side-input vector sensitizes"),
            std::string::npos);
  EXPECT_NE(whatOf([&] { chooseSideInputs(arcOf("A|Q", {})); }).find("'Q'"), std::string::npos);
  EXPECT_NE(whatOf([&] { chooseSideInputs(arcOf("A", {}, "B", "three_state_enable")); })
                .find("only combinational arcs are built"),
            std::string::npos);
}

// ---- The kit's shipped files ----------------------------------------------------------------------

TEST(IndependentLiberty, KitArcs) {
  // hd or4_2 A->X at tt: no when, one sensitizing vector.
  const auto hd = kitArc("hd", "tt", "or4_2", "A", "X");
  EXPECT_EQ(hd.function, "(A) | (B) | (C) | (D)");
  EXPECT_DOUBLE_EQ(hd.derate, 1.0);
  EXPECT_DOUBLE_EQ(hd.thresholds.rise.slew_lower, 0.2);
  EXPECT_DOUBLE_EQ(hd.thresholds.fall.slew_upper, 0.8);
  EXPECT_EQ(hd.time_unit, "1ns");
  ASSERT_EQ(hd.timing.size(), 1u);
  EXPECT_FALSE(hd.timing[0].has_when);
  auto c = chooseSideInputs(hd);
  EXPECT_EQ(c.text(), "B=0 C=0 D=0");
  EXPECT_EQ(c.sense, Sense::positive_unate);
  // hdll (gzip): its when, its derate 0.75.
  const auto hdll = kitArc("hdll", "tt", "or4_2", "A", "X");
  EXPECT_DOUBLE_EQ(hdll.derate, 0.75);
  ASSERT_EQ(hdll.timing.size(), 1u);
  EXPECT_EQ(hdll.timing[0].when, "(!B&!C&!D)");
  c = chooseSideInputs(hdll);
  EXPECT_EQ(c.text(), "B=0 C=0 D=0");
  EXPECT_EQ(c.when, "(!B&!C&!D)");
  EXPECT_EQ(c.sense, Sense::positive_unate);
  // ss and ff of both libraries have the same choice.
  for (const char* lib : {"hd", "hdll"})
    for (const char* corner : {"ss", "ff"})
      EXPECT_EQ(chooseSideInputs(kitArc(lib, corner, "or4_2", "A", "X")).text(), "B=0 C=0 D=0")
          << lib << " " << corner;
  // inv_8: no side input, negative.
  c = chooseSideInputs(kitArc("hd", "tt", "inv_8", "A", "Y"));
  EXPECT_EQ(c.text(), "-");
  EXPECT_EQ(c.sense, Sense::negative_unate);
  // nor4_2 A->Y: B=C=D=0, negative.
  c = chooseSideInputs(kitArc("hd", "tt", "nor4_2", "A", "Y"));
  EXPECT_EQ(c.text(), "B=0 C=0 D=0");
  EXPECT_EQ(c.sense, Sense::negative_unate);
  // a211oi_1 A1->Y: one vector (A2=1, B1=C1=0).
  c = chooseSideInputs(kitArc("hd", "tt", "a211oi_1", "A1", "Y"));
  EXPECT_EQ(c.text(), "A2=1 B1=0 C1=0");
  EXPECT_EQ(c.sense, Sense::negative_unate);
  // ebufn_2 A->Z: the output enabled (three_state "(TE_B)" false).
  c = chooseSideInputs(kitArc("hd", "tt", "ebufn_2", "A", "Z"));
  EXPECT_EQ(c.text(), "TE_B=0");
  EXPECT_EQ(c.sense, Sense::positive_unate);
  // Not built here: the worst vector of mux2_1 A0 (A1 either) and of xor2_1 in hd (two groups, no
  // when); the two when groups of hdll xor2_1; the three-state arc TE_B->Z.
  for (const auto& [lib, cell, rel, out, what] :
       {std::tuple{"hd", "mux2_1", "A0", "X", "the worst-vector choice is not built"},
        std::tuple{"hd", "a211oi_1", "B1", "Y", "the worst-vector choice is not built"},
        std::tuple{"hd", "xor2_1", "A", "X", "the worst-vector choice is not built"},
        std::tuple{"hdll", "xor2_1", "A", "X", "allowed by the when of 2 timing group(s)"},
        std::tuple{"hd", "ebufn_2", "TE_B", "Z", "only combinational arcs are built"}}) {
    const std::string w = whatOf([&] { chooseSideInputs(kitArc(lib, "tt", cell, rel, out)); });
    EXPECT_NE(w.find(what), std::string::npos) << lib << " " << cell << ": " << w;
  }
}

TEST(IndependentLiberty, GzipFileReadAndCutStreamFails) {
  const auto files = findKitFiles(pdkRoot(), "hdll", cornerOf("tt"));
  ASSERT_EQ(files.liberty.substr(files.liberty.size() - 3), ".gz") << files.liberty;
  const std::string text = readLibertyFile(files.liberty);
  EXPECT_EQ(text.rfind("library (\"sky130_fd_sc_hdll__tt_025C_1v80\")", 0), 0u);
  EXPECT_THROW(readLibertyFile(files.liberty + ".nokit"), gbw::Error);
  // A plain file reads as it is.
  EXPECT_EQ(readLibertyFile(kCases + "/tiny_cell.lib"), readText(kCases + "/tiny_cell.lib"));
  // The first half of the gzip stream: an error, never a short text.
  const std::string gz = readText(files.liberty);
  const std::string dir = std::string(GBW_TEST_RUN_DIR);
  std::filesystem::create_directories(dir);
  const std::string cut = dir + "/cut.lib.gz";
  gbw::independent::test::writeText(cut, gz.substr(0, gz.size() / 2));
  const std::string w = whatOf([&] { readLibertyFile(cut); });
  EXPECT_NE(w.find(cut), std::string::npos) << w;
}
