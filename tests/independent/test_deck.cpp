// Unit tests of the independent check: deck writer text, device copies, `.meas` parser, statistics.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <algorithm>
#include <functional>
#include <regex>
#include <sstream>
#include <string>

#include "core/error.h"
#include "signoff/independent/cdl.h"
#include "signoff/independent/independent.h"
#include "test_util.h"

using namespace gbw::independent;
using gbw::independent::test::readText;
using gbw::independent::test::whatOf;

namespace {

const std::string kCases = GBW_CASES_DIR;

const std::string kTiny = "sky130_fd_sc_hd__tiny_cell";

// The made-up two-input NAND of tiny_cell.cdl: XMP0, XMP1, XMN0_1, XMN0_2 (m=2), XMN1.
CellNetlist tinyCell() {
  return convertCdlCell(readText(kCases + "/tiny_cell.cdl"), kTiny, "tiny_cell.cdl");
}
SampleSet tinySamples() {
  return parseSamples(readText(kCases + "/tiny_samples.tsv"), "tiny_samples.tsv");
}
std::vector<Point> tinyPoints() {
  return parsePoints(readText(kCases + "/tiny_points.tsv"), "tiny_points.tsv");
}

DeckOptions tinyOptions() {
  DeckOptions o;
  o.model_lib = "/kit/libs.tech/combined/sky130.lib.spice";
  o.section = "tt";
  o.temp_c = 25;
  o.vdd = 1.8;
  o.related = "A";
  o.output = "Y";
  o.sense = Sense::negative_unate;
  o.ties = {{"B", 1}};
  o.power = {"VPWR", "VPB"};
  o.ground = {"VGND", "VNB"};
  o.nfet_copy_path = "/run/indep_nfet_01v8.spice";
  o.pfet_copy_path = "/run/indep_pfet_01v8_hvt.spice";
  return o;
}

// The body of `.subckt <name> ... .ends <name>` in a deck.
std::string subcktBody(const std::string& deck, const std::string& name) {
  const auto b = deck.find(".subckt " + name + " ");
  const auto e = deck.find(".ends " + name, b);
  if (b == std::string::npos || e == std::string::npos) return "";
  return deck.substr(b, e - b);
}

// The PWL times (t0 of the ramp start, t1 of its end) of source V<tag>.
std::pair<double, double> pwlTimes(const std::string& deck, const std::string& tag) {
  std::regex re("\\nV" + tag + " \\S+ 0 PWL\\(0 (\\S+) (\\S+)n (\\S+) (\\S+)n (\\S+)\\)");
  std::smatch m;
  if (!std::regex_search(deck, m, re)) return {NAN, NAN};
  return {std::stod(m[2]), std::stod(m[4])};
}

}  // namespace

TEST(IndependentDeck, EachDeviceOfEachSampleGetsItsOwnMmz) {
  const auto cell = tinyCell();
  const auto s = tinySamples();
  const auto deck = writeDeck(cell, s, 0, 2, tinyPoints(), tinyOptions());
  // Sample 7 (index 0) and 9 (index 1), each a subcircuit with its own z per device.
  const std::string body[2] = {subcktBody(deck.text, kTiny + "__s0"),
                               subcktBody(deck.text, kTiny + "__s1")};
  const char* prefix[5] = {
      "XMP0 Y A VPWR VPB indep_pfet_01v8_hvt w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28 mmz=",
      "XMP1 Y B VPWR VPB indep_pfet_01v8_hvt w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28 mmz=",
      "XMN0_1 Y A mid VNB indep_nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28 mmz=",
      "XMN0_2 Y A mid VNB indep_nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28 mmz=",
      "XMN1 mid B VGND VNB indep_nfet_01v8 w=0.65 l=0.15 sa=0.3 sb=0.265 sd=0.28 mmz="};
  // In the cell's device order (the sample set's columns are in another order).
  const double z[2][5] = {{0.12345678901234568, 0.5, -1.5, 2.0000000000000004, -0.25},
                          {-0.33333333333333331, 1.25, 0, 1e-05, -2}};
  for (int k = 0; k < 2; ++k) {
    ASSERT_FALSE(body[k].empty()) << deck.text;
    for (int i = 0; i < 5; ++i) {
      const auto p = body[k].find(std::string("\n") + prefix[i]);
      ASSERT_NE(p, std::string::npos) << body[k];
      const auto v0 = p + 1 + std::string(prefix[i]).size();
      const std::string value = body[k].substr(v0, body[k].find('\n', v0) - v0);
      EXPECT_EQ(std::stod(value), z[k][i]) << "sample " << k << " device " << i << ": " << value;
    }
  }
  // 5 devices x 2 samples, no kit device names on device lines, copies included after the .lib.
  std::size_t count = 0;
  for (auto p = deck.text.find("mmz="); p != std::string::npos; p = deck.text.find("mmz=", p + 1))
    ++count;
  EXPECT_EQ(count, 10u);
  EXPECT_EQ(deck.text.find(" sky130_fd_pr__nfet_01v8 "), std::string::npos);
  EXPECT_EQ(deck.text.find(" sky130_fd_pr__pfet_01v8_hvt "), std::string::npos);
  const auto lib = deck.text.find(".lib /kit/libs.tech/combined/sky130.lib.spice tt\n");
  const auto inc = deck.text.find(".include /run/indep_nfet_01v8.spice\n");
  ASSERT_NE(lib, std::string::npos);
  ASSERT_NE(inc, std::string::npos);
  EXPECT_LT(lib, inc);
  EXPECT_NE(deck.text.find(".include /run/indep_pfet_01v8_hvt.spice\n"), std::string::npos);
  // Instance of sample 1 at point 1, input fall; the tie of B to the supply.
  EXPECT_NE(deck.text.find("\nXs1_p1_f i_s1_p1_f vdd 0 0 vdd vdd o_s1_p1_f " + kTiny + "__s1\n"),
            std::string::npos)
      << deck.text;
  EXPECT_NE(deck.text.find("\nCs1_p1_f o_s1_p1_f 0 0.0073p\n"), std::string::npos) << deck.text;
  EXPECT_NE(deck.text.find("\n.temp 25\n"), std::string::npos);
  EXPECT_NE(deck.text.find("\nVdd vdd 0 1.8\n"), std::string::npos);
}

TEST(IndependentDeck, OneSampleWindowOfTheSet) {
  const auto deck = writeDeck(tinyCell(), tinySamples(), 1, 1, tinyPoints(), tinyOptions());
  EXPECT_TRUE(subcktBody(deck.text, kTiny + "__s0").empty());
  EXPECT_FALSE(subcktBody(deck.text, kTiny + "__s1").empty());
  EXPECT_EQ(deck.meas.size(), 2u * 2u * 2u);  // 2 points x 2 edges x (delay, transition)
  for (const auto& k : deck.meas) EXPECT_EQ(k.sample, 1u);
  EXPECT_THROW(writeDeck(tinyCell(), tinySamples(), 1, 2, tinyPoints(), tinyOptions()), gbw::Error);
}

TEST(IndependentDeck, OnePointDeckHoldsOnlyThatPoint) {
  const auto deck = writeDeck(tinyCell(), tinySamples(), 0, 2, tinyPoints(), {1}, tinyOptions());
  // 2 samples x 1 point x 2 edges x (delay, transition), every key at point 1 (its index in the
  // whole point list, as the results are filed).
  ASSERT_EQ(deck.meas.size(), 2u * 2u * 2u);
  for (const auto& k : deck.meas) EXPECT_EQ(k.point, 1u) << k.name;
  EXPECT_NE(deck.text.find("\nXs0_p1_r "), std::string::npos) << deck.text;
  EXPECT_NE(deck.text.find("\nXs1_p1_f "), std::string::npos) << deck.text;
  EXPECT_EQ(deck.text.find("_p0_"), std::string::npos) << deck.text;
  EXPECT_NE(deck.text.find("point o1 (slew 0.12 ns, load 0.0073 pF)"), std::string::npos);
  // Every instance of the deck has the same ramp and load.
  for (const char* tag : {"s0_p1_r", "s0_p1_f", "s1_p1_r", "s1_p1_f"}) {
    const auto [t0, t1] = pwlTimes(deck.text, tag);
    EXPECT_NEAR(t1 - t0, 0.2, 1e-13) << tag;
    EXPECT_NE(deck.text.find(std::string("\nC") + tag + " o_" + tag + " 0 0.0073p\n"),
              std::string::npos)
        << tag;
  }
  EXPECT_THROW(writeDeck(tinyCell(), tinySamples(), 0, 2, tinyPoints(), {2}, tinyOptions()),
               gbw::Error);
  EXPECT_THROW(writeDeck(tinyCell(), tinySamples(), 0, 2, tinyPoints(), {1, 1}, tinyOptions()),
               gbw::Error);
  EXPECT_THROW(writeDeck(tinyCell(), tinySamples(), 0, 2, tinyPoints(), {}, tinyOptions()),
               gbw::Error);
}

// The run's decks hold one input edge each: the rise deck only the instances of a rising input
// (their delay and transition), the fall deck only those of a falling input.
TEST(IndependentDeck, EdgeDeckHoldsOnlyThatInputEdge) {
  const auto cell = tinyCell();
  const auto s = tinySamples();
  const auto pts = tinyPoints();
  const auto o = tinyOptions();  // negative_unate: input rise -> output fall
  const auto rise = writeDeck(cell, s, 0, 2, pts, {1}, o, 0, "", {}, {Edge::rise});
  const auto fall = writeDeck(cell, s, 0, 2, pts, {1}, o, 0, "", {}, {Edge::fall});
  ASSERT_EQ(rise.meas.size(), 2u * 2u);  // 2 samples x (delay, transition)
  ASSERT_EQ(fall.meas.size(), 2u * 2u);
  for (const auto& k : rise.meas) {
    EXPECT_EQ(k.edge, Edge::rise) << k.name;
    EXPECT_TRUE(k.table == Table::cell_fall || k.table == Table::fall_transition) << k.name;
    EXPECT_EQ(k.point, 1u);
  }
  for (const auto& k : fall.meas) {
    EXPECT_EQ(k.edge, Edge::fall) << k.name;
    EXPECT_TRUE(k.table == Table::cell_rise || k.table == Table::rise_transition) << k.name;
  }
  EXPECT_EQ(rise.edges, std::vector<Edge>{Edge::rise});
  EXPECT_EQ(fall.edges, std::vector<Edge>{Edge::fall});
  EXPECT_NE(rise.text.find("\nXs0_p1_r "), std::string::npos) << rise.text;
  EXPECT_NE(rise.text.find("\nXs1_p1_r "), std::string::npos) << rise.text;
  EXPECT_EQ(rise.text.find("_p1_f"), std::string::npos) << rise.text;
  EXPECT_NE(fall.text.find("\nXs1_p1_f "), std::string::npos) << fall.text;
  EXPECT_EQ(fall.text.find("_p1_r"), std::string::npos) << fall.text;
  EXPECT_NE(rise.text.find("point o1 (slew 0.12 ns, load 0.0073 pF), input rise only (the rise "
                           "deck)\n"),
            std::string::npos)
      << rise.text;
  EXPECT_NE(fall.text.find(", input fall only (the fall deck)\n"), std::string::npos);
  // Every sample's subcircuit is still there (each instance of the deck uses its own).
  EXPECT_FALSE(subcktBody(rise.text, kTiny + "__s0").empty());
  EXPECT_FALSE(subcktBody(fall.text, kTiny + "__s1").empty());
  // The default deck holds both edges; an edge twice or none throws.
  const auto both = writeDeck(cell, s, 0, 2, pts, {1}, o);
  EXPECT_EQ(both.edges, (std::vector<Edge>{Edge::rise, Edge::fall}));
  EXPECT_NE(both.text.find(", both edges\n"), std::string::npos);
  EXPECT_THROW(writeDeck(cell, s, 0, 2, pts, {1}, o, 0, "", {}, {}), gbw::Error);
  EXPECT_THROW(writeDeck(cell, s, 0, 2, pts, {1}, o, 0, "", {}, {Edge::fall, Edge::fall}),
               gbw::Error);
  // The tables of an edge follow the sense.
  EXPECT_EQ(delayTableOf(Edge::rise, Sense::positive_unate), Table::cell_rise);
  EXPECT_EQ(transitionTableOf(Edge::rise, Sense::positive_unate), Table::rise_transition);
  EXPECT_EQ(delayTableOf(Edge::fall, Sense::positive_unate), Table::cell_fall);
  EXPECT_EQ(transitionTableOf(Edge::fall, Sense::negative_unate), Table::rise_transition);
  EXPECT_EQ(std::string(edgeName(Edge::rise)), "rise");
  EXPECT_EQ(std::string(edgeName(Edge::fall)), "fall");
}

// The stop time of a one-point deck is that point's own: ramp start + its ramp + 3 ns + 15 ns/pF x
// its load; a deck of several points takes the longest ramp and the largest load, which may come
// from different points.
TEST(IndependentDeck, StopTimePerPoint) {
  // p_slow has the longer ramp, p_big the larger load.
  const auto pts = parsePoints(
      "point\tslew_ns\tload_pf\np_slow\t1.2\t0.001\np_big\t0.03\t0.2\n", "stop.tsv");
  const auto o = tinyOptions();
  const double rSlow = 1.2 / 0.6, rBig = 0.03 / 0.6;
  const double tSlow = kRampStartNs + rSlow + 3.0 + 15.0 * 0.001;  // 5.115 ns
  const double tBig = kRampStartNs + rBig + 3.0 + 15.0 * 0.2;      // 6.15 ns
  const double tBoth = kRampStartNs + rSlow + 3.0 + 15.0 * 0.2;    // 8.1 ns
  EXPECT_NEAR(deckStopTimeNs({pts[0]}, o), tSlow, 1e-12);
  EXPECT_NEAR(deckStopTimeNs({pts[1]}, o), tBig, 1e-12);
  EXPECT_NEAR(deckStopTimeNs(pts, o), tBoth, 1e-12);
  // Both orders of the points give the longest ramp and the largest load.
  EXPECT_NEAR(deckStopTimeNs({pts[1], pts[0]}, o), tBoth, 1e-12);
  const auto cell = tinyCell();
  const auto s = tinySamples();
  const auto dSlow = writeDeck(cell, s, 0, 2, pts, {0}, o);
  const auto dBig = writeDeck(cell, s, 0, 2, pts, {1}, o);
  const auto dBoth = writeDeck(cell, s, 0, 2, pts, o);
  EXPECT_NEAR(dSlow.tstop_ns, tSlow, 1e-12);
  EXPECT_NEAR(dBig.tstop_ns, tBig, 1e-12);
  EXPECT_NEAR(dBoth.tstop_ns, tBoth, 1e-12);
  // The .tran line carries the deck's own stop time.
  auto tranStop = [](const std::string& text) -> double {
    std::smatch m;
    if (!std::regex_search(text, m, std::regex("\n\\.tran 0.25p (\\S+)n 0 0.5p\n"))) return NAN;
    return std::stod(m[1]);
  };
  EXPECT_NEAR(tranStop(dSlow.text), tSlow, 1e-12) << dSlow.text;
  EXPECT_NEAR(tranStop(dBig.text), tBig, 1e-12);
  EXPECT_NEAR(tranStop(dBoth.text), tBoth, 1e-12);
  EXPECT_NE(dSlow.text.find("* Stop time: ramp start 0.1 ns + ramp + 3 ns + 15 ns/pF x load = "),
            std::string::npos)
      << dSlow.text;
  // The pilot's rule: its last crossing t + 0.5 x (t - ramp start) + 0.2 ns, in the deck as given.
  EXPECT_NEAR(pilotStopTimeNs(0.9), 0.9 + 0.5 * 0.8 + 0.2, 1e-12);
  EXPECT_NEAR(pilotStopTimeNs(3.4456), 3.4456 + 0.5 * 3.3456 + 0.2, 1e-12);
  EXPECT_LT(pilotStopTimeNs(0.9), pilotStopTimeNs(0.95));
  EXPECT_THROW(pilotStopTimeNs(kRampStartNs), gbw::Error);
  EXPECT_THROW(pilotStopTimeNs(NAN), gbw::Error);
  const auto dPilot = writeDeck(cell, s, 0, 2, pts, {1}, o, pilotStopTimeNs(0.9), "pilot");
  EXPECT_NEAR(dPilot.tstop_ns, 1.5, 1e-12);
  EXPECT_EQ(dPilot.stop_rule, "pilot");
  EXPECT_NEAR(tranStop(dPilot.text), 1.5, 1e-12) << dPilot.text;
  EXPECT_NE(dPilot.text.find("* Stop time: 1.5 ns from the pilot's last output crossing t: t + 0.5 x "
                             "(t - ramp start 0.1 ns) + 0.2 ns.\n"),
            std::string::npos)
      << dPilot.text;
  EXPECT_EQ(parseStopRule("pilot"), StopRule::pilot);
  EXPECT_EQ(parseStopRule("formula"), StopRule::formula);
  EXPECT_THROW(parseStopRule("measured"), gbw::Error);
  // A given stop time (--tstop-ns) is used as it is, for every deck, over the pilot's.
  auto og = o;
  og.tstop_ns = 0.15;
  EXPECT_EQ(writeDeck(cell, s, 0, 2, pts, {0}, og).tstop_ns, 0.15);
  EXPECT_EQ(writeDeck(cell, s, 0, 2, pts, {1}, og).tstop_ns, 0.15);
  EXPECT_NE(writeDeck(cell, s, 0, 2, pts, {1}, og).text.find("\n.tran 0.25p 0.15n 0 0.5p\n"),
            std::string::npos);
  EXPECT_EQ(writeDeck(cell, s, 0, 2, pts, {1}, og, 1.5, "pilot").tstop_ns, 0.15);
}

// The review's missing test (issue 6, item 7): the stop time of a deck of several points is taken
// as the max over its points, of the ramp and of the load, each from whichever point has the
// larger, in every order of the points; taking the min (or the first or last point's) fails here.
TEST(IndependentDeck, StopTimeTakesTheMaxInEveryOrder) {
  // pRamp: the longest ramp, the smallest load; pLoad: the largest load, the shortest ramp; pMid
  // in between on both.
  const auto pts = parsePoints(
      "point\tslew_ns\tload_pf\npRamp\t1.2\t0.001\npLoad\t0.03\t0.2\npMid\t0.6\t0.05\n", "stop.tsv");
  auto o = tinyOptions();
  o.thresholds.rise.slew_lower = 0.2;
  o.thresholds.rise.slew_upper = 0.8;
  o.thresholds.fall.slew_lower = 0.2;
  o.thresholds.fall.slew_upper = 0.8;
  const double tMax = kRampStartNs + 1.2 / 0.6 + 3.0 + 15.0 * 0.2;    // 8.1 ns
  const double tMin = kRampStartNs + 0.03 / 0.6 + 3.0 + 15.0 * 0.001;  // 3.165 ns
  std::vector<std::size_t> order = {0, 1, 2};
  int orders = 0;
  do {
    std::vector<Point> here;
    for (auto k : order) here.push_back(pts[k]);
    const double t = deckStopTimeNs(here, o);
    EXPECT_NEAR(t, tMax, 1e-12) << "order " << here[0].name << "," << here[1].name << "," << here[2].name;
    EXPECT_GT(t, tMin + 4.0);
    for (const auto& p : here) EXPECT_GT(t, deckStopTimeNs({p}, o)) << p.name;
    // The deck written for these points in this order carries the same stop time.
    EXPECT_NEAR(writeDeck(tinyCell(), tinySamples(), 0, 2, pts, order, o).tstop_ns, tMax, 1e-12);
    ++orders;
  } while (std::next_permutation(order.begin(), order.end()));
  EXPECT_EQ(orders, 6);
  // Two points only, both orders.
  EXPECT_NEAR(deckStopTimeNs({pts[0], pts[1]}, o), tMax, 1e-12);
  EXPECT_NEAR(deckStopTimeNs({pts[1], pts[0]}, o), tMax, 1e-12);
  // The ramp of a point is the longer of its two edges: the fall thresholds 30-70 % make the
  // falling ramp 1.2 / 0.4 = 3 ns, longer than the rising one (2 ns), in either order of the
  // threshold sets.
  auto narrowFall = o;
  narrowFall.thresholds.fall.slew_lower = 0.3;
  narrowFall.thresholds.fall.slew_upper = 0.7;
  auto narrowRise = o;
  narrowRise.thresholds.rise.slew_lower = 0.3;
  narrowRise.thresholds.rise.slew_upper = 0.7;
  const double tNarrow = kRampStartNs + 1.2 / 0.4 + 3.0 + 15.0 * 0.2;  // 9.1 ns
  EXPECT_NEAR(deckStopTimeNs(pts, narrowFall), tNarrow, 1e-12);
  EXPECT_NEAR(deckStopTimeNs(pts, narrowRise), tNarrow, 1e-12);
  EXPECT_NEAR(deckStopTimeNs({pts[1], pts[0]}, narrowFall), tNarrow, 1e-12);
}

TEST(IndependentDeck, PlansByPointAndBySample) {
  // By point, all samples per deck: a rise deck and a fall deck per point.
  auto plan = planDecks(3, 2, Grouping::by_point, 0);
  ASSERT_EQ(plan.size(), 4u);
  for (std::size_t k = 0; k < 4; ++k) {
    EXPECT_EQ(plan[k].first, 0u);
    EXPECT_EQ(plan[k].count, 3u);
    EXPECT_EQ(plan[k].points, std::vector<std::size_t>{k / 2});
    EXPECT_EQ(plan[k].edge, k % 2 == 0 ? Edge::rise : Edge::fall) << k;
  }
  // By point, 2 samples per deck: samples 0-1 and 2 at each point, rise decks first.
  plan = planDecks(3, 2, Grouping::by_point, 2);
  ASSERT_EQ(plan.size(), 8u);
  const std::size_t first[8] = {0, 2, 0, 2, 0, 2, 0, 2}, count[8] = {2, 1, 2, 1, 2, 1, 2, 1},
                    point[8] = {0, 0, 0, 0, 1, 1, 1, 1};
  const Edge edge[8] = {Edge::rise, Edge::rise, Edge::fall, Edge::fall,
                        Edge::rise, Edge::rise, Edge::fall, Edge::fall};
  for (std::size_t k = 0; k < 8; ++k) {
    EXPECT_EQ(plan[k].first, first[k]) << k;
    EXPECT_EQ(plan[k].count, count[k]) << k;
    EXPECT_EQ(plan[k].points, std::vector<std::size_t>{point[k]}) << k;
    EXPECT_EQ(plan[k].edge, edge[k]) << k;
  }
  // By sample: every point in each deck of `batch` samples, a rise and a fall deck per batch.
  plan = planDecks(3, 2, Grouping::by_sample, 2);
  ASSERT_EQ(plan.size(), 4u);
  EXPECT_EQ(plan[0].count, 2u);
  EXPECT_EQ(plan[0].edge, Edge::rise);
  EXPECT_EQ(plan[1].count, 2u);
  EXPECT_EQ(plan[1].edge, Edge::fall);
  EXPECT_EQ(plan[2].first, 2u);
  EXPECT_EQ(plan[2].count, 1u);
  EXPECT_EQ(plan[3].edge, Edge::fall);
  EXPECT_EQ(plan[3].points, (std::vector<std::size_t>{0, 1}));
  EXPECT_EQ(planDecks(3, 2, Grouping::by_sample, 0).size(), 2u);
  // Every (sample, point, edge) once, whatever the grouping and batch.
  for (Grouping g : {Grouping::by_point, Grouping::by_sample}) {
    for (std::size_t batch : {0, 1, 2, 3, 7}) {
      std::vector<int> seen(5 * 3 * 2, 0);
      for (const auto& d : planDecks(5, 3, g, batch))
        for (std::size_t s = d.first; s < d.first + d.count; ++s)
          for (auto p : d.points) ++seen[(s * 3 + p) * 2 + (d.edge == Edge::rise ? 0 : 1)];
      for (int x : seen) EXPECT_EQ(x, 1) << groupingName(g) << " batch " << batch;
    }
  }
  EXPECT_THROW(planDecks(0, 2, Grouping::by_point, 0), gbw::Error);
  EXPECT_THROW(planDecks(3, 0, Grouping::by_point, 0), gbw::Error);
  EXPECT_EQ(parseGrouping("point"), Grouping::by_point);
  EXPECT_EQ(parseGrouping("sample"), Grouping::by_sample);
  EXPECT_THROW(parseGrouping("points"), gbw::Error);
}

TEST(IndependentDeck, KitDevicesKeepTheKitNamesAndNoMmz) {
  auto o = tinyOptions();
  o.kit_devices = true;
  const auto deck = writeDeck(tinyCell(), tinySamples(), 0, 2, tinyPoints(), o);
  EXPECT_EQ(deck.text.find("mmz"), std::string::npos);
  EXPECT_EQ(deck.text.find("indep_"), std::string::npos);
  EXPECT_NE(deck.text.find("XMN0_1 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 "
                           "sb=0.265 sd=0.28\n"),
            std::string::npos);
}

TEST(IndependentDeck, RampZeroToHundredPercentTime) {
  // slew x derate / (upper - lower): 0.06 ns x 1.0 / 0.6 = 0.1 ns; x 0.75 -> 0.075 ns.
  EXPECT_NEAR(rampTimeNs(0.06, 1.0, 0.2, 0.8), 0.1, 1e-15);
  EXPECT_NEAR(rampTimeNs(0.06, 0.75, 0.2, 0.8), 0.075, 1e-15);
  EXPECT_NEAR(rampTimeNs(0.06, 1.0, 0.1, 0.9), 0.075, 1e-15);
  EXPECT_THROW(rampTimeNs(0.06, 1.0, 0.8, 0.2), gbw::Error);
  EXPECT_THROW(rampTimeNs(0.06, 0.0, 0.2, 0.8), gbw::Error);

  for (double derate : {1.0, 0.75}) {
    auto o = tinyOptions();
    o.derate = derate;
    const auto deck = writeDeck(tinyCell(), tinySamples(), 0, 2, tinyPoints(), o);
    for (const char* tag : {"s0_p0_r", "s1_p0_f"}) {
      const auto [t0, t1] = pwlTimes(deck.text, tag);
      EXPECT_NEAR(t0, kRampStartNs, 1e-15) << tag;
      EXPECT_NEAR(t1 - t0, 0.06 * derate / 0.6, 1e-13) << tag << " derate " << derate;
    }
    const auto [u0, u1] = pwlTimes(deck.text, "s0_p1_r");
    EXPECT_NEAR(u1 - u0, 0.12 * derate / 0.6, 1e-13) << "derate " << derate;
    // Rise goes 0 -> vdd, fall vdd -> 0.
    EXPECT_NE(deck.text.find("Vs0_p0_r i_s0_p0_r 0 PWL(0 0 0.1n 0 "), std::string::npos);
    EXPECT_NE(deck.text.find("Vs0_p0_f i_s0_p0_f 0 PWL(0 1.8 0.1n 1.8 "), std::string::npos);
    // Stop time covers the longest ramp and the largest load.
    EXPECT_NEAR(deck.tstop_ns, kRampStartNs + 0.12 * derate / 0.6 + 3.0 + 15.0 * 0.0073, 1e-12);
  }
}

TEST(IndependentDeck, MeasuresFollowTheSense) {
  auto o = tinyOptions();  // negative_unate: input rise -> output fall
  auto deck = writeDeck(tinyCell(), tinySamples(), 0, 1, tinyPoints(), o);
  EXPECT_NE(deck.text.find(".meas tran cf_s0_p0 TRIG v(i_s0_p0_r) VAL=0.9 RISE=1 "
                           "TARG v(o_s0_p0_r) VAL=0.9 FALL=1\n"),
            std::string::npos)
      << deck.text;
  EXPECT_NE(deck.text.find(".meas tran ft_s0_p0 TRIG v(o_s0_p0_r) VAL=1.4400000000000002 FALL=1 "
                           "TARG v(o_s0_p0_r) VAL=0.36000000000000004 FALL=1\n"),
            std::string::npos)
      << deck.text;
  EXPECT_NE(deck.text.find(".meas tran cr_s0_p0 TRIG v(i_s0_p0_f) VAL=0.9 FALL=1 "
                           "TARG v(o_s0_p0_f) VAL=0.9 RISE=1\n"),
            std::string::npos);
  EXPECT_NE(deck.text.find(".meas tran rt_s0_p0 TRIG v(o_s0_p0_f) VAL=0.36000000000000004 RISE=1 "
                           "TARG v(o_s0_p0_f) VAL=1.4400000000000002 RISE=1\n"),
            std::string::npos);
  // Each edge its own thresholds: a rising input and a rising output use the _rise ones, a falling
  // input and a falling output the _fall ones (the delay crossings, the output transition's slew
  // thresholds and the input ramp).
  o.sense = Sense::positive_unate;
  o.thresholds.rise = {0.4, 0.6, 0.2, 0.8};
  o.thresholds.fall = {0.45, 0.55, 0.1, 0.9};
  deck = writeDeck(tinyCell(), tinySamples(), 0, 1, tinyPoints(), o);
  struct Want {
    const char* name;
    const char* trig;
    double trigVal;
    const char* trigEdge;
    const char* targ;
    double targVal;
    const char* targEdge;
  };
  const Want want[] = {
      {"cr_s0_p1", "i_s0_p1_r", 0.4 * 1.8, "RISE=1", "o_s0_p1_r", 0.6 * 1.8, "RISE=1"},
      {"rt_s0_p1", "o_s0_p1_r", 0.2 * 1.8, "RISE=1", "o_s0_p1_r", 0.8 * 1.8, "RISE=1"},
      {"cf_s0_p1", "i_s0_p1_f", 0.45 * 1.8, "FALL=1", "o_s0_p1_f", 0.55 * 1.8, "FALL=1"},
      {"ft_s0_p1", "o_s0_p1_f", 0.9 * 1.8, "FALL=1", "o_s0_p1_f", 0.1 * 1.8, "FALL=1"},
  };
  for (const auto& w : want) {
    std::smatch m;
    ASSERT_TRUE(std::regex_search(deck.text, m,
                                  std::regex(std::string("\n\\.meas tran ") + w.name +
                                             " TRIG v\\((\\S+)\\) VAL=(\\S+) (\\S+) TARG v\\((\\S+)\\) "
                                             "VAL=(\\S+) (\\S+)\n")))
        << w.name << "\n" << deck.text;
    EXPECT_EQ(m[1], w.trig) << w.name;
    EXPECT_DOUBLE_EQ(std::stod(m[2]), w.trigVal) << w.name;
    EXPECT_EQ(m[3], w.trigEdge) << w.name;
    EXPECT_EQ(m[4], w.targ) << w.name;
    EXPECT_DOUBLE_EQ(std::stod(m[5]), w.targVal) << w.name;
    EXPECT_EQ(m[6], w.targEdge) << w.name;
  }
  // The rising input ramps over slew / (0.8 - 0.2), the falling one over slew / (0.9 - 0.1).
  EXPECT_NEAR(pwlTimes(deck.text, "s0_p1_r").second - kRampStartNs, 0.12 / 0.6, 1e-13);
  EXPECT_NEAR(pwlTimes(deck.text, "s0_p1_f").second - kRampStartNs, 0.12 / 0.8, 1e-13);
  EXPECT_NE(deck.text.find("* Thresholds (% of the supply; a rising edge uses the _rise ones, a "
                           "falling edge the _fall ones): rise: input 40, output 60, slew 20-80; "
                           "fall: input 45, output 55, slew 10-90; slew derate 1.\n"),
            std::string::npos)
      << deck.text;
  int tables[4] = {0, 0, 0, 0};
  for (const auto& k : deck.meas) {
    ++tables[static_cast<int>(k.table)];
    // Each key carries its instance's input edge: positive_unate, so a rising output on a
    // rising input.
    const bool outRise = k.table == Table::cell_rise || k.table == Table::rise_transition;
    EXPECT_EQ(k.edge, outRise ? Edge::rise : Edge::fall) << k.name;
  }
  for (int t : tables) EXPECT_EQ(t, 2);  // 2 points, each table once per point
  // Without settings per point: the fixed 0.5 ps and reltol 5e-6 (no pilot).
  EXPECT_NE(deck.text.find("\n.options reltol=5e-06\n.tran 0.25p "), std::string::npos);
  EXPECT_NE(deck.text.find(" 0 0.5p\n.end\n"), std::string::npos);
}

TEST(IndependentDeck, BadPinsSectionsAndSamplesThrow) {
  const auto cell = tinyCell();
  const auto s = tinySamples();
  const auto p = tinyPoints();
  auto o = tinyOptions();
  o.ties.clear();  // B left open
  EXPECT_THROW(writeDeck(cell, s, 0, 2, p, o), gbw::Error);
  o = tinyOptions();
  o.related = "Q";  // not a port
  EXPECT_THROW(writeDeck(cell, s, 0, 2, p, o), gbw::Error);
  o = tinyOptions();
  o.ties.push_back({"A", 0});  // A related and tied
  EXPECT_THROW(writeDeck(cell, s, 0, 2, p, o), gbw::Error);
  o = tinyOptions();
  o.ties = {{"B", 2}};
  EXPECT_THROW(writeDeck(cell, s, 0, 2, p, o), gbw::Error);
  for (const char* sec : {"tt_mm", "mc", ""}) {
    o = tinyOptions();
    o.section = sec;
    EXPECT_THROW(writeDeck(cell, s, 0, 2, p, o), gbw::Error) << sec;
  }
  o = tinyOptions();
  o.model_lib = "/a path/sky130.lib.spice";
  EXPECT_THROW(writeDeck(cell, s, 0, 2, p, o), gbw::Error);
  // A sample set missing one device's column, or with one extra.
  auto missing = parseSamples("sample\tXMP0\tXMN0_1\tXMN0_2\tXMN1\n0\t1\t2\t3\t4\n", "m.tsv");
  EXPECT_THROW(writeDeck(cell, missing, 0, 1, p, tinyOptions()), gbw::Error);
  auto extra = parseSamples(
      "sample\tXMP0\tXMP1\tXMN0_1\tXMN0_2\tXMN1\tXMN9\n0\t1\t2\t3\t4\t5\t6\n", "e.tsv");
  EXPECT_THROW(writeDeck(cell, extra, 0, 1, p, tinyOptions()), gbw::Error);
  try {
    writeDeck(cell, missing, 0, 1, p, tinyOptions());
  } catch (const gbw::Error& e) {
    EXPECT_NE(std::string(e.what()).find("XMP1"), std::string::npos) << e.what();
  }
}

TEST(IndependentInputs, GarbledInputsThrow) {
  EXPECT_THROW(parseSamples("sample\tX1\n0\t0.5x\n", "s.tsv"), gbw::Error);
  EXPECT_THROW(parseSamples("sample\tX1\n0\t0.5\t1\n", "s.tsv"), gbw::Error);
  EXPECT_THROW(parseSamples("sample\tX1\n", "s.tsv"), gbw::Error);
  EXPECT_THROW(parseSamples("sample\tX1\n0\tnan\n", "s.tsv"), gbw::Error);
  EXPECT_THROW(parseSamples("device\tX1\n0\t1\n", "s.tsv"), gbw::Error);
  EXPECT_THROW(parsePoints("point\tslew_ns\tload_pf\np\t0.1\n", "p.tsv"), gbw::Error);
  EXPECT_THROW(parsePoints("point\tslew_ns\tload_pf\np\t0\t0.01\n", "p.tsv"), gbw::Error);
  EXPECT_THROW(parsePoints("point\tslew\tload_pf\np\t0.1\t0.01\n", "p.tsv"), gbw::Error);
  EXPECT_THROW(parsePoints("point\tslew_ns\tload_pf\np\t0.1\t0.01\np\t0.2\t0.01\n", "p.tsv"),
               gbw::Error);
  const auto pts = tinyPoints();
  ASSERT_EQ(pts.size(), 2u);
  EXPECT_EQ(pts[1].name, "o1");
  EXPECT_DOUBLE_EQ(pts[1].slew_ns, 0.12);
  EXPECT_DOUBLE_EQ(pts[1].load_pf, 0.0073);
  const auto cell = tinyCell();
  EXPECT_EQ(cell.name, kTiny);
  ASSERT_EQ(cell.devices.size(), 5u);
  EXPECT_EQ(cell.devices[1].params.back().first, "sd");  // continuation line joined
  // The seed of the generator line; a generator line without a whole seed throws.
  EXPECT_EQ(tinySamples().seed, "0");
  EXPECT_EQ(parseSamples("# generator: x, seed 20261217\nsample\tX1\n0\t1\n1\t2\n", "s").seed, "20261217");
  EXPECT_EQ(parseSamples("# generator: a, seed 3, b, seed 12\nsample\tX1\n0\t1\n", "s").seed, "12");
  EXPECT_EQ(parseSamples("sample\tX1\n0\t1\n", "s").seed, "");
  EXPECT_THROW(parseSamples("# generator: x\nsample\tX1\n0\t1\n", "s"), gbw::Error);
  EXPECT_THROW(parseSamples("# generator: x, seed 12a\nsample\tX1\n0\t1\n", "s"), gbw::Error);
  EXPECT_THROW(parseSamples("# generator: x, seed -1\nsample\tX1\n0\t1\n", "s"), gbw::Error);
}

// ---- Device copies -----------------------------------------------------------------------------

namespace {
const char* kFakeModels =
    "* made-up model file\n"
    ".subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1\n"
    ".param x = {MC_MM_SWITCH*AGAUSS(0,1.0,1)}\n"
    ".ends sky130_fd_pr__nfet_01v8_lvt\n"
    ".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n"
    "+ \n"
    ".param  l = 1 w = 1\n"
    "+ swx_vth = {sw_a+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n"
    "Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}\n"
    "* + deltox = sw_mm_tox * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)\n"
    "+ delvto = {swx_vth}\n"
    ".model nshort_model.1 nmos level = 54\n"
    ".ends sky130_fd_pr__nfet_01v8\n";
}

TEST(IndependentCopies, MismatchTermBecomesMmzAndNothingElseChanges) {
  const std::string c = makeDeviceCopy(kFakeModels, kNfet, kNfetCopy);
  const std::string expect =
      ".subckt  indep_nfet_01v8  d g s b  mult=1 mmz=0\n"
      "+ \n"
      ".param  l = 1 w = 1\n"
      "+ swx_vth = {sw_a+sw_mm*mismatch_factor*mmz/sqrt(l*w*mult)}\n"
      "Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}\n"
      "* + deltox = sw_mm_tox * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)\n"
      "+ delvto = {swx_vth}\n"
      ".model nshort_model.1 nmos level = 54\n"
      ".ends indep_nfet_01v8\n";
  EXPECT_EQ(c, expect);
}

TEST(IndependentCopies, MissingOrRepeatedTermOrSubcircuitThrows) {
  std::string noTerm = kFakeModels;
  noTerm.replace(noTerm.find("MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt"), 28, "0");
  EXPECT_THROW(makeDeviceCopy(noTerm, kNfet, kNfetCopy), gbw::Error);
  std::string twice = kFakeModels;
  twice.replace(twice.find("+ delvto = {swx_vth}"), 20,
                "+ delvto = {swx_vth+MC_MM_SWITCH*AGAUSS(0,1.0,1)}");
  EXPECT_THROW(makeDeviceCopy(twice, kNfet, kNfetCopy), gbw::Error);
  try {
    makeDeviceCopy(kFakeModels, kPfetHvt, kPfetHvtCopy);
    ADD_FAILURE() << "no throw for a missing subcircuit";
  } catch (const gbw::Error& e) {
    EXPECT_NE(std::string(e.what()).find(kPfetHvt), std::string::npos) << e.what();
  }
  std::string noEnds = kFakeModels;
  noEnds.erase(noEnds.rfind(".ends"));
  EXPECT_THROW(makeDeviceCopy(noEnds, kNfet, kNfetCopy), gbw::Error);
}

// ---- The .meas parser --------------------------------------------------------------------------

namespace {
std::vector<MeasKey> okKeys() {
  return {{"cr_s0_p0", 0, 0, Table::cell_rise},
          {"rt_s0_p0", 0, 0, Table::rise_transition},
          {"cf_s0_p0", 0, 0, Table::cell_fall},
          {"ft_s0_p0", 0, 0, Table::fall_transition},
          {"cr_s1_p1", 1, 1, Table::cell_rise}};
}
}  // namespace

TEST(IndependentMeas, ReadsEveryResult) {
  const auto v = parseMeasOutput(readText(kCases + "/meas_ok.out"),
                                 readText(kCases + "/meas_ok.err"), okKeys(), tinySamples(),
                                 tinyPoints());
  ASSERT_EQ(v.size(), 5u);
  EXPECT_DOUBLE_EQ(v[0], 1.017723e-10);
  EXPECT_DOUBLE_EQ(v[1], 6.713204e-11);
  EXPECT_DOUBLE_EQ(v[2], 5.484497e-10);
  EXPECT_DOUBLE_EQ(v[3], 1.186581e-10);
  EXPECT_DOUBLE_EQ(v[4], 1.273335e-09);
}

TEST(IndependentMeas, LatestTargetTime) {
  const std::string ok = readText(kCases + "/meas_ok.out");
  // targ= times 2.1012e-10, 2.415e-10, 6.55e-10, 7.3e-10, 2.6e-09.
  EXPECT_DOUBLE_EQ(latestTargetS(ok, okKeys()), 2.6e-09);
  auto four = okKeys();
  four.pop_back();  // without cr_s1_p1
  EXPECT_DOUBLE_EQ(latestTargetS(ok, four), 7.3e-10);
  // The same lines in the reverse order: still the greatest, not the first or the last.
  std::string rev;
  {
    std::istringstream in(ok);
    std::vector<std::string> ls;
    for (std::string l; std::getline(in, l);) ls.push_back(l);
    for (auto it = ls.rbegin(); it != ls.rend(); ++it) rev += *it + "\n";
  }
  EXPECT_DOUBLE_EQ(latestTargetS(rev, okKeys()), 2.6e-09);
  EXPECT_DOUBLE_EQ(latestTargetS(rev, four), 7.3e-10);
  const std::vector<MeasKey> mid = {{"rt_s0_p0", 0, 0, Table::rise_transition},
                                    {"ft_s0_p0", 0, 0, Table::fall_transition},
                                    {"cr_s0_p0", 0, 0, Table::cell_rise}};
  EXPECT_DOUBLE_EQ(latestTargetS(ok, mid), 7.3e-10);
  EXPECT_DOUBLE_EQ(latestTargetS(rev, mid), 7.3e-10);
  // No result line, or a garbled time.
  EXPECT_THROW(latestTargetS("", okKeys()), gbw::Error);
  std::string garbled = ok;
  garbled.replace(garbled.find("7.300000e-10"), 12, "7.30000xe-10");
  EXPECT_THROW(latestTargetS(garbled, okKeys()), gbw::Error);
}

TEST(IndependentMeas, FailedLineThrowsNamingSampleAndPoint) {
  const std::string w = whatOf([] {
    parseMeasOutput(readText(kCases + "/meas_ok.out"), readText(kCases + "/meas_failed.err"),
                    okKeys(), tinySamples(), tinyPoints());
  });
  ASSERT_FALSE(w.empty()) << "a failed .meas did not throw";
  EXPECT_NE(w.find("sample 7"), std::string::npos) << w;
  EXPECT_NE(w.find("point g0_0"), std::string::npos) << w;
  EXPECT_NE(w.find("cell_fall"), std::string::npos) << w;
  // The other form: "name = failed" on standard output.
  std::string out = readText(kCases + "/meas_ok.out");
  out.replace(out.find("1.273335e-09"), 12, "failed");
  const std::string w2 = whatOf([&] {
    parseMeasOutput(out, "", okKeys(), tinySamples(), tinyPoints());
  });
  EXPECT_NE(w2.find("sample 9"), std::string::npos) << w2;
  EXPECT_NE(w2.find("point o1"), std::string::npos) << w2;
}

TEST(IndependentMeas, MissingRepeatedGarbledAndErrorsThrow) {
  const std::string ok = readText(kCases + "/meas_ok.out");
  auto keys = okKeys();
  keys.push_back({"ft_s1_p1", 1, 1, Table::fall_transition});
  const std::string w = whatOf([&] { parseMeasOutput(ok, "", keys, tinySamples(), tinyPoints()); });
  EXPECT_NE(w.find("sample 9, point o1, fall_transition"), std::string::npos) << w;

  std::string twice = ok + "cr_s1_p1            =  1.3e-09 targ=  2.6e-09 trig=  1.3e-09\n";
  EXPECT_THROW(parseMeasOutput(twice, "", okKeys(), tinySamples(), tinyPoints()), gbw::Error);

  std::string garbled = ok;
  garbled.replace(garbled.find("6.713204e-11"), 12, "6.71320x-11");
  const std::string wg =
      whatOf([&] { parseMeasOutput(garbled, "", okKeys(), tinySamples(), tinyPoints()); });
  EXPECT_NE(wg.find("sample 7, point g0_0, rise_transition"), std::string::npos) << wg;

  const std::string we = whatOf([&] {
    parseMeasOutput(ok, readText(kCases + "/meas_error.err"), okKeys(), tinySamples(), tinyPoints());
  });
  EXPECT_NE(we.find("samples 7 9"), std::string::npos) << we;
  EXPECT_NE(we.find("points g0_0 o1"), std::string::npos) << we;

  EXPECT_THROW(parseMeasOutput(ok + "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n", "",
                               okKeys(), tinySamples(), tinyPoints()),
               gbw::Error);
  EXPECT_THROW(parseMeasOutput("", "", okKeys(), tinySamples(), tinyPoints()), gbw::Error);
}

// ---- Statistics and output ---------------------------------------------------------------------

TEST(IndependentStats, MeanAndSampleSigma) {
  auto [m, s] = meanSigma({1.0, 2.0, 3.0, 4.0});
  EXPECT_DOUBLE_EQ(m, 2.5);
  EXPECT_NEAR(s, std::sqrt(5.0 / 3.0), 1e-15);  // n - 1
  std::tie(m, s) = meanSigma({0.7587949, 0.7587949, 0.7587949});
  EXPECT_EQ(m, 0.7587949);
  EXPECT_EQ(s, 0.0);
  EXPECT_THROW(meanSigma({1.0}), gbw::Error);
  const std::string t = formatResults({{"g0_0", Table::fall_transition, 3, 0.125, 0.0025}});
  EXPECT_EQ(t, "point\ttable\tn\tmean_ns\tsigma_ns\ng0_0\tfall_transition\t3\t0.125\t0.0025\n");
}
