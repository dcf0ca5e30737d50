// The direct transistor-level Monte Carlo of the path of L12: its stated generator, its sample
// set's layout (every instance its own draws), the deck it writes, its reading of ngspice's
// `.meas` output (committed outputs of the project's own ngspice runs, tests/cases/path), failures
// with a stand-in for ngspice, and one small real run on the kit ($PDK_ROOT, ngspice).
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>

#include "path_test_util.h"
#include "signoff/independent/independent.h"
#include "signoff/path/direct.h"
#include "signoff/path/path.h"

using namespace gbw::signoff::path;
using namespace gbw::signoff::path::test;
namespace indep = gbw::independent;

namespace {

std::string pdkRoot() {
  const char* p = std::getenv("PDK_ROOT");
  if (!p || !*p) throw std::runtime_error("PDK_ROOT is not set: the kit is needed for this test");
  return p;
}

// A made-up two-device inverter-like cell for the deck writer (no kit needed).
indep::CellNetlist tinyCell() {
  indep::CellNetlist c;
  c.name = "gbw_test_buf";
  c.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "X"};
  indep::CellDevice p;
  p.name = "XMP0";
  p.model = indep::kPfetHvt;
  p.d = "X";
  p.g = "A";
  p.s = "VPWR";
  p.b = "VPB";
  p.params = {{"w", "0.42"}, {"l", "0.15"}, {"sa", "0.265"}, {"sb", "0.265"}, {"sd", "0.28"}};
  indep::CellDevice n = p;
  n.name = "XMN0";
  n.model = indep::kNfet;
  n.s = "VGND";
  n.b = "VNB";
  c.devices = {p, n};
  return c;
}

PathCircuit tinyCircuit() {
  PathCircuit c;
  c.cell = tinyCell();
  c.related = "A";
  c.output = "X";
  c.ties = {{"B", 0}};
  c.power = {"VPWR", "VPB"};
  c.ground = {"VGND", "VNB"};
  c.model_lib = "/kit/sky130.lib.spice";
  c.section = "tt";
  c.nfet_copy_path = "/run/indep_nfet_01v8.spice";
  c.pfet_copy_path = "/run/indep_pfet_01v8_hvt.spice";
  return c;
}

// The SplitMix64 outputs for seed 0 (the generator's published first outputs).
constexpr std::uint64_t kSplitMix0[4] = {0xE220A8397B1DCDAFull, 0x6E789E6AA1B965F4ull,
                                         0x06C45D188009454Full, 0xF88BB8A8724C81ECull};

double uniformOf(std::uint64_t x) { return (static_cast<double>(x >> 11) + 0.5) * 0x1.0p-53; }

}  // namespace

// ---- The generator and the sample set ----------------------------------------------------------

TEST(PathDirect, GeneratorIsTheStatedOne) {
  const auto z = drawNormals(0, 4);
  ASSERT_EQ(z.size(), 4u);
  const double pi = 3.14159265358979323846;
  for (int k = 0; k < 2; ++k) {
    const double u1 = uniformOf(kSplitMix0[2 * k]), u2 = uniformOf(kSplitMix0[2 * k + 1]);
    const double r = std::sqrt(-2 * std::log(u1));
    EXPECT_DOUBLE_EQ(z[2 * k], r * std::cos(2 * pi * u2)) << k;
    EXPECT_DOUBLE_EQ(z[2 * k + 1], r * std::sin(2 * pi * u2)) << k;
  }
  // An odd count is the first draws of the even one; a seed gives the same draws every time.
  const auto a = drawNormals(20261212, 7), b = drawNormals(20261212, 8);
  for (int k = 0; k < 7; ++k) EXPECT_EQ(a[k], b[k]);
  EXPECT_NE(drawNormals(20261213, 1)[0], b[0]);
}

// The fixed-seed draws of a full path sample set (400 x 36) are standard normal: these bounds
// are 4 standard errors, on a fixed set (it gates; nothing here is drawn anew).
TEST(PathDirect, FixedSeedDrawsAreStandardNormal) {
  const auto z = drawNormals(kPathSeed, 400 * 36);
  double s = 0, ss = 0;
  for (double x : z) s += x;
  const double m = s / z.size();
  for (double x : z) ss += (x - m) * (x - m);
  const double sd = std::sqrt(ss / (z.size() - 1));
  EXPECT_LT(std::fabs(m), 4 / std::sqrt(14400.0));
  EXPECT_LT(std::fabs(sd - 1), 4 / std::sqrt(2 * 14399.0));
}

TEST(PathDirect, SampleSetEveryInstanceItsOwnDraws) {
  const auto cols = sampleColumns(3, {"XMP0", "XMN0"});
  ASSERT_EQ(cols.size(), 6u);
  EXPECT_EQ(cols[0], "U1.XMP0");
  EXPECT_EQ(cols[3], "U2.XMN0");
  EXPECT_EQ(cols[5], "U3.XMN0");
  const indep::SampleSet s = drawPathSamples(7, 3, cols);
  const auto z = drawNormals(7, 18);
  ASSERT_EQ(s.ids.size(), 3u);
  EXPECT_EQ(s.ids[2], "2");
  // Sample-major, then instance, then device.
  for (std::size_t i = 0; i < 3; ++i)
    for (std::size_t j = 0; j < 6; ++j) EXPECT_EQ(s.z[i][j], z[i * 6 + j]);
  // Written as text and read back by the independent check's reader: the same doubles and seed.
  const std::string text = formatPathSamples(s, kPathGenerator, 7, "gbw_test_buf");
  EXPECT_NE(text.find("# generator: SplitMix64"), std::string::npos);
  const indep::SampleSet r = indep::parseSamples(text, "samples.tsv");
  EXPECT_EQ(r.seed, "7");
  EXPECT_EQ(r.devices, cols);
  EXPECT_EQ(r.z, s.z);
}

// ---- The deck ----------------------------------------------------------------------------------

TEST(PathDirect, DeckHoldsWholePathPerSample) {
  const PathCircuit c = tinyCircuit();
  const indep::SampleSet s = drawPathSamples(3, 4, sampleColumns(3, {"XMP0", "XMN0"}));
  const PathDeck d = writePathDeck(c, s, 1, 2, indep::Edge::rise, 1.5, 0.5, 1e-5, "test");
  const std::string& t = d.text;
  EXPECT_NE(t.find(".lib /kit/sky130.lib.spice tt\n"), std::string::npos) << t;
  EXPECT_NE(t.find(".include /run/indep_nfet_01v8.spice\n"), std::string::npos);
  EXPECT_EQ(t.find("tt_mm"), std::string::npos);
  // Sample 1, instance U2: its own subcircuit with the draws of columns U2.XMP0 and U2.XMN0.
  const std::string head =
      "XMN0 X A VGND VNB indep_nfet_01v8 w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28 mmz=";
  const auto sub = t.find(".subckt p_s1_u2 A B VGND VNB VPB VPWR X\n");
  ASSERT_NE(sub, std::string::npos) << t;
  const auto dev = t.find(head, sub);
  ASSERT_NE(dev, std::string::npos) << t;
  EXPECT_LT(dev, t.find(".ends p_s1_u2", sub));
  const std::string z = t.substr(dev + head.size(), t.find('\n', dev) - dev - head.size());
  EXPECT_EQ(std::strtod(z.c_str(), nullptr), s.z[1][3]) << z;  // column U2.XMN0
  EXPECT_EQ(t.find("p_s0_u1"), std::string::npos);  // sample 0 is not in this deck
  EXPECT_EQ(t.find("p_s3_u1"), std::string::npos);
  // The chain: U1 from the input ramp, U2 from U1's output, U3 to the loaded output; B low.
  EXPECT_NE(t.find("Xs2_u1 in_s2 0 0 0 vdd vdd n1_s2 p_s2_u1\n"), std::string::npos) << t;
  EXPECT_NE(t.find("Xs2_u2 n1_s2 0 0 0 vdd vdd n2_s2 p_s2_u2\n"), std::string::npos);
  EXPECT_NE(t.find("Xs2_u3 n2_s2 0 0 0 vdd vdd o_s2 p_s2_u3\n"), std::string::npos);
  EXPECT_NE(t.find("Cl_s2 o_s2 0 0.02p\n"), std::string::npos);
  // 0.08 ns 20-80 % x derate 1: 0-100 % in 0.08 / 0.6 ns.
  // 0.08 ns 20-80 % x derate 1: 0-100 % in 0.08 / 0.6 ns, from 0.1 ns to 0.2333... ns.
  EXPECT_NE(t.find("Vin_s2 in_s2 0 PWL(0 0 0.1n 0 0.233333333333333"), std::string::npos) << t;
  EXPECT_NE(t.find("n 1.8)\nCl_s2"), std::string::npos) << t;
  EXPECT_NE(t.find(".meas tran a3_s2 TRIG v(in_s2) VAL=0.9 RISE=1 TARG v(o_s2) VAL=0.9 RISE=1\n"),
            std::string::npos);
  EXPECT_NE(t.find(".tran 0.25p 1.5n 0 0.5p\n"), std::string::npos);
  EXPECT_NE(t.find(".options reltol=1e-05\n"), std::string::npos);
  ASSERT_EQ(d.meas.size(), 6u);
  EXPECT_EQ(d.meas[5].name, "a3_s2");
  EXPECT_EQ(d.meas[5].sample, 2u);
  EXPECT_EQ(d.meas[5].stage, 3);
  // A falling input starts at the supply.
  const PathDeck f = writePathDeck(c, s, 0, 1, indep::Edge::fall, 3, 0.5, 1e-5, "test");
  EXPECT_NE(f.text.find("Vin_s0 in_s0 0 PWL(0 1.8 0.1n 1.8 "), std::string::npos);
  EXPECT_NE(f.text.find("VAL=0.9 FALL=1 TARG v(o_s0) VAL=0.9 FALL=1"), std::string::npos);
}

TEST(PathDirect, DeckErrors) {
  const PathCircuit c = tinyCircuit();
  const indep::SampleSet s = drawPathSamples(3, 2, sampleColumns(3, {"XMP0", "XMN0"}));
  EXPECT_EQ(whatOf([&] { writePathDeck(c, s, 0, 2, indep::Edge::rise, 1, 0.5, 1e-5, ""); }), "");
  EXPECT_NE(whatOf([&] { writePathDeck(c, s, 1, 2, indep::Edge::rise, 1, 0.5, 1e-5, ""); }), "");
  PathCircuit mm = c;
  mm.section = "tt_mm";
  EXPECT_NE(whatOf([&] { writePathDeck(mm, s, 0, 1, indep::Edge::rise, 1, 0.5, 1e-5, ""); }).find("nominal"),
            std::string::npos);
  PathCircuit open = c;
  open.ties.clear();
  EXPECT_NE(whatOf([&] { writePathDeck(open, s, 0, 1, indep::Edge::rise, 1, 0.5, 1e-5, ""); }).find("'B'"),
            std::string::npos);
  // The sample set of two stages for a path of three.
  const indep::SampleSet two = drawPathSamples(3, 2, sampleColumns(2, {"XMP0", "XMN0"}));
  EXPECT_NE(whatOf([&] { writePathDeck(c, two, 0, 1, indep::Edge::rise, 1, 0.5, 1e-5, ""); }), "");
  // A renamed column.
  indep::SampleSet renamed = s;
  renamed.devices[4] = "U3.XMP9";
  EXPECT_NE(whatOf([&] { writePathDeck(c, renamed, 0, 1, indep::Edge::rise, 1, 0.5, 1e-5, ""); }).find("U3.XMP0"),
            std::string::npos);
}

// ---- ngspice's .meas output (committed outputs of the project's own runs) ------------------------

namespace {

// The deck of tests/cases/path/path_meas_*.out: samples 0 and 1, input rise, three stages.
PathDeck measDeck() {
  PathDeck d;
  d.edge = indep::Edge::rise;
  d.first = 0;
  d.count = 2;
  for (std::size_t s = 0; s < 2; ++s)
    for (int k = 1; k <= 3; ++k) d.meas.push_back({"a" + std::to_string(k) + "_s" + std::to_string(s), s, k});
  return d;
}

indep::SampleSet twoSamples() {
  indep::SampleSet s;
  s.ids = {"0", "1"};
  return s;
}

}  // namespace

TEST(PathDirect, MeasOutputRead) {
  const auto v = parsePathMeas(readText(kCases + "path_meas_ok.out"), readText(kCases + "path_meas_ok.err"),
                               measDeck(), twoSamples(), "path_rise_0_1.sp");
  ASSERT_EQ(v.size(), 6u);
  EXPECT_DOUBLE_EQ(v[0], 8.357642e-11);
  EXPECT_DOUBLE_EQ(v[2], 2.752191e-10);
  EXPECT_DOUBLE_EQ(v[5], 2.746199e-10);
}

TEST(PathDirect, FailedMeasNamesSampleStageAndDeck) {
  const std::string w = whatOf([] {
    parsePathMeas(readText(kCases + "path_meas_failed.out"), readText(kCases + "path_meas_failed.err"),
                  measDeck(), twoSamples(), "job0/path_rise_0_1.sp");
  });
  EXPECT_NE(w.find("sample 0, stage U"), std::string::npos) << w;
  EXPECT_NE(w.find("deck job0/path_rise_0_1.sp"), std::string::npos) << w;
  // A result missing, repeated, or an ngspice error line.
  const std::string ok = readText(kCases + "path_meas_ok.out");
  const std::string err = readText(kCases + "path_meas_ok.err");
  const std::string missing = replaceOnce(ok, "a2_s1", "a2_sx");
  EXPECT_NE(whatOf([&] { parsePathMeas(missing, err, measDeck(), twoSamples(), "d.sp"); }).find("sample 1, stage U2"),
            std::string::npos);
  const std::string twice = ok + "a3_s0               =  2.752191e-10 targ=  4.418858e-10 trig=  1.666667e-10\n";
  EXPECT_NE(whatOf([&] { parsePathMeas(twice, err, measDeck(), twoSamples(), "d.sp"); }).find("twice"),
            std::string::npos);
  EXPECT_NE(whatOf([&] { parsePathMeas(ok, err + "Error: unknown subckt: xs0_u1\n", measDeck(), twoSamples(), "d.sp"); }),
            "");
}

// ---- Runs ------------------------------------------------------------------------------------------

namespace {

DirectConfig kitConfig(const std::string& run) {
  DirectConfig c;
  c.pdk_root = pdkRoot();
  c.run_dir = runDir(run);
  c.out = c.run_dir + "/path_direct.tsv";
  c.samples = 2;
  c.batch = 1;
  c.jobs = 1;
  return c;
}

}  // namespace

TEST(PathDirect, NgspiceFailingNamesTheDeck) {
  DirectConfig c = kitConfig("fake_exit");
  c.ngspice = fakeTool(c.run_dir, "fake_ngspice", "exit 1");
  std::ostringstream progress;
  const std::string w = whatOf([&] { runDirect(c, progress); });
  EXPECT_NE(w.find("pilot_rise.sp"), std::string::npos) << w;
  EXPECT_NE(w.find("exit status 1"), std::string::npos) << w;
  EXPECT_FALSE(std::filesystem::exists(c.out));
}

// A stand-in that measures the pilot and then fails the second .meas of every sample deck.
TEST(PathDirect, FailedMeasInRunNamesSampleAndDeck) {
  DirectConfig c = kitConfig("fake_meas");
  c.ngspice = fakeTool(c.run_dir, "fake_ngspice",
                       "deck=\"$2\"\n"
                       "echo 'Note: Compatibility modes selected: hs a' >&2\n"
                       "k=0\n"
                       "for n in $(awk '$1==\".meas\" {print $3}' \"$deck\"); do\n"
                       "  k=$((k+1))\n"
                       "  case \"$deck\" in pilot*) ;; *) if [ $k -eq 2 ]; then\n"
                       "    echo \"Error: measure  $n  trig(TARG) : out of interval\" >&2; continue; fi;; esac\n"
                       "  echo \"$n = 1.000000e-10 targ= 3.0e-10 trig= 1.6e-10\"\n"
                       "done\n");
  std::ostringstream progress;
  const std::string w = whatOf([&] { runDirect(c, progress); });
  EXPECT_NE(w.find("sample 0, stage U2, input rise"), std::string::npos) << w;
  EXPECT_NE(w.find("path_rise_0_0.sp"), std::string::npos) << w;
  EXPECT_NE(progress.str().find("pilot deck 2/2 done"), std::string::npos) << progress.str();
  EXPECT_FALSE(std::filesystem::exists(c.out));
}

// Two samples on the kit with ngspice: the results file reads back, its sample set is in the run
// folder, and the gate refuses it (fewer than 400 samples).
TEST(PathDirect, RealRunOfTwoSamples) {
  DirectConfig c = kitConfig("real_two");
  c.jobs = 2;
  std::ostringstream progress;
  const DirectRun r = runDirect(c, progress);
  ASSERT_EQ(r.edges.size(), 2u);
  EXPECT_EQ(r.edges[0].edge, "rise");
  EXPECT_EQ(r.edges[1].edge, "fall");
  const DirectResults d = readDirectResults(c.out);
  EXPECT_EQ(d.cell, "sky130_fd_sc_hd__or4_2");
  EXPECT_EQ(d.samples, 2u);
  EXPECT_EQ(d.seed, std::to_string(kPathSeed));
  for (const char* e : {"rise", "fall"}) {
    const DirectEdge* x = d.edge(e);
    ASSERT_TRUE(x);
    EXPECT_GT(x->mean_ns, 0.1) << e;
    EXPECT_LT(x->mean_ns, 3.0) << e;
    EXPECT_GT(x->sigma_ns, 0) << e;
    EXPECT_GT(x->nominal_ns, 0.1) << e;
  }
  // The fall path (the or4's pMOS stack) is the slow one.
  EXPECT_GT(d.edge("fall")->mean_ns, 2 * d.edge("rise")->mean_ns);
  const indep::SampleSet s = indep::parseSamples(readText(c.run_dir + "/samples.tsv"), "samples.tsv");
  EXPECT_EQ(s.devices.size(), 36u);  // 3 instances x 12 devices
  EXPECT_EQ(s.z[1][0], drawNormals(kPathSeed, 72)[36]);
  EXPECT_TRUE(std::filesystem::exists(c.run_dir + "/path_samples.tsv"));
  // The gate: two samples are not enough.
  PathSetup p;
  std::vector<EdgeFigures> f(2);
  for (int k = 0; k < 2; ++k) {
    f[k].edge = k ? "fall" : "rise";
    const DirectEdge* x = d.edge(f[k].edge);
    f[k].sta = {true, x->mean_ns, x->mean_ns + 3 * x->sigma_ns, x->sigma_ns, 0};
    f[k].direct = {true, x->mean_ns, x->mean_ns + 3 * x->sigma_ns, x->sigma_ns, x->n};
  }
  for (const auto& v : judgeL12(p, f)) EXPECT_FALSE(v.pass) << v.text();
}
