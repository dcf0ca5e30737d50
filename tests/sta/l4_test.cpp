// Gate L4: OpenSTA's reported delay and slew, mean and sigma, both edges, against the bench's
// interpolation of the written tables, 0.01 ps. Runs the `sta` on PATH.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>

#include "core/error.h"
#include "liberty/model.h"
#include "signoff/sta/sta.h"

namespace fs = std::filesystem;
using namespace gbw::signoff;
using namespace gbw::signoff::sta;

namespace {

const std::string kCases = std::string(GBW_SOURCE_DIR) + "/tests/cases/sta/";
const std::string kRun = GBW_RUN_DIR;

std::string runDir(const std::string& name) {
  const std::string d = kRun + "/" + name;
  fs::remove_all(d);
  fs::create_directories(d);
  return d;
}

ArcSetup or2Setup(const std::string& lib, const std::string& run) {
  ArcSetup s;
  s.liberty_path = kCases + lib;
  s.cell = "gbw_test_or2";
  s.inputs = {"A", "B"};
  s.outputs = {"X"};
  s.related_pin = "A";
  s.output_pin = "X";
  s.side_inputs = {{"B", 0}};
  s.run_dir = runDir(run);
  return s;
}

const gbw::liberty::Library& refLib() {
  static const gbw::liberty::Library lib = gbw::liberty::readLibraryFile(kCases + "gbw_test_or2.lib");
  return lib;
}

// The names of the failing verdicts, "rise delay_sigma", ...
std::vector<std::string> failing(const std::vector<Verdict>& v) {
  std::vector<std::string> out;
  for (const auto& x : v) {
    EXPECT_EQ(x.gate, "L4");
    if (!x.pass) {
      const std::string prefix = "gbw_test_or2 A>X ";
      std::string item = x.item.substr(prefix.size());
      out.push_back(item.substr(0, item.find(" (")));
    }
  }
  return out;
}

std::string texts(const std::vector<Verdict>& v) {
  std::string s;
  for (const auto& x : v) s += x.text() + "\n";
  return s;
}

// A result whose every value is the bench's own, for perturbing one at a time.
TimeArcResult benchResult(const ArcSetup& s) {
  TimeArcResult r;
  r.pocv_mode = "normal";
  r.pocv_quantile = 3.0;
  r.arc_from = "u1/A";
  r.arc_to = "u1/X";
  for (const std::string e : {"rise", "fall"}) {
    EdgeResult x;
    x.edge = e;
    x.from_edge = e;
    x.delay_mean = benchValue(refLib(), s, "cell_" + e);
    x.delay_sigma_early = x.delay_sigma_late = benchValue(refLib(), s, "ocv_sigma_cell_" + e);
    x.slew_mean = benchValue(refLib(), s, e + "_transition");
    x.slew_sigma_early = x.slew_sigma_late = benchValue(refLib(), s, "ocv_sigma_" + e + "_transition");
    x.slew_index = s.conditions.input_transition_ns;
    x.load_index = s.conditions.output_load_pf;
    r.edges.push_back(x);
  }
  return r;
}

EdgeResult& edgeOf(TimeArcResult& r, const std::string& e) {
  for (auto& x : r.edges)
    if (x.edge == e) return x;
  throw gbw::Error("no edge " + e);
}

}  // namespace

TEST(StaL4, BenchValueIsTheBilinearFormula) {
  const ArcSetup s = or2Setup("gbw_test_or2.lib", "bilinear_formula");
  // Off the grid in both axes, in the last interval of both: t = 0.2, u = 0.25.
  EXPECT_NEAR(benchValue(refLib(), s, "cell_rise"),
              0.8 * 0.75 * 0.146 + 0.8 * 0.25 * 0.268 + 0.2 * 0.75 * 0.189 + 0.2 * 0.25 * 0.317,
              1e-12);
  EXPECT_NEAR(benchValue(refLib(), s, "ocv_sigma_fall_transition"),
              0.8 * 0.75 * 0.00089 + 0.8 * 0.25 * 0.00182 + 0.2 * 0.75 * 0.00108 +
                  0.2 * 0.25 * 0.00204,
              1e-12);
}

TEST(StaL4, ReferenceLibraryPasses) {
  const auto v = checkL4(or2Setup("gbw_test_or2.lib", "reference"));
  ASSERT_EQ(v.size(), 8u);
  EXPECT_TRUE(allPass(v)) << texts(v);
}

TEST(StaL4, InputsFromLibraryWhenNotGiven) {
  ArcSetup s = or2Setup("gbw_test_or2.lib", "pins_from_library");
  s.inputs.clear();
  s.outputs.clear();
  const auto v = checkL4(s);
  EXPECT_TRUE(allPass(v)) << texts(v);
}

// One sigma table scaled by 2 in the file OpenSTA reads, against the reference tables.
TEST(StaL4, OneSigmaTableDoubledFailsThatQuantityOnly) {
  const ArcSetup ref = or2Setup("gbw_test_or2.lib", "x2_ref");
  ArcSetup s = or2Setup("gbw_test_or2_sigma_fall_x2.lib", "x2");
  const TimeArcResult r = runTimeArc(s);
  const auto v = gateL4(refLib(), ref, r);
  ASSERT_EQ(v.size(), 8u);
  EXPECT_EQ(failing(v), std::vector<std::string>{"fall delay_sigma"}) << texts(v);
}

TEST(StaL4, SwappedRiseFallSigmaFails) {
  const ArcSetup ref = or2Setup("gbw_test_or2.lib", "swap_ref");
  ArcSetup s = or2Setup("gbw_test_or2_sigma_swapped.lib", "swap");
  const auto v = gateL4(refLib(), ref, runTimeArc(s));
  const std::vector<std::string> want = {"rise delay_sigma", "rise slew_sigma", "fall delay_sigma",
                                         "fall slew_sigma"};
  EXPECT_EQ(failing(v), want) << texts(v);
}

TEST(StaL4, GarbledLibertyFails) {
  const auto v = checkL4(or2Setup("gbw_test_or2_garbled.lib", "garbled"));
  ASSERT_EQ(v.size(), 8u);
  EXPECT_EQ(failing(v).size(), 8u) << texts(v);
}

TEST(StaL4, MissingLibertyFails) {
  const auto v = checkL4(or2Setup("no_such_library.lib", "missing"));
  ASSERT_EQ(v.size(), 8u);
  EXPECT_EQ(failing(v).size(), 8u) << texts(v);
}

TEST(StaL4, WarningAboutGroupFails) {
  const auto v = checkL4(or2Setup("gbw_test_or2_bad_template.lib", "bad_template"));
  EXPECT_EQ(failing(v).size(), 8u) << texts(v);
}

TEST(StaL4, MissingStaFails) {
  const ArcSetup s = or2Setup("gbw_test_or2.lib", "no_sta");
  const char* old = std::getenv("PATH");
  const std::string saved = old ? old : "";
  setenv("PATH", "", 1);
  const auto v = checkL4(s);
  setenv("PATH", saved.c_str(), 1);
  ASSERT_EQ(v.size(), 8u);
  EXPECT_EQ(failing(v).size(), 8u) << texts(v);
  EXPECT_NE(v[0].measured.find("not found"), std::string::npos) << v[0].measured;
}

// Timed outside the grid: OpenSTA and the bench both extrapolate linearly.
TEST(StaL4, OutsideGridExtrapolatesTheSameWay) {
  struct Point {
    double slew, load;
  };
  for (const Point p : {Point{0.35, 0.0004}, Point{0.004, 0.09}}) {
    ArcSetup s = or2Setup("gbw_test_or2.lib", "outside");
    s.conditions.input_transition_ns = p.slew;
    s.conditions.output_load_pf = p.load;
    const auto v = checkL4(s);
    EXPECT_TRUE(allPass(v)) << p.slew << " " << p.load << "\n" << texts(v);
    // The bench extrapolates: its value differs from the value at the nearest grid point.
    ArcSetup clamped = s;
    clamped.conditions.input_transition_ns = std::min(std::max(p.slew, 0.010), 0.200);
    clamped.conditions.output_load_pf = std::min(std::max(p.load, 0.001), 0.050);
    for (const char* t : {"cell_rise", "ocv_sigma_cell_fall", "rise_transition",
                          "ocv_sigma_fall_transition"})
      EXPECT_GT(std::fabs(benchValue(refLib(), s, t) - benchValue(refLib(), clamped, t)), 1e-6)
          << t;
  }
}

// Just inside and just past 0.01 ps on each side, for each quantity; sigma through early and
// through late alone (the larger deviation is judged).
TEST(StaL4, LimitEachSide) {
  const ArcSetup s = or2Setup("gbw_test_or2.lib", "limits");
  EXPECT_TRUE(allPass(gateL4(refLib(), s, benchResult(s))));
  const double inside = 0.0099e-3, past = 0.0101e-3;  // ns
  struct Field {
    const char* name;
    double EdgeResult::*a;
    double EdgeResult::*b;
  };
  const Field fields[] = {
      {"delay_mean", &EdgeResult::delay_mean, nullptr},
      {"delay_sigma", &EdgeResult::delay_sigma_early, nullptr},
      {"delay_sigma", &EdgeResult::delay_sigma_late, nullptr},
      {"slew_mean", &EdgeResult::slew_mean, nullptr},
      {"slew_sigma", &EdgeResult::slew_sigma_early, nullptr},
      {"slew_sigma", &EdgeResult::slew_sigma_late, nullptr},
  };
  for (const std::string e : {"rise", "fall"})
    for (const auto& f : fields)
      for (const double sign : {1.0, -1.0}) {
        TimeArcResult r = benchResult(s);
        edgeOf(r, e).*f.a += sign * past;
        EXPECT_EQ(failing(gateL4(refLib(), s, r)), std::vector<std::string>{e + " " + f.name})
            << e << " " << f.name << " " << sign;
        r = benchResult(s);
        edgeOf(r, e).*f.a += sign * inside;
        EXPECT_TRUE(allPass(gateL4(refLib(), s, r))) << e << " " << f.name << " " << sign;
      }
}

// Early within and late past, then the other way round: both fail.
TEST(StaL4, SigmaJudgedOnLargerOfEarlyAndLate) {
  const ArcSetup s = or2Setup("gbw_test_or2.lib", "early_late");
  TimeArcResult r = benchResult(s);
  edgeOf(r, "rise").delay_sigma_early += 0.005e-3;
  edgeOf(r, "rise").delay_sigma_late += 0.02e-3;
  EXPECT_EQ(failing(gateL4(refLib(), s, r)), std::vector<std::string>{"rise delay_sigma"});
  r = benchResult(s);
  edgeOf(r, "rise").delay_sigma_early += 0.02e-3;
  edgeOf(r, "rise").delay_sigma_late += 0.005e-3;
  EXPECT_EQ(failing(gateL4(refLib(), s, r)), std::vector<std::string>{"rise delay_sigma"});
}

TEST(StaL4, MissingEdgeInResultFails) {
  const ArcSetup s = or2Setup("gbw_test_or2.lib", "no_edge");
  TimeArcResult r = benchResult(s);
  r.edges.pop_back();  // fall
  const std::vector<std::string> want = {"fall delay_mean", "fall delay_sigma", "fall slew_mean",
                                         "fall slew_sigma"};
  EXPECT_EQ(failing(gateL4(refLib(), s, r)), want);
}

TEST(StaL4, NanFails) {
  const ArcSetup s = or2Setup("gbw_test_or2.lib", "nan");
  TimeArcResult r = benchResult(s);
  edgeOf(r, "fall").slew_mean = std::nan("");
  EXPECT_EQ(failing(gateL4(refLib(), s, r)), std::vector<std::string>{"fall slew_mean"});
}

// A select pin with two groups (gbw_test_mux2.lib): L4 of each sense judges that group's tables,
// items named "S>X.pos"/"S>X.neg"; each passes.
TEST(StaL4, SplitArcEachSensePasses) {
  for (const std::string sense : {"positive_unate", "negative_unate"}) {
    ArcSetup s;
    s.liberty_path = kCases + "gbw_test_mux2.lib";
    s.cell = "gbw_test_mux2";
    s.related_pin = "S";
    s.output_pin = "X";
    s.timing_sense = sense;
    s.side_inputs = sense == "positive_unate" ? std::map<std::string, int>{{"A0", 0}, {"A1", 1}}
                                              : std::map<std::string, int>{{"A0", 1}, {"A1", 0}};
    s.run_dir = runDir("split_l4_" + sense);
    const auto v = checkL4(s);
    ASSERT_EQ(v.size(), 8u);
    EXPECT_TRUE(allPass(v)) << texts(v);
    EXPECT_EQ(v[0].item.rfind(std::string("gbw_test_mux2 S>X.") + (sense == "positive_unate" ? "pos" : "neg") + " rise delay_mean", 0), 0u)
        << v[0].item;
    // The bench's value is the group's of that sense: the two differ.
    ArcSetup other = s;
    other.timing_sense = sense == "positive_unate" ? "negative_unate" : "positive_unate";
    const auto lib = gbw::liberty::readLibraryFile(s.liberty_path);
    EXPECT_GT(std::fabs(benchValue(lib, s, "cell_rise") - benchValue(lib, other, "cell_rise")), 1e-3);
  }
  // Without a sense the bench cannot tell the group: every verdict fails, naming the count.
  ArcSetup s;
  s.liberty_path = kCases + "gbw_test_mux2.lib";
  s.cell = "gbw_test_mux2";
  s.related_pin = "S";
  s.output_pin = "X";
  s.side_inputs = {{"A0", 0}, {"A1", 1}};
  s.run_dir = runDir("split_l4_no_sense");
  const auto lib = gbw::liberty::readLibraryFile(s.liberty_path);
  EXPECT_THROW(benchValue(lib, s, "cell_rise"), gbw::Error);
}

// Per-output-edge side inputs (A0>X of the mux, A1 free: rise at A1=0, fall at A1=1): one session
// per edge, each in its own folder, both passing; the same vector on both edges runs one session.
TEST(StaL4, PerEdgeSideInputsRunOneSessionPerEdge) {
  ArcSetup s;
  s.liberty_path = kCases + "gbw_test_mux2.lib";
  s.cell = "gbw_test_mux2";
  s.related_pin = "A0";
  s.output_pin = "X";
  s.side_inputs = {{"A1", 0}, {"S", 0}};
  s.side_inputs_fall = std::map<std::string, int>{{"A1", 1}, {"S", 0}};
  s.run_dir = runDir("per_edge");
  auto v = checkL4(s);
  EXPECT_TRUE(allPass(v)) << texts(v);
  EXPECT_TRUE(fs::exists(s.run_dir + "/rise/time_arc.sdc"));
  EXPECT_TRUE(fs::exists(s.run_dir + "/fall/time_arc.sdc"));
  std::ifstream fall(s.run_dir + "/fall/time_arc.sdc");
  std::string text((std::istreambuf_iterator<char>(fall)), std::istreambuf_iterator<char>());
  EXPECT_NE(text.find("set_case_analysis 1 [get_ports {A1}]"), std::string::npos) << text;
  s.side_inputs_fall = s.side_inputs;
  s.run_dir = runDir("per_edge_same");
  v = checkL4(s);
  EXPECT_TRUE(allPass(v)) << texts(v);
  EXPECT_FALSE(fs::exists(s.run_dir + "/rise"));
  // A fall vector that names a pin the cell lacks: every verdict fails.
  s.side_inputs_fall = std::map<std::string, int>{{"B", 1}};
  s.run_dir = runDir("per_edge_bad");
  v = checkL4(s);
  ASSERT_EQ(v.size(), 8u);
  for (const auto& x : v) EXPECT_FALSE(x.pass) << x.text();
}
