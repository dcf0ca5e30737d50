// OpenSTA runner and parser: the script against its expected log, the result parser on good and
// damaged output, the constraints against the specification's limits table, and every way a run
// must fail (garbled or missing Liberty, a warning about a group, sta missing or crashing).
#include <gtest/gtest.h>
#include <sys/stat.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include "core/error.h"
#include "signoff/sta/process.h"
#include "signoff/sta/sta.h"

namespace fs = std::filesystem;
using namespace gbw::signoff;
using namespace gbw::signoff::sta;

namespace {

const std::string kSrc = GBW_SOURCE_DIR;
const std::string kCases = kSrc + "/tests/cases/sta/";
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

// A result section as the script prints it.
std::string goodSection() {
  return "some report text\n"
         "GBW begin time_arc\n"
         "GBW units time ns capacitance pF\n"
         "GBW pocv mode normal quantile 3.0\n"
         "GBW arc from u1/A to u1/X\n"
         "GBW sense positive_unate\n"
         "GBW edge rise from rise delay_mean 0.185400009 delay_sigma_early 0.005529000 "
         "delay_sigma_late 0.005529000 slew_mean 0.106950000 slew_sigma_early 0.001622500 "
         "slew_sigma_late 0.001622500 slew_index 0.080000006 load_index 0.020000000\n"
         "GBW edge fall from fall delay_mean 0.273699999 delay_sigma_early 0.007103000 "
         "delay_sigma_late 0.007103000 slew_mean 0.072200000 slew_sigma_early 0.001162000 "
         "slew_sigma_late 0.001162000 slew_index 0.080000006 load_index 0.020000000\n"
         "GBW end time_arc\n";
}

std::string replaceOnce(std::string s, const std::string& from, const std::string& to) {
  const auto i = s.find(from);
  EXPECT_NE(i, std::string::npos) << from;
  if (i != std::string::npos) s.replace(i, from.size(), to);
  return s;
}

struct EnvGuard {
  std::string name;
  std::string old;
  bool had = false;
  EnvGuard(const std::string& n, const std::string& value) : name(n) {
    const char* o = std::getenv(n.c_str());
    had = o != nullptr;
    if (had) old = o;
    setenv(n.c_str(), value.c_str(), 1);
  }
  ~EnvGuard() {
    if (had) setenv(name.c_str(), old.c_str(), 1);
    else unsetenv(name.c_str());
  }
};

std::string fakeTool(const std::string& dir, const std::string& body) {
  const std::string p = dir + "/fake_sta";
  writeTextFile(p, "#!/bin/sh\n" + body + "\n");
  chmod(p.c_str(), 0755);
  return p;
}

}  // namespace

TEST(StaParse, ReadsBothEdges) {
  const TimeArcResult r = parseTimeArcOutput(goodSection());
  EXPECT_EQ(r.pocv_mode, "normal");
  EXPECT_DOUBLE_EQ(r.pocv_quantile, 3.0);
  EXPECT_EQ(r.arc_from, "u1/A");
  EXPECT_EQ(r.arc_to, "u1/X");
  ASSERT_EQ(r.edges.size(), 2u);
  const EdgeResult* rise = r.edge("rise");
  const EdgeResult* fall = r.edge("fall");
  ASSERT_TRUE(rise && fall);
  EXPECT_DOUBLE_EQ(rise->delay_mean, 0.185400009);
  EXPECT_DOUBLE_EQ(rise->slew_sigma_late, 0.0016225);
  EXPECT_DOUBLE_EQ(fall->delay_sigma_early, 0.007103);
  EXPECT_DOUBLE_EQ(fall->slew_mean, 0.0722);
  EXPECT_DOUBLE_EQ(fall->load_index, 0.02);
}

TEST(StaParse, UnparsedLineInSectionFails) {
  const std::string bad =
      replaceOnce(goodSection(), "GBW end time_arc", "GBW something else\nGBW end time_arc");
  EXPECT_THROW(parseTimeArcOutput(bad), gbw::Error);
  const std::string stray = replaceOnce(goodSection(), "GBW end time_arc", "Delay = 1\nGBW end time_arc");
  EXPECT_THROW(parseTimeArcOutput(stray), gbw::Error);
}

TEST(StaParse, MissingEdgeFails) {
  std::string s = goodSection();
  const auto b = s.find("GBW edge fall");
  const auto e = s.find('\n', b);
  s.erase(b, e - b + 1);
  EXPECT_THROW(parseTimeArcOutput(s), gbw::Error);
}

TEST(StaParse, RepeatedEdgeFails) {
  const std::string s = replaceOnce(goodSection(), "GBW edge fall from fall", "GBW edge rise from fall");
  EXPECT_THROW(parseTimeArcOutput(s), gbw::Error);
}

TEST(StaParse, BadNumberFails) {
  EXPECT_THROW(parseTimeArcOutput(replaceOnce(goodSection(), "0.185400009", "0.1854x")),
               gbw::Error);
  EXPECT_THROW(parseTimeArcOutput(replaceOnce(goodSection(), "0.185400009", "nan")), gbw::Error);
}

TEST(StaParse, MissingFieldFails) {
  EXPECT_THROW(parseTimeArcOutput(replaceOnce(goodSection(), " load_index 0.020000000\nGBW edge fall",
                                              "\nGBW edge fall")),
               gbw::Error);
}

TEST(StaParse, MissingOrRepeatedSectionFails) {
  EXPECT_THROW(parseTimeArcOutput("no section at all\n"), gbw::Error);
  EXPECT_THROW(parseTimeArcOutput(replaceOnce(goodSection(), "GBW end time_arc\n", "")), gbw::Error);
  EXPECT_THROW(parseTimeArcOutput(goodSection() + goodSection()), gbw::Error);
  EXPECT_THROW(parseTimeArcOutput(replaceOnce(goodSection(), "GBW units time ns capacitance pF\n", "")),
               gbw::Error);
  EXPECT_THROW(parseTimeArcOutput(replaceOnce(goodSection(), "capacitance pF", "capacitance fF")),
               gbw::Error);
}

TEST(StaParse, SenseLineReadMissingOrRepeatedFails) {
  EXPECT_EQ(parseTimeArcOutput(goodSection()).sense, "positive_unate");
  EXPECT_THROW(parseTimeArcOutput(replaceOnce(goodSection(), "GBW sense positive_unate\n", "")), gbw::Error);
  EXPECT_THROW(parseTimeArcOutput(replaceOnce(goodSection(), "GBW sense positive_unate\n",
                                              "GBW sense positive_unate\nGBW sense negative_unate\n")),
               gbw::Error);
  EXPECT_THROW(parseTimeArcOutput(replaceOnce(goodSection(), "GBW sense positive_unate", "GBW sense")), gbw::Error);
}

TEST(StaParse, DiagnosticsFound) {
  EXPECT_TRUE(staDiagnostics(goodSection()).empty());
  const auto d = staDiagnostics("x\nWarning 1253: a.lib line 89, table template t not found.\n"
                                "Error: b.lib line 3, syntax error\n");
  EXPECT_EQ(d.size(), 2u);
}

// The constants the .sdc is written from equal the specification's rows T1-T5.
TEST(StaSdc, ConstantsMatchLimitsTable) {
  std::ifstream f(kSrc + "/tests/fixtures/limits.tsv");
  ASSERT_TRUE(f) << "tests/fixtures/limits.tsv";
  std::map<std::string, std::string> value;
  std::string line;
  while (std::getline(f, line)) {
    std::istringstream in(line);
    std::string id, key, v;
    std::getline(in, id, '\t');
    std::getline(in, key, '\t');
    std::getline(in, v, '\t');
    if (id.size() == 2 && id[0] == 'T') value[id] = v;
  }
  ASSERT_EQ(value.size(), 5u);
  auto split = [](const std::string& s) {
    std::vector<std::string> out;
    std::istringstream in(s);
    std::string x;
    while (std::getline(in, x, ';')) out.push_back(x);
    return out;
  };
  const auto t1 = split(value["T1"]);
  ASSERT_EQ(t1.size(), 2u);
  EXPECT_EQ(t1[0], kClockName);
  EXPECT_EQ(std::stod(t1[1]), kClockPeriodNs);
  const auto t2 = split(value["T2"]);
  ASSERT_EQ(t2.size(), 2u);
  EXPECT_EQ(std::stod(t2[0]), kInputDelayNs);
  EXPECT_EQ(std::stod(t2[1]), kOutputDelayNs);
  EXPECT_EQ(std::stod(value["T3"]), kInputTransitionNs);
  EXPECT_EQ(std::stod(value["T4"]), kOutputLoadPf);
  EXPECT_EQ(std::stod(value["T5"]), kPocvQuantile);
}

TEST(StaSdc, RendersSection12) {
  ArcSetup s = or2Setup("gbw_test_or2.lib", "sdc_text");
  const std::string sdc = renderSdc(s);
  EXPECT_NE(sdc.find("create_clock -name vclk -period 5\n"), std::string::npos) << sdc;
  EXPECT_NE(sdc.find("set_input_delay 0 -clock vclk [get_ports {A B}]\n"), std::string::npos);
  EXPECT_NE(sdc.find("set_output_delay 0 -clock vclk [get_ports {X}]\n"), std::string::npos);
  EXPECT_NE(sdc.find("set_input_transition 0.08 [get_ports {A B}]\n"), std::string::npos);
  EXPECT_NE(sdc.find("set_load 0.02 [get_ports {X}]\n"), std::string::npos);
  EXPECT_NE(sdc.find("set_case_analysis 0 [get_ports {B}]\n"), std::string::npos);
  const std::string v = renderNetlist(s);
  EXPECT_NE(v.find("gbw_test_or2 u1 (.A(A), .B(B), .X(X));"), std::string::npos) << v;
}

TEST(StaSdc, BadSetupIsAnError) {
  ArcSetup s = or2Setup("gbw_test_or2.lib", "bad_setup");
  s.side_inputs = {{"A", 0}};  // the related pin
  EXPECT_THROW(renderSdc(s), gbw::Error);
  s.side_inputs = {{"C", 0}};  // no such pin
  EXPECT_THROW(renderSdc(s), gbw::Error);
  s.side_inputs = {{"B", 2}};
  EXPECT_THROW(renderSdc(s), gbw::Error);
  s.side_inputs.clear();
  s.related_pin = "X";
  EXPECT_THROW(renderNetlist(s), gbw::Error);
}

// A select pin with two timing groups to X (gbw_test_mux2.lib, as hd mux2_1 S>X): the arc of the
// asked sense, the side inputs at a vector that sensitizes S with that sense.
ArcSetup muxSetup(const std::string& sense, const std::string& run) {
  ArcSetup s;
  s.liberty_path = kCases + "gbw_test_mux2.lib";
  s.cell = "gbw_test_mux2";
  s.inputs = {"A0", "A1", "S"};
  s.outputs = {"X"};
  s.related_pin = "S";
  s.output_pin = "X";
  s.timing_sense = sense;
  if (sense == "positive_unate") s.side_inputs = {{"A0", 0}, {"A1", 1}};
  else s.side_inputs = {{"A0", 1}, {"A1", 0}};
  s.run_dir = runDir(run);
  return s;
}

// The committed case: the script's whole log equals the expected log kept beside it.
TEST(StaScript, MatchesExpectedLog) {
  ArcSetup s = or2Setup("gbw_test_or2.lib", "expected_log");
  const TimeArcResult r = runTimeArc(s);
  const std::string ok = readTextFile(kSrc + "/src/signoff/sta/time_arc.ok");
  if (r.log != ok) writeTextFile(s.run_dir + "/time_arc.new.ok", r.log);
  EXPECT_EQ(r.log, ok) << "new log in " << s.run_dir << "/time_arc.new.ok";
}

// The split case's log (S>X positive_unate, A0=0 A1=1: OpenSTA shows the negative_unate arc
// "Disabled by constant") equals time_arc_split.ok beside the script.
TEST(StaScript, SplitArcMatchesExpectedLog) {
  const ArcSetup s = muxSetup("positive_unate", "expected_log_split");
  const TimeArcResult r = runTimeArc(s);
  const std::string ok = readTextFile(kSrc + "/src/signoff/sta/time_arc_split.ok");
  if (r.log != ok) writeTextFile(s.run_dir + "/time_arc_split.new.ok", r.log);
  EXPECT_EQ(r.log, ok) << "new log in " << s.run_dir << "/time_arc_split.new.ok";
  EXPECT_NE(r.log.find("Disabled by constant"), std::string::npos);
}

// Each sense times its own group: the edges fit the sense and the delays differ between the two.
TEST(StaRun, SplitArcTimesTheGroupOfEachSense) {
  const TimeArcResult pos = runTimeArc(muxSetup("positive_unate", "split_pos"));
  const TimeArcResult neg = runTimeArc(muxSetup("negative_unate", "split_neg"));
  EXPECT_EQ(pos.sense, "positive_unate");
  EXPECT_EQ(neg.sense, "negative_unate");
  ASSERT_TRUE(pos.edge("rise") && neg.edge("rise"));
  EXPECT_EQ(pos.edge("rise")->from_edge, "rise");
  EXPECT_EQ(pos.edge("fall")->from_edge, "fall");
  EXPECT_EQ(neg.edge("rise")->from_edge, "fall");
  EXPECT_EQ(neg.edge("fall")->from_edge, "rise");
  EXPECT_GT(std::fabs(pos.edge("rise")->delay_mean - neg.edge("rise")->delay_mean), 1e-3);
}

// The side inputs at the other sense's vector disable the asked arc: an error, never the other
// arc's values. Without a sense, two arcs from S: an error.
TEST(StaRun, SplitArcDisabledOrAmbiguousFails) {
  ArcSetup s = muxSetup("negative_unate", "split_disabled");
  s.side_inputs = {{"A0", 0}, {"A1", 1}};
  try {
    runTimeArc(s);
    FAIL() << "a disabled arc was timed";
  } catch (const gbw::Error& e) {
    EXPECT_NE(std::string(e.what()).find("disabled by a constant"), std::string::npos) << e.what();
  }
  s = muxSetup("positive_unate", "split_no_sense");
  s.timing_sense.clear();
  EXPECT_THROW(runTimeArc(s), gbw::Error);
  s = muxSetup("positive_unate", "split_bad_sense");
  s.timing_sense = "non_unate";
  EXPECT_THROW(runTimeArc(s), gbw::Error);
}

TEST(StaRun, ReportsReferenceValues) {
  ArcSetup s = or2Setup("gbw_test_or2.lib", "reference");
  const TimeArcResult r = runTimeArc(s);
  const EdgeResult* rise = r.edge("rise");
  ASSERT_TRUE(rise);
  // cell_rise at (0.08 ns, 0.02 pF), the bilinear formula written out:
  // 0.8*0.75*0.146 + 0.8*0.25*0.268 + 0.2*0.75*0.189 + 0.2*0.25*0.317 = 0.1854 ns.
  EXPECT_NEAR(rise->delay_mean, 0.1854, 1e-8);
  EXPECT_EQ(rise->from_edge, "rise");
}

TEST(StaRun, GarbledLibertyFails) {
  ArcSetup s = or2Setup("gbw_test_or2_garbled.lib", "garbled");
  EXPECT_THROW(runTimeArc(s), gbw::Error);
}

TEST(StaRun, MissingLibertyFails) {
  ArcSetup s = or2Setup("no_such_library.lib", "missing");
  EXPECT_THROW(runTimeArc(s), gbw::Error);
}

TEST(StaRun, WarningAboutGroupFails) {
  ArcSetup s = or2Setup("gbw_test_or2_bad_template.lib", "bad_template");
  try {
    runTimeArc(s);
    FAIL() << "a table template warning passed";
  } catch (const gbw::Error& e) {
    EXPECT_NE(std::string(e.what()).find("Warning"), std::string::npos) << e.what();
  }
}

TEST(StaRun, MissingStaFails) {
  ArcSetup s = or2Setup("gbw_test_or2.lib", "no_sta");
  EnvGuard path("PATH", "");
  EXPECT_THROW(runTimeArc(s), gbw::Error);
}

TEST(StaRun, CrashingStaFails) {
  ArcSetup s = or2Setup("gbw_test_or2.lib", "crash");
  s.sta_executable = fakeTool(s.run_dir, "kill -SEGV $$");
  EXPECT_THROW(runTimeArc(s), gbw::Error);
}

TEST(StaRun, SilentStaFails) {
  ArcSetup s = or2Setup("gbw_test_or2.lib", "silent");
  s.sta_executable = fakeTool(s.run_dir, "exit 0");
  EXPECT_THROW(runTimeArc(s), gbw::Error);
}

TEST(StaRun, FailingStaFails) {
  ArcSetup s = or2Setup("gbw_test_or2.lib", "exit1");
  s.sta_executable = fakeTool(s.run_dir, "echo 'GBW begin time_arc'; exit 1");
  EXPECT_THROW(runTimeArc(s), gbw::Error);
}

TEST(StaRun, WrongArcFails) {
  ArcSetup s = or2Setup("gbw_test_or2.lib", "wrong_pin");
  s.related_pin = "B";  // B>X has no sigma tables: report_dcalc shows none, the script stops
  s.side_inputs = {{"A", 0}};
  EXPECT_THROW(runTimeArc(s), gbw::Error);
}
