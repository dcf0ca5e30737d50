// Issue 8 in the independent check: its own enumeration of the candidate side-input vectors of a
// timing group (liberty_scan.h: senseGroups, on the functions of hd mux2_1, a211oi_1 and xor2_1 and
// on the kit's files), the choice of a group by --sense, the per-output-edge vectors of
// --side-rise / --side-fall and their checks, the run rows, the file of --vectors (writer, reader,
// a run with a stand-in for ngspice), --pin-side of the pin-capacitance mode, and the deck of the
// split arc hd xor2_1 A>X.neg.
#include <gtest/gtest.h>

#include <filesystem>
#include <regex>
#include <string>
#include <vector>

#include "core/error.h"
#include "fake_run.h"
#include "signoff/independent/cdl.h"
#include "signoff/independent/independent.h"
#include "signoff/independent/kit_files.h"
#include "signoff/independent/liberty_scan.h"
#include "signoff/independent/pin_cap.h"
#include "signoff/independent/vectors.h"
#include "test_util.h"

namespace fs = std::filesystem;
using namespace gbw::independent;
using namespace gbw::independent::test;

namespace {

const std::string kCases = GBW_CASES_DIR;

// A made-up arc with the shipped function and groups (timing_sense of each; no `when` unless
// given).
ShippedArc madeUp(const std::vector<std::string>& inputs, const std::string& related,
                  const std::string& function, const std::vector<std::string>& senses,
                  const std::vector<std::string>& whens = {}) {
  ShippedArc a;
  a.source = "made-up.lib";
  a.cell = "c";
  a.inputs = inputs;
  a.related = related;
  a.output = "X";
  a.function = function;
  for (std::size_t k = 0; k < senses.size(); ++k) {
    ShippedTiming t;
    t.line = static_cast<int>(10 * (k + 1));
    t.timing_type = "combinational";
    t.timing_sense = senses[k];
    if (k < whens.size() && !whens[k].empty()) {
      t.has_when = true;
      t.when = whens[k];
    }
    a.timing.push_back(t);
  }
  return a;
}

const std::string kMux = "(A0&!S) | (A1&S)";
const std::string kA211oi = "(!A1&!B1&!C1) | (!A2&!B1&!C1)";
const std::string kXor = "(A&!B) | (!A&B)";

std::vector<std::string> texts(const std::vector<SideVector>& v) {
  std::vector<std::string> out;
  for (const auto& x : v) out.push_back(x.text());
  return out;
}

ShippedArc kitArc(const std::string& cell, const std::string& related, const std::string& output) {
  const auto files = findKitFiles(pdkRoot(), "hd", cornerOf("tt"));
  return scanShippedLiberty(readLibertyFile(files.liberty), files.liberty, fullCellName("hd", cell), related,
                            output);
}

const std::string* str(const std::string& s) { return &s; }

}  // namespace

// ---- Candidate enumeration -------------------------------------------------------------------------

TEST(IndependentVectors, CandidatesOfMuxA211oiXorFunctions) {
  // mux2_1 A0>X: S=0, A1 either, in binary count order over A1, S (A1 the high bit).
  auto g = senseGroups(madeUp({"A0", "A1", "S"}, "A0", kMux, {"positive_unate"}));
  ASSERT_EQ(g.size(), 1u);
  EXPECT_EQ(g[0].sense, Sense::positive_unate);
  EXPECT_EQ(texts(g[0].candidates), (std::vector<std::string>{"A1=0 S=0", "A1=1 S=0"}));
  // A1>X: S=1, A0 either.
  g = senseGroups(madeUp({"A0", "A1", "S"}, "A1", kMux, {"positive_unate"}));
  EXPECT_EQ(texts(g[0].candidates), (std::vector<std::string>{"A0=0 S=1", "A0=1 S=1"}));
  // S>X: two groups, one vector each; positive first whatever the file order.
  for (const auto& order : {std::vector<std::string>{"positive_unate", "negative_unate"},
                            std::vector<std::string>{"negative_unate", "positive_unate"}}) {
    g = senseGroups(madeUp({"A0", "A1", "S"}, "S", kMux, order));
    ASSERT_EQ(g.size(), 2u);
    EXPECT_EQ(g[0].sense, Sense::positive_unate);
    EXPECT_EQ(texts(g[0].candidates), (std::vector<std::string>{"A0=0 A1=1"}));
    EXPECT_EQ(g[1].sense, Sense::negative_unate);
    EXPECT_EQ(texts(g[1].candidates), (std::vector<std::string>{"A0=1 A1=0"}));
    EXPECT_EQ(texts(pinCandidates(madeUp({"A0", "A1", "S"}, "S", kMux, order))),
              (std::vector<std::string>{"A0=0 A1=1", "A0=1 A1=0"}));
  }
  // a211oi_1 B1>Y: A1 A2 in 00, 01, 10 (not 11), C1 low; A1>Y one vector.
  g = senseGroups(madeUp({"A1", "A2", "B1", "C1"}, "B1", kA211oi, {"negative_unate"}));
  EXPECT_EQ(g[0].sense, Sense::negative_unate);
  EXPECT_EQ(texts(g[0].candidates),
            (std::vector<std::string>{"A1=0 A2=0 C1=0", "A1=0 A2=1 C1=0", "A1=1 A2=0 C1=0"}));
  g = senseGroups(madeUp({"A1", "A2", "B1", "C1"}, "A1", kA211oi, {"negative_unate"}));
  EXPECT_EQ(texts(g[0].candidates), (std::vector<std::string>{"A2=1 B1=0 C1=0"}));
  // xor2_1 A>X: positive under B=0, negative under B=1.
  g = senseGroups(madeUp({"A", "B"}, "A", kXor, {"positive_unate", "negative_unate"}));
  EXPECT_EQ(texts(g[0].candidates), (std::vector<std::string>{"B=0"}));
  EXPECT_EQ(texts(g[1].candidates), (std::vector<std::string>{"B=1"}));
  // No side input: "none".
  g = senseGroups(madeUp({"A"}, "A", "!A", {"negative_unate"}));
  EXPECT_EQ(texts(g[0].candidates), (std::vector<std::string>{"none"}));
  // With when: the vectors it allows.
  g = senseGroups(madeUp({"A", "B"}, "A", kXor, {"positive_unate", "negative_unate"}, {"!B", "B"}));
  EXPECT_EQ(texts(g[0].candidates), (std::vector<std::string>{"B=0"}));
  EXPECT_EQ(g[0].whens, "\"!B\"");
}

TEST(IndependentVectors, GroupsThatCannotBeBuiltThrow) {
  auto what = [](const ShippedArc& a) { return whatOf([&] { senseGroups(a); }); };
  // A group whose sense no vector has; a when allowing the other sense; non_unate; no sense with
  // two groups; a single group without sense whose vectors give both senses.
  EXPECT_NE(what(madeUp({"A", "B"}, "A", "A|B", {"negative_unate"})).find("no side-input vector sensitizes A as negative_unate"),
            std::string::npos);
  EXPECT_NE(what(madeUp({"A", "B"}, "A", kXor, {"positive_unate", "negative_unate"}, {"B", "!B"}))
                .find("under which A is negative_unate, not the group's positive_unate"),
            std::string::npos);
  EXPECT_NE(what(madeUp({"A", "B"}, "A", kXor, {"non_unate"})).find("timing_sense 'non_unate'"), std::string::npos);
  EXPECT_NE(what(madeUp({"A", "B"}, "A", kXor, {"", "negative_unate"})).find("needs each group's sense"),
            std::string::npos);
  EXPECT_NE(what(madeUp({"A", "B"}, "A", kXor, {""})).find("give both senses"), std::string::npos);
  // A single group without sense: the sense of its vectors.
  const auto g = senseGroups(madeUp({"A", "B"}, "A", "!(A&B)", {""}));
  EXPECT_EQ(g[0].sense, Sense::negative_unate);
  EXPECT_EQ(texts(g[0].candidates), (std::vector<std::string>{"B=1"}));
}

// ---- --sense and the arc name ----------------------------------------------------------------------

TEST(IndependentVectors, SenseSelectsTheGroupAndNamesTheArc) {
  const ShippedArc xorA = madeUp({"A", "B"}, "A", kXor, {"positive_unate", "negative_unate"});
  ArcSides s = chooseArcSides(xorA, "negative_unate", nullptr, nullptr);
  EXPECT_EQ(s.name, "A>X.neg");
  EXPECT_TRUE(s.split);
  EXPECT_EQ(s.sense, Sense::negative_unate);
  EXPECT_EQ(s.rise.text(), "B=1");
  EXPECT_EQ(s.fall.text(), "B=1");
  s = chooseArcSides(xorA, "positive_unate", nullptr, nullptr);
  EXPECT_EQ(s.name, "A>X.pos");
  EXPECT_EQ(s.rise.text(), "B=0");
  // Required with several groups; refused when it names no group; a garbled sense.
  EXPECT_NE(whatOf([&] { chooseArcSides(xorA, "", nullptr, nullptr); }).find("give --sense"), std::string::npos);
  const ShippedArc muxA0 = madeUp({"A0", "A1", "S"}, "A0", kMux, {"positive_unate"});
  const std::string w = whatOf([&] { chooseArcSides(muxA0, "negative_unate", nullptr, nullptr); });
  EXPECT_NE(w.find("--sense negative_unate names no timing group of A0 (its groups: positive_unate)"),
            std::string::npos)
      << w;
  EXPECT_NE(whatOf([&] { chooseArcSides(xorA, "positive", nullptr, nullptr); }).find("option --sense"),
            std::string::npos);
  // One group: "A>X" with or without a matching --sense.
  const ShippedArc nor = madeUp({"A", "B"}, "A", "!(A|B)", {"negative_unate"});
  EXPECT_EQ(chooseArcSides(nor, "", nullptr, nullptr).name, "A>X");
  EXPECT_EQ(chooseArcSides(nor, "negative_unate", nullptr, nullptr).name, "A>X");
  EXPECT_FALSE(chooseArcSides(nor, "", nullptr, nullptr).split);
}

// ---- --side-rise / --side-fall -------------------------------------------------------------------

TEST(IndependentVectors, SideVectorsPerOutputEdge) {
  const ShippedArc muxA0 = madeUp({"A0", "A1", "S"}, "A0", kMux, {"positive_unate"});
  // Several candidates without the options: an error naming them.
  const std::string w = whatOf([&] { chooseArcSides(muxA0, "", nullptr, nullptr); });
  EXPECT_NE(w.find("several sensitizing vectors (A1=0 S=0; A1=1 S=0)"), std::string::npos) << w;
  EXPECT_NE(w.find("--side-rise and --side-fall"), std::string::npos) << w;
  // Given: each output edge its own; any order of the pins reads the same.
  ArcSides s = chooseArcSides(muxA0, "", str("A1=1 S=0"), str("S=0 A1=0"));
  EXPECT_EQ(s.rise.text(), "A1=1 S=0");
  EXPECT_EQ(s.fall.text(), "A1=0 S=0");
  EXPECT_EQ(s.candidates.size(), 2u);
  // Positive: a rising input gives the output rise.
  EXPECT_EQ(s.ofInputEdge(true).text(), "A1=1 S=0");
  EXPECT_EQ(s.ofInputEdge(false).text(), "A1=0 S=0");
  // Negative (a211oi_1 B1): the output rise comes from the input fall.
  const ShippedArc b1 = madeUp({"A1", "A2", "B1", "C1"}, "B1", kA211oi, {"negative_unate"});
  s = chooseArcSides(b1, "", str("A1=0 A2=1 C1=0"), str("A1=1 A2=0 C1=0"));
  EXPECT_EQ(s.ofInputEdge(false).text(), "A1=0 A2=1 C1=0");
  EXPECT_EQ(s.ofInputEdge(true).text(), "A1=1 A2=0 C1=0");
  // Bad vectors: not sensitizing, wrong sense, unknown pin, garbled, missing, twice, level, the
  // related pin, "none" with side inputs, one option without the other.
  struct Bad {
    const ShippedArc* arc;
    std::string sense, rise, fall, what;
  };
  const ShippedArc muxS = madeUp({"A0", "A1", "S"}, "S", kMux, {"positive_unate", "negative_unate"});
  const std::vector<Bad> bad = {
      {&muxA0, "", "A1=0 S=1", "A1=0 S=0", "option --side-rise: the vector A1=0 S=1 of c A0>X does not sensitize A0"},
      {&muxA0, "", "A1=0 S=0", "A1=1 S=1", "option --side-fall: the vector A1=1 S=1 of c A0>X does not sensitize A0"},
      {&muxS, "positive_unate", "A0=1 A1=0", "A0=0 A1=1", "sensitizes S as negative_unate, not as the group's positive_unate"},
      {&muxS, "negative_unate", "A0=1 A1=0", "A0=0 A1=1", "sensitizes S as positive_unate, not as the group's negative_unate"},
      {&muxA0, "", "A1=0 Q=0", "A1=0 S=0", "'Q' is not an input pin of the cell"},
      {&muxA0, "", "A1=0,S=0", "A1=0 S=0", "is not PIN=0 or PIN=1"},
      {&muxA0, "", "A1=0 S", "A1=0 S=0", "'S' is not PIN=0 or PIN=1"},
      {&muxA0, "", "A1=0 S=01", "A1=0 S=0", "is not PIN=0 or PIN=1"},
      {&muxA0, "", "A1=0 S=x", "A1=0 S=0", "the level must be 0 or 1"},
      {&muxA0, "", "A1=0", "A1=0 S=0", "the side input S is missing"},
      {&muxA0, "", "A1=0 S=0 S=0", "A1=0 S=0", "'S' given twice"},
      {&muxA0, "", "A0=1 A1=0 S=0", "A1=0 S=0", "'A0' is the related pin"},
      {&muxA0, "", "", "A1=0 S=0", "empty"},
      {&muxA0, "", "none", "A1=0 S=0", "'none', but the arc has side inputs"},
  };
  for (const auto& b : bad) {
    const std::string m = whatOf([&] { chooseArcSides(*b.arc, b.sense, &b.rise, &b.fall); });
    EXPECT_NE(m.find(b.what), std::string::npos) << "'" << b.rise << "' / '" << b.fall << "': " << m;
  }
  EXPECT_NE(whatOf([&] { chooseArcSides(muxA0, "", str("A1=0 S=0"), nullptr); }).find("together"),
            std::string::npos);
  // One candidate: may be given and must equal it.
  const ShippedArc nor = madeUp({"A", "B"}, "A", "!(A|B)", {"negative_unate"});
  EXPECT_EQ(chooseArcSides(nor, "", str("B=0"), str("B=0")).rise.text(), "B=0");
  EXPECT_NE(whatOf([&] { chooseArcSides(nor, "", str("B=1"), str("B=0")); }).find("does not sensitize A"),
            std::string::npos);
  // A vector the group's when does not allow.
  const ShippedArc whenA0 = madeUp({"A0", "A1", "S"}, "A0", kMux, {"positive_unate"}, {"!A1&!S"});
  EXPECT_NE(whatOf([&] { chooseArcSides(whenA0, "", str("A1=1 S=0"), str("A1=0 S=0")); })
                .find("is not a candidate of the group (A1=0 S=0, when \"!A1&!S\")"),
            std::string::npos);
  // No side input: "none" only.
  const ShippedArc inv = madeUp({"A"}, "A", "!A", {"negative_unate"});
  EXPECT_EQ(chooseArcSides(inv, "", str("none"), str("none")).rise.text(), "none");
  EXPECT_NE(whatOf([&] { chooseArcSides(inv, "", str("B=0"), str("none")); }).find("'B' is not an input pin"),
            std::string::npos);
}

// ---- The kit's cells -------------------------------------------------------------------------------

TEST(IndependentVectors, KitCandidates) {
  const auto muxA0 = kitArc("mux2_1", "A0", "X");
  EXPECT_EQ(texts(chooseArcSides(muxA0, "", str("A1=1 S=0"), str("A1=0 S=0")).candidates),
            (std::vector<std::string>{"A1=0 S=0", "A1=1 S=0"}));
  const auto muxS = kitArc("mux2_1", "S", "X");
  ASSERT_EQ(muxS.timing.size(), 2u);
  auto s = chooseArcSides(muxS, "positive_unate", nullptr, nullptr);
  EXPECT_EQ(s.name, "S>X.pos");
  EXPECT_EQ(s.rise.text(), "A0=0 A1=1");
  s = chooseArcSides(muxS, "negative_unate", nullptr, nullptr);
  EXPECT_EQ(s.name, "S>X.neg");
  EXPECT_EQ(s.rise.text(), "A0=1 A1=0");
  EXPECT_EQ(texts(senseGroups(kitArc("a211oi_1", "B1", "Y"))[0].candidates),
            (std::vector<std::string>{"A1=0 A2=0 C1=0", "A1=0 A2=1 C1=0", "A1=1 A2=0 C1=0"}));
  EXPECT_EQ(texts(senseGroups(kitArc("a211oi_1", "C1", "Y"))[0].candidates),
            (std::vector<std::string>{"A1=0 A2=0 B1=0", "A1=0 A2=1 B1=0", "A1=1 A2=0 B1=0"}));
  for (const char* pin : {"A", "B"}) {
    const auto x = kitArc("xor2_1", pin, "X");
    const std::string other = std::string(pin) == "A" ? "B" : "A";
    EXPECT_EQ(chooseArcSides(x, "positive_unate", nullptr, nullptr).rise.text(), other + "=0");
    EXPECT_EQ(chooseArcSides(x, "negative_unate", nullptr, nullptr).fall.text(), other + "=1");
  }
  EXPECT_EQ(chooseArcSides(kitArc("nor4_2", "A", "Y"), "", nullptr, nullptr).rise.text(), "B=0 C=0 D=0");
  EXPECT_EQ(chooseArcSides(kitArc("inv_8", "A", "Y"), "", nullptr, nullptr).rise.text(), "none");
  EXPECT_EQ(chooseArcSides(kitArc("or4_2", "A", "X"), "", nullptr, nullptr).name, "A>X");
}

// The split arc hd xor2_1 A>X.neg at tt: prepare() with --sense negative_unate, its deck: B tied
// high on both input edges, the output rise (cell_rise) measured on the falling input.
TEST(IndependentVectors, KitXorNegativeDeck) {
  const FakeRun f = fakeSetup("vectors_xor_deck");
  Config c;
  c.library = "hd";
  c.cell = "xor2_1";
  c.corner = "tt";
  c.related = "A";
  c.output = "X";
  c.sense = "negative_unate";
  c.samples = kFakeCases + "/tiny_samples.tsv";
  c.points = f.points.string();
  c.pdk_root = pdkRoot();
  Prepared p = prepare(c);
  EXPECT_EQ(p.arc, "A>X.neg");
  EXPECT_EQ(p.side_inputs, "B=1");
  EXPECT_EQ(p.side_inputs_rise, "B=1");
  EXPECT_EQ(p.side_inputs_fall, "B=1");
  EXPECT_EQ(p.candidates, 1u);
  EXPECT_EQ(p.deck.sense, Sense::negative_unate);
  EXPECT_FALSE(p.deck.split_ties);
  const std::string rows = formatRunRows(p);
  EXPECT_NE(rows.find("run\tarc\tA>X.neg\n"), std::string::npos) << rows;
  EXPECT_NE(rows.find("run\tsense\tnegative_unate\nrun\tside_inputs_rise\tB=1\nrun\tside_inputs_fall\tB=1\n"),
            std::string::npos)
      << rows;
  SampleSet zero;
  for (const auto& d : p.cell.devices) zero.devices.push_back(d.name);
  zero.ids = {"0"};
  zero.z = {std::vector<double>(zero.devices.size(), 0.0)};
  p.deck.nfet_copy_path = "/run/n.spice";
  p.deck.pfet_copy_path = "/run/p.spice";
  const Deck d = writeDeck(p.cell, zero, 0, 1, p.points, {0}, p.deck, 0, "", {}, {Edge::rise, Edge::fall});
  // Ports of xor2_1: A B VGND VNB VPB VPWR X.
  ASSERT_EQ(p.cell.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "X"}));
  EXPECT_NE(d.text.find("\nXs0_p0_r i_s0_p0_r vdd 0 0 vdd vdd o_s0_p0_r "), std::string::npos) << d.text;
  EXPECT_NE(d.text.find("\nXs0_p0_f i_s0_p0_f vdd 0 0 vdd vdd o_s0_p0_f "), std::string::npos) << d.text;
  EXPECT_NE(d.text.find("* Side inputs: B=1.\n"), std::string::npos);
  EXPECT_TRUE(std::regex_search(d.text, std::regex("\n\\.meas tran cr_s0_p0 TRIG v\\(i_s0_p0_f\\) VAL=\\S+ FALL=1 "
                                                   "TARG v\\(o_s0_p0_f\\) VAL=\\S+ RISE=1\n")))
      << d.text;
  // Without --sense: refused, naming both groups.
  c.sense = "";
  EXPECT_NE(whatOf([&] { prepare(c); }).find("2 timing groups (positive_unate, negative_unate): give --sense"),
            std::string::npos);
}

// ---- A deck whose two output edges run at different vectors --------------------------------------

TEST(IndependentVectors, SplitTiesPerInputEdgeInTheDeck) {
  CellNetlist cell;
  cell.name = "c";
  cell.ports = {"A", "B", "VGND", "VPWR", "Y"};
  CellDevice dv;
  dv.name = "XMN0";
  dv.model = kNfet;
  dv.d = "Y";
  dv.g = "A";
  dv.s = "VGND";
  dv.b = "VGND";
  cell.devices = {dv};
  SampleSet s;
  s.devices = {"XMN0"};
  s.ids = {"0"};
  s.z = {{0.0}};
  Point pt;
  pt.name = "g0_0";
  pt.slew_ns = 0.01;
  pt.load_pf = 0.001;
  DeckOptions o;
  o.model_lib = "/k/sky130.lib.spice";
  o.section = "tt";
  o.related = "A";
  o.output = "Y";
  o.sense = Sense::negative_unate;
  o.power = {"VPWR"};
  o.ground = {"VGND"};
  o.kit_devices = true;
  o.ties = {{"B", 1}};       // rising input: the output fall (cell_fall)
  o.split_ties = true;
  o.fall_ties = {{"B", 0}};  // falling input: the output rise (cell_rise)
  const Deck d = writeDeck(cell, s, 0, 1, {pt}, {0}, o, 0, "", {}, {Edge::rise, Edge::fall});
  EXPECT_NE(d.text.find("\nXs0_p0_r i_s0_p0_r vdd 0 vdd o_s0_p0_r c__s0\n"), std::string::npos) << d.text;
  EXPECT_NE(d.text.find("\nXs0_p0_f i_s0_p0_f 0 0 vdd o_s0_p0_f c__s0\n"), std::string::npos) << d.text;
  EXPECT_NE(d.text.find("* Side inputs per input edge: rise B=1 (output fall), fall B=0 (output rise).\n"),
            std::string::npos)
      << d.text;
  // A falling-input vector that leaves a port open fails naming the edge.
  o.fall_ties.clear();
  EXPECT_NE(whatOf([&] { writeDeck(cell, s, 0, 1, {pt}, {0}, o, 0, "", {}, {Edge::rise, Edge::fall}); })
                .find("on the fall input edge"),
            std::string::npos);
}

// ---- The --vectors file --------------------------------------------------------------------------

namespace {

VectorsFile sampleVectorsFile() {
  VectorsFile f;
  f.run = {{"cell", "sky130_fd_sc_hd__mux2_1"},
           {"arc", "A0>X"},
           {"corner", "tt"},
           {"sense", "positive_unate"},
           {"candidates", "2"}};
  double x = 0.05;
  for (const Edge e : {Edge::rise, Edge::fall})
    for (const char* v : {"A1=0 S=0", "A1=1 S=0"})
      for (const auto& ij : kVectorCheckPoints) {
        f.rows.push_back({e, v, std::to_string(ij[0]) + "_" + std::to_string(ij[1]), x});
        x += 0.0123456789012;
      }
  return f;
}

}  // namespace

TEST(IndependentVectors, VectorsFileWriterAndReader) {
  const VectorsFile f = sampleVectorsFile();
  const std::string text = formatVectors(f, {"a comment"});
  EXPECT_EQ(text.rfind("# a comment\nrun\tcell\tsky130_fd_sc_hd__mux2_1\nrun\tarc\tA0>X\nrun\tcorner\ttt\n"
                       "run\tsense\tpositive_unate\nrun\tcandidates\t2\nedge\tvector\tpoint\tdelay_ns\n"
                       "rise\tA1=0 S=0\t0_0\t0.05\n",
                       0),
            0u)
      << text;
  const VectorsFile back = parseVectors(text, "v.tsv");
  ASSERT_EQ(back.rows.size(), 20u);
  EXPECT_EQ(back.run, f.run);
  for (std::size_t k = 0; k < 20; ++k) {
    EXPECT_EQ(back.rows[k].edge, f.rows[k].edge);
    EXPECT_EQ(back.rows[k].vector, f.rows[k].vector);
    EXPECT_EQ(back.rows[k].point, f.rows[k].point);
    EXPECT_NEAR(back.rows[k].delay_ns, f.rows[k].delay_ns, 1e-11 * f.rows[k].delay_ns);  // 12 digits written
  }
  EXPECT_EQ(back.need("arc"), "A0>X");
  // Garbled or missing lines fail naming the line or what is missing.
  auto edit = [&](const std::string& from, const std::string& to) {
    std::string t = text;
    const auto p = t.find(from);
    EXPECT_NE(p, std::string::npos) << from;
    t.replace(p, from.size(), to);
    return t;
  };
  struct Case {
    std::string text, what;
  };
  const std::vector<Case> cases = {
      {edit("rise\tA1=0 S=0\t3_3\t", "rise\tA1=0 S=0\t3_3\tx"), "line 9: delay_ns 'x0."},
      {edit("rise\tA1=0 S=0\t3_3\t", "rise\tA1=0 S=0\t3_3 "), "line 9: 3 fields, expected 4"},
      {edit("rise\tA1=0 S=0\t3_3\t", "up\tA1=0 S=0\t3_3\t"), "edge 'up' is not rise or fall"},
      {edit("rise\tA1=0 S=0\t3_3\t", "rise\tA1=0 S=0\tg3_3\t"), "point 'g3_3' is not i_j"},
      {edit("rise\tA1=0 S=0\t3_3\t", "rise\t\t3_3\t"), "empty vector"},
      {edit("rise\tA1=0 S=0\t3_3\t", "rise\tA1=0 S=0\t0_0\t"), "rise A1=0 S=0 0_0 given twice"},
      {edit("rise\tA1=0 S=0\t3_3\t0.06", "rise\tA1=0 S=0\t3_3\t-0.06"), "is not a number > 0"},
      {edit("run\tcorner\ttt\n", ""), "run row 'sense' where 'corner' was expected"},
      {edit("run\tcandidates\t2\n", "run\tcandidates\t3\n"), "2 vectors in the rows, run candidates 3"},
      {edit("edge\tvector\tpoint\tdelay_ns\n", "edge\tvector\tpoint\tdelay\n"), "the header 'edge<TAB>vector"},
      {edit("edge\tvector\tpoint\tdelay_ns\n", ""), "the header 'edge<TAB>vector"},
      {edit("rise\tA1=0 S=0\t0_0\t0.05\n", "rise\tA1=0 S=0\t0_0\t0.05\nrun\tx\ty\n"), "a run row after the header"},
      {edit("rise\tA1=0 S=0\t3_3\t", "rise\tA1=0 S=0\t3_4\t"), "no row for output edge rise, vector A1=0 S=0, point 3_3"},
      {text.substr(0, text.find("rise\tA1=0 S=0\t6_0")), "no row for output edge rise, vector A1=0 S=0, point 6_0"},
      {"", "no run row 'cell'"},
  };
  for (const auto& k : cases) {
    const std::string w = whatOf([&] { parseVectors(k.text, "v.tsv"); });
    EXPECT_NE(w.find(k.what), std::string::npos) << "expected '" << k.what << "', got: " << w;
    EXPECT_NE(w.find("v.tsv"), std::string::npos) << w;
  }
}

TEST(IndependentVectors, CheckPointsOfTheShippedGrid) {
  const std::vector<double> s = {1, 2, 3, 4, 5, 6, 7}, l = {10, 20, 30, 40, 50, 60, 70};
  const auto p = vectorCheckPoints(s, l, "g");
  ASSERT_EQ(p.size(), 5u);
  const char* names[] = {"0_0", "3_3", "6_6", "0_6", "6_0"};
  const double slews[] = {1, 4, 7, 1, 7}, loads[] = {10, 40, 70, 70, 10};
  for (int k = 0; k < 5; ++k) {
    EXPECT_EQ(p[k].name, names[k]);
    EXPECT_EQ(p[k].slew_ns, slews[k]);
    EXPECT_EQ(p[k].load_pf, loads[k]);
  }
  EXPECT_NE(whatOf([&] { vectorCheckPoints({1, 2, 3, 4, 5, 6}, l, "g"); }).find("6 slews and 7 loads"),
            std::string::npos);
  EXPECT_NE(whatOf([&] { vectorCheckPoints(s, {1, 2, 3, 4, 5, 6}, "g"); }).find("7 slews and 6 loads"),
            std::string::npos);
}

// ---- The command line on the made-up cell with two candidate vectors -----------------------------

namespace {

// tiny_cell.lib with Y = !A (written "(!A&!B) | (!A&B)"): A's group (negative_unate) has two
// candidates, B=0 and B=1. With `xor`: Y = A xor B and A's group twice (positive_unate and
// negative_unate).
std::string twoVectorLib(const fs::path& dir, bool xorCell = false) {
  std::string t = readText(kFakeCases + "/tiny_cell.lib");
  const std::string f = "function : \"(!A) | (!B)\";";
  t.replace(t.find(f), f.size(), xorCell ? "function : \"(A&!B) | (!A&B)\";" : "function : \"(!A&!B) | (!A&B)\";");
  if (xorCell) {
    const auto b = t.find("            timing () {\n                cell_fall");
    const std::string endMark = "timing_type : \"combinational\";\n            }\n";
    const auto e = t.find(endMark, b) + endMark.size();
    std::string g = t.substr(b, e - b);
    g.replace(g.find("negative_unate"), 14, "positive_unate");
    t.insert(e, g);
  }
  const fs::path p = dir / (xorCell ? "xor_cell.lib" : "two_vector.lib");
  writeText(p.string(), t);
  return p.string();
}

std::string withLib(const FakeRun& f, const std::string& lib) {
  std::string a = fakeArgs(f);
  const std::string from = kFakeCases + "/tiny_cell.lib";
  a.replace(a.find(from), from.size(), lib);
  return a;
}

}  // namespace

TEST(IndependentVectors, CliSideRiseSideFallAndRunRows) {
  const FakeRun f = fakeSetup("vectors_cli_sides");
  const std::string lib = twoVectorLib(f.dir);
  // Without the options: refused before any run, naming the candidates.
  Cli r = runIndependent(f, withLib(f, lib));
  EXPECT_NE(r.status, 0);
  EXPECT_NE(r.log.find("several sensitizing vectors (B=0; B=1)"), std::string::npos) << r.log;
  EXPECT_EQ(fakeCalls(f), 0);
  // A bad vector, one option alone, a garbled --sense.
  r = runIndependent(f, withLib(f, lib) + " --side-rise B=2 --side-fall B=0");
  EXPECT_NE(r.log.find("option --side-rise"), std::string::npos) << r.log;
  EXPECT_NE(r.log.find("the level must be 0 or 1"), std::string::npos) << r.log;
  r = runIndependent(f, withLib(f, lib) + " --side-rise B=1");
  EXPECT_NE(r.log.find("options --side-rise and --side-fall are given together"), std::string::npos) << r.log;
  r = runIndependent(f, withLib(f, lib) + " --side-rise B=1 --side-fall B=0 --sense positive");
  EXPECT_NE(r.log.find("option --sense: 'positive' is not one of"), std::string::npos) << r.log;
  EXPECT_EQ(fakeCalls(f), 0);
  // Given: the run rows, the decks' ties per input edge (negative: the output rise, B=1, on the
  // falling input).
  r = runIndependent(f, withLib(f, lib) + " --side-rise B=1 --side-fall B=0");
  ASSERT_EQ(r.status, 0) << r.log;
  const std::string text = readText((f.dir / "independent.tsv").string());
  EXPECT_NE(text.find("run\tarc\tA>Y\n"), std::string::npos) << text;
  EXPECT_NE(text.find("\nrun\tside_inputs\tcell_rise B=1; cell_fall B=0\nrun\tsense\tnegative_unate\n"
                      "run\tside_inputs_rise\tB=1\nrun\tside_inputs_fall\tB=0\npoint\t"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("# arc A>Y: side inputs of the output edges: rise (cell_rise, rise_transition) B=1, "
                      "fall (cell_fall, fall_transition) B=0; candidates of the group (2): B=0; B=1\n"),
            std::string::npos)
      << text;
  // tiny_cell ports: A B VGND VNB VPB VPWR Y; every deck of a rising input ties B low, of a
  // falling input high.
  int rise = 0, fall = 0;
  for (const auto& j : fs::directory_iterator(f.dir / "run")) {
    if (!j.is_directory()) continue;
    for (const auto& e : fs::directory_iterator(j.path())) {
      if (e.path().extension() != ".sp") continue;
      const std::string t = readText(e.path().string());
      const std::regex inst("\nXs\\d+_p\\d+_([rf]) \\S+ (\\S+) ");
      for (auto it = std::sregex_iterator(t.begin(), t.end(), inst);
           it != std::sregex_iterator(); ++it) {
        if ((*it)[1] == "r") {
          EXPECT_EQ((*it)[2], "0") << e.path();
          ++rise;
        } else {
          EXPECT_EQ((*it)[2], "vdd") << e.path();
          ++fall;
        }
      }
    }
  }
  EXPECT_GT(rise, 0);
  EXPECT_GT(fall, 0);
}

TEST(IndependentVectors, CliSenseOfASplitArc) {
  const FakeRun f = fakeSetup("vectors_cli_sense");
  const std::string lib = twoVectorLib(f.dir, true);
  Cli r = runIndependent(f, withLib(f, lib));
  EXPECT_NE(r.log.find("give --sense positive_unate or negative_unate"), std::string::npos) << r.log;
  EXPECT_EQ(fakeCalls(f), 0);
  r = runIndependent(f, withLib(f, lib) + " --sense negative_unate");
  ASSERT_EQ(r.status, 0) << r.log;
  const std::string text = readText((f.dir / "independent.tsv").string());
  EXPECT_NE(text.find("run\tarc\tA>Y.neg\n"), std::string::npos) << text;
  EXPECT_NE(text.find("run\tside_inputs\tB=1\nrun\tsense\tnegative_unate\nrun\tside_inputs_rise\tB=1\n"
                      "run\tside_inputs_fall\tB=1\n"),
            std::string::npos)
      << text;
}

TEST(IndependentVectors, CliVectorsModeWritesEveryEdgeVectorAndPoint) {
  const FakeRun f = fakeSetup("vectors_cli_mode");
  const std::string lib = twoVectorLib(f.dir);
  const std::string out = (f.dir / "vectors.tsv").string();
  const std::string args = " --vectors --library hd --cell tiny_cell --corner tt --related A --output Y --pdk-root " +
                           f.pdk.string() + " --cdl " + kFakeCases + "/tiny_cell.cdl --liberty " + lib +
                           " --kit-devices --jobs 2 --ngspice " + f.fake.string() + " --run-dir " +
                           (f.dir / "run").string() + " --out " + out;
  const Cli r = runIndependent(f, args);
  ASSERT_EQ(r.status, 0) << r.log;
  // Per vector a pilot, a rise and a fall deck.
  EXPECT_EQ(fakeCalls(f), 6);
  const VectorsFile v = parseVectors(readText(out), out);
  EXPECT_EQ(v.need("arc"), "A>Y");
  EXPECT_EQ(v.need("sense"), "negative_unate");
  EXPECT_EQ(v.need("candidates"), "2");
  ASSERT_EQ(v.rows.size(), 20u);
  EXPECT_EQ(v.rows[0].vector, "B=0");
  EXPECT_EQ(v.rows[5].vector, "B=1");
  EXPECT_EQ(v.rows[10].edge, Edge::fall);
  for (const auto& row : v.rows) EXPECT_DOUBLE_EQ(row.delay_ns, 0.05);  // the stand-in's 50 ps
  // --sense naming no group, a garbled sense, a stand-in that fails: no file.
  fs::remove(out);
  Cli bad = runIndependent(f, args + " --sense positive_unate");
  EXPECT_NE(bad.log.find("--sense positive_unate names no timing group of A"), std::string::npos) << bad.log;
  bad = runIndependent(f, args + " --sense up");
  EXPECT_NE(bad.log.find("option --sense: 'up'"), std::string::npos) << bad.log;
  std::string failing = args;
  failing.replace(failing.find(f.fake.string()), f.fake.string().size(), "/bin/false");
  bad = runIndependent(f, failing);
  EXPECT_NE(bad.status, 0);
  EXPECT_NE(bad.log.find("ended with exit status 1"), std::string::npos) << bad.log;
  EXPECT_FALSE(fs::exists(out));
}

// ---- --pin-side ------------------------------------------------------------------------------------

TEST(IndependentVectors, PinSideParsing) {
  PinSide p = parsePinSide("S rise A0=0 A1=1");
  EXPECT_EQ(p.pin, "S");
  EXPECT_EQ(p.edge, Edge::rise);
  EXPECT_EQ(p.vector, "A0=0 A1=1");
  p = parsePinSide("  A  fall   none ");
  EXPECT_EQ(p.pin, "A");
  EXPECT_EQ(p.edge, Edge::fall);
  EXPECT_EQ(p.vector, "none");
  EXPECT_NE(whatOf([] { parsePinSide("S rise"); }).find("is not 'PIN rise|fall VECTOR'"), std::string::npos);
  EXPECT_NE(whatOf([] { parsePinSide(""); }).find("option --pin-side"), std::string::npos);
  EXPECT_NE(whatOf([] { parsePinSide("S up A0=0 A1=1"); }).find("the edge 'up' is not rise or fall"),
            std::string::npos);
}

TEST(IndependentVectors, PinSidePerPinAndInputEdge) {
  const FakeRun f = fakeSetup("vectors_pin_side");
  PinCapConfig c;
  c.library = "hd";
  c.cell = "tiny_cell";
  c.corner = "tt";
  c.samples = kFakeCases + "/tiny_samples.tsv";
  c.pdk_root = f.pdk.string();
  c.cdl = kFakeCases + "/tiny_cell.cdl";
  c.liberty = twoVectorLib(f.dir);
  c.pins = {"A"};
  c.kit_devices = true;
  // Two candidates: an error naming them, for each edge not given.
  std::string w = whatOf([&] { preparePinCap(c); });
  EXPECT_NE(w.find("pin A rise: several sensitizing vectors (B=0; B=1)"), std::string::npos) << w;
  c.pin_sides = {"A rise B=1"};
  w = whatOf([&] { preparePinCap(c); });
  EXPECT_NE(w.find("pin A fall: several sensitizing vectors (B=0; B=1)"), std::string::npos) << w;
  c.pin_sides = {"A rise B=1", "A fall B=0"};
  PinCapPrepared p = preparePinCap(c);
  ASSERT_EQ(p.pins.size(), 1u);
  EXPECT_EQ(p.pins[0].side_inputs_rise, "B=1");
  EXPECT_EQ(p.pins[0].side_inputs_fall, "B=0");
  EXPECT_EQ(p.pins[0].side_inputs, "rise B=1; fall B=0");
  const std::string rows = formatPinCapRunRows(p);
  EXPECT_NE(rows.find("run\tside_inputs:A:rise\tB=1\nrun\tside_inputs:A:fall\tB=0\n"), std::string::npos) << rows;
  p.model_lib = "/k/sky130.lib.spice";
  const PinCapDeck d = writePinCapDeck(p, 0, 1, 0);
  // tiny_cell ports A B VGND VNB VPB VPWR Y: the rising input's B high, the falling input's low.
  EXPECT_NE(d.text.find("\nXs0_0_r p_s0_0_r vdd 0 0 vdd vdd o_s0_0_r "), std::string::npos) << d.text;
  EXPECT_NE(d.text.find("\nXs0_0_f p_s0_0_f 0 0 0 vdd vdd o_s0_0_f "), std::string::npos) << d.text;
  // Bad: a pin not measured, a pin and edge twice, a vector that does not sensitize (on the
  // made-up NAND: B=0 blocks A), a garbled vector.
  c.pin_sides = {"A rise B=1", "A fall B=0", "B rise A=1"};
  EXPECT_NE(whatOf([&] { preparePinCap(c); }).find("B is not a measured pin (A)"), std::string::npos);
  c.pin_sides = {"A rise B=1", "A rise B=0"};
  EXPECT_NE(whatOf([&] { preparePinCap(c); }).find("pin A rise given twice"), std::string::npos);
  c.liberty = kFakeCases + "/tiny_cell.lib";
  c.pin_sides = {"A rise B=0"};
  EXPECT_NE(whatOf([&] { preparePinCap(c); }).find("pin A rise: the vector B=0 does not sensitize A"),
            std::string::npos);
  c.pin_sides = {"A rise B:1"};
  EXPECT_NE(whatOf([&] { preparePinCap(c); }).find("'B:1' is not PIN=0 or PIN=1"), std::string::npos);
  // The one candidate given: accepted; not given: the default.
  c.pin_sides = {"A fall B=1"};
  p = preparePinCap(c);
  EXPECT_EQ(p.pins[0].side_inputs, "B=1");
}
