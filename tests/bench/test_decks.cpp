// Deck template renderer and the arc deck.
#include <gtest/gtest.h>

#include "core/error.h"
#include "decks/arc_deck.h"
#include "decks/template.h"

using namespace gbw::decks;

TEST(Template, ScalarsAndLists) {
  Values v;
  v.scalars["a"] = "1";
  v.lists["l"] = {{{"x", "p"}}, {{"x", "q"}}};
  EXPECT_EQ(render("A={{a}}\n{{#l}}\n[{{x}}{{a}}]\n{{/l}}\nend", v), "A=1\n[p1]\n[q1]\nend");
}

TEST(Template, UnknownNameOrUnclosedListThrows) {
  Values v;
  EXPECT_THROW(render("{{missing}}", v), gbw::Error);
  EXPECT_THROW(render("{{#l}}x", v), gbw::Error);
  v.lists["l"] = {};
  EXPECT_THROW(render("{{#l}}x", v), gbw::Error);
  EXPECT_THROW(render("{{a", v), gbw::Error);
}

namespace {
gbw::kit::Netlist tinyNetlist() {
  gbw::kit::Netlist n;
  n.cell = "tiny_or2";
  n.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "X"};
  return n;
}
ArcSpec tinyArc() {
  ArcSpec a;
  a.related_pin = "A";
  a.output_pin = "X";
  a.timing_sense = "positive_unate";
  a.side_inputs = {{"B", 0}};
  a.slews_ns = {0.01, 0.1, 1.5};
  a.loads_pf = {0.001, 0.01};
  return a;
}
}  // namespace

TEST(ArcDeck, EveryGridPointOneDeckRampsPerSpecification) {
  gbw::kit::Corner c{"tt", "tt", 25, 1.8, "tt_025C_1v80"};
  auto a = tinyArc();
  a.thr.derate = 0.75;
  const auto d = buildArcDeck(a, tinyNetlist(), "/kit/sky130.lib.spice", c, benchTimeSteps());
  std::string text;
  for (const auto& l : d.lines) text += l + "\n";
  EXPECT_NE(text.find(".lib \"/kit/sky130.lib.spice\" tt"), std::string::npos);
  EXPECT_NE(text.find(".temp 25"), std::string::npos);
  EXPECT_NE(text.find("Xr2_1 inr2 0 0 0 vsupply vsupply outr2_1 tiny_or2"), std::string::npos) << text;
  EXPECT_NE(text.find("Xf2_1 inf2 0 0 0 vsupply vsupply outf2_1 tiny_or2"), std::string::npos) << text;
  EXPECT_NE(text.find("Cloadr2_1 outr2_1 0 0.01p"), std::string::npos);
  EXPECT_NE(text.find("Cloadf2_1 outf2_1 0 0.01p"), std::string::npos);
  ASSERT_EQ(d.stimulus.size(), 3u);
  // 0-100 % ramp = slew * derate / (0.8 - 0.2)
  EXPECT_NEAR(d.stimulus[2].ramp_ns, 1.5 * 0.75 / 0.6, 1e-12);
  EXPECT_NEAR(d.stimulus[2].t2 - d.stimulus[2].t1, 1.5 * 0.75 / 0.6, 1e-12);
  EXPECT_NEAR(d.stimulus[0].t4 - d.stimulus[0].t3, 0.01 * 0.75 / 0.6, 1e-12);
  EXPECT_GT(d.tstop_ns, d.stimulus[2].t4);
}

TEST(ArcDeck, UnassignedPortOrBadSenseThrows) {
  gbw::kit::Corner c{"tt", "tt", 25, 1.8, "tt_025C_1v80"};
  auto a = tinyArc();
  a.side_inputs.clear();
  EXPECT_THROW(buildArcDeck(a, tinyNetlist(), "/k", c, benchTimeSteps()), gbw::Error);
  a = tinyArc();
  a.timing_sense = "non_unate";
  EXPECT_THROW(buildArcDeck(a, tinyNetlist(), "/k", c, benchTimeSteps()), gbw::Error);
  a = tinyArc();
  a.side_inputs["Q"] = 1;
  EXPECT_THROW(buildArcDeck(a, tinyNetlist(), "/k", c, benchTimeSteps()), gbw::Error);
}

TEST(ArcDeck, FastRampsAreWrittenAsEqualPiecesOfOneStraightRamp) {
  gbw::kit::Corner c{"tt", "tt", 25, 1.8, "tt_025C_1v80"};
  auto a = tinyArc();
  const auto ts = benchTimeSteps();
  const auto d = buildArcDeck(a, tinyNetlist(), "/k", c, ts);
  std::string fast, slow;
  for (const auto& l : d.lines) {
    if (l.rfind("Vinr0 ", 0) == 0) fast = l;
    if (l.rfind("Vinr2 ", 0) == 0) slow = l;
  }
  ASSERT_FALSE(fast.empty());
  ASSERT_FALSE(slow.empty());
  auto corners = [](const std::string& l) {
    std::size_t n = 0;
    for (std::size_t p = 0; (p = l.find("n ", p)) != std::string::npos; ++p) ++n;
    return n;
  };
  // 0.01 ns slew: ramp 16.7 ps < fine_ramp_ps, so ramp_segments pieces (plus the start corner).
  EXPECT_EQ(corners(fast), static_cast<std::size_t>(ts.ramp_segments) + 1) << fast;
  // 1.5 ns slew: one piece.
  EXPECT_EQ(corners(slow), 2u) << slow;
  // Every corner of the fast ramp lies on the straight line: the middle one is at half supply.
  EXPECT_NE(fast.find(" 0.9 "), std::string::npos) << fast;
}
