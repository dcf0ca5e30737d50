// Deck template renderer and the arc deck.
#include <gtest/gtest.h>

#include <algorithm>
#include <map>
#include <set>
#include <string>
#include <vector>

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
  const auto d = buildArcDeck(a, tinyNetlist(), "/kit/sky130.lib.spice", c, singleDeckTimeSteps());
  std::string text;
  for (const auto& l : d.lines) text += l + "\n";
  EXPECT_NE(text.find(".lib \"/kit/sky130.lib.spice\" tt"), std::string::npos);
  EXPECT_NE(text.find(".temp 25"), std::string::npos);
  EXPECT_NE(text.find("Xa0r2_1 ina0r2 0 0 0 vsupply vsupply outa0r2_1 tiny_or2"), std::string::npos) << text;
  EXPECT_NE(text.find("Xa0f2_1 ina0f2 0 0 0 vsupply vsupply outa0f2_1 tiny_or2"), std::string::npos) << text;
  EXPECT_NE(text.find("Cloada0r2_1 outa0r2_1 0 0.01p"), std::string::npos);
  EXPECT_NE(text.find("Cloada0f2_1 outa0f2_1 0 0.01p"), std::string::npos);
  ASSERT_EQ(d.stimulus.size(), 1u);
  ASSERT_EQ(d.stimulus[0].size(), 3u);
  // 0-100 % ramp = slew * derate / (0.8 - 0.2)
  EXPECT_NEAR(d.stimulus[0][2].ramp_ns, 1.5 * 0.75 / 0.6, 1e-12);
  EXPECT_NEAR(d.stimulus[0][2].t2 - d.stimulus[0][2].t1, 1.5 * 0.75 / 0.6, 1e-12);
  EXPECT_NEAR(d.stimulus[0][0].t4 - d.stimulus[0][0].t3, 0.01 * 0.75 / 0.6, 1e-12);
  EXPECT_GT(d.tstop_ns, d.stimulus[0][2].t4);
}

TEST(ArcDeck, UnassignedPortOrBadSenseThrows) {
  gbw::kit::Corner c{"tt", "tt", 25, 1.8, "tt_025C_1v80"};
  auto a = tinyArc();
  a.side_inputs.clear();
  EXPECT_THROW(buildArcDeck(a, tinyNetlist(), "/k", c, singleDeckTimeSteps()), gbw::Error);
  a = tinyArc();
  a.timing_sense = "non_unate";
  EXPECT_THROW(buildArcDeck(a, tinyNetlist(), "/k", c, singleDeckTimeSteps()), gbw::Error);
  a = tinyArc();
  a.side_inputs["Q"] = 1;
  EXPECT_THROW(buildArcDeck(a, tinyNetlist(), "/k", c, singleDeckTimeSteps()), gbw::Error);
}

TEST(ArcDeck, FastRampsAreWrittenAsEqualPiecesOfOneStraightRamp) {
  gbw::kit::Corner c{"tt", "tt", 25, 1.8, "tt_025C_1v80"};
  auto a = tinyArc();
  const auto ts = singleDeckTimeSteps();
  const auto d = buildArcDeck(a, tinyNetlist(), "/k", c, ts);
  std::string fast, slow;
  for (const auto& l : d.lines) {
    if (l.rfind("Vina0r0 ", 0) == 0) fast = l;
    if (l.rfind("Vina0r2 ", 0) == 0) slow = l;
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

namespace {
const gbw::kit::Corner kTT{"tt", "tt", 25, 1.8, "tt_025C_1v80"};

// The deck's lines that start with `prefix`.
std::vector<std::string> linesStarting(const ArcDeck& d, const std::string& prefix) {
  std::vector<std::string> out;
  for (const auto& l : d.lines)
    if (l.rfind(prefix, 0) == 0) out.push_back(l);
  return out;
}
std::string deckText(const ArcDeck& d) {
  std::string text;
  for (const auto& l : d.lines) text += l + "\n";
  return text;
}
// First word of each line starting with `prefix` ("Xa0r0_1", "Vina0f2", ...), sorted.
std::set<std::string> namesStarting(const ArcDeck& d, const std::string& prefix) {
  std::set<std::string> out;
  for (const auto& l : linesStarting(d, prefix)) out.insert(l.substr(0, l.find(' ')));
  return out;
}
}  // namespace

TEST(ArcDeck, SingleDeckAndPilotSettings) {
  const TimeSteps s = singleDeckTimeSteps();
  EXPECT_EQ(s.tmax_ps, 2.0);
  EXPECT_EQ(s.reltol, 1e-4);
  EXPECT_EQ(s.ramp_segments, 32);
  const TimeSteps p = pilotTimeSteps();
  EXPECT_EQ(p.tmax_ps, 4.0);
  EXPECT_EQ(p.reltol, 1e-4);
  EXPECT_EQ(p.ramp_segments, 8);
  // The settings reach the deck: .option reltol and the .tran's largest step.
  const auto d = buildArcDeck(tinyArc(), tinyNetlist(), "/k", kTT, p);
  EXPECT_EQ(linesStarting(d, ".tran").at(0).substr(0, 6), ".tran ");
  EXPECT_NE(linesStarting(d, ".tran").at(0).find(" 0 4p"), std::string::npos) << deckText(d);
  EXPECT_NE(linesStarting(d, ".option").at(0).find("reltol=0.0001"), std::string::npos) << deckText(d);
}

TEST(ArcDeck, NoCopiesGivenMeansEveryCopyOfTheGrid) {
  const auto a = tinyArc();
  const auto d = buildArcDeck(a, tinyNetlist(), "/k", kTT, TimeSteps{});
  EXPECT_EQ(d.copies, allCopies(3, 2));
  EXPECT_EQ(linesStarting(d, "X").size(), 12u);
  EXPECT_EQ(linesStarting(d, "Cload").size(), 12u);
  EXPECT_EQ(namesStarting(d, "Vin"), (std::set<std::string>{"Vina0r0", "Vina0f0", "Vina0r1", "Vina0f1", "Vina0r2", "Vina0f2"}));
}

// A deck of some copies holds exactly their instances and loads, and only the input sources they
// use (each edge of a slew only where a copy uses it).
TEST(ArcDeck, SubsetDeckHoldsExactlyItsCopiesAndTheSourcesTheyUse) {
  const auto a = tinyArc();
  const std::vector<Copy> some = {Copy{2, 0, false}, Copy{0, 1, true}};
  const auto d = buildArcDeck(a, tinyNetlist(), "/k", kTT, TimeSteps{}, some, DeckEnd{}, "group 1 of 2");
  EXPECT_EQ(d.copies, some);
  EXPECT_EQ(namesStarting(d, "X"), (std::set<std::string>{"Xa0f2_0", "Xa0r0_1"})) << deckText(d);
  EXPECT_EQ(namesStarting(d, "Cload"), (std::set<std::string>{"Cloada0f2_0", "Cloada0r0_1"})) << deckText(d);
  EXPECT_EQ(namesStarting(d, "V"), (std::set<std::string>{"Vsupply", "Vina0f2", "Vina0r0"})) << deckText(d);
  const std::string text = deckText(d);
  EXPECT_NE(text.find("Xa0r0_1 ina0r0 0 0 0 vsupply vsupply outa0r0_1 tiny_or2"), std::string::npos) << text;
  EXPECT_NE(text.find("Xa0f2_0 ina0f2 0 0 0 vsupply vsupply outa0f2_0 tiny_or2"), std::string::npos) << text;
  EXPECT_NE(text.find("Cloada0r0_1 outa0r0_1 0 0.01p"), std::string::npos) << text;
  EXPECT_NE(text.find("Cloada0f2_0 outa0f2_0 0 0.001p"), std::string::npos) << text;
  EXPECT_NE(text.find("* group 1 of 2\n"), std::string::npos) << text;
  // .save names the used inputs and the copies' outputs only.
  const auto save = linesStarting(d, ".save");
  ASSERT_EQ(save.size(), 1u);
  for (const char* v : {"v(ina0r0)", "v(ina0f2)", "v(outa0r0_1)", "v(outa0f2_0)"})
    EXPECT_NE(save[0].find(v), std::string::npos) << save[0];
  for (const char* v : {"v(ina0f0)", "v(ina0r2)", "v(ina0r1)", "v(outa0r0_0)", "v(outa0f2_1)", "i("})
    EXPECT_EQ(save[0].find(v), std::string::npos) << save[0];
  // The stimulus is still given per slew index of the whole grid.
  ASSERT_EQ(d.stimulus.size(), 1u);
  EXPECT_EQ(d.stimulus[0].size(), 3u);
  // The default stop time covers the longest ramp of the deck's own copies plus settle_ns.
  EXPECT_NEAR(d.tstop_ns, d.stimulus[0][2].t4 + DeckEnd{}.settle_ns, 1e-12);
  const auto fast = buildArcDeck(a, tinyNetlist(), "/k", kTT, TimeSteps{}, {Copy{0, 1, true}});
  EXPECT_NEAR(fast.tstop_ns, fast.stimulus[0][0].t2 + DeckEnd{}.settle_ns, 1e-12);
  EXPECT_LT(fast.tstop_ns, d.tstop_ns);
  EXPECT_EQ(namesStarting(fast, "V"), (std::set<std::string>{"Vsupply", "Vina0r0"}));
}

TEST(ArcDeck, StopLevelIsPastTheLastSlewThresholdByHalfTheRestToTheRail) {
  Thresholds t;  // 20/80 %
  EXPECT_NEAR(stopLevel(t, true), 0.9, 1e-15);
  EXPECT_NEAR(stopLevel(t, false), 0.1, 1e-15);
  // Unequal thresholds per edge: each level follows its own edge's last threshold.
  t.slew_lower_rise = 0.1;
  t.slew_upper_rise = 0.7;
  t.slew_lower_fall = 0.3;
  t.slew_upper_fall = 0.9;
  EXPECT_NEAR(stopLevel(t, true), 0.85, 1e-15);
  EXPECT_NEAR(stopLevel(t, false), 0.15, 1e-15);
  std::swap(t.slew_upper_rise, t.slew_upper_fall);
  std::swap(t.slew_lower_rise, t.slew_lower_fall);
  EXPECT_NEAR(stopLevel(t, true), 0.95, 1e-15);
  EXPECT_NEAR(stopLevel(t, false), 0.05, 1e-15);
}

// Autostop: one `.meas tran stop_<tag> when v(out<tag>)=<level> rise|fall=1` per copy, the level
// from stopLevel in volts and the direction of the copy's output edge; `autostop` on .option.
TEST(ArcDeck, AutostopMeasuresEachCopysStopLevelInItsOutputDirection) {
  for (const std::string sense : {"positive_unate", "negative_unate"}) {
    auto a = tinyArc();
    a.timing_sense = sense;
    const std::vector<Copy> some = {Copy{1, 0, true}, Copy{1, 0, false}, Copy{2, 1, true}};
    DeckEnd end;
    end.autostop = true;
    const auto d = buildArcDeck(a, tinyNetlist(), "/k", kTT, TimeSteps{}, some, end);
    EXPECT_TRUE(d.autostop);
    EXPECT_NEAR(d.stop_rise, 0.9, 1e-15);
    EXPECT_NEAR(d.stop_fall, 0.1, 1e-15);
    const auto meas = linesStarting(d, ".meas");
    ASSERT_EQ(meas.size(), some.size()) << deckText(d);
    const bool pos = sense == "positive_unate";
    // Input rise: output rise for positive_unate (0.9 x 1.8 V), output fall for negative_unate.
    const std::string up = "=1.62 rise=1", down = "=0.18 fall=1";
    EXPECT_EQ(meas[0], ".meas tran stop_a0r1_0 when v(outa0r1_0)" + (pos ? up : down)) << sense;
    EXPECT_EQ(meas[1], ".meas tran stop_a0f1_0 when v(outa0f1_0)" + (pos ? down : up)) << sense;
    EXPECT_EQ(meas[2], ".meas tran stop_a0r2_1 when v(outa0r2_1)" + (pos ? up : down)) << sense;
    const auto opt = linesStarting(d, ".option");
    ASSERT_EQ(opt.size(), 1u);
    EXPECT_EQ(opt[0], ".option klu reltol=0.0001 autostop") << sense;
  }
  // Other thresholds and supply: the level follows both.
  auto a = tinyArc();
  a.thr.slew_upper_rise = 0.7;
  a.thr.slew_lower_fall = 0.3;
  const gbw::kit::Corner ss{"ss", "ss", -40, 1.6, "ss_n40C_1v60"};
  const auto d = buildArcDeck(a, tinyNetlist(), "/k", ss, TimeSteps{}, {Copy{0, 0, true}, Copy{0, 0, false}});
  const auto meas = linesStarting(d, ".meas");
  ASSERT_EQ(meas.size(), 2u);
  EXPECT_EQ(meas[0], ".meas tran stop_a0r0_0 when v(outa0r0_0)=1.36 rise=1");   // 0.85 x 1.6
  EXPECT_EQ(meas[1], ".meas tran stop_a0f0_0 when v(outa0f0_0)=0.24 fall=1");   // 0.15 x 1.6
}

TEST(ArcDeck, WithoutAutostopNoMeasAndNoAutostopOption) {
  DeckEnd end;
  end.autostop = false;
  const auto d = buildArcDeck(tinyArc(), tinyNetlist(), "/k", kTT, TimeSteps{}, {}, end);
  EXPECT_FALSE(d.autostop);
  EXPECT_TRUE(linesStarting(d, ".meas").empty()) << deckText(d);
  const auto opt = linesStarting(d, ".option");
  ASSERT_EQ(opt.size(), 1u);
  EXPECT_EQ(opt[0].find("autostop"), std::string::npos) << opt[0];
  EXPECT_EQ(deckText(d).find("autostop"), std::string::npos) << deckText(d);
  // A given stop time is the deck's; one before the end of a used ramp is refused.
  end.tstop_ns = 7.5;
  EXPECT_NEAR(buildArcDeck(tinyArc(), tinyNetlist(), "/k", kTT, TimeSteps{}, {}, end).tstop_ns, 7.5, 1e-15);
  EXPECT_NE(deckText(buildArcDeck(tinyArc(), tinyNetlist(), "/k", kTT, TimeSteps{}, {}, end)).find(" 7.5n "),
            std::string::npos);
  end.tstop_ns = 1.0;  // the 1.5 ns slew's ramp ends after 2.5 ns
  EXPECT_THROW(buildArcDeck(tinyArc(), tinyNetlist(), "/k", kTT, TimeSteps{}, {}, end), gbw::Error);
  // ... but a deck of the fast slew's copies only ends after its own ramps.
  EXPECT_NO_THROW(buildArcDeck(tinyArc(), tinyNetlist(), "/k", kTT, TimeSteps{}, {Copy{0, 0, true}}, end));
}

TEST(ArcDeck, CopyOutsideTheGridOrGivenTwiceThrows) {
  const auto a = tinyArc();  // 3 slews x 2 loads
  for (const Copy& bad : {Copy{3, 0, true}, Copy{0, 2, false}, Copy{7, 9, true}}) {
    try {
      buildArcDeck(a, tinyNetlist(), "/k", kTT, TimeSteps{}, {Copy{0, 0, true}, bad});
      ADD_FAILURE() << "copy " << bad.tag() << " outside the grid was rendered";
    } catch (const gbw::Error& e) {
      EXPECT_NE(std::string(e.what()).find(bad.tag()), std::string::npos) << e.what();
      EXPECT_NE(std::string(e.what()).find("outside"), std::string::npos) << e.what();
    }
  }
  // The last inside copy of each axis is accepted.
  EXPECT_NO_THROW(buildArcDeck(a, tinyNetlist(), "/k", kTT, TimeSteps{}, {Copy{2, 1, false}}));
  try {
    buildArcDeck(a, tinyNetlist(), "/k", kTT, TimeSteps{}, {Copy{1, 1, false}, Copy{0, 0, true}, Copy{1, 1, false}});
    ADD_FAILURE() << "a copy given twice was rendered";
  } catch (const gbw::Error& e) {
    EXPECT_NE(std::string(e.what()).find("a0f1_1 given twice"), std::string::npos) << e.what();
  }
  // The same grid point with both edges is two copies, not one twice.
  EXPECT_NO_THROW(buildArcDeck(a, tinyNetlist(), "/k", kTT, TimeSteps{}, {Copy{1, 1, false}, Copy{1, 1, true}}));
}

TEST(Copy, TagsOrderAndEveryCopyOfAGrid) {
  EXPECT_EQ((Copy{3, 4, true}).tag(), "a0r3_4");
  EXPECT_EQ((Copy{0, 6, false}).tag(), "a0f0_6");
  EXPECT_EQ((Copy{12, 345, true}).tag(), "a0r12_345");
  EXPECT_EQ((Copy{3, 4, true, 2}).tag(), "a2r3_4");
  EXPECT_EQ((Copy{0, 6, false, 13}).tag(), "a13f0_6");
  // Order: arc, then slew index, then load index, then rise before fall; tested both ways round.
  const Copy a{1, 5, false}, b{2, 0, true};
  EXPECT_TRUE(a < b);
  EXPECT_FALSE(b < a);
  const Copy c{1, 2, false}, d{1, 3, true};
  EXPECT_TRUE(c < d);
  EXPECT_FALSE(d < c);
  const Copy r{1, 2, true}, f{1, 2, false};
  EXPECT_TRUE(r < f);
  EXPECT_FALSE(f < r);
  EXPECT_FALSE(r < r);
  EXPECT_FALSE(r == f);
  EXPECT_TRUE(r == (Copy{1, 2, true}));
  const Copy late{0, 0, true, 1}, early{6, 6, false, 0};
  EXPECT_TRUE(early < late);
  EXPECT_FALSE(late < early);
  EXPECT_FALSE((Copy{1, 2, true, 0}) == (Copy{1, 2, true, 1}));
  const auto all = allCopies(2, 3);
  ASSERT_EQ(all.size(), 12u);
  EXPECT_EQ(all.front(), (Copy{0, 0, true}));
  EXPECT_EQ(all[1], (Copy{0, 0, false}));
  EXPECT_EQ(all[2], (Copy{0, 1, true}));
  EXPECT_EQ(all.back(), (Copy{1, 2, false}));
  EXPECT_TRUE(std::is_sorted(all.begin(), all.end()));
  EXPECT_EQ(std::set<Copy>(all.begin(), all.end()).size(), all.size());
  EXPECT_TRUE(allCopies(0, 3).empty());
  for (const auto& x : allCopies(2, 2, 3)) EXPECT_EQ(x.arc, 3u);
  // Every copy of every arc of a deck set, arc by arc, each on its own grid.
  ArcSpec a0, a1;
  a0.slews_ns = {0.1, 0.2};
  a0.loads_pf = {0.01};
  a1.slews_ns = {0.1};
  a1.loads_pf = {0.01, 0.02, 0.03};
  const auto set = allCopies(std::vector<ArcSpec>{a0, a1});
  ASSERT_EQ(set.size(), 4u + 6u);
  EXPECT_EQ(set[3], (Copy{1, 0, false, 0}));
  EXPECT_EQ(set[4], (Copy{0, 0, true, 1}));
  EXPECT_EQ(set.back(), (Copy{0, 2, false, 1}));
  EXPECT_TRUE(std::is_sorted(set.begin(), set.end()));
}

TEST(Copy, ParseGoodTagsAndRefuseGarbledOnes) {
  EXPECT_EQ(parseCopy("a0r3_4"), (Copy{3, 4, true}));
  EXPECT_EQ(parseCopy("a0f4_3"), (Copy{4, 3, false}));
  EXPECT_EQ(parseCopy("a0f0_0"), (Copy{0, 0, false}));
  EXPECT_EQ(parseCopy("a0r12_345"), (Copy{12, 345, true}));
  EXPECT_EQ(parseCopy("a3f1_2"), (Copy{1, 2, false, 3}));
  EXPECT_EQ(parseCopy("a12r0_6"), (Copy{0, 6, true, 12}));
  for (const auto& c : allCopies(3, 4)) EXPECT_EQ(parseCopy(c.tag()), c) << c.tag();
  for (const auto& c : allCopies(2, 2, 7)) EXPECT_EQ(parseCopy(c.tag()), c) << c.tag();
  for (const std::string bad : {"r3_4", "a0x3_4", "a0r3", "a0r_4", "a0r3_4x", "", "A0r3_4", "a0R3_4", "a0r3_", "a0r3-4", "a0r3_4_5",
                                " a0r3_4", "a0r3_ 4", "a0r-1_2", "a0r+1_2", "a0rr3_4", "a0r3_4\t", "a0r1234567_1", "ar3_4", "a-1r3_4",
                                "a1234567r3_4", "a0_r3_4"}) {
    try {
      const Copy c = parseCopy(bad);
      ADD_FAILURE() << "'" << bad << "' parsed as " << c.tag();
    } catch (const gbw::Error& e) {
      EXPECT_NE(std::string(e.what()).find("'" + bad + "'"), std::string::npos) << e.what();
    }
  }
}

namespace {
// The tiny or2's second arc B>X (side input A low), on a grid of its own.
ArcSpec tinyArcB() {
  ArcSpec b;
  b.related_pin = "B";
  b.output_pin = "X";
  b.timing_sense = "positive_unate";
  b.side_inputs = {{"A", 0}};
  b.slews_ns = {0.02, 0.2};
  b.loads_pf = {0.002, 0.02, 0.05};
  return b;
}
}  // namespace

// A deck of two arcs: each copy's related pin is driven by its own arc's ramp and its side input
// is held at its own arc's vector; sources per arc, slew and edge; the stop levels and loads of
// each arc's own grid.
TEST(ArcDeck, TwoArcsInOneDeckEachCopyWithItsArcsPinsRampsAndLoads) {
  const std::vector<ArcSpec> arcs = {tinyArc(), tinyArcB()};
  const std::vector<Copy> some = {Copy{2, 1, true, 0}, Copy{1, 2, false, 1}, Copy{0, 0, true, 1}};
  const auto d = buildArcDeck(arcs, tinyNetlist(), "/k", kTT, TimeSteps{}, some);
  const std::string text = deckText(d);
  // tiny_or2 ports: A B VGND VNB VPB VPWR X.
  EXPECT_NE(text.find("Xa0r2_1 ina0r2 0 0 0 vsupply vsupply outa0r2_1 tiny_or2"), std::string::npos) << text;
  EXPECT_NE(text.find("Xa1f1_2 0 ina1f1 0 0 vsupply vsupply outa1f1_2 tiny_or2"), std::string::npos) << text;
  EXPECT_NE(text.find("Xa1r0_0 0 ina1r0 0 0 vsupply vsupply outa1r0_0 tiny_or2"), std::string::npos) << text;
  EXPECT_NE(text.find("Cloada1f1_2 outa1f1_2 0 0.05p"), std::string::npos) << text;
  EXPECT_NE(text.find("Cloada0r2_1 outa0r2_1 0 0.01p"), std::string::npos) << text;
  EXPECT_EQ(namesStarting(d, "Vin"), (std::set<std::string>{"Vina0r2", "Vina1f1", "Vina1r0"})) << text;
  ASSERT_EQ(d.stimulus.size(), 2u);
  EXPECT_EQ(d.stimulus[0].size(), 3u);
  EXPECT_EQ(d.stimulus[1].size(), 2u);
  EXPECT_NEAR(d.stimulus[1][1].t4 - d.stimulus[1][1].t3, 0.2 / 0.6, 1e-12);
  EXPECT_NE(linesStarting(d, "* GuardbandWatch arc deck").at(0).find("a0 A -> X (positive_unate), a1 B -> X (positive_unate)"),
            std::string::npos)
      << text;
  // The stop time covers the latest ramp among the copies of both arcs (arc 0's 1.5 ns slew).
  EXPECT_NEAR(d.tstop_ns, d.stimulus[0][2].t2 + DeckEnd{}.settle_ns, 1e-12);
  // The same copies in the other order give the same stop time.
  const auto r = buildArcDeck(arcs, tinyNetlist(), "/k", kTT, TimeSteps{}, {some[2], some[1], some[0]});
  EXPECT_NEAR(r.tstop_ns, d.tstop_ns, 1e-15);
  // A copy of an arc the set does not hold, or outside its own arc's grid, is refused.
  EXPECT_THROW(buildArcDeck(arcs, tinyNetlist(), "/k", kTT, TimeSteps{}, {Copy{0, 0, true, 2}}), gbw::Error);
  EXPECT_THROW(buildArcDeck(arcs, tinyNetlist(), "/k", kTT, TimeSteps{}, {Copy{2, 0, true, 1}}), gbw::Error);
  EXPECT_NO_THROW(buildArcDeck(arcs, tinyNetlist(), "/k", kTT, TimeSteps{}, {Copy{2, 0, true, 0}}));
  // No copies given: every copy of both arcs.
  EXPECT_EQ(buildArcDeck(arcs, tinyNetlist(), "/k", kTT, TimeSteps{}).copies.size(), 12u + 12u);
  // Arcs of one deck share the library's thresholds and derate.
  auto other = tinyArcB();
  other.thr.derate = 0.75;
  EXPECT_THROW(buildArcDeck(std::vector<ArcSpec>{tinyArc(), other}, tinyNetlist(), "/k", kTT, TimeSteps{}), gbw::Error);
}

// The pin-capacitance copies (slew index 3, load index 3 of each arc) drive their related pin
// through a zero-volt source from their arc's ramp, and save its current; no other copy does.
TEST(ArcDeck, PinCapacitanceCopiesCarryAZeroVoltSourceInSeriesWithTheirRelatedPin) {
  ArcSpec a = tinyArc(), b = tinyArcB();
  a.slews_ns = {0.01, 0.02, 0.05, 0.1, 0.3};
  a.loads_pf = {0.001, 0.002, 0.005, 0.01};
  b.slews_ns = a.slews_ns;
  b.loads_pf = {0.001, 0.002, 0.005, 0.02};
  EXPECT_TRUE(measuresPinCap(Copy{3, 3, true}));
  EXPECT_TRUE(measuresPinCap(Copy{3, 3, false, 4}));
  EXPECT_FALSE(measuresPinCap(Copy{3, 2, true}));
  EXPECT_FALSE(measuresPinCap(Copy{2, 3, true}));
  EXPECT_EQ(pinCapSource(Copy{3, 3, false, 1}), "Vpina1f3_3");
  EXPECT_EQ(pinCapVector(Copy{3, 3, false, 1}), "vpina1f3_3#branch");
  const std::vector<Copy> some = {Copy{3, 3, true, 0}, Copy{3, 3, false, 1}, Copy{3, 2, true, 0}, Copy{2, 3, false, 1}};
  const auto d = buildArcDeck(std::vector<ArcSpec>{a, b}, tinyNetlist(), "/k", kTT, TimeSteps{}, some);
  const std::string text = deckText(d);
  EXPECT_NE(text.find("Xa0r3_3 pina0r3_3 0 0 0 vsupply vsupply outa0r3_3 tiny_or2\n"), std::string::npos) << text;
  EXPECT_NE(text.find("Vpina0r3_3 ina0r3 pina0r3_3 0\n"), std::string::npos) << text;
  EXPECT_NE(text.find("Xa1f3_3 0 pina1f3_3 0 0 vsupply vsupply outa1f3_3 tiny_or2\n"), std::string::npos) << text;
  EXPECT_NE(text.find("Vpina1f3_3 ina1f3 pina1f3_3 0\n"), std::string::npos) << text;
  EXPECT_NE(text.find("Xa0r3_2 ina0r3 0 0 0 vsupply vsupply outa0r3_2 tiny_or2\n"), std::string::npos) << text;
  EXPECT_NE(text.find("Xa1f2_3 0 ina1f2 0 0 vsupply vsupply outa1f2_3 tiny_or2\n"), std::string::npos) << text;
  EXPECT_EQ(namesStarting(d, "Vpin"), (std::set<std::string>{"Vpina0r3_3", "Vpina1f3_3"})) << text;
  const auto save = linesStarting(d, ".save").at(0);
  EXPECT_NE(save.find(" i(vpina0r3_3)"), std::string::npos) << save;
  EXPECT_NE(save.find(" i(vpina1f3_3)"), std::string::npos) << save;
  EXPECT_EQ(save.find("i(vpina0r3_2)"), std::string::npos) << save;
  // A deck without the point holds no sense source.
  EXPECT_TRUE(namesStarting(buildArcDeck(tinyArc(), tinyNetlist(), "/k", kTT, TimeSteps{}), "Vpin").empty());
}

// The ramp stop time is the largest ramp end over the deck's copies, whatever their order: on
// unequal ramps in both orders the later end is taken (a min would give the earlier one). Input
// fall and input rise ramps differ when the slew thresholds differ per edge.
TEST(ArcDeck, LatestRampEndIsTheLargestOverCopiesInBothOrders) {
  const std::vector<std::vector<Stimulus>> st = {{
      {0.1, 0.05, 0.15, 0.05, 0.25},   // slew 0: rise ends 0.15, fall 0.25
      {2.0, 0.05, 2.05, 0.05, 1.05}}};  // slew 1: rise ends 2.05, fall 1.05
  const Copy slow_rise{1, 0, true}, fast_rise{0, 0, true}, slow_fall{1, 0, false}, fast_fall{0, 0, false};
  for (const auto& order : {std::vector<Copy>{fast_rise, slow_rise}, std::vector<Copy>{slow_rise, fast_rise}})
    EXPECT_DOUBLE_EQ(latestRampEndNs(st, order, 0.05), 2.05) << order[0].tag() << "," << order[1].tag();
  for (const auto& order : {std::vector<Copy>{fast_fall, slow_fall}, std::vector<Copy>{slow_fall, fast_fall}})
    EXPECT_DOUBLE_EQ(latestRampEndNs(st, order, 0.05), 1.05) << order[0].tag() << "," << order[1].tag();
  // A falling edge of slew 0 ends after the rising edge of slew 0 (edge chosen per copy).
  for (const auto& order : {std::vector<Copy>{fast_rise, fast_fall}, std::vector<Copy>{fast_fall, fast_rise}})
    EXPECT_DOUBLE_EQ(latestRampEndNs(st, order, 0.05), 0.25);
  // The floor holds when every ramp ends before it; a copy without a stimulus is an error.
  EXPECT_DOUBLE_EQ(latestRampEndNs(st, {fast_rise}, 0.5), 0.5);
  EXPECT_THROW(latestRampEndNs(st, {Copy{2, 0, true}}, 0.0), gbw::Error);
  EXPECT_THROW(latestRampEndNs(st, {Copy{0, 0, true, 1}}, 0.0), gbw::Error);
  // Two arcs: each copy's own arc's ramps; the later end in both orders.
  const std::vector<std::vector<Stimulus>> two = {st[0], {{3.0, 0.05, 3.05, 0.05, 0.5}}};
  const Copy other{0, 0, true, 1};
  for (const auto& order : {std::vector<Copy>{slow_rise, other}, std::vector<Copy>{other, slow_rise}})
    EXPECT_DOUBLE_EQ(latestRampEndNs(two, order, 0.05), 3.05) << order[0].tag();
  for (const auto& order : {std::vector<Copy>{slow_rise, Copy{0, 0, false, 1}}, std::vector<Copy>{Copy{0, 0, false, 1}, slow_rise}})
    EXPECT_DOUBLE_EQ(latestRampEndNs(two, order, 0.05), 2.05) << order[0].tag();

  // Through the deck: the default stop time follows the latest ramp in both orders.
  auto a = tinyArc();  // slews 0.01, 0.1, 1.5 ns
  for (const auto& order : {std::vector<Copy>{Copy{0, 0, true}, Copy{2, 1, true}}, std::vector<Copy>{Copy{2, 1, true}, Copy{0, 0, true}}}) {
    const auto d = buildArcDeck(a, tinyNetlist(), "/k", kTT, TimeSteps{}, order);
    EXPECT_NEAR(d.tstop_ns, d.stimulus[0][2].t2 + DeckEnd{}.settle_ns, 1e-12) << order[0].tag();
    EXPECT_GT(d.tstop_ns, d.stimulus[0][0].t2 + DeckEnd{}.settle_ns + 1.0) << order[0].tag();
  }
}

// An arc whose output edges take different side-input vectors (the worst vector per output edge,
// specification, section 5): the copies whose related pin rises hold their side inputs at
// side_inputs, those where it falls at side_inputs_falling; without it, every copy at side_inputs.
// A falling vector that leaves a port without a value is refused, naming the falling edge.
TEST(ArcDeck, CopiesOfEachInputEdgeHoldTheirEdgesVector) {
  const gbw::kit::Corner c{"tt", "tt", 25, 1.8, "tt_025C_1v80"};
  auto a = tinyArc();
  a.side_inputs_falling = std::map<std::string, int>{{"B", 1}};
  EXPECT_EQ(a.sideInputs(true).at("B"), 0);
  EXPECT_EQ(a.sideInputs(false).at("B"), 1);
  const auto d = buildArcDeck(a, tinyNetlist(), "/k", c, TimeSteps{}, {Copy{0, 0, true, 0}, Copy{0, 0, false, 0}});
  std::string text;
  for (const auto& l : d.lines) text += l + "\n";
  // tiny_or2 ports: A B VGND VNB VPB VPWR X.
  EXPECT_NE(text.find("Xa0r0_0 ina0r0 0 0 0 vsupply vsupply outa0r0_0 tiny_or2"), std::string::npos) << text;
  EXPECT_NE(text.find("Xa0f0_0 ina0f0 vsupply 0 0 vsupply vsupply outa0f0_0 tiny_or2"), std::string::npos) << text;
  a.side_inputs_falling.reset();
  const auto same = buildArcDeck(a, tinyNetlist(), "/k", c, TimeSteps{}, {Copy{0, 0, true, 0}, Copy{0, 0, false, 0}});
  text.clear();
  for (const auto& l : same.lines) text += l + "\n";
  EXPECT_NE(text.find("Xa0f0_0 ina0f0 0 0 0 vsupply vsupply outa0f0_0 tiny_or2"), std::string::npos) << text;
  a.side_inputs_falling = std::map<std::string, int>{};
  try {
    buildArcDeck(a, tinyNetlist(), "/k", c, TimeSteps{});
    ADD_FAILURE() << "a falling vector without B was rendered";
  } catch (const gbw::Error& e) {
    EXPECT_NE(std::string(e.what()).find("related pin falling"), std::string::npos) << e.what();
  }
  // The name carries the sense of a related pin with several groups.
  a.name_suffix = ".neg";
  EXPECT_EQ(a.name(), "A>X.neg");
}
