// The timed path of L12 in OpenSTA: the script against its expected log on the committed case
// library (tests/cases/path/gbw_test_or4_2.lib, made-up tables), the report parser on OpenSTA's
// own output and on damaged copies of it, the netlist and constraints, and every way a session
// must fail (garbled or missing library, sta missing, crashing or silent).
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <sstream>

#include "path_test_util.h"
#include "signoff/path/path.h"
#include "signoff/sta/sdc.h"

using namespace gbw::signoff::path;
using namespace gbw::signoff::path::test;

namespace {

// The committed expected log: the quantile-3 session on the case library.
std::string expectedLog() { return readText(kSrc + "/src/signoff/path/time_path.ok"); }

std::vector<ExpectedPin> casePins() {
  PathSetup s;
  s.cell = "gbw_test_or4_2";
  return expectedPins(s);
}

// The text between "GBW begin report_checks <edge>" and its end line of the expected log.
std::string reportOf(const std::string& log, const std::string& edge) {
  const std::string b = "GBW begin report_checks " + edge + "\n";
  const std::string e = "GBW end report_checks " + edge + "\n";
  const auto i = log.find(b);
  const auto j = log.find(e);
  if (i == std::string::npos || j == std::string::npos) throw std::runtime_error("no report " + edge);
  return log.substr(i + b.size(), j - i - b.size());
}

struct EnvGuard {
  std::string name, old;
  bool had = false;
  EnvGuard(const std::string& n, const std::string& v) : name(n) {
    const char* o = std::getenv(n.c_str());
    had = o != nullptr;
    if (had) old = o;
    setenv(n.c_str(), v.c_str(), 1);
  }
  ~EnvGuard() {
    if (had) setenv(name.c_str(), old.c_str(), 1);
    else unsetenv(name.c_str());
  }
};

}  // namespace

// ---- The netlist and the constraints ------------------------------------------------------------

TEST(PathSta, NetlistIsThreeStagesTiedLow) {
  PathSetup s;
  const std::string v = renderPathNetlist(s);
  EXPECT_NE(v.find("module gbw_path_top (path_in, path_out);"), std::string::npos) << v;
  EXPECT_NE(v.find("sky130_fd_sc_hd__or4_2 U1 (.A(path_in), .B(1'b0), .C(1'b0), .D(1'b0), .X(n1));"),
            std::string::npos) << v;
  EXPECT_NE(v.find("sky130_fd_sc_hd__or4_2 U2 (.A(n1), .B(1'b0), .C(1'b0), .D(1'b0), .X(n2));"),
            std::string::npos) << v;
  EXPECT_NE(v.find("sky130_fd_sc_hd__or4_2 U3 (.A(n2), .B(1'b0), .C(1'b0), .D(1'b0), .X(path_out));"),
            std::string::npos) << v;
  EXPECT_EQ(v.find("U4"), std::string::npos);
  EXPECT_EQ(pathName(s), "or4_2x3");
  EXPECT_EQ(verdictItem(s, "rise", "mean"), "path or4_2x3 A>X rise mean");
  EXPECT_EQ(verdictItem(s, "fall", "mean+3sigma"), "path or4_2x3 A>X fall mean+3sigma");
}

// The .sdc is written from src/signoff/sta/sdc.h (compared with limits.tsv T1-T5 by the sta tests).
TEST(PathSta, SdcIsSection12) {
  PathSetup s;
  EXPECT_EQ(s.conditions.input_transition_ns, gbw::signoff::sta::kInputTransitionNs);
  EXPECT_EQ(s.conditions.output_load_pf, gbw::signoff::sta::kOutputLoadPf);
  const std::string sdc = renderPathSdc(s);
  EXPECT_NE(sdc.find("create_clock -name vclk -period 5\n"), std::string::npos) << sdc;
  EXPECT_NE(sdc.find("set_input_delay 0 -clock vclk [get_ports {path_in}]\n"), std::string::npos);
  EXPECT_NE(sdc.find("set_output_delay 0 -clock vclk [get_ports {path_out}]\n"), std::string::npos);
  EXPECT_NE(sdc.find("set_input_transition 0.08 [get_ports {path_in}]\n"), std::string::npos);
  EXPECT_NE(sdc.find("set_load 0.02 [get_ports {path_out}]\n"), std::string::npos);
}

TEST(PathSta, BadSetupIsAnError) {
  PathSetup s;
  s.tied_low = {"A"};  // the related pin
  EXPECT_FALSE(whatOf([&] { renderPathNetlist(s); }).empty());
  s.tied_low = {"B", "B"};
  EXPECT_FALSE(whatOf([&] { renderPathNetlist(s); }).empty());
  s.tied_low = {"B"};
  s.stages = 0;
  EXPECT_FALSE(whatOf([&] { renderPathNetlist(s); }).empty());
  s.stages = 3;
  s.cell = "bad name";
  EXPECT_FALSE(whatOf([&] { renderPathNetlist(s); }).empty());
}

// ---- The script against its expected log, and the figures it gives -----------------------------

TEST(PathSta, ScriptMatchesExpectedLog) {
  PathSetup s = caseSetup("expected_log");
  const TimePathResult r = runTimePath(s, 3.0, s.run_dir + "/q3");
  const std::string ok = expectedLog();
  if (r.log != ok) writeText(s.run_dir + "/time_path.new.ok", r.log);
  EXPECT_EQ(r.log, ok) << "new log in " << s.run_dir << "/time_path.new.ok";
}

TEST(PathSta, CaseLibraryFigures) {
  PathSetup s = caseSetup("case_figures");
  const TimePathResult q0 = runTimePath(s, 0.0, s.run_dir + "/q0");
  const TimePathResult q3 = runTimePath(s, 3.0, s.run_dir + "/q3");
  EXPECT_EQ(q0.pocv_mode, "normal");
  EXPECT_EQ(q0.pocv_quantile, 0.0);
  EXPECT_EQ(q3.pocv_quantile, 3.0);
  const PathReport* f0 = q0.report("fall");
  ASSERT_TRUE(f0);
  ASSERT_EQ(f0->pins.size(), 8u);
  // U1's fall delay, the bilinear formula written out: slew 0.08 ns is 0.2 of the way from 0.05 to
  // 0.2; the load is U2's A fall_capacitance 0.00152 pF, 0.0578 of the way from 0.001 to 0.01:
  // 0.8 (0.419 + 0.05778 x 0.024) + 0.2 (0.474 + 0.05778 x 0.027) = 0.431421 ns.
  const double t = (0.00152 - 0.001) / 0.009;
  const double u1 = 0.8 * (0.419 + t * 0.024) + 0.2 * (0.474 + t * 0.027);
  EXPECT_EQ(f0->pins[2].pin, "U1/X");
  EXPECT_NEAR(f0->pins[2].delay, u1, 1e-6);
  EXPECT_NEAR(f0->pins[2].cap, 0.00152, 1e-6);
  // The mean session prints the means, the other mean + 3 sigma of the same arrival.
  for (const char* e : {"rise", "fall"}) {
    const bool rise = std::string(e) == "rise";
    const double mean = rise ? q0.variance.rise_late_mean : q0.variance.fall_late_mean;
    const double sigma = rise ? q0.variance.rise_late_sigma : q0.variance.fall_late_sigma;
    EXPECT_NEAR(q0.report(e)->path_arrival(), mean, 1e-6) << e;
    EXPECT_NEAR(q3.report(e)->path_arrival(), mean + 3 * sigma, 3e-6) << e;
  }
  EXPECT_NEAR(q0.report("rise")->path_arrival(), 0.398337, 1e-6);
  EXPECT_NEAR(q0.report("fall")->path_arrival(), 1.326473, 1e-6);
  EXPECT_NEAR(q3.report("rise")->path_arrival(), 0.419705, 1e-6);
  EXPECT_NEAR(q3.report("fall")->path_arrival(), 1.374541, 1e-6);
  // The path sigma is the root sum of squares of the stages' (U1 fall: 0.008931 ns, the formula
  // above on ocv_sigma_cell_fall), not their sum.
  const double s1 = 0.8 * (0.00861 + t * 0.00066) + 0.2 * (0.01002 + t * 0.00074);
  EXPECT_NEAR(s1, 0.008931, 1e-6);
  EXPECT_LT(q0.variance.fall_late_sigma, 3 * s1);
}

// A library whose every ocv_sigma value is doubled (the planted fault of issue 7, item 3) moves
// the path's mean + 3 sigma by 3 more sigma and leaves its mean.
TEST(PathSta, SigmaDoubledMovesMeanPlus3Sigma) {
  PathSetup s = caseSetup("sigma_x2");
  PathSetup d = caseSetup("sigma_x2_fault", "gbw_test_or4_2_sigma_x2.lib");
  for (const char* e : {"rise", "fall"}) {
    const double m = runTimePath(s, 0.0, s.run_dir + "/q0").report(e)->path_arrival();
    const double q = runTimePath(s, 3.0, s.run_dir + "/q3").report(e)->path_arrival();
    const double m2 = runTimePath(d, 0.0, d.run_dir + "/q0").report(e)->path_arrival();
    const double q2 = runTimePath(d, 3.0, d.run_dir + "/q3").report(e)->path_arrival();
    EXPECT_NEAR(m2, m, 1e-6) << e;
    EXPECT_NEAR(q2 - m2, 2 * (q - m), 1e-5) << e;
    EXPECT_GT(q2, q + 0.01) << e;
  }
}

// ---- Sessions that must fail ----------------------------------------------------------------------

TEST(PathSta, GarbledLibraryFails) {
  PathSetup s = caseSetup("garbled", "gbw_test_or4_2_garbled.lib");
  EXPECT_FALSE(whatOf([&] { runTimePath(s, 0.0, s.run_dir + "/q0"); }).empty());
}

TEST(PathSta, MissingLibraryFails) {
  PathSetup s = caseSetup("missing", "no_such_library.lib");
  const std::string w = whatOf([&] { runTimePath(s, 0.0, s.run_dir + "/q0"); });
  EXPECT_NE(w.find("no_such_library.lib"), std::string::npos) << w;
}

TEST(PathSta, WrongCellFails) {
  PathSetup s = caseSetup("wrong_cell");
  s.cell = "gbw_test_no_such_cell";  // a black box: OpenSTA warns, no path
  EXPECT_FALSE(whatOf([&] { runTimePath(s, 0.0, s.run_dir + "/q0"); }).empty());
}

TEST(PathSta, MissingStaFails) {
  PathSetup s = caseSetup("no_sta");
  EnvGuard path("PATH", "");
  EXPECT_FALSE(whatOf([&] { runTimePath(s, 0.0, s.run_dir + "/q0"); }).empty());
}

TEST(PathSta, CrashingStaFails) {
  PathSetup s = caseSetup("crash");
  s.sta_executable = fakeTool(s.run_dir, "fake_sta", "kill -SEGV $$");
  EXPECT_FALSE(whatOf([&] { runTimePath(s, 0.0, s.run_dir + "/q0"); }).empty());
}

TEST(PathSta, SilentStaFails) {
  PathSetup s = caseSetup("silent");
  s.sta_executable = fakeTool(s.run_dir, "fake_sta", "exit 0");
  const std::string w = whatOf([&] { runTimePath(s, 0.0, s.run_dir + "/q0"); });
  EXPECT_NE(w.find("no line 'GBW begin time_path'"), std::string::npos) << w;
}

// A stand-in that prints the expected log with its quantile line changed: the session asked for 0.
TEST(PathSta, WrongQuantileFails) {
  PathSetup s = caseSetup("wrong_quantile");
  writeText(s.run_dir + "/log.txt", expectedLog());
  s.sta_executable = fakeTool(s.run_dir, "fake_sta", "cat " + s.run_dir + "/log.txt");
  const std::string w = whatOf([&] { runTimePath(s, 0.0, s.run_dir + "/q0"); });
  EXPECT_NE(w.find("quantile"), std::string::npos) << w;
  // The same log is accepted for the quantile it was made with.
  EXPECT_EQ(whatOf([&] { runTimePath(s, 3.0, s.run_dir + "/q3"); }), "");
}

// A stand-in that prints the expected log with one report line garbled.
TEST(PathSta, GarbledReportFromStaFails) {
  PathSetup s = caseSetup("garbled_report");
  writeText(s.run_dir + "/log.txt",
            replaceOnce(expectedLog(), "data arrival time", "data arrival tme"));
  s.sta_executable = fakeTool(s.run_dir, "fake_sta", "cat " + s.run_dir + "/log.txt");
  const std::string w = whatOf([&] { runTimePath(s, 3.0, s.run_dir + "/q3"); });
  EXPECT_NE(w.find("unparsed line"), std::string::npos) << w;
}

// ---- The parser on OpenSTA's own output and on damaged copies --------------------------------------

TEST(PathReport, ParsesExpectedLog) {
  const TimePathResult r = parseTimePathOutput(expectedLog(), casePins());
  EXPECT_EQ(r.pocv_mode, "normal");
  EXPECT_EQ(r.pocv_quantile, 3.0);
  EXPECT_EQ(r.from, "path_in");
  EXPECT_EQ(r.to, "path_out");
  ASSERT_TRUE(r.report("rise"));
  ASSERT_TRUE(r.report("fall"));
  EXPECT_DOUBLE_EQ(r.report("rise")->arrival, 0.419705);
  EXPECT_DOUBLE_EQ(r.report("fall")->arrival, 1.374541);
  EXPECT_DOUBLE_EQ(r.report("fall")->required, 5.0);
  EXPECT_DOUBLE_EQ(r.variance.fall_late_sigma, 0.016023);
  EXPECT_EQ(r.report("rise")->pins.back().edge, "rise");
  EXPECT_EQ(r.report("fall")->pins[4].pin, "U2/X");
  EXPECT_DOUBLE_EQ(r.report("fall")->pins[4].delay, 0.437627);
}

TEST(PathReport, MissingOrDamagedPartsFail) {
  const std::string log = expectedLog();
  const auto pins = casePins();
  auto fails = [&](const std::string& text, const std::string& needle) {
    const std::string w = whatOf([&] { parseTimePathOutput(text, pins); });
    EXPECT_NE(w.find(needle), std::string::npos) << "expected '" << needle << "', got '" << w << "'";
  };
  fails("", "no line 'GBW begin time_path'");
  fails(replaceOnce(log, "GBW end time_path\n", ""), "no line 'GBW end time_path'");
  // A missing edge: the rise report removed.
  {
    const std::string b = "GBW begin report_checks rise\n";
    const std::string e = "GBW end report_checks rise\n";
    std::string t = log;
    t.erase(t.find(b), t.find(e) + e.size() - t.find(b));
    fails(t, "no report_checks to a rise output");
  }
  fails(replaceOnce(log, "GBW begin report_arrival\n", "GBW begin report_arrival\nNo paths found.\n"),
        "unparsed line");
  fails(replaceOnce(log, "GBW begin report_checks fall\n", "GBW begin report_checks rise\n"),
        "report_checks");
  fails(replaceOnce(log, "GBW pocv mode normal quantile 3.0\n", ""), "no pocv line");
  fails(replaceOnce(log, "GBW units time ns capacitance pF", "GBW units time ps capacitance pF"),
        "units");
  fails(replaceOnce(log, "GBW path from path_in to path_out\n", "GBW stray line\n"), "unparsed line");
  // report_checks' arrival is not report_arrival's mean + 3 sigma.
  fails(replaceOnce(log, "f 1.326473[0.016023]:1.326473[0.016023]", "f 1.326473[0.016023]:1.326473[0.017023]"),
        "is not report_arrival's late mean");
}

TEST(PathReport, GarbledReportLinesFail) {
  const std::string rise = reportOf(expectedLog(), "rise");
  const auto pins = casePins();
  EXPECT_EQ(whatOf([&] { parsePathReport(rise, "rise", pins); }), "");
  auto fails = [&](const std::string& text, const std::string& edge, const std::string& needle) {
    const std::string w = whatOf([&] { parsePathReport(text, edge, pins); });
    EXPECT_NE(w.find(needle), std::string::npos) << "expected '" << needle << "', got '" << w << "'";
  };
  fails("", "rise", "no Startpoint");
  fails(rise, "fall", "has a rise edge");
  fails(replaceOnce(rise, "Path Type: max", "Path Type: min"), "rise", "unparsed line");
  fails(replaceOnce(rise, "Startpoint: path_in", "Startpoint: other_in"), "rise", "startpoint");
  // A number out of its column.
  fails(replaceOnce(rise, "   0.001480    0.030943", "  0.001480     0.030943"), "rise", "in no column");
  fails(replaceOnce(rise, "0.134013 ^ U1/X", "0.1340xx ^ U1/X"), "rise", "not a number");
  // A stage missing, a pin renamed.
  {
    std::string t = rise;
    const std::string l1 = "               0.029309    0.000000    0.134013 ^ U2/A (gbw_test_or4_2)\n";
    t = replaceOnce(t, l1, "");
    fails(t, "rise", "expected U2/A");
  }
  fails(replaceOnce(rise, "U3/X (gbw_test_or4_2)", "U3/X (other_cell)"), "rise", "expected U3/X");
  // The arithmetic: a stage's time, the arrival, the slack.
  fails(replaceOnce(rise, "0.112299    0.246312 ^ U2/X", "0.112299    0.246399 ^ U2/X"), "rise",
        "is not the time before plus the delay");
  fails(replaceOnce(rise, "0.419705   data arrival time", "0.419800   data arrival time"), "rise",
        "is not the endpoint's time");
  fails(replaceOnce(rise, "4.580296   slack (MET)", "4.480296   slack (MET)"), "rise", "slack");
  fails(replaceOnce(rise, "slack (MET)", "slack (VIOLATED)"), "rise", "marked");
  // A part missing.
  fails(replaceOnce(rise, "                           0.000000    5.000000   output external delay\n", ""),
        "rise", "output external delay");
  fails(replaceOnce(rise, "                                       4.580296   slack (MET)\n", ""), "rise",
        "no slack line");
  // A dashed line out of place.
  fails(replaceOnce(rise, "\n               0.000000    5.000000    5.000000   clock vclk (rise edge)",
                    "\n---\n               0.000000    5.000000    5.000000   clock vclk (rise edge)"),
        "rise", "dashed line out of place");
}

TEST(PathReport, ArrivalVariance) {
  const ArrivalVariance a =
      parseArrivalVariance("(vclk ^) r 0.398337[0.007123]:0.398337[0.007124] f 1.326473[0.016023]:1.3265[0.016025]\n");
  EXPECT_DOUBLE_EQ(a.rise_late_sigma, 0.007124);
  EXPECT_DOUBLE_EQ(a.fall_late_mean, 1.3265);
  EXPECT_DOUBLE_EQ(a.fall_early_sigma, 0.016023);
  EXPECT_FALSE(whatOf([] { parseArrivalVariance(""); }).empty());
  EXPECT_FALSE(whatOf([] { parseArrivalVariance("(vclk ^) r 0.398337[0.007123]:0.398337[0.007123]\n"); }).empty());
  EXPECT_FALSE(whatOf([] {
                 parseArrivalVariance(
                     "(vclk ^) r 0.1[0.1]:0.1[0.1] f 0.1[0.1]:0.1[0.1]\n(vclk ^) r 0.1[0.1]:0.1[0.1] f 0.1[0.1]:0.1[0.1]\n");
               }).empty());
}
