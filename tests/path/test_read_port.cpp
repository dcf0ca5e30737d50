// The read-port path of L12 (GuardbandWatch specification, sections 7 and 12): inv_8 A>Y ->
// nor4_2 A>Y -> mux2_1 A0>X -> xor2_1 A>X. Its edges and side inputs per output edge of a stage
// (chain.h), the deck of the direct run on the kit (every instance, the side ties of each edge, the
// load), the netlist and constraints for OpenSTA, OpenSTA on the made-up case library
// tests/path/cases/gbw_test_read_port.lib (every table a plane, so each stage's delay and sigma is
// a formula here), and gate L12 on it with made-up direct results, with the reports and results
// that must fail.
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>

#include "path_test_util.h"
#include "signoff/independent/independent.h"
#include "signoff/path/chain.h"
#include "signoff/path/direct.h"
#include "signoff/path/path.h"

using namespace gbw::signoff;
using namespace gbw::signoff::path;
using namespace gbw::signoff::path::test;
namespace indep = gbw::independent;

namespace {

const std::string kReadPortCases = kSrc + "/tests/path/cases/";

std::string pdkRoot() {
  const char* p = std::getenv("PDK_ROOT");
  if (!p || !*p) throw std::runtime_error("PDK_ROOT is not set: the kit is needed for this test");
  return p;
}

// The read-port path with the mux's A1 high for its output fall (rise keeps the default A1 low).
ChainSpec muxSplit() {
  ChainSpec c = readPortChain();
  applySideOption(c, "mux2_1 fall A1=1 S=0");
  return c;
}

// The setup of the case library's read-port path.
PathSetup caseChain(const std::string& run, const ChainSpec& chain = readPortChain()) {
  PathSetup s;
  s.chain = chain;
  s.chain.cell_prefix = "gbw_test_";
  s.liberty_path = kReadPortCases + "gbw_test_read_port.lib";
  s.run_dir = runDir(run);
  return s;
}

// The planes of the case library (make_read_port_lib.py): a + b slew + c load.
struct Plane {
  double a, b, c;
  double at(double s, double l) const { return a + b * s + c * l; }
};
struct EdgePlanes {
  Plane delay, slew, sigma;
};
// [stage][output edge: 0 rise, 1 fall]
const EdgePlanes kPlanes[4][2] = {
    {{{0.010, 0.150, 2.000}, {0.008, 0.100, 4.000}, {0.0005, 0.010, 0.020}},
     {{0.008, 0.120, 1.500}, {0.006, 0.080, 3.000}, {0.0004, 0.008, 0.015}}},
    {{{0.050, 0.300, 12.000}, {0.040, 0.200, 20.000}, {0.0020, 0.020, 0.100}},
     {{0.020, 0.150, 3.000}, {0.015, 0.100, 5.000}, {0.0010, 0.010, 0.050}}},
    {{{0.080, 0.250, 5.000}, {0.030, 0.150, 10.000}, {0.0030, 0.010, 0.040}},
     {{0.090, 0.200, 4.000}, {0.025, 0.100, 6.000}, {0.0035, 0.012, 0.030}}},
    {{{0.060, 0.300, 9.000}, {0.040, 0.200, 18.000}, {0.0040, 0.015, 0.080}},
     {{0.050, 0.250, 6.000}, {0.030, 0.150, 9.000}, {0.0030, 0.012, 0.060}}},
};
// The next stage's related-pin capacitance [stage][edge at that pin: 0 rise, 1 fall]; the last
// stage drives the SDC's load.
const double kNextCap[4][2] = {{0.0045, 0.0042}, {0.0016, 0.0015}, {0.0044, 0.0041}, {0.020, 0.020}};

struct Expected {
  double delay[4], arrival, sigma;
};
// The path to output edge `rise` from the planes: the input slew 0.08 ns, each stage's output
// edge from the senses (inv, nor invert), its load the next pin's capacitance for that edge, the
// path sigma the root sum of squares of the stages' sigmas.
Expected expectedPath(bool rise) {
  bool edge = rise;  // input edge: the path inverts twice
  double slew = 0.08, t = 0, var = 0;
  Expected e{};
  for (int k = 0; k < 4; ++k) {
    if (k < 2) edge = !edge;
    const EdgePlanes& p = kPlanes[k][edge ? 0 : 1];
    const double load = kNextCap[k][edge ? 0 : 1];
    e.delay[k] = p.delay.at(slew, load);
    t += e.delay[k];
    var += std::pow(p.sigma.at(slew, load), 2);
    slew = p.slew.at(slew, load);
  }
  e.arrival = t;
  e.sigma = std::sqrt(var);
  return e;
}

// Made-up direct results of the case chain: `mean` and `sigma` per output edge (rise, fall).
std::string chainDirect(const ChainSpec& c, double mr, double sr, double mf, double sf,
                        std::size_t n = 400) {
  std::ostringstream o;
  auto g = [](double v) {
    char b[40];
    std::snprintf(b, sizeof b, "%.12g", v);
    return std::string(b);
  };
  o << "# Made-up direct results of the read-port path on the case library (tests/path)\n";
  o << "run\tcell\t" << cellsText(c) << "\n";
  o << "run\tpath\t" << arcsText(c) << "\n";
  o << "run\tstages\t" << c.stages.size() << "\n";
  o << "run\tside_inputs\t" << sideInputsText(c) << "\n";
  o << "run\tcorner\ttt\nrun\tinput_transition_ns\t0.08\nrun\tload_pf\t0.02\n";
  o << "run\tsamples\t" << n << "\nrun\tseed\t20261212\nrun\tsample_set\tfnv1a64:0000000000000000\n";
  o << "edge\tn\tmean_ns\tsigma_ns\tmean_plus_3sigma_ns\tnominal_ns\n";
  o << "rise\t" << n << "\t" << g(mr) << "\t" << g(sr) << "\t" << g(mr + 3 * sr) << "\t" << g(mr) << "\n";
  o << "fall\t" << n << "\t" << g(mf) << "\t" << g(sf) << "\t" << g(mf + 3 * sf) << "\t" << g(mf) << "\n";
  return o.str();
}

}  // namespace

// ---- The chain: edges and side inputs -----------------------------------------------------------

TEST(ReadPortChain, EdgesOfEachStageNamed) {
  const ChainSpec c = readPortChain();
  ASSERT_EQ(c.stages.size(), 4u);
  EXPECT_EQ(edgeChainText(c, true),
            "input rise; U1 inv_8 A>Y fall, U2 nor4_2 A>Y rise (B=0 C=0 D=0), U3 mux2_1 A0>X rise "
            "(A1=0 S=0), U4 xor2_1 A>X rise (B=0)");
  EXPECT_EQ(edgeChainText(c, false),
            "input fall; U1 inv_8 A>Y rise, U2 nor4_2 A>Y fall (B=0 C=0 D=0), U3 mux2_1 A0>X fall "
            "(A1=0 S=0), U4 xor2_1 A>X fall (B=0)");
  EXPECT_TRUE(inputRisesFor(c, true));
  EXPECT_FALSE(stageOutputRises(c, true, 1));
  EXPECT_TRUE(stageOutputRises(c, true, 2));
  EXPECT_EQ(cellsText(c), "sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__nor4_2,sky130_fd_sc_hd__mux2_1,"
                          "sky130_fd_sc_hd__xor2_1");
  EXPECT_EQ(arcsText(c), "read_port A>Y,A>Y,A0>X,A>X");
  EXPECT_EQ(sideInputsText(c), "U1 inv_8 rise none fall none; U2 nor4_2 rise B=0 C=0 D=0 fall B=0 C=0 "
                               "D=0; U3 mux2_1 rise A1=0 S=0 fall A1=0 S=0; U4 xor2_1 rise B=0 fall B=0");
}

TEST(ReadPortChain, SideOptionPerOutputEdge) {
  const ChainSpec c = muxSplit();
  EXPECT_EQ(vectorText(c.stages[2].side_rise), "A1=0 S=0");
  EXPECT_EQ(vectorText(c.stages[2].side_fall), "A1=1 S=0");
  EXPECT_EQ(vectorText(stageTies(c, false, 3)), "A1=1 S=0");  // input fall: mux output fall
  EXPECT_EQ(vectorText(stageTies(c, true, 3)), "A1=0 S=0");
  // Written in another order: kept in the stage's pin order.
  ChainSpec d = readPortChain();
  applySideOption(d, "mux2_1 rise S=0 A1=1");
  EXPECT_EQ(vectorText(d.stages[2].side_rise), "A1=1 S=0");
  EXPECT_EQ(vectorText(d.stages[2].side_fall), "A1=0 S=0");
  auto fails = [](const std::string& opt, const std::string& needle) {
    ChainSpec x = readPortChain();
    const std::string w = whatOf([&] { applySideOption(x, opt); });
    EXPECT_NE(w.find(needle), std::string::npos) << opt << ": '" << w << "'";
  };
  fails("or4_2 rise B=0 C=0 D=0", "not on the path");
  fails("mux2_1 up A1=0 S=0", "neither rise nor fall");
  fails("mux2_1 rise A1=0", "side input S of mux2_1 not given");
  fails("mux2_1 rise A1=0 S=0 B=0", "not a side input");
  fails("mux2_1 rise A1=2 S=0", "is not PIN=0 or PIN=1");
  fails("mux2_1 rise A1=0 A1=1 S=0", "given twice");
  fails("mux2_1 rise", "empty vector");
  fails("mux2_1", "CELL rise|fall");
  // inv_8 has no side input: "none" only.
  ChainSpec e = readPortChain();
  EXPECT_EQ(whatOf([&] { applySideOption(e, "inv_8 rise none"); }), "");
  fails("inv_8 rise A=0", "not a side input");
}

// ---- The direct run's deck on the kit --------------------------------------------------------------

namespace {

ChainCircuit kitChain(const ChainSpec& spec) {
  ChainCircuit c = prepareChainCircuit("hd", "tt", spec, pdkRoot(), "", "");
  c.nfet_copy_path = "/run/indep_nfet_01v8.spice";
  c.pfet_copy_path = "/run/indep_pfet_01v8_hvt.spice";
  return c;
}

}  // namespace

TEST(ReadPortDeck, EveryInstanceSideTiesPerEdgeAndLoad) {
  const ChainCircuit c = kitChain(muxSplit());
  ASSERT_EQ(c.stages.size(), 4u);
  EXPECT_EQ(c.stages[0].sense, indep::Sense::negative_unate);
  EXPECT_EQ(c.stages[1].sense, indep::Sense::negative_unate);
  EXPECT_EQ(c.stages[2].sense, indep::Sense::positive_unate);
  EXPECT_EQ(c.stages[3].sense, indep::Sense::positive_unate);
  const std::vector<std::string> cols = chainSampleColumns(c);
  ASSERT_EQ(cols.size(), 54u);  // 16 + 16 + 12 + 10 devices
  EXPECT_EQ(cols[0], "U1.XMMIP1_1");
  EXPECT_EQ(cols[16], "U2.XMMP0_1");
  EXPECT_EQ(cols[32], "U3.XMMNA00");
  EXPECT_EQ(cols[44], "U4.XMMNnor0");
  const indep::SampleSet s = drawPathSamples(5, 3, cols);

  const PathDeck r = writeChainDeck(c, s, 1, 2, indep::Edge::rise, 2.0, 0.5, 1e-5, "test");
  const std::string& t = r.text;
  EXPECT_NE(t.find("* path read_port, input rise: U1 sky130_fd_sc_hd__inv_8 A -> Y fall (side inputs "
                   "none), U2 sky130_fd_sc_hd__nor4_2 A -> Y rise (side inputs B=0 C=0 D=0), U3 "
                   "sky130_fd_sc_hd__mux2_1 A0 -> X rise (side inputs A1=0 S=0), U4 "
                   "sky130_fd_sc_hd__xor2_1 A -> X rise (side inputs B=0); wires ideal; last output "
                   "loaded by 0.02 pF; input rise; samples 1..2.\n"),
            std::string::npos)
      << t;
  // Each instance its own subcircuit of its own cell, ports in the CDL's order.
  EXPECT_NE(t.find(".subckt p_s2_u1 A VGND VNB VPB VPWR Y\n"), std::string::npos) << t;
  EXPECT_NE(t.find(".subckt p_s2_u2 A B C D VGND VNB VPB VPWR Y\n"), std::string::npos);
  EXPECT_NE(t.find(".subckt p_s2_u3 A0 A1 S VGND VNB VPB VPWR X\n"), std::string::npos);
  EXPECT_NE(t.find(".subckt p_s2_u4 A B VGND VNB VPB VPWR X\n"), std::string::npos);
  // The chain, input rise: the mux's output rises, A1 low.
  EXPECT_NE(t.find("Xs2_u1 in_s2 0 0 vdd vdd n1_s2 p_s2_u1\n"), std::string::npos) << t;
  EXPECT_NE(t.find("Xs2_u2 n1_s2 0 0 0 0 0 vdd vdd n2_s2 p_s2_u2\n"), std::string::npos);
  EXPECT_NE(t.find("Xs2_u3 n2_s2 0 0 0 0 vdd vdd n3_s2 p_s2_u3\n"), std::string::npos);
  EXPECT_NE(t.find("Xs2_u4 n3_s2 0 0 0 vdd vdd o_s2 p_s2_u4\n"), std::string::npos);
  EXPECT_NE(t.find("Cl_s2 o_s2 0 0.02p\n"), std::string::npos);
  EXPECT_EQ(t.find("Cl_s2 n"), std::string::npos);  // only the last output is loaded
  // Stage edges: inv fall, nor rise, mux rise, xor rise.
  EXPECT_NE(t.find(".meas tran a1_s2 TRIG v(in_s2) VAL=0.9 RISE=1 TARG v(n1_s2) VAL=0.9 FALL=1\n"),
            std::string::npos) << t;
  EXPECT_NE(t.find(".meas tran a2_s2 TRIG v(in_s2) VAL=0.9 RISE=1 TARG v(n2_s2) VAL=0.9 RISE=1\n"),
            std::string::npos);
  EXPECT_NE(t.find(".meas tran a3_s2 TRIG v(in_s2) VAL=0.9 RISE=1 TARG v(n3_s2) VAL=0.9 RISE=1\n"),
            std::string::npos);
  EXPECT_NE(t.find(".meas tran a4_s2 TRIG v(in_s2) VAL=0.9 RISE=1 TARG v(o_s2) VAL=0.9 RISE=1\n"),
            std::string::npos);
  ASSERT_EQ(r.meas.size(), 8u);
  EXPECT_EQ(r.meas[7].name, "a4_s2");
  EXPECT_EQ(r.meas[7].stage, 4);
  // Sample 1's U3 devices take the columns U3.<device> (columns 32 .. 43).
  const std::string head = "XMMNA00 xb A0 smdNA0 VNB indep_nfet_01v8 ";
  const auto sub = t.find(".subckt p_s1_u3 ");
  ASSERT_NE(sub, std::string::npos);
  const auto dev = t.find(head, sub);
  ASSERT_NE(dev, std::string::npos) << t;
  const auto mmz = t.find(" mmz=", dev);
  const std::string z = t.substr(mmz + 5, t.find('\n', mmz) - mmz - 5);
  EXPECT_EQ(std::strtod(z.c_str(), nullptr), s.z[1][32]) << z;
  // U4 of sample 1: its first device is column 44.
  const auto sub4 = t.find(".subckt p_s1_u4 ");
  const auto mmz4 = t.find(" mmz=", sub4);
  EXPECT_EQ(std::strtod(t.substr(mmz4 + 5, t.find('\n', mmz4) - mmz4 - 5).c_str(), nullptr), s.z[1][44]);
  EXPECT_EQ(t.find("p_s0_u1"), std::string::npos);

  // Input fall: the mux's output falls, A1 high (its fall vector); inv rise, nor fall.
  const PathDeck f = writeChainDeck(c, s, 0, 1, indep::Edge::fall, 2.0, 0.5, 1e-5, "test");
  EXPECT_NE(f.text.find("Xs0_u3 n2_s0 vdd 0 0 0 vdd vdd n3_s0 p_s0_u3\n"), std::string::npos) << f.text;
  EXPECT_NE(f.text.find("Xs0_u2 n1_s0 0 0 0 0 0 vdd vdd n2_s0 p_s0_u2\n"), std::string::npos);
  EXPECT_NE(f.text.find("Vin_s0 in_s0 0 PWL(0 1.8 0.1n 1.8 "), std::string::npos);
  EXPECT_NE(f.text.find("TARG v(n1_s0) VAL=0.9 RISE=1\n"), std::string::npos);
  EXPECT_NE(f.text.find("TARG v(n2_s0) VAL=0.9 FALL=1\n"), std::string::npos);
  EXPECT_NE(f.text.find("TARG v(o_s0) VAL=0.9 FALL=1\n"), std::string::npos);
  EXPECT_NE(f.text.find("U3 sky130_fd_sc_hd__mux2_1 A0 -> X fall (side inputs A1=1 S=0)"),
            std::string::npos);
  // A sample set of the single-cell layout does not fit.
  const indep::SampleSet wrong = drawPathSamples(5, 1, sampleColumns(4, {"XMMIP1_1"}));
  EXPECT_NE(whatOf([&] { writeChainDeck(c, wrong, 0, 1, indep::Edge::rise, 2, 0.5, 1e-5, ""); })
                .find("16 + 16 + 12 + 10"),
            std::string::npos);
}

// The side vectors are checked on the shipped function by the independent check's evaluator.
TEST(ReadPortDeck, SideVectorsCheckedOnTheShippedFunction) {
  auto fails = [](const std::string& opt, const std::string& needle) {
    ChainSpec x = readPortChain();
    applySideOption(x, opt);
    const std::string w = whatOf([&] { prepareChainCircuit("hd", "tt", x, pdkRoot(), "", ""); });
    EXPECT_NE(w.find(needle), std::string::npos) << opt << ": '" << w << "'";
  };
  fails("nor4_2 rise B=1 C=0 D=0", "does not sensitize A");
  fails("mux2_1 fall A1=0 S=1", "does not sensitize A0");
  fails("xor2_1 fall B=1", "gives negative_unate, the path's stage is positive_unate");
  // Both of the mux's A1 levels sensitize A0 (the library names one per edge).
  EXPECT_EQ(whatOf([] { prepareChainCircuit("hd", "tt", muxSplit(), pdkRoot(), "", ""); }), "");
  ChainSpec other = readPortChain();
  other.cell_prefix = "gbw_test_";
  EXPECT_NE(whatOf([&] { prepareChainCircuit("hd", "tt", other, pdkRoot(), "", ""); }), "");
}

// ---- OpenSTA's netlist and constraints ------------------------------------------------------------

TEST(ReadPortSta, NetlistEveryStageItsTies) {
  PathSetup s;
  s.chain = readPortChain();
  const std::string v = renderPathNetlist(s);
  EXPECT_NE(v.find("module gbw_path_top (path_in, path_out);\n"), std::string::npos) << v;
  EXPECT_NE(v.find("  wire n1, n2, n3;\n"), std::string::npos) << v;
  EXPECT_NE(v.find("  sky130_fd_sc_hd__inv_8 U1 (.A(path_in), .Y(n1));\n"), std::string::npos) << v;
  EXPECT_NE(v.find("  sky130_fd_sc_hd__nor4_2 U2 (.A(n1), .B(1'b0), .C(1'b0), .D(1'b0), .Y(n2));\n"),
            std::string::npos);
  EXPECT_NE(v.find("  sky130_fd_sc_hd__mux2_1 U3 (.A0(n2), .A1(1'b0), .S(1'b0), .X(n3));\n"),
            std::string::npos);
  EXPECT_NE(v.find("  sky130_fd_sc_hd__xor2_1 U4 (.A(n3), .B(1'b0), .X(path_out));\n"), std::string::npos);
  EXPECT_NE(v.find("// output rise: input rise; U1 inv_8 A>Y fall"), std::string::npos) << v;
  EXPECT_EQ(v.find("U5"), std::string::npos);
  EXPECT_FALSE(netlistPerEdge(s));
  EXPECT_EQ(pathName(s), "read_port");
  EXPECT_EQ(verdictItem(s, "rise", "mean"), "path read_port rise mean");
  EXPECT_EQ(verdictItem(s, "fall", "mean+3sigma"), "path read_port fall mean+3sigma");
  // The constraints are section 12's, as for the first path.
  EXPECT_EQ(renderPathSdc(s), renderPathSdc(PathSetup{}));
  const std::string sdc = renderPathSdc(s);
  EXPECT_NE(sdc.find("set_input_transition 0.08 [get_ports {path_in}]\n"), std::string::npos) << sdc;
  EXPECT_NE(sdc.find("set_load 0.02 [get_ports {path_out}]\n"), std::string::npos);
  EXPECT_NE(sdc.find("create_clock -name vclk -period 5\n"), std::string::npos);
}

TEST(ReadPortSta, NetlistPerOutputEdgeWhenTheMuxVectorsDiffer) {
  PathSetup s;
  s.chain = muxSplit();
  EXPECT_TRUE(netlistPerEdge(s));
  EXPECT_NE(whatOf([&] { renderPathNetlist(s); }).find("one netlist per output edge"), std::string::npos);
  s.netlist_edge = "rise";
  EXPECT_NE(renderPathNetlist(s).find("U3 (.A0(n2), .A1(1'b0), .S(1'b0), .X(n3));"), std::string::npos);
  s.netlist_edge = "fall";
  EXPECT_NE(renderPathNetlist(s).find("U3 (.A0(n2), .A1(1'b1), .S(1'b0), .X(n3));"), std::string::npos);
  s.netlist_edge = "up";
  EXPECT_FALSE(whatOf([&] { renderPathNetlist(s); }).empty());
}

TEST(ReadPortSta, ExpectedPinsCarryTheirEdges) {
  PathSetup s;
  s.chain = readPortChain();
  const auto p = expectedPins(s);
  ASSERT_EQ(p.size(), 10u);
  const char* names[10] = {"path_in", "U1/A", "U1/Y", "U2/A", "U2/Y", "U3/A0", "U3/X", "U4/A", "U4/X", "path_out"};
  // Against the output edge: the input and U1/A as it, U1/Y and U2/A inverted, the rest as it.
  const bool inverted[10] = {false, false, true, true, false, false, false, false, false, false};
  for (int k = 0; k < 10; ++k) {
    EXPECT_EQ(p[k].pin, names[k]);
    EXPECT_EQ(p[k].inverted, inverted[k]) << names[k];
  }
  EXPECT_EQ(p[5].what, "sky130_fd_sc_hd__mux2_1");
}

// ---- OpenSTA on the case library -------------------------------------------------------------------

TEST(ReadPortSta, CaseLibraryStagesAsTheFormulas) {
  PathSetup s = caseChain("rp_case_figures");
  const TimePathResult q0 = runTimePath(s, 0.0, s.run_dir + "/q0");
  const TimePathResult q3 = runTimePath(s, 3.0, s.run_dir + "/q3");
  for (const bool rise : {true, false}) {
    const std::string e = rise ? "rise" : "fall";
    const Expected x = expectedPath(rise);
    const PathReport* r = q0.report(e);
    ASSERT_TRUE(r);
    ASSERT_EQ(r->pins.size(), 10u);
    // Which edge is which: output rise = input rise, inv fall, nor rise, mux rise, xor rise.
    const std::string inv = rise ? "fall" : "rise";
    const std::string edges[10] = {e, e, inv, inv, e, e, e, e, e, e};
    for (int k = 0; k < 10; ++k) EXPECT_EQ(r->pins[k].edge, edges[k]) << e << " " << r->pins[k].pin;
    for (int k = 0; k < 4; ++k)
      EXPECT_NEAR(r->pins[2 + 2 * k].delay, x.delay[k], 1.5e-6) << e << " U" << (k + 1);
    EXPECT_NEAR(r->path_arrival(), x.arrival, 4e-6) << e;
    const double sigma = rise ? q0.variance.rise_late_sigma : q0.variance.fall_late_sigma;
    EXPECT_NEAR(sigma, x.sigma, 2e-6) << e;
    EXPECT_NEAR(q3.report(e)->path_arrival(), x.arrival + 3 * x.sigma, 1e-5) << e;
  }
  // The xor's negative_unate group (B high, 0.6 ns more) is not taken with B tied low.
  EXPECT_LT(q0.report("rise")->pins[8].delay, 0.5);
}

// The mux's A1 per output edge: two sessions per quantile, merged; the library has no `when`, so
// the figures are the same as with one netlist.
TEST(ReadPortSta, PerEdgeSessionsMerged) {
  PathSetup one = caseChain("rp_one");
  PathSetup two = caseChain("rp_two", muxSplit());
  const TimePathResult a = runTimePathSessions(one, 0.0, one.run_dir + "/q0");
  const TimePathResult b = runTimePathSessions(two, 0.0, two.run_dir + "/q0");
  EXPECT_FALSE(std::filesystem::exists(one.run_dir + "/q0/out_rise"));
  EXPECT_TRUE(std::filesystem::exists(two.run_dir + "/q0/out_rise/gbw_path_top.v"));
  EXPECT_NE(readText(two.run_dir + "/q0/out_fall/gbw_path_top.v").find(".A1(1'b1)"), std::string::npos);
  EXPECT_NE(readText(two.run_dir + "/q0/out_rise/gbw_path_top.v").find(".A1(1'b0)"), std::string::npos);
  for (const char* e : {"rise", "fall"})
    EXPECT_NEAR(b.report(e)->path_arrival(), a.report(e)->path_arrival(), 1e-6) << e;
  EXPECT_NEAR(b.variance.fall_late_sigma, a.variance.fall_late_sigma, 1e-6);
}

TEST(ReadPortSta, ReportWithAWrongStageEdgeFails) {
  PathSetup s = caseChain("rp_wrong_edge");
  const TimePathResult q0 = runTimePath(s, 0.0, s.run_dir + "/q0");
  const std::string log = q0.log;
  const std::string b = "GBW begin report_checks rise\n", en = "GBW end report_checks rise\n";
  const std::string rise = log.substr(log.find(b) + b.size(), log.find(en) - log.find(b) - b.size());
  const auto pins = expectedPins(s);
  EXPECT_EQ(whatOf([&] { parsePathReport(rise, "rise", pins); }), "");
  // U1/Y shown rising on the path to a rising output (inv_8 inverts): refused.
  const auto at = rise.find(" v U1/Y");
  ASSERT_NE(at, std::string::npos) << rise;
  std::string bad = rise;
  bad[at + 1] = '^';
  EXPECT_NE(whatOf([&] { parsePathReport(bad, "rise", pins); }).find("U1/Y has a rise edge"),
            std::string::npos);
  // The same report against the single-cell pins: refused.
  EXPECT_FALSE(whatOf([&] { parsePathReport(rise, "rise", expectedPins(PathSetup{})); }).empty());
}

TEST(ReadPortSta, GarbledOrMissingReportFails) {
  PathSetup s = caseChain("rp_garbled");
  const TimePathResult q3 = runTimePath(s, 3.0, s.run_dir + "/q3");
  writeText(s.run_dir + "/log.txt", replaceOnce(q3.log, "data arrival time", "data arrival tme"));
  s.sta_executable = fakeTool(s.run_dir, "fake_sta", "cat " + s.run_dir + "/log.txt");
  EXPECT_NE(whatOf([&] { runTimePath(s, 3.0, s.run_dir + "/q3b"); }).find("unparsed line"), std::string::npos);
  s.sta_executable = fakeTool(s.run_dir, "silent_sta", "exit 0");
  EXPECT_NE(whatOf([&] { runTimePath(s, 3.0, s.run_dir + "/q3c"); }).find("no line 'GBW begin time_path'"),
            std::string::npos);
  // The gate on a missing report: every verdict fails.
  const std::string d = s.run_dir + "/direct.tsv";
  writeText(d, chainDirect(s.chain, 1, 0.01, 1, 0.01));
  s.direct_results = d;
  const auto v = checkL12(s);
  ASSERT_EQ(v.size(), 4u);
  for (const auto& x : v) EXPECT_FALSE(x.pass) << x.text();
}

// ---- Gate L12 on the read-port path -----------------------------------------------------------------

TEST(ReadPortL12, CaseLibraryAgainstMadeUpDirectPassesAndNamesTheEdges) {
  PathSetup s = caseChain("rp_check_pass");
  const Expected r = expectedPath(true), f = expectedPath(false);
  const std::string d = s.run_dir + "/direct.tsv";
  writeText(d, chainDirect(s.chain, r.arrival * 1.05, r.sigma, f.arrival * 0.95, f.sigma * 1.2));
  s.direct_results = d;
  const auto v = checkL12(s);
  ASSERT_EQ(v.size(), 4u);
  for (const auto& x : v) EXPECT_TRUE(x.pass) << x.text();
  EXPECT_EQ(v[0].item, "path read_port rise mean");
  EXPECT_EQ(v[3].item, "path read_port fall mean+3sigma");
  EXPECT_NE(v[0].measured.find("output rise = input rise; U1 inv_8 A>Y fall, U2 nor4_2 A>Y rise"),
            std::string::npos)
      << v[0].measured;
  EXPECT_NE(v[2].measured.find("output fall = input fall; U1 inv_8 A>Y rise"), std::string::npos);
  EXPECT_NE(v[0].measured.find("error -4.76 %"), std::string::npos) << v[0].measured;
  EXPECT_NE(v[0].measured.find("path sigma: OpenSTA"), std::string::npos);
}

// Just past 10 % on each side of each term and edge, on the chain's figures.
TEST(ReadPortL12, JustPastTenPercentEachSide) {
  PathSetup s;
  s.chain = readPortChain();
  for (int edge = 0; edge < 2; ++edge)
    for (const bool quantile : {false, true})
      for (const double f : {1.0999, 1.1001, 0.9001, 0.8999}) {
        std::vector<EdgeFigures> x(2);
        for (int k = 0; k < 2; ++k) {
          x[k].edge = k ? "fall" : "rise";
          for (SideFigures* side : {&x[k].sta, &x[k].direct}) *side = {true, 0.6, 0.66, 0.02, 400};
        }
        (quantile ? x[edge].sta.quantile_ns : x[edge].sta.mean_ns) *= f;
        const auto v = judgeL12(s, x);
        ASSERT_EQ(v.size(), 4u);
        const bool pass = std::fabs(f - 1) < 0.1;
        EXPECT_EQ(v[2 * edge + (quantile ? 1 : 0)].pass, pass) << edge << quantile << f;
        EXPECT_EQ(v[2 * edge + (quantile ? 0 : 1)].pass, true);
        EXPECT_NE(v[0].item.find("path read_port rise"), std::string::npos);
      }
}

TEST(ReadPortL12, DirectResultsOfAnotherPathOrSideInputsFail) {
  PathSetup s = caseChain("rp_check_other");
  const Expected r = expectedPath(true), f = expectedPath(false);
  const std::string good = chainDirect(s.chain, r.arrival, r.sigma, f.arrival, f.sigma);
  auto failsWith = [&](const std::string& text, const std::string& needle) {
    const std::string d = s.run_dir + "/direct_case.tsv";
    writeText(d, text);
    s.direct_results = d;
    const auto v = checkL12(s);
    ASSERT_EQ(v.size(), 4u);
    for (const auto& x : v) {
      EXPECT_FALSE(x.pass) << x.text();
      EXPECT_NE(x.measured.find(needle), std::string::npos) << x.measured;
    }
  };
  // The mux's A1 high for the fall edge in the direct run, low in OpenSTA's netlist.
  failsWith(chainDirect([&] {
              ChainSpec c = muxSplit();
              c.cell_prefix = "gbw_test_";
              return c;
            }(),
                        r.arrival, r.sigma, f.arrival, f.sigma),
            "side inputs");
  failsWith(replaceOnce(good, "run\tside_inputs\t" + sideInputsText(s.chain) + "\n", ""), "name no side inputs");
  failsWith(replaceOnce(good, "gbw_test_xor2_1", "gbw_test_xnor2_1"), "cells");
  failsWith(replaceOnce(good, "A0>X", "A1>X"), "path");
  failsWith(chainDirect(s.chain, r.arrival, r.sigma, f.arrival, f.sigma, 399), "399 samples");
  failsWith(replaceOnce(good, "run\tseed\t20261212", "run\tseed\t7"), "seed 7");
  failsWith(replaceOnce(good, "edge\tn\tmean_ns", "edge\tn\tmean"), "header");
  failsWith("", "no run row");
  s.direct_results = s.run_dir + "/no_such.tsv";
  for (const auto& x : checkL12(s)) EXPECT_FALSE(x.pass);
}

// ---- The program's options --------------------------------------------------------------------------

namespace {

// Runs gbw-path with `args`; returns its exit status, its output in `out`.
int runPath(const std::string& args, const std::string& dir, std::string& out) {
  const std::string log = dir + "/cli.out";
  const int st = std::system((std::string(GBW_PATH_BIN) + " " + args + " > " + log + " 2>&1").c_str());
  out = readText(log);
  return WIFEXITED(st) ? WEXITSTATUS(st) : -1;
}

}  // namespace

TEST(ReadPortCli, PathAndSideOptions) {
  const std::string d = runDir("rp_cli");
  std::string out;
  EXPECT_NE(runPath("direct --path nope --run-dir " + d + " --out " + d + "/x.tsv", d, out), 0);
  EXPECT_NE(out.find("known: or4_chain, read_port"), std::string::npos) << out;
  EXPECT_NE(runPath("direct --side 'mux2_1 rise A1=0 S=0' --run-dir " + d + " --out " + d + "/x.tsv", d, out), 0);
  EXPECT_NE(out.find("--side is for --path read_port"), std::string::npos) << out;
  EXPECT_NE(runPath("direct --path read_port --cell or4_2 --run-dir " + d + " --out " + d + "/x.tsv", d, out), 0);
  EXPECT_NE(out.find("names its own cells"), std::string::npos) << out;
  EXPECT_NE(runPath("direct --path read_port --side 'mux2_1 rise A1=0' --run-dir " + d + " --out " + d + "/x.tsv", d, out), 0);
  EXPECT_NE(out.find("side input S of mux2_1 not given"), std::string::npos) << out;
  EXPECT_FALSE(std::filesystem::exists(d + "/x.tsv"));
  // `sta` on a library whose cells are not the kit's names fails (black boxes, no path).
  EXPECT_NE(runPath("sta --path read_port --liberty " + kReadPortCases + "gbw_test_read_port.lib --run-dir " + d + "/sta", d, out), 0);
}
