// The independent check's own time-step rule (clamp of the pilot's output transition / 50, per
// point and input edge: each point has a rise deck and a fall deck) and its check against the
// bench's groups.tsv (--bench-groups: at most half of the bench's step and reltol), per edge: unit
// tests, and runs of gbw-independent with a stand-in for ngspice (fake_run.h), so that neither the
// kit nor ngspice is needed and nothing depends on time.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <limits>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "core/error.h"
#include "signoff/independent/cdl.h"
#include "signoff/independent/independent.h"
#include "fake_run.h"
#include "test_util.h"

namespace fs = std::filesystem;
using namespace gbw::independent;
using namespace gbw::independent::test;

namespace {

const std::string kCases = GBW_CASES_DIR;
const std::string kRunRoot = GBW_TEST_RUN_DIR;
const std::string kBin = GBW_INDEPENDENT_BIN;

fs::path freshDir(const std::string& name) { return freshRunDir(name); }

std::vector<Point> gridPoints() { return parsePoints(gridPointsText(), "grid_points.tsv"); }

std::vector<PointSteps> uniformSteps(std::size_t n, double tmax, double reltol) {
  StepSetting s;
  s.tmax_ps = tmax;
  s.reltol = reltol;
  return std::vector<PointSteps>(n, bothEdges(s));
}

// One setting on the rise decks and another on the fall decks of every point.
std::vector<PointSteps> edgeSteps(std::size_t n, double rise_tmax, double fall_tmax,
                                  double reltol) {
  auto steps = uniformSteps(n, rise_tmax, reltol);
  for (auto& s : steps) s.fall.tmax_ps = fall_tmax;
  return steps;
}

std::size_t indexOf(const std::vector<Point>& pts, const std::string& name) {
  for (std::size_t p = 0; p < pts.size(); ++p)
    if (pts[p].name == name) return p;
  ADD_FAILURE() << "no point " << name;
  return 0;
}

}  // namespace

// ---- The rule ----------------------------------------------------------------------------------

TEST(IndependentSteps, TransitionToStepAtAndBeyondTheClamps) {
  // The named constants of the rule.
  EXPECT_EQ(kEdgeOverStep, 50.0);
  EXPECT_EQ(kStepMinPs, 0.1);
  EXPECT_EQ(kStepMaxPs, 0.75);
  EXPECT_EQ(kStepReltol, 5e-6);
  EXPECT_EQ(kFixedStepPs, 0.5);
  // Inside the clamps: t / 50 (t in ns, the step in ps).
  EXPECT_EQ(stepOfTransitionPs(0.0142), 0.284);
  EXPECT_EQ(stepOfTransitionPs(0.03), 0.6);
  // Rounded down to whole femtoseconds (never coarser than t / 50): 12.34567 ps / 50 = 0.2469 ps.
  EXPECT_EQ(kStepResolutionPs, 0.001);
  EXPECT_EQ(stepOfTransitionPs(0.01234567), 0.246);
  EXPECT_EQ(stepOfTransitionPs(0.0249999), 0.499);
  for (double t = 0.005; t <= 0.0375; t *= 1.0137) {
    EXPECT_LE(stepOfTransitionPs(t), t * 1e3 / 50.0) << t;
    EXPECT_GT(stepOfTransitionPs(t), t * 1e3 / 50.0 - 0.001) << t;
  }
  // At and beyond the lower clamp (t = 50 x 0.1 ps = 5 ps).
  EXPECT_EQ(stepOfTransitionPs(0.0051), 0.102);
  EXPECT_DOUBLE_EQ(stepOfTransitionPs(0.005), 0.1);
  EXPECT_EQ(stepOfTransitionPs(0.0049), 0.1);
  EXPECT_EQ(stepOfTransitionPs(1e-6), 0.1);
  // At and beyond the upper clamp (t = 50 x 0.75 ps = 37.5 ps).
  EXPECT_EQ(stepOfTransitionPs(0.0374), 0.748);
  EXPECT_DOUBLE_EQ(stepOfTransitionPs(0.0375), 0.75);
  EXPECT_EQ(stepOfTransitionPs(0.0376), 0.75);
  EXPECT_EQ(stepOfTransitionPs(1.5), 0.75);
  // No transition, or not a number.
  for (double bad : {0.0, -0.01, std::nan(""), std::numeric_limits<double>::infinity()})
    EXPECT_THROW(stepOfTransitionPs(bad), gbw::Error) << bad;
  // The settings and their descriptions.
  const auto s = stepFromTransition(0.0142);
  EXPECT_EQ(s.tmax_ps, 0.284);
  EXPECT_EQ(s.reltol, 5e-6);
  EXPECT_EQ(s.source, StepSource::pilot_transition);
  EXPECT_NE(describeStep(s).find("the pilot's output transition 14.2 ps / 50)"), std::string::npos)
      << describeStep(s);
  EXPECT_NE(describeStep(stepFromTransition(0.001)).find("clamped to 0.1 ps"), std::string::npos);
  EXPECT_NE(describeStep(stepFromTransition(0.3)).find("clamped to 0.75 ps"), std::string::npos);
  EXPECT_EQ(fixedStep().tmax_ps, 0.5);
  EXPECT_EQ(fixedStep().reltol, 5e-6);
  EXPECT_EQ(describeStep(fixedStep()), "largest step 0.5 ps, reltol 5e-06 (fixed: no pilot)");
  // At most half of the bench's ladder's 1.5 ps and of its reltol 1e-5 at every transition.
  EXPECT_LE(2 * stepFromTransition(10.0).tmax_ps, 1.5);
  EXPECT_LE(2 * stepFromTransition(10.0).reltol, 1e-5);
}

TEST(IndependentSteps, DecksAndStepsFileCarryEachPointsSetting) {
  const auto cell = convertCdlCell(readText(kCases + "/tiny_cell.cdl"), "sky130_fd_sc_hd__tiny_cell",
                                   "tiny_cell.cdl");
  const auto samples = parseSamples(readText(kCases + "/tiny_samples.tsv"), "tiny_samples.tsv");
  const auto pts = parsePoints(readText(kCases + "/tiny_points.tsv"), "tiny_points.tsv");
  DeckOptions o;
  o.model_lib = "/kit/sky130.lib.spice";
  o.section = "tt";
  o.related = "A";
  o.output = "Y";
  o.sense = Sense::negative_unate;
  o.ties = {{"B", 1}};
  o.power = {"VPWR", "VPB"};
  o.ground = {"VGND", "VNB"};
  o.nfet_copy_path = "/run/n.spice";
  o.pfet_copy_path = "/run/p.spice";
  // g0_0: rise deck from a 14.2 ps output transition (0.284 ps), fall deck from 60 ps (0.75 ps);
  // o1: rise deck from 100 ps (0.75 ps), fall deck from 30 ps (0.6 ps).
  const std::vector<PointSteps> steps = {{stepFromTransition(0.0142), stepFromTransition(0.06)},
                                         {stepFromTransition(0.1), stepFromTransition(0.03)}};
  auto tran = [](const std::string& text) {
    std::smatch m;
    if (!std::regex_search(text, m, std::regex("\n\\.tran (\\S+)p (\\S+)n 0 (\\S+)p\n")))
      return std::vector<double>{};
    return std::vector<double>{std::stod(m[1]), std::stod(m[2]), std::stod(m[3])};
  };
  // One point and edge per deck: that point's own setting on that edge.
  const auto d0r = writeDeck(cell, samples, 0, 2, pts, {0}, o, 1.5, "pilot", steps, {Edge::rise});
  const auto d0f = writeDeck(cell, samples, 0, 2, pts, {0}, o, 1.5, "pilot", steps, {Edge::fall});
  const auto d1r = writeDeck(cell, samples, 0, 2, pts, {1}, o, 1.5, "pilot", steps, {Edge::rise});
  const auto d1f = writeDeck(cell, samples, 0, 2, pts, {1}, o, 1.5, "pilot", steps, {Edge::fall});
  ASSERT_EQ(tran(d0r.text).size(), 3u) << d0r.text;
  EXPECT_NEAR(tran(d0r.text)[2], 0.284, 1e-12);
  EXPECT_NEAR(tran(d0r.text)[0], 0.142, 1e-12);  // print step: half the largest step
  EXPECT_NEAR(tran(d0r.text)[1], 1.5, 1e-12);
  EXPECT_NEAR(d0r.tmax_ps, 0.284, 1e-12);
  EXPECT_EQ(d0r.reltol, 5e-6);
  EXPECT_NE(d0r.text.find("\n.options reltol=5e-06\n.tran "), std::string::npos) << d0r.text;
  EXPECT_NE(d0r.text.find("\n*   point g0_0, input rise: largest step 0.284 ps"), std::string::npos)
      << d0r.text;
  EXPECT_EQ(d0r.text.find("input fall:"), std::string::npos) << d0r.text;
  EXPECT_NE(d0r.text.find("* Step rule: largest step = clamp(t / 50, 0.1 ps, 0.75 ps)"),
            std::string::npos)
      << d0r.text;
  // The fall deck of the same point is not dragged along at the rise deck's step.
  EXPECT_EQ(d0f.tmax_ps, 0.75);
  EXPECT_EQ(tran(d0f.text)[2], 0.75);
  EXPECT_NE(d0f.text.find("*   point g0_0, input fall: largest step 0.75 ps, reltol 5e-06 (the "
                          "pilot's output transition 60 ps / 50, clamped to 0.75 ps)\n"),
            std::string::npos)
      << d0f.text;
  EXPECT_EQ(d1r.tmax_ps, 0.75);
  EXPECT_NE(d1r.text.find("*   point o1, input rise: largest step 0.75 ps, reltol 5e-06 (the "
                          "pilot's output transition 100 ps / 50, clamped to 0.75 ps)\n"),
            std::string::npos)
      << d1r.text;
  EXPECT_NEAR(d1f.tmax_ps, 0.6, 1e-12);
  EXPECT_NEAR(tran(d1f.text)[2], 0.6, 1e-12);
  // Both points in one deck of one edge: the finer setting of that edge, each point named.
  const auto bothRise = writeDeck(cell, samples, 0, 2, pts, {0, 1}, o, 1.5, "pilot", steps, {Edge::rise});
  EXPECT_NEAR(bothRise.tmax_ps, 0.284, 1e-12);
  EXPECT_NE(bothRise.text.find("* The deck takes the finest setting of its points:\n"), std::string::npos);
  EXPECT_NE(bothRise.text.find("*   point o1, input rise: "), std::string::npos);
  const auto bothFall = writeDeck(cell, samples, 0, 2, pts, {0, 1}, o, 1.5, "pilot", steps, {Edge::fall});
  EXPECT_NEAR(bothFall.tmax_ps, 0.6, 1e-12);
  // Both edges in one deck (as the pilot deck): the finest of the point's two settings.
  const auto bothEdgesDeck = writeDeck(cell, samples, 0, 2, pts, {1}, o, 1.5, "pilot", steps);
  EXPECT_NEAR(bothEdgesDeck.tmax_ps, 0.6, 1e-12);
  EXPECT_NE(bothEdgesDeck.text.find("* The deck takes the finest setting of its points and edges:\n"),
            std::string::npos)
      << bothEdgesDeck.text;
  // No settings: the fixed rule.
  const auto fx = writeDeck(cell, samples, 0, 2, pts, {0}, o);
  EXPECT_EQ(fx.tmax_ps, 0.5);
  EXPECT_NE(fx.text.find("\n.options reltol=5e-06\n.tran 0.25p "), std::string::npos) << fx.text;
  EXPECT_NE(fx.text.find(" 0 0.5p\n.end\n"), std::string::npos);
  EXPECT_NE(fx.text.find("(fixed: no pilot)"), std::string::npos);
  // A setting per point or none.
  EXPECT_THROW(writeDeck(cell, samples, 0, 2, pts, {0}, o, 0, "", {steps[0]}), gbw::Error);
  // steps.tsv: two rows per point, rise then fall.
  const std::string table =
      formatSteps(pts, {{stepFromTransition(0.0142), stepFromTransition(0.06)}, bothEdges(fixedStep())});
  EXPECT_EQ(table.rfind("# GuardbandWatch independent check: time step", 0), 0u) << table;
  EXPECT_NE(table.find("# rule: largest step = clamp(t / 50, 0.1 ps, 0.75 ps), reltol 5e-06"),
            std::string::npos)
      << table;
  EXPECT_NE(table.find("\npoint\tedge\ttmax_ps\treltol\tpilot_transition_ps\n"
                       "g0_0\trise\t0.284\t5e-06\t14.2\n"
                       "g0_0\tfall\t0.75\t5e-06\t60\n"
                       "o1\trise\t0.5\t5e-06\t-\n"
                       "o1\tfall\t0.5\t5e-06\t-\n"),
            std::string::npos)
      << table;
  EXPECT_EQ(table.back(), '\n');
  EXPECT_EQ(table.find("\n", table.find("\no1\tfall\t") + 1), table.size() - 1) << table;
  EXPECT_THROW(formatSteps(pts, {bothEdges(fixedStep())}), gbw::Error);
}

// ---- The bench's groups.tsv --------------------------------------------------------------------

TEST(IndependentBenchGroups, ReadsTheBenchFormat) {
  // The form decks::writeGroups writes (comment lines, nine columns, copies comma-separated).
  const std::string text =
      "# Group decks of sky130_fd_sc_hd__or4_2 A->X at tt (the grouping rule: docs/grouping.md).\n"
      "# Columns: the group's largest step and reltol, ...\n"
      "group\ttmax_ps\treltol\ttstop_ns\tpilot_stop_ns\tpilot_edge_ns\tcost\ttrials\tcopies\n"
      "0\t1.5\t0.0001\t1.55\t0.277\t0.0142\t2304\t1/0.0001:0.0086:pass;1.5/0.0001:0.0178:pass\t"
      "r0_0,r0_1,r1_0\n"
      "1\t6\t1.0000000000000001e-05\t8.76\t3.88\t0.755\t10794\t-\tf6_6,r6_6\n";
  const auto g = parseBenchGroups(text, "groups.tsv");
  ASSERT_EQ(g.size(), 2u);
  EXPECT_EQ(g[0].id, "0");
  EXPECT_EQ(g[0].tmax_ps, 1.5);
  EXPECT_EQ(g[0].reltol, 1e-4);
  ASSERT_EQ(g[0].copies.size(), 3u);
  EXPECT_EQ(g[0].copies[2].tag(), "r1_0");
  EXPECT_EQ(g[0].copies[2].i, 1);
  EXPECT_EQ(g[0].copies[2].j, 0);
  EXPECT_TRUE(g[0].copies[2].rise);
  EXPECT_EQ(g[1].tmax_ps, 6.0);
  EXPECT_EQ(g[1].reltol, 1.0000000000000001e-05);
  EXPECT_FALSE(g[1].copies[0].rise);
  EXPECT_EQ(g[1].copies[0].tag(), "f6_6");
  // The same from a file.
  const fs::path dir = freshDir("bench_groups");
  writeText((dir / "groups.tsv").string(), text);
  EXPECT_EQ(readBenchGroups((dir / "groups.tsv").string()).size(), 2u);
}

TEST(IndependentBenchGroups, GarbledFileThrowsNamingTheLine) {
  const std::string head =
      "# plan\ngroup\ttmax_ps\treltol\ttstop_ns\tpilot_stop_ns\tpilot_edge_ns\tcost\ttrials\tcopies\n";
  const std::string ok = "0\t1.5\t0.0001\t1.5\t0.27\t0.014\t2304\t-\tr0_0,f0_0\n";
  EXPECT_NO_THROW(parseBenchGroups(head + ok, "g.tsv"));
  const std::vector<std::pair<std::string, std::string>> bad = {
      {"", "no header"},
      {"# only comments\n", "no header"},
      {head, "no groups"},
      {"group\ttmax\treltol\tcopies\n0\t1.5\t1e-4\tr0_0\n", "header"},  // no tmax_ps column
      {head + "0\t1.5x\t0.0001\t1.5\t0.27\t0.014\t2304\t-\tr0_0\n", "line 3"},
      {head + "0\t1.5\t0.0001\t1.5\t0.27\t0.014\t2304\tr0_0\n", "fields"},
      {head + "0\t0\t0.0001\t1.5\t0.27\t0.014\t2304\t-\tr0_0\n", "> 0"},
      {head + "0\t1.5\t-1e-4\t1.5\t0.27\t0.014\t2304\t-\tr0_0\n", "> 0"},
      {head + "0\t1.5\tnan\t1.5\t0.27\t0.014\t2304\t-\tr0_0\n", "finite"},
      {head + "0\t1.5\t0.0001\t1.5\t0.27\t0.014\t2304\t-\tx0_0\n", "copy tag"},
      {head + "0\t1.5\t0.0001\t1.5\t0.27\t0.014\t2304\t-\tr0\n", "copy tag"},
      {head + "0\t1.5\t0.0001\t1.5\t0.27\t0.014\t2304\t-\tr0_0,,f0_0\n", "copy tag"},
      {head + "0\t1.5\t0.0001\t1.5\t0.27\t0.014\t2304\t-\t\n", "copy tag"},
      {head + ok + "1\t2\t0.0001\t1.5\t0.27\t0.014\t2304\t-\tf0_0\n", "two groups"},
      {head + ok + "0\t2\t0.0001\t1.5\t0.27\t0.014\t2304\t-\tr1_1\n", "twice"},
  };
  for (const auto& [text, what] : bad) {
    const std::string w = whatOf([&] { parseBenchGroups(text, "g.tsv"); });
    EXPECT_FALSE(w.empty()) << "no throw for:\n" << text;
    EXPECT_NE(w.find("g.tsv"), std::string::npos) << w;
    EXPECT_NE(w.find(what), std::string::npos) << w << "\nexpected '" << what << "'";
  }
}

TEST(IndependentBenchGroups, MissingFileThrowsNamingThePath) {
  const fs::path dir = freshDir("bench_groups_missing");
  const std::string path = (dir / "groups.tsv").string();
  const std::string w = whatOf([&] { readBenchGroups(path); });
  EXPECT_NE(w.find(path), std::string::npos) << w;
  EXPECT_NE(w.find("--bench-groups"), std::string::npos) << w;
}

// ---- The copies behind each check point --------------------------------------------------------

TEST(IndependentBenchGroups, CopiesOfGridAndOffGridPoints) {
  const auto pts = gridPoints();
  ASSERT_EQ(pts.size(), 12u);
  const auto copies = benchCopiesOf(pts);
  auto tags = [&](const std::string& name) {
    std::set<std::string> s;
    for (const auto& c : copies[indexOf(pts, name)]) s.insert(c.tag());
    return s;
  };
  EXPECT_EQ(tags("g3_3"), (std::set<std::string>{"r3_3", "f3_3"}));
  EXPECT_EQ(tags("g0_6"), (std::set<std::string>{"r0_6", "f0_6"}));
  EXPECT_EQ(tags("g6_0"), (std::set<std::string>{"r6_0", "f6_0"}));
  // The specification, section 7: o1 in (s1, s2) x (c2, c3), o2 in (s3, s4) x (c4, c5), o3 in the
  // last interval of both axes.
  EXPECT_EQ(tags("o1"), (std::set<std::string>{"r1_2", "f1_2", "r2_2", "f2_2", "r1_3", "f1_3",
                                                "r2_3", "f2_3"}));
  EXPECT_EQ(tags("o2"), (std::set<std::string>{"r3_4", "f3_4", "r4_4", "f4_4", "r3_5", "f3_5",
                                                "r4_5", "f4_5"}));
  EXPECT_EQ(tags("o3"), (std::set<std::string>{"r5_5", "f5_5", "r6_5", "f6_5", "r5_6", "f5_6",
                                                "r6_6", "f6_6"}));
  // Grid indexes from the points file; "-" for an off-grid point.
  EXPECT_EQ(pts[indexOf(pts, "g0_6")].i, 0);
  EXPECT_EQ(pts[indexOf(pts, "g0_6")].j, 6);
  EXPECT_EQ(pts[indexOf(pts, "o2")].i, -1);
  EXPECT_THROW(parsePoints("point\tkind\ti\tj\tslew_ns\tload_pf\ng\tgrid\tx\t1\t0.1\t0.01\n", "p"),
               gbw::Error);
  EXPECT_THROW(parsePoints("point\tkind\ti\tj\tslew_ns\tload_pf\ng\tgrid\t1\t-\t0.1\t0.01\n", "p"),
               gbw::Error);
  // An off-grid point that the grid points do not place: outside the grid, on a grid value, or
  // between grid values whose indexes are not neighbours.
  const std::string head = "point\tkind\ti\tj\tslew_ns\tload_pf\n";
  const std::string grid = "g0_0\tgrid\t0\t0\t0.01\t0.001\ng2_2\tgrid\t2\t2\t0.04\t0.004\n"
                           "g1_1\tgrid\t1\t1\t0.02\t0.002\n";
  EXPECT_EQ(benchCopiesOf(parsePoints(head + grid + "o\toffgrid\t-\t-\t0.03\t0.0015\n", "p"))[3][0]
                .tag(),
            "r1_0");
  for (const char* off : {"o\toffgrid\t-\t-\t0.05\t0.0015\n", "o\toffgrid\t-\t-\t0.02\t0.0015\n"})
    EXPECT_THROW(benchCopiesOf(parsePoints(head + grid + off, "p")), gbw::Error) << off;
  EXPECT_THROW(benchCopiesOf(parsePoints(head + "g0_0\tgrid\t0\t0\t0.01\t0.001\n"
                                                "g2_2\tgrid\t2\t2\t0.04\t0.004\n"
                                                "o\toffgrid\t-\t-\t0.03\t0.002\n",
                                         "p")),
               gbw::Error);
  // One grid index with two values.
  EXPECT_THROW(benchCopiesOf(parsePoints(head + grid + "g1_0\tgrid\t1\t0\t0.021\t0.001\n", "p")),
               gbw::Error);
}

// ---- Finer than the bench ----------------------------------------------------------------------

TEST(IndependentBenchCheck, PassesWhenFinerEverywhere) {
  const auto pts = gridPoints();
  const auto groups = parseBenchGroups(
      benchGroupsText([](const std::string&) { return std::pair{1.5, 1e-4}; }), "g.tsv");
  const auto checks = checkFinerThanBench(pts, uniformSteps(pts.size(), 0.7, 1e-5), groups);
  // Two checks per point: its rise deck against its r copies, its fall deck against its f copies.
  ASSERT_EQ(checks.size(), 2 * pts.size());
  for (std::size_t k = 0; k < checks.size(); ++k) {
    const auto& c = checks[k];
    EXPECT_TRUE(c.pass) << formatBenchCheck(c);
    EXPECT_EQ(c.point, pts[k / 2].name);
    EXPECT_EQ(c.edge, k % 2 == 0 ? Edge::rise : Edge::fall);
    EXPECT_EQ(c.bench_tmax_ps, 1.5);
    EXPECT_EQ(c.bench_reltol, 1e-4);
    EXPECT_EQ(c.copies.size(), pts[k / 2].i >= 0 ? 1u : 4u) << formatBenchCheck(c);
    for (const auto& x : c.copies) EXPECT_EQ(x.rise, c.edge == Edge::rise) << formatBenchCheck(c);
  }
  EXPECT_EQ(formatBenchCheck(checks[0]),
            "point g0_0, rise deck: independent largest step 0.7 ps, reltol 1e-05; bench (r0_0) "
            "smallest largest step 1.5 ps, smallest reltol 0.0001: finer");
  EXPECT_EQ(formatBenchCheck(checks[1]),
            "point g0_0, fall deck: independent largest step 0.7 ps, reltol 1e-05; bench (f0_0) "
            "smallest largest step 1.5 ps, smallest reltol 0.0001: finer");
  const auto o1 = 2 * indexOf(pts, "o1");
  EXPECT_NE(formatBenchCheck(checks[o1]).find("point o1, rise deck: independent largest step 0.7 "
                                              "ps, reltol 1e-05; bench (r1_2,r1_3,r2_2,r2_3) "),
            std::string::npos)
      << formatBenchCheck(checks[o1]);
  EXPECT_NE(formatBenchCheck(checks[o1 + 1]).find("point o1, fall deck: independent largest step "
                                                  "0.7 ps, reltol 1e-05; bench (f1_2,f1_3,f2_2,f2_3) "),
            std::string::npos)
      << formatBenchCheck(checks[o1 + 1]);
  // Exactly half of each is allowed ("at most half").
  for (const auto& c : checkFinerThanBench(pts, uniformSteps(pts.size(), 0.75, 5e-5), groups))
    EXPECT_TRUE(c.pass) << formatBenchCheck(c);
  // The former criterion's passes fail now: a step below the bench's but above its half, a reltol
  // equal to the bench's.
  for (const auto& c : checkFinerThanBench(pts, uniformSteps(pts.size(), 1.0, 1e-5), groups))
    EXPECT_FALSE(c.pass) << formatBenchCheck(c);
  for (const auto& c : checkFinerThanBench(pts, uniformSteps(pts.size(), 0.7, 1e-4), groups)) {
    EXPECT_FALSE(c.pass) << formatBenchCheck(c);
    EXPECT_NE(formatBenchCheck(c).find("NOT finer (needs a largest step and a reltol each at most "
                                       "half of the bench's)"),
              std::string::npos);
  }
  // A copy in no group of the file.
  const auto some = parseBenchGroups(
      benchGroupsText([](const std::string&) { return std::pair{1.5, 1e-4}; }, "f2_3"),
      "partial.tsv");
  const std::string w =
      whatOf([&] { checkFinerThanBench(pts, uniformSteps(pts.size(), 0.7, 1e-5), some); });
  EXPECT_NE(w.find("point o1: bench copy f2_3 is in no group"), std::string::npos) << w;
  EXPECT_THROW(checkFinerThanBench(pts, uniformSteps(3, 0.7, 1e-5), groups), gbw::Error);
}

// Just past the limit on each side, at a grid point and at an off-grid point, on each input edge,
// one point and one edge failing while the others pass: the step of a point's deck of one edge
// must be at most half of the smallest bench step of the point's copies of that edge (exactly half
// passes, a bench step just below twice the independent one fails), and likewise its reltol.
TEST(IndependentBenchCheck, FailsJustPastTheLimitAtOnePointOnly) {
  const auto pts = gridPoints();
  const double step = 0.8, reltol = 1e-5;
  const double twice = 2 * step, relTwice = 2 * reltol;  // exact in floating point
  struct Case {
    std::string what, copy;  // the copy whose group gets the setting
    double bench_tmax, bench_reltol;
    std::string failing;  // the point that fails, or "" for none
    Edge edge;            // the edge of the failing deck (the copy's)
  };
  std::vector<Case> cases;
  // Grid point g3_3 (copies r3_3, f3_3: of no off-grid point); off-grid point o2 (copies of
  // (3, 4), (4, 4), (3, 5), (4, 5)); (4, 5) and (3, 4) are of no grid check point.
  for (const auto& [kind, point, stepCopy, relCopy] :
       {std::tuple{"grid", "g3_3", "3_3", "3_3"}, std::tuple{"off-grid", "o2", "4_5", "3_4"}}) {
    for (const Edge e : {Edge::rise, Edge::fall}) {
      const std::string x = e == Edge::rise ? "r" : "f";
      const std::string w = std::string(kind) + " " + edgeName(e) + ": ";
      cases.push_back({w + "bench step just below twice", x + stepCopy, std::nextafter(twice, 0.0),
                       1e-4, point, e});
      cases.push_back({w + "bench step twice", x + stepCopy, twice, 1e-4, "", e});
      cases.push_back({w + "bench step equal (the former criterion's fail)", x + stepCopy, step, 1e-4,
                       point, e});
      cases.push_back({w + "bench reltol just below twice", x + relCopy, 3.0,
                       std::nextafter(relTwice, 0.0), point, e});
      cases.push_back({w + "bench reltol twice", x + relCopy, 3.0, relTwice, "", e});
      cases.push_back({w + "bench reltol equal", x + relCopy, 3.0, reltol, point, e});
    }
  }
  for (const auto& k : cases) {
    const auto groups = parseBenchGroups(benchGroupsText([&](const std::string& tag) {
                                           return tag == k.copy ? std::pair{k.bench_tmax, k.bench_reltol}
                                                                : std::pair{3.0, 1e-4};
                                         }),
                                         "g.tsv");
    const auto checks = checkFinerThanBench(pts, uniformSteps(pts.size(), step, reltol), groups);
    ASSERT_EQ(checks.size(), 2 * pts.size());
    std::size_t failed = 0;
    for (const auto& c : checks) {
      const bool fails = c.point == k.failing && c.edge == k.edge;
      failed += fails ? 1 : 0;
      EXPECT_EQ(c.pass, !fails) << k.what << ": " << formatBenchCheck(c);
      if (fails) {
        EXPECT_EQ(c.bench_tmax_ps, k.bench_tmax) << k.what;
        EXPECT_EQ(c.bench_reltol, k.bench_reltol) << k.what;
        const std::string line = formatBenchCheck(c);
        EXPECT_NE(line.find("point " + k.failing + ", " + edgeName(k.edge) +
                            " deck: independent largest step 0.8 ps, reltol 1e-05; bench ("),
                  std::string::npos)
            << line;
        EXPECT_NE(line.find(k.copy), std::string::npos) << line;
        EXPECT_NE(line.find("NOT finer"), std::string::npos) << line;
      }
    }
    EXPECT_EQ(failed, k.failing.empty() ? 0u : 1u) << k.what;
  }
  // The independent setting of one point and edge only, just past half of the bench's there.
  auto steps = uniformSteps(pts.size(), 0.7, 1e-5);
  steps[indexOf(pts, "o1")].fall.tmax_ps = std::nextafter(0.75, 1.0);
  const auto g15 = parseBenchGroups(
      benchGroupsText([](const std::string&) { return std::pair{1.5, 1e-4}; }), "g.tsv");
  for (const auto& c : checkFinerThanBench(pts, steps, g15))
    EXPECT_EQ(c.pass, !(c.point == "o1" && c.edge == Edge::fall)) << formatBenchCheck(c);
}

// Each edge's deck against the bench copies of its own edge only: a coarse fall deck behind fine
// r copies passes, and the same fall deck behind finer f copies fails while the rise decks pass.
TEST(IndependentBenchCheck, EachEdgeAgainstItsOwnCopies) {
  const auto pts = gridPoints();
  const auto steps = edgeSteps(pts.size(), 0.5, 1.0, 1e-5);
  const auto riseFine = parseBenchGroups(benchGroupsText([](const std::string& tag) {
                                           return tag[0] == 'r' ? std::pair{1.0, 1e-4}
                                                                : std::pair{2.0, 1e-4};
                                         }),
                                         "g.tsv");
  for (const auto& c : checkFinerThanBench(pts, steps, riseFine)) {
    EXPECT_TRUE(c.pass) << formatBenchCheck(c);
    EXPECT_EQ(c.tmax_ps, c.edge == Edge::rise ? 0.5 : 1.0);
    EXPECT_EQ(c.bench_tmax_ps, c.edge == Edge::rise ? 1.0 : 2.0);
  }
  const auto fallFine = parseBenchGroups(benchGroupsText([](const std::string& tag) {
                                           return tag[0] == 'r' ? std::pair{2.0, 1e-4}
                                                                : std::pair{1.0, 1e-4};
                                         }),
                                         "g.tsv");
  for (const auto& c : checkFinerThanBench(pts, steps, fallFine))
    EXPECT_EQ(c.pass, c.edge == Edge::rise) << formatBenchCheck(c);
}

// ---- gbw-independent with a stand-in for ngspice ------------------------------------------------

TEST(IndependentStepsCli, StepsFromThePilot) {
  const FakeRun f = fakeSetup("fake_steps");
  const auto r = runFake(f, "");
  ASSERT_EQ(r.status, 0) << r.log;
  // steps.tsv: point index p has the output transitions 10 x (p + 1) ps (fall deck: rising
  // output) and 10 x (p + 1) + 5 ps (rise deck: falling output); the step t / 50, at most 0.75 ps.
  const std::string steps = readText((f.dir / "run/steps.tsv").string());
  EXPECT_NE(steps.find("\npoint\tedge\ttmax_ps\treltol\tpilot_transition_ps\n"
                       "g0_0\trise\t0.3\t5e-06\t15\n"
                       "g0_0\tfall\t0.2\t5e-06\t10\n"
                       "g1_1\trise\t0.5\t5e-06\t25\n"
                       "g1_1\tfall\t0.4\t5e-06\t20\n"
                       "g2_2\trise\t0.7\t5e-06\t35\n"
                       "g2_2\tfall\t0.6\t5e-06\t30\n"
                       "g3_3\trise\t0.75\t5e-06\t45\n"
                       "g3_3\tfall\t0.75\t5e-06\t40\n"),
            std::string::npos)
      << steps;
  EXPECT_NE(steps.find("\no3\trise\t0.75\t5e-06\t125\no3\tfall\t0.75\t5e-06\t120\n"),
            std::string::npos)
      << steps;
  // independent.tsv's header (each point's setting on each edge, each deck's settings) and each
  // deck's comment and .tran line.
  const std::string out = readText((f.dir / "independent.tsv").string());
  EXPECT_NE(out.find("# step g0_0 fall: largest step 0.2 ps, reltol 5e-06 (the pilot's output "
                     "transition 10 ps / 50)\n"),
            std::string::npos)
      << out;
  EXPECT_NE(out.find("# step g0_0 rise: largest step 0.3 ps, reltol 5e-06 (the pilot's output "
                     "transition 15 ps / 50)\n"),
            std::string::npos)
      << out;
  EXPECT_NE(out.find("# step g4_4 rise: largest step 0.75 ps, reltol 5e-06 (the pilot's output "
                     "transition 55 ps / 50, clamped to 0.75 ps)\n"),
            std::string::npos)
      << out;
  EXPECT_NE(out.find("# decks: 24, grouped by point and input edge (a rise deck and a fall deck), "
                     "all samples per deck, stop times from the pilot\n"),
            std::string::npos)
      << out;
  std::size_t deckLines = 0;
  for (auto p = out.find("\n# deck"); p != std::string::npos; p = out.find("\n# deck", p + 1))
    if (out.compare(p, 9, "\n# decks:") != 0) ++deckLines;
  EXPECT_EQ(deckLines, 24u) << out;
  EXPECT_NE(out.find(", point g1_1, input fall, largest step 0.4 ps, reltol 5e-06, stop time "),
            std::string::npos)
      << out;
  EXPECT_NE(out.find(", point g1_1, input rise, largest step 0.5 ps, reltol 5e-06, stop time "),
            std::string::npos)
      << out;
  EXPECT_NE(out.find("# finer-than-bench check: passed at every point and edge (largest step and "
                     "reltol each at most half of the bench's) against groups.tsv (--bench-groups)\n"),
            std::string::npos)
      << out;
  int decks = 0;
  for (const auto& j : fs::directory_iterator(f.dir / "run")) {
    if (!j.is_directory()) continue;
    for (const auto& e : fs::directory_iterator(j.path())) {
      const std::string n = e.path().filename().string();
      if (e.path().extension() != ".sp" || n.rfind("deck", 0) != 0) continue;
      const std::string t = readText(e.path().string());
      if (t.find("point g1_1 (") == std::string::npos) continue;
      ++decks;
      if (t.find("input rise only") != std::string::npos) {
        EXPECT_NE(t.find("*   point g1_1, input rise: largest step 0.5 ps, reltol 5e-06"),
                  std::string::npos)
            << t;
        EXPECT_NE(t.find("\n.options reltol=5e-06\n.tran 0.25p "), std::string::npos) << t;
        EXPECT_NE(t.find(" 0 0.5p\n.end\n"), std::string::npos) << t;
        EXPECT_EQ(t.find("_f "), std::string::npos) << t;
      } else {
        EXPECT_NE(t.find("input fall only"), std::string::npos) << t;
        EXPECT_NE(t.find("*   point g1_1, input fall: largest step 0.4 ps, reltol 5e-06"),
                  std::string::npos)
            << t;
        EXPECT_NE(t.find("\n.options reltol=5e-06\n.tran 0.2p "), std::string::npos) << t;
        EXPECT_NE(t.find(" 0 0.4p\n.end\n"), std::string::npos) << t;
        EXPECT_EQ(t.find("_r "), std::string::npos) << t;
      }
    }
  }
  EXPECT_EQ(decks, 2);
  // The pilot deck keeps its own settings.
  std::string pilot;
  for (const char* j : {"job0", "job1"})
    if (fs::exists(f.dir / "run" / j / "pilot.sp")) pilot = readText((f.dir / "run" / j / "pilot.sp").string());
  EXPECT_NE(pilot.find("\n.options reltol=0.0001\n.tran 1p "), std::string::npos) << pilot;
  EXPECT_NE(pilot.find(" 0 2p\n.end\n"), std::string::npos) << pilot;
  EXPECT_EQ(fakeCalls(f), 25);  // the pilot and 24 decks
  // Without the pilot: the fixed 0.5 ps.
  const FakeRun g = fakeSetup("fake_steps_formula");
  ASSERT_EQ(runFake(g, "--stop formula").status, 0);
  const std::string fixed = readText((g.dir / "run/steps.tsv").string());
  EXPECT_NE(fixed.find("\ng0_0\trise\t0.5\t5e-06\t-\ng0_0\tfall\t0.5\t5e-06\t-\n"),
            std::string::npos)
      << fixed;
  EXPECT_NE(readText((g.dir / "independent.tsv").string())
                .find("# time steps (steps.tsv of the run folder): fixed 0.5 ps, reltol 5e-06 (no pilot)\n"),
            std::string::npos);
}

TEST(IndependentStepsCli, BenchGroupsCheckPassesAndFailsNamingThePoint) {
  // Passing: the bench at 3 ps and 1e-4 everywhere; one line per point and edge.
  {
    const FakeRun f = fakeSetup("fake_bench_pass");
    const auto r = runFake(f, "");
    ASSERT_EQ(r.status, 0) << r.log;
    std::size_t lines = 0;
    for (auto p = r.log.find("finer than the bench: point "); p != std::string::npos;
         p = r.log.find("finer than the bench: point ", p + 1))
      ++lines;
    EXPECT_EQ(lines, 24u) << r.log;
    EXPECT_NE(r.log.find("finer than the bench: point g1_1, rise deck: independent largest step 0.5 "
                         "ps, reltol 5e-06; bench (r1_1) smallest largest step 3 ps, smallest "
                         "reltol 0.0001: finer\n"),
              std::string::npos)
        << r.log;
    EXPECT_NE(r.log.find("finer than the bench: point g1_1, fall deck: independent largest step "
                         "0.4 ps, reltol 5e-06; bench (f1_1) smallest largest step 3 ps, smallest "
                         "reltol 0.0001: finer\n"),
              std::string::npos)
        << r.log;
    EXPECT_EQ(r.log.find("NOT finer"), std::string::npos) << r.log;
  }
  // Failing at the grid point g1_1 (its fall deck at 0.4 ps with the bench's f1_1 at 0.79 ps; its
  // rise deck at 0.5 ps with r1_1 at 0.99 ps) and at the off-grid point o1 (a copy r2_3, or f2_3,
  // at reltol 9e-6, less than twice 5e-6): non-zero exit naming the point, the edge and both
  // settings, every other point and edge passing, no results written.
  struct Case {
    std::string name, copy, failing, bench;
    double tmax, reltol;
  };
  for (const Case& k : {Case{"fake_bench_grid_fall", "f1_1", "g1_1, fall deck",
                             "smallest largest step 0.79 ps", 0.79, 1e-4},
                        Case{"fake_bench_grid_rise", "r1_1", "g1_1, rise deck",
                             "smallest largest step 0.99 ps", 0.99, 1e-4},
                        Case{"fake_bench_offgrid_rise", "r2_3", "o1, rise deck",
                             "smallest reltol 9e-06", 3.0, 9e-6},
                        Case{"fake_bench_offgrid_fall", "f2_3", "o1, fall deck",
                             "smallest reltol 9e-06", 3.0, 9e-6}}) {
    const FakeRun f = fakeSetup(k.name);
    writeText(f.groups.string(), benchGroupsText([&](const std::string& tag) {
                return tag == k.copy ? std::pair{k.tmax, k.reltol} : std::pair{3.0, 1e-4};
              }));
    const auto r = runFake(f, "");
    EXPECT_NE(r.status, 0) << r.log;
    EXPECT_NE(r.log.find("gbw-independent: error: the independent check is not finer than the bench"),
              std::string::npos)
        << r.log;
    const auto e = r.log.find("gbw-independent: error:");
    ASSERT_NE(e, std::string::npos);
    const std::string err = r.log.substr(e);
    EXPECT_NE(err.find("point " + k.failing + ": independent largest step "), std::string::npos)
        << k.name << "\n" << err;
    EXPECT_NE(err.find(k.bench), std::string::npos) << err;
    EXPECT_NE(err.find(k.copy), std::string::npos) << err;
    std::size_t notFiner = 0, finer = 0;
    for (auto p = r.log.find(": NOT finer"); p != std::string::npos; p = r.log.find(": NOT finer", p + 1))
      ++notFiner;
    for (auto p = r.log.find(": finer\n"); p != std::string::npos; p = r.log.find(": finer\n", p + 1))
      ++finer;
    EXPECT_EQ(notFiner, 2u) << r.log;  // its line, and the error that repeats it
    EXPECT_EQ(finer, 23u) << r.log;
    EXPECT_FALSE(fs::exists(f.dir / "independent.tsv"));
    EXPECT_TRUE(fs::exists(f.dir / "run/steps.tsv"));
  }
}

TEST(IndependentStepsCli, MissingOrGarbledBenchGroupsFailBeforeAnyRun) {
  const FakeRun f = fakeSetup("fake_bench_missing");
  fs::remove(f.groups);
  auto r = runFake(f, "");
  EXPECT_NE(r.status, 0) << r.log;
  EXPECT_NE(r.log.find(f.groups.string()), std::string::npos) << r.log;
  EXPECT_EQ(fakeCalls(f), 0) << r.log;
  EXPECT_FALSE(fs::exists(f.dir / "independent.tsv"));
  writeText(f.groups.string(), "group\ttmax_ps\treltol\tcopies\n0\t1.5\t1e-4\tr0_0,q1_1\n");
  r = runFake(f, "");
  EXPECT_NE(r.status, 0) << r.log;
  EXPECT_NE(r.log.find("q1_1"), std::string::npos) << r.log;
  EXPECT_EQ(fakeCalls(f), 0) << r.log;
  // A file that lacks a copy behind a check point.
  writeText(f.groups.string(), "group\ttmax_ps\treltol\tcopies\n0\t1.5\t1e-4\tr0_0,f0_0\n");
  r = runFake(f, "");
  EXPECT_NE(r.status, 0) << r.log;
  EXPECT_NE(r.log.find("is in no group"), std::string::npos) << r.log;
  EXPECT_EQ(fakeCalls(f), 0) << r.log;
  // No --bench-groups at all: the option is required.
  std::string args = fakeArgs(f);
  args.erase(args.find(" --bench-groups "));
  r = runIndependent(f, args);
  EXPECT_NE(r.status, 0) << r.log;
  EXPECT_NE(r.log.find("--bench-groups is required"), std::string::npos) << r.log;
  EXPECT_EQ(fakeCalls(f), 0) << r.log;
}
