// The independent pin-capacitance measurement (gbw-independent --pin-cap; docs/formats.md,
// "Independent pin capacitance"): the grids of each arc by the check's own scanner, the deck, the
// `.meas` reader on real ngspice output (tests/cases/independent/pincap_meas_*), the command line
// and its results with a stand-in for ngspice on the made-up cell (tiny_cell.cdl,
// tiny_pincap.lib, tiny_samples.tsv), and a small real run on the kit's hd or4_2.
#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <random>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "fake_run.h"
#include "signoff/independent/cdl.h"
#include "signoff/independent/independent.h"
#include "signoff/independent/kit_files.h"
#include "signoff/independent/liberty_scan.h"
#include "signoff/independent/pin_cap.h"
#include "test_util.h"

namespace fs = std::filesystem;
using namespace gbw::independent;
using namespace gbw::independent::test;

namespace {

const std::string kCases = GBW_CASES_DIR;
const std::string kTiny = "sky130_fd_sc_hd__tiny_cell";
const std::string kTinyLib = kCases + "/tiny_pincap.lib";

std::string replaced(std::string t, const std::string& from, const std::string& to) {
  const auto p = t.find(from);
  EXPECT_NE(p, std::string::npos) << "'" << from << "' not found";
  if (p != std::string::npos) t.replace(p, from.size(), to);
  return t;
}

ShippedGrid gridOf(const std::string& text, const std::string& pin) {
  return shippedGrid(scanShippedLiberty(text, "t.lib", kTiny, pin, "Y"));
}

// The stand-in for ngspice of the pin-capacitance mode: for every `.meas tran q_s<S>_<P>_<e>
// INTEG ... FROM=<t0>n TO=<t1>n` of the deck a result line as ngspice prints it, the charge
// 1.8e-15 x (1 + 0.01 S + 0.1 P) C for a rising input (e = r) and -1.62e-15 x (...) for a falling
// one, with the window asked for. `mode`: "ok"; "failed" (sample index 1, pin index 1, falling
// input: ngspice's failed line); "sign" (that charge positive); "missing" (that line left out);
// "cut" (every window's end printed 10 ps early); "exit" (exit status 1). Every call is noted in
// calls.txt.
std::string pinCapFake(const std::string& calls, const std::string& mode) {
  return "#!/bin/sh\n"
         "# stand-in for ngspice -b DECK (tests of gbw-independent --pin-cap)\n"
         "echo \"$2\" >> '" + calls + "'\n"
         "echo 'Note: Compatibility modes selected: hs a' >&2\n" +
         (mode == "exit" ? "exit 1\n" : "") +
         "awk -v mode=" + mode + " '/^\\.meas tran q_/{ n=$3; split(n, a, \"_\"); s=substr(a[2], 2)+0; p=a[3]+0;\n"
         "  t0=$6; sub(/^FROM=/, \"\", t0); sub(/n$/, \"\", t0); t1=$7; sub(/^TO=/, \"\", t1); sub(/n$/, \"\", t1);\n"
         "  f=1+0.01*s+0.1*p; v=(a[4]==\"r\") ? 1.8e-15*f : -1.62e-15*f;\n"
         "  hit=(s==1 && p==1 && a[4]==\"f\");\n"
         "  if (mode==\"failed\" && hit) { printf \"Error: measure  %s  integ(TRIG) : no such vector\\n\", n > \"/dev/stderr\";\n"
         "    printf \" .meas tran %s failed!\\n\", n > \"/dev/stderr\"; next }\n"
         "  if (mode==\"missing\" && hit) next;\n"
         "  if (mode==\"sign\" && hit) v=-v;\n"
         "  if (mode==\"cut\") t1=t1-0.01;\n"
         "  printf \"%s            =   %e from=  %e to=  %e\\n\", n, v, t0*1e-9, t1*1e-9 }' \"$2\"\n";
}

struct PinCapRun {
  fs::path dir, fake, pdk, calls, out;
};

PinCapRun pinCapSetup(const std::string& name, const std::string& mode = "ok") {
  PinCapRun f;
  f.dir = freshRunDir(name);
  f.calls = f.dir / "calls.txt";
  f.fake = f.dir / "fake-ngspice";
  writeText(f.fake.string(), pinCapFake(f.calls.string(), mode));
  fs::permissions(f.fake, fs::perms::owner_all);
  f.pdk = f.dir / "pdk";
  const fs::path combined = f.pdk / "sky130A" / "libs.tech" / "combined";
  fs::create_directories(combined / "continuous");
  writeText((combined / "sky130.lib.spice").string(), "* stand-in: never read (ngspice is a stand-in)\n");
  writeText((combined / "continuous" / "models_fet.spice").string(), "* stand-in: never read (--kit-devices)\n");
  f.out = f.dir / "independent_pincap.tsv";
  return f;
}

std::string pinCapArgs(const PinCapRun& f, const std::string& extra = "") {
  return " --pin-cap --library hd --cell tiny_cell --corner tt --samples " + kCases +
         "/tiny_samples.tsv --pdk-root " + f.pdk.string() + " --cdl " + kCases + "/tiny_cell.cdl --liberty " +
         kTinyLib + " --kit-devices --jobs 2 --ngspice " + f.fake.string() + " --run-dir " +
         (f.dir / "run").string() + " --out " + f.out.string() + " " + extra;
}

Cli runPinCapCli(const PinCapRun& f, const std::string& args) {
  const std::string cmd = kFakeBin + " " + args + " > " + (f.dir / "log.txt").string() + " 2>&1";
  Cli r;
  r.status = std::system(cmd.c_str());
  r.log = readText((f.dir / "log.txt").string());
  return r;
}

int callsOf(const PinCapRun& f) {
  if (!fs::exists(f.calls)) return 0;
  std::istringstream in(readText(f.calls.string()));
  int n = 0;
  for (std::string l; std::getline(in, l);) n += l.empty() ? 0 : 1;
  return n;
}

// A config of the made-up cell for preparePinCap (stand-in kit root).
PinCapConfig tinyConfig(const PinCapRun& f) {
  PinCapConfig c;
  c.library = "hd";
  c.cell = "tiny_cell";
  c.corner = "tt";
  c.samples = kCases + "/tiny_samples.tsv";
  c.pdk_root = f.pdk.string();
  c.cdl = kCases + "/tiny_cell.cdl";
  c.liberty = kTinyLib;
  c.run_dir = (f.dir / "run").string();
  c.out = f.out.string();
  return c;
}

}  // namespace

// ---- Grids ----------------------------------------------------------------------------------------

TEST(PinCapGrid, EachArcsOwnGridsInNsAndPf) {
  const std::string lib = readText(kTinyLib);
  const ShippedPins pins = scanShippedPins(lib, "t.lib", kTiny);
  EXPECT_EQ(pins.inputs, (std::vector<std::string>{"A", "B"}));
  EXPECT_EQ(pins.outputs, (std::vector<std::string>{"Y"}));
  const ShippedGrid a = gridOf(lib, "A");
  ASSERT_EQ(a.slews_ns.size(), 7u);
  ASSERT_EQ(a.loads_pf.size(), 7u);
  EXPECT_DOUBLE_EQ(a.slews_ns[3], 0.122474);
  EXPECT_DOUBLE_EQ(a.loads_pf[3], 0.0124574);
  EXPECT_NE(a.from.find("cell_fall of line"), std::string::npos) << a.from;
  EXPECT_NE(a.from.find("3 other tables"), std::string::npos) << a.from;
  const ShippedGrid b = gridOf(lib, "B");
  EXPECT_DOUBLE_EQ(b.slews_ns[3], 0.122474);
  EXPECT_DOUBLE_EQ(b.loads_pf[3], 0.0094);  // B->Y has its own loads
  // Units: a time_unit of 1ps and a capacitive_load_unit of 1 ff scale the indexes.
  const std::string ps = replaced(replaced(lib, "time_unit : \"1ns\"", "time_unit : \"1ps\""),
                                  "capacitive_load_unit(1.0000000000, \"pf\")", "capacitive_load_unit(1.0000000000, \"ff\")");
  EXPECT_DOUBLE_EQ(gridOf(ps, "A").slews_ns[3], 0.122474e-3);
  EXPECT_DOUBLE_EQ(gridOf(ps, "A").loads_pf[3], 0.0124574e-3);
  // A template whose variable_1 is the load: index_1 is read as the loads.
  std::string swapped = replaced(lib, "variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";",
                                 "variable_1 : \"total_output_net_capacitance\";\n        variable_2 : \"input_net_transition\";");
  EXPECT_DOUBLE_EQ(gridOf(swapped, "A").loads_pf[3], 0.122474);
  EXPECT_DOUBLE_EQ(gridOf(swapped, "A").slews_ns[3], 0.0124574);
}

TEST(PinCapGrid, MissingOrDisagreeingGridsThrowNamingTheTable) {
  const std::string lib = readText(kTinyLib);
  const std::string idx1A = "                    index_1(\"0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, "
                            "0.2823110000, 0.6507430000, 1.5000000000\");\n";
  // B's tables without their own index_1 take the template's (1 ... 7 ns).
  std::string noIdx = lib;
  const std::string group = "            timing () {\n";
  const auto bGroup = noIdx.find(group, noIdx.find(group) + 1);  // the second timing group: B's
  for (int k = 0; k < 2; ++k) {
    const auto p = noIdx.find(idx1A, bGroup);
    ASSERT_NE(p, std::string::npos);
    noIdx.erase(p, idx1A.size());
  }
  ASSERT_EQ(noIdx.find(idx1A, bGroup), std::string::npos);
  EXPECT_DOUBLE_EQ(gridOf(noIdx, "B").slews_ns[3], 4.0);
  struct Case {
    std::string text, pin, what;
  };
  const std::vector<Case> cases = {
      {replaced(lib, "        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n", ""), "A", ""},  // A's tables carry their own
      {replaced(lib, "lu_table_template (\"del_1_7_7\")", "lu_table_template (\"del_other\")"), "A",
       "the library has no lu_table_template del_1_7_7"},
      {replaced(lib, "variable_2 : \"total_output_net_capacitance\";", "variable_2 : \"output_pin_transition\";"), "A",
       "not input_net_transition and total_output_net_capacitance"},
      {replaced(lib, "0.0124574000, 0.0363842000", "0.0124575000, 0.0363842000"), "A", "differ from those of cell_fall of line"},
      {replaced(lib, "0.2823110000, 0.6507430000, 1.5000000000\");\n                    index_2(\"0.0005000000, 0.0014603500",
                "0.2823110000, 0.65x, 1.5000000000\");\n                    index_2(\"0.0005000000, 0.0014603500"),
       "A", "index_1: '0.65x' is not a number"},
      {replaced(lib, "cell_fall (\"del_1_7_7\") {", "cell_fall () {"), "A", "names no lu_table_template"},
  };
  for (const auto& k : cases) {
    const std::string w = whatOf([&] { gridOf(k.text, k.pin); });
    if (k.what.empty()) {
      EXPECT_EQ(w, "");
      continue;
    }
    EXPECT_NE(w.find(k.what), std::string::npos) << "expected '" << k.what << "', got '" << w << "'";
    EXPECT_NE(w.find("t.lib"), std::string::npos) << w;
  }
  // The template without an index, a table without its own: no index_1.
  std::string none = replaced(noIdx, "        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n", "");
  EXPECT_NE(whatOf([&] { gridOf(none, "B"); }).find("no index_1 in the table or its template del_1_7_7"), std::string::npos);
  // A timing group without tables (tiny_cell.lib's B->Y): no grid.
  EXPECT_NE(whatOf([&] {
              shippedGrid(scanShippedLiberty(readText(kCases + "/tiny_cell.lib"), "t.lib", kTiny, "B", "Y"));
            }).find("no cell_rise, cell_fall, rise_transition or fall_transition table"),
            std::string::npos);
}

// On the kit: hd or4_2 at tt, every pin at the grid point of its arc to X, the other inputs low.
TEST(PinCapGrid, KitOr4_2EveryPin) {
  const auto files = findKitFiles(pdkRoot(), "hd", cornerOf("tt"));
  const std::string lib = readLibertyFile(files.liberty);
  const std::string cell = "sky130_fd_sc_hd__or4_2";
  EXPECT_EQ(scanShippedPins(lib, files.liberty, cell).inputs, (std::vector<std::string>{"A", "B", "C", "D"}));
  const std::map<std::string, std::string> side = {
      {"A", "B=0 C=0 D=0"}, {"B", "A=0 C=0 D=0"}, {"C", "A=0 B=0 D=0"}, {"D", "A=0 B=0 C=0"}};
  for (const auto& [pin, vec] : side) {
    const ShippedArc arc = scanShippedLiberty(lib, files.liberty, cell, pin, "X");
    EXPECT_EQ(chooseSideInputs(arc).text(), vec) << pin;
    const ShippedGrid g = shippedGrid(arc);
    EXPECT_DOUBLE_EQ(g.slews_ns[kPinCapSlewIndex], 0.122474) << pin;
    EXPECT_DOUBLE_EQ(g.loads_pf[kPinCapLoadIndex], 0.0124574) << pin;
  }
}

// ---- The deck -------------------------------------------------------------------------------------

TEST(PinCapDeck, OneInstancePerSampleAndEdgeWithItsOwnRampAndWindow) {
  const PinCapRun f = pinCapSetup("pincap_deck");
  PinCapPrepared p = preparePinCap(tinyConfig(f));
  ASSERT_EQ(p.pins.size(), 2u);
  EXPECT_EQ(p.pins[0].side_inputs, "B=1");
  EXPECT_EQ(p.pins[1].side_inputs, "A=1");
  EXPECT_DOUBLE_EQ(p.pins[0].load_pf, 0.0124574);
  EXPECT_DOUBLE_EQ(p.pins[1].load_pf, 0.0094);
  p.model_lib = "/kit/libs.tech/combined/sky130.lib.spice";
  p.nfet_copy_path = "/run/indep_nfet_01v8.spice";
  p.pfet_copy_path = "/run/indep_pfet_01v8_hvt.spice";
  p.kit_devices = false;
  const PinCapDeck d = writePinCapDeck(p, 0, 2, 1);  // pin B, samples 7 and 9
  const std::string& t = d.text;
  // Rising input: 20-80 % thresholds, ramp = slew / 0.6; falling: 10-90 %, slew / 0.8.
  const double rr = 0.122474 / 0.6, rf = 0.122474 / 0.8;
  std::smatch m;
  ASSERT_TRUE(std::regex_search(t, m, std::regex("\nVrs0_1_r d_s0_1_r 0 PWL\\(0 0 0.1n 0 (\\S+)n 1.8\\)\n"))) << t;
  EXPECT_DOUBLE_EQ(std::stod(m[1]), 0.1 + rr);
  ASSERT_TRUE(std::regex_search(t, m, std::regex("\nVrs1_1_f d_s1_1_f 0 PWL\\(0 1.8 0.1n 1.8 (\\S+)n 0\\)\n"))) << t;
  EXPECT_DOUBLE_EQ(std::stod(m[1]), 0.1 + rf);
  // The zero-volt source between the drive and the pin; the side input A tied high; the load.
  EXPECT_NE(t.find("\nVss0_1_r d_s0_1_r p_s0_1_r 0\n"), std::string::npos) << t;
  EXPECT_NE(t.find("\nXs0_1_r vdd p_s0_1_r 0 0 vdd vdd o_s0_1_r sky130_fd_sc_hd__tiny_cell__s0\n"), std::string::npos) << t;
  EXPECT_NE(t.find("\nCs1_1_f o_s1_1_f 0 0.0094p\n"), std::string::npos) << t;
  // The charge over the ramp, 0-100 %.
  ASSERT_TRUE(std::regex_search(t, m, std::regex("\n\\.meas tran q_s1_1_f INTEG i\\(vss1_1_f\\) FROM=0.1n TO=(\\S+)n\n"))) << t;
  EXPECT_DOUBLE_EQ(std::stod(m[1]), 0.1 + rf);
  EXPECT_NE(t.find("\n.save i(vss1_1_f)\n"), std::string::npos);
  // Each sample's devices with their own z (sample 9: XMN1 -2).
  EXPECT_NE(t.find("\nXMN1 mid B VGND VNB indep_nfet_01v8 w=0.65 l=0.15 sa=0.3 sb=0.265 sd=0.28 mmz=-2\n"),
            std::string::npos) << t;
  // Four instances, four measurements, keyed by sample, pin and edge, with their windows.
  ASSERT_EQ(d.meas.size(), 4u);
  EXPECT_EQ(d.meas[3].name, "q_s1_1_f");
  EXPECT_EQ(d.meas[3].sample, 1u);
  EXPECT_EQ(d.meas[3].pin, 1u);
  EXPECT_EQ(d.meas[3].edge, Edge::fall);
  EXPECT_DOUBLE_EQ(d.meas[3].to_ns, 0.1 + rf);
  // Step: the shortest ramp / 400 (0.383 ps), reltol 5e-6; stop 20 ps after the longer ramp.
  EXPECT_DOUBLE_EQ(d.tmax_ps, rf * 1e3 / 400);
  EXPECT_DOUBLE_EQ(d.tstop_ns, 0.1 + rr + 0.02);
  EXPECT_NE(t.find("\n.options reltol=5e-06\n"), std::string::npos) << t;
  EXPECT_NE(t.find(".lib /kit/libs.tech/combined/sky130.lib.spice tt\n"), std::string::npos);
  // The step rule's clamps.
  EXPECT_DOUBLE_EQ(pinCapStepPs(1.0), 0.5);
  EXPECT_DOUBLE_EQ(pinCapStepPs(0.001), 0.05);
  EXPECT_THROW(pinCapStepPs(0), gbw::Error);
  // A window outside the sample set, a pin outside the pins.
  EXPECT_THROW(writePinCapDeck(p, 1, 2, 0), gbw::Error);
  EXPECT_THROW(writePinCapDeck(p, 0, 1, 2), gbw::Error);
}

// ---- The .meas reader -----------------------------------------------------------------------------

namespace {
SampleSet threeSamples() {
  SampleSet s;
  s.devices = {"X"};
  s.ids = {"0", "1", "2"};
  s.z = {{0}, {0}, {0}};
  return s;
}
std::vector<PinCapPin> pinA() {
  PinCapPin p;
  p.pin = "A";
  return {p};
}
// The keys of the real deck behind pincap_meas_*.out (hd or4_2 pin A, samples 0..2).
std::vector<PinCapKey> realKeys() {
  const double to = 0.1 + 0.122474 / 0.6;
  std::vector<PinCapKey> k;
  for (std::size_t s = 0; s < 3; ++s)
    for (const Edge e : {Edge::rise, Edge::fall})
      k.push_back({std::string("q_s") + std::to_string(s) + "_0_" + (e == Edge::rise ? "r" : "f"), s, 0, e, 0.1, to});
  return k;
}
}  // namespace

TEST(PinCapMeas, ReadsRealOutputAndRefusesFailedMissingAndCutResults) {
  const std::string ok = readText(kCases + "/pincap_meas_ok.out");
  const auto q = parsePinCapMeas(ok, "", realKeys(), threeSamples(), pinA());
  ASSERT_EQ(q.size(), 6u);
  EXPECT_DOUBLE_EQ(q[0], 1.80139e-15);
  EXPECT_DOUBLE_EQ(q[3], -1.67474e-15);
  // The capacitance: |Q| / supply in pF, the sign checked.
  EXPECT_DOUBLE_EQ(pinCapOfChargePf(q[0], Edge::rise, 1.8, "x"), 1.80139e-15 / 1.8 * 1e12);
  EXPECT_DOUBLE_EQ(pinCapOfChargePf(q[3], Edge::fall, 1.8, "x"), 1.67474e-15 / 1.8 * 1e12);
  EXPECT_NE(whatOf([&] { pinCapOfChargePf(q[3], Edge::rise, 1.8, "sample 1, pin A"); }).find("must be positive"),
            std::string::npos);
  EXPECT_NE(whatOf([&] { pinCapOfChargePf(q[0], Edge::fall, 1.8, "x"); }).find("must be negative"), std::string::npos);
  EXPECT_THROW(pinCapOfChargePf(0.0, Edge::rise, 1.8, "x"), gbw::Error);
  // ngspice's failed line (a real one: sample 1's falling input).
  const std::string w = whatOf([&] {
    parsePinCapMeas(readText(kCases + "/pincap_meas_failed.out"), readText(kCases + "/pincap_meas_failed.err"),
                    realKeys(), threeSamples(), pinA());
  });
  EXPECT_NE(w.find("sample 1, pin A, input fall"), std::string::npos) << w;
  // A window that ngspice cut short at the stop time (real output; ngspice reported no error).
  const std::string c = whatOf([&] {
    parsePinCapMeas(readText(kCases + "/pincap_meas_cut.out"), "", realKeys(), threeSamples(), pinA());
  });
  EXPECT_NE(c.find("sample 0, pin A, input rise"), std::string::npos) << c;
  EXPECT_NE(c.find("integrated to 2.5e-10 s, not 3.04123"), std::string::npos) << c;
  // Missing, repeated, garbled, an ngspice error line, nothing at all.
  const std::string missing = replaced(ok, "q_s2_0_r            =   1.87414e-15 from=  1.00000e-10 to=  3.04123e-10\n", "");
  EXPECT_NE(whatOf([&] { parsePinCapMeas(missing, "", realKeys(), threeSamples(), pinA()); })
                .find("sample 2, pin A, input rise (.meas q_s2_0_r): no result"),
            std::string::npos);
  EXPECT_THROW(parsePinCapMeas(ok + "q_s0_0_r = 1.8e-15 from= 1e-10 to= 3.04123e-10\n", "", realKeys(), threeSamples(), pinA()),
               gbw::Error);
  const std::string garbled = replaced(ok, "-1.70375e-15", "-1.7037xe-15");
  EXPECT_NE(whatOf([&] { parsePinCapMeas(garbled, "", realKeys(), threeSamples(), pinA()); })
                .find("sample 0, pin A, input fall"),
            std::string::npos);
  EXPECT_NE(whatOf([&] {
              parsePinCapMeas(ok, "Error: unknown subckt: xs0_0_r p_s0_0_r nosuchcell\n", realKeys(), threeSamples(), pinA());
            }).find("samples 0 1 2, pin A"),
            std::string::npos);
  EXPECT_THROW(parsePinCapMeas(ok + "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n", "", realKeys(),
                               threeSamples(), pinA()),
               gbw::Error);
  EXPECT_THROW(parsePinCapMeas("", "", realKeys(), threeSamples(), pinA()), gbw::Error);
}

// ---- The command line with a stand-in for ngspice -------------------------------------------------

TEST(PinCapCli, WritesTheFileOfTheInterfaces) {
  const PinCapRun f = pinCapSetup("pincap_cli_ok");
  const Cli r = runPinCapCli(f, pinCapArgs(f));
  ASSERT_EQ(r.status, 0) << r.log;
  EXPECT_EQ(callsOf(f), 2);  // one deck per pin (batch: all samples)
  EXPECT_NE(r.log.find("gbw-independent: pin-capacitance decks done 2/2"), std::string::npos) << r.log;
  const std::string text = readText(f.out.string());
  const std::string hash = fnv1a64(readText(kCases + "/tiny_samples.tsv"));
  const std::string head = "run\tcell\tsky130_fd_sc_hd__tiny_cell\nrun\tcorner\ttt\nrun\tsamples\t2\nrun\tseed\t0\n"
                           "run\tsample_set\t" + hash + "\nrun\tside_inputs:A:rise\tB=1\nrun\tside_inputs:A:fall\tB=1\n"
                           "run\tside_inputs:B:rise\tA=1\nrun\tside_inputs:B:fall\tA=1\n"
                           "pin\tedge\tn\tmean_pf\tsigma_pf\tslew_ns\tload_pf\n";
  const auto at = text.find(head);
  ASSERT_NE(at, std::string::npos) << text;
  {
    std::istringstream in(text.substr(0, at));
    for (std::string l; std::getline(in, l);) EXPECT_EQ(l[0], '#') << l;
  }
  // The stand-in's charges: rise 1.8e-15 x (1 + 0.01 s + 0.1 p) C, fall -1.62e-15 x (...), s = 0, 1
  // (samples 7 and 9), p the pin's index: C = |Q| / 1.8 V.
  std::istringstream data(text.substr(at + head.size()));
  std::vector<std::vector<std::string>> rows;
  for (std::string l; std::getline(data, l);) {
    std::vector<std::string> fld;
    std::istringstream fs(l);
    for (std::string x; std::getline(fs, x, '\t');) fld.push_back(x);
    rows.push_back(fld);
  }
  ASSERT_EQ(rows.size(), 4u) << text;
  const char* pins[] = {"A", "A", "B", "B"};
  const char* edges[] = {"rise", "fall", "rise", "fall"};
  for (int k = 0; k < 4; ++k) {
    ASSERT_EQ(rows[k].size(), 7u);
    EXPECT_EQ(rows[k][0], pins[k]);
    EXPECT_EQ(rows[k][1], edges[k]);
    EXPECT_EQ(rows[k][2], "2");
    const int p = k / 2;
    const double scale = (k % 2 == 0 ? 1.8e-15 : 1.62e-15) / 1.8 * 1e12;
    const double c0 = scale * (1 + 0.1 * p), c1 = scale * (1 + 0.01 + 0.1 * p);
    EXPECT_NEAR(std::stod(rows[k][3]), (c0 + c1) / 2, 1e-14) << rows[k][3];
    EXPECT_NEAR(std::stod(rows[k][4]), std::fabs(c1 - c0) / std::sqrt(2.0), 1e-14) << rows[k][4];
    EXPECT_EQ(rows[k][5], "0.122474");
    EXPECT_EQ(rows[k][6], p == 0 ? "0.0124574" : "0.0094");
  }
  // The comments: the method, each pin's side inputs and point.
  EXPECT_NE(text.find("# pin B: arc B->Y, side inputs A=1 (the pin's only sensitizing vector)"), std::string::npos) << text;
  EXPECT_NE(text.find("ramp rise 0.20412333333333"), std::string::npos) << text;
  // --pins and --batch: pin B only (now the run's pin index 0: the stand-in gives it the charges
  // of A above), one sample per deck: two decks, the same statistics, B's own grid point.
  const PinCapRun g = pinCapSetup("pincap_cli_pins");
  const Cli s = runPinCapCli(g, pinCapArgs(g, "--pins B --batch 1"));
  ASSERT_EQ(s.status, 0) << s.log;
  EXPECT_EQ(callsOf(g), 2);
  const std::string t2 = readText(g.out.string());
  EXPECT_EQ(t2.find("\nA\t"), std::string::npos) << t2;
  EXPECT_NE(t2.find("\nB\trise\t2\t" + rows[0][3] + "\t" + rows[0][4] + "\t0.122474\t0.0094\n"), std::string::npos)
      << t2;
}

TEST(PinCapCli, AFailedMissingOrWrongResultFailsNamingSampleAndPin) {
  struct Case {
    std::string mode, what;
  };
  // Sample index 1 is sample id 9 of tiny_samples.tsv; pin index 1 is B.
  const std::vector<Case> cases = {
      {"failed", "sample 9, pin B, input fall"},
      {"missing", "sample 9, pin B, input fall (.meas q_s1_1_f): no result"},
      {"sign", "sample 9, pin B, input fall"},
      {"cut", "input rise (.meas q_s0_"},  // every deck cut: pin A's or B's, whichever ends first
      {"exit", "ended with exit status 1"},
  };
  for (const auto& k : cases) {
    const PinCapRun f = pinCapSetup("pincap_cli_fail", k.mode);
    const Cli r = runPinCapCli(f, pinCapArgs(f));
    EXPECT_EQ(WEXITSTATUS(r.status), 1) << k.mode << "\n" << r.log;
    EXPECT_NE(r.log.find("gbw-independent: error: "), std::string::npos) << r.log;
    EXPECT_NE(r.log.find(k.what), std::string::npos) << k.mode << ": expected '" << k.what << "' in\n" << r.log;
    if (k.mode == "cut") {
      EXPECT_NE(r.log.find("ngspice integrated to "), std::string::npos) << r.log;
    }
    EXPECT_FALSE(fs::exists(f.out)) << k.mode;
  }
}

TEST(PinCapCli, BadOptionsAndInputsFailBeforeAnyRun) {
  struct Case {
    std::string extra, what;
    int status;
  };
  const std::vector<Case> cases = {
      {"--pins Q", "option --pins: 'Q' is not an input pin of sky130_fd_sc_hd__tiny_cell", 1},
      {"--pins A,A", "option --pins: 'A' given twice", 1},
      {"--pins A,,B", "option --pins: 'A,,B' holds an empty pin name", 1},
      {"--pins A --output A", "options --pins and --output name the same pin A", 1},
      {"--output Q", "has no pin Q", 1},
      {"--jobs 0", "option --jobs: '0' is not a whole number from 1 to 256", 1},
      {"--batch x", "option --batch: 'x'", 1},
      {"--related A", "--related", 2},  // an option of the delay check only
      {"--jobs 3", "--jobs", 2},        // given twice
  };
  for (const auto& k : cases) {
    const PinCapRun f = pinCapSetup("pincap_cli_bad");
    // --jobs is given once (a second --jobs is the parser's error, the last case).
    std::string args = pinCapArgs(f, k.extra);
    if (k.extra.rfind("--jobs 0", 0) == 0) args = replaced(pinCapArgs(f), "--jobs 2", k.extra);
    const Cli r = runPinCapCli(f, args);
    EXPECT_EQ(WEXITSTATUS(r.status), k.status) << k.extra << "\n" << r.log;
    EXPECT_NE(r.log.find(k.what), std::string::npos) << k.extra << ": expected '" << k.what << "' in\n" << r.log;
    EXPECT_EQ(callsOf(f), 0) << k.extra;
    EXPECT_FALSE(fs::exists(f.out)) << k.extra;
  }
  // Required options.
  const PinCapRun f = pinCapSetup("pincap_cli_required");
  for (const char* opt : {"--library", "--cell", "--corner", "--samples", "--run-dir", "--out"}) {
    std::string a = pinCapArgs(f);
    const auto p = a.find(std::string(" ") + opt + " ");
    const auto e = a.find(' ', a.find(' ', p + 1) + 1);
    a.erase(p, e - p);
    const Cli r = runPinCapCli(f, a);
    EXPECT_EQ(WEXITSTATUS(r.status), 2) << opt << "\n" << r.log;
    EXPECT_NE(r.log.find(std::string(opt) + " is required"), std::string::npos) << r.log;
  }
  // A Liberty whose arc has no grids (tiny_cell.lib: B->Y has no tables).
  const Cli r = runPinCapCli(f, replaced(pinCapArgs(f), kTinyLib, kCases + "/tiny_cell.lib"));
  EXPECT_EQ(WEXITSTATUS(r.status), 1) << r.log;
  EXPECT_NE(r.log.find("B->Y: no cell_rise, cell_fall"), std::string::npos) << r.log;
  EXPECT_EQ(callsOf(f), 0);
  // Help of each mode names the other's.
  const Cli h = runPinCapCli(f, "--pin-cap --help");
  EXPECT_EQ(h.status, 0);
  for (const char* opt : {"--library", "--cell", "--corner", "--samples", "--run-dir", "--out", "--pins", "--output",
                          "--jobs", "--batch", "--pdk-root", "--cdl", "--liberty", "--ngspice", "--kit-devices"})
    EXPECT_NE(h.log.find(opt), std::string::npos) << opt << "\n" << h.log;
  EXPECT_NE(runPinCapCli(f, "--help").log.find("--pin-cap"), std::string::npos);
}

// ---- A real run -----------------------------------------------------------------------------------

// hd or4_2 at tt on the kit: three samples of fixed-seed draws of pins A and D, and the copies at
// z = 0 against the kit's own devices (2 samples of z = 0, pin A).
TEST(PinCapRun, Or4_2RealRun) {
  const auto files = findKitFiles(pdkRoot(), "hd", cornerOf("tt"));
  const CellNetlist c = convertCdlCell(readText(files.cdl), "sky130_fd_sc_hd__or4_2", files.cdl);
  const fs::path dir = freshRunDir("pincap_real");
  auto samplesFile = [&](const std::string& name, const std::vector<std::vector<double>>& z) {
    std::ostringstream o;
    o << "# GuardbandWatch sample set\n# generator: std::mt19937_64 and std::normal_distribution, seed 7\n"
         "# cell: sky130_fd_sc_hd__or4_2\nsample";
    for (const auto& d : c.devices) o << "\t" << d.name;
    o << "\n";
    for (std::size_t s = 0; s < z.size(); ++s) {
      o << s;
      for (double v : z[s]) {
        char b[40];
        std::snprintf(b, sizeof b, "%.17g", v);
        o << "\t" << b;
      }
      o << "\n";
    }
    writeText((dir / name).string(), o.str());
    return (dir / name).string();
  };
  std::mt19937_64 gen(7);
  std::normal_distribution<double> nd;
  std::vector<std::vector<double>> z(3, std::vector<double>(c.devices.size()));
  for (auto& row : z)
    for (auto& v : row) v = nd(gen);
  const std::string drawn = samplesFile("drawn.tsv", z);
  const std::string zero = samplesFile("zero.tsv", std::vector<std::vector<double>>(2, std::vector<double>(c.devices.size(), 0.0)));
  auto run = [&](const std::string& samples, const std::string& name, const std::string& extra) {
    const std::string out = (dir / name / "independent_pincap.tsv").string();
    const std::string cmd = kFakeBin + " --pin-cap --library hd --cell or4_2 --corner tt --samples " + samples +
                            " --run-dir " + (dir / name).string() + " --out " + out + " --jobs 2 " + extra + " > " +
                            (dir / (name + ".log")).string() + " 2>&1";
    const int st = std::system(cmd.c_str());
    EXPECT_EQ(st, 0) << readText((dir / (name + ".log")).string());
    std::map<std::string, std::vector<std::string>> rows;  // "A rise" -> fields
    std::istringstream in(st == 0 ? readText(out) : "");
    for (std::string l; std::getline(in, l);) {
      if (l.empty() || l[0] == '#' || l.rfind("run\t", 0) == 0 || l.rfind("pin\t", 0) == 0) continue;
      std::vector<std::string> f;
      std::istringstream fs(l);
      for (std::string x; std::getline(fs, x, '\t');) f.push_back(x);
      rows[f[0] + " " + f[1]] = f;
    }
    return rows;
  };
  const auto r = run(drawn, "drawn", "--pins A,D");
  ASSERT_EQ(r.size(), 4u);
  for (const auto& [key, f] : r) {
    EXPECT_EQ(f[2], "3") << key;
    const double mean = std::stod(f[3]), sigma = std::stod(f[4]);
    // The plain netlist's input: about 1 fF (0.5 to 2 fF), a spread from the draws.
    EXPECT_GT(mean, 0.0005) << key;
    EXPECT_LT(mean, 0.002) << key;
    EXPECT_GT(sigma, 0.0) << key;
    EXPECT_LT(sigma, 0.2 * mean) << key;
    EXPECT_EQ(f[5], "0.122474");
    EXPECT_EQ(f[6], "0.0124574");
  }
  // The copies at z = 0 against the kit's own devices: the same charge to ngspice's printed digits
  // (6 significant), and no spread between two identical samples.
  const auto copies = run(zero, "zero_copies", "--pins A");
  const auto kit = run(zero, "zero_kit", "--pins A --kit-devices");
  ASSERT_EQ(copies.size(), 2u);
  ASSERT_EQ(kit.size(), 2u);
  for (const char* key : {"A rise", "A fall"}) {
    EXPECT_NEAR(std::stod(copies.at(key)[3]), std::stod(kit.at(key)[3]), 1e-5 * std::stod(kit.at(key)[3])) << key;
    EXPECT_EQ(std::stod(copies.at(key)[4]), 0.0) << key;
  }
}
