// Gate WV (the worst-vector check of the GuardbandWatch specification, section 5) on numbers: the
// tie band just past each side, the pick in both orders of unequal candidates, a candidate set that
// differs, a chosen vector that is no candidate, points missing or extra, and the reader of
// gbw-independent's --vectors file on good, garbled and missing input.
#include <gtest/gtest.h>

#include <fstream>
#include <map>
#include <sstream>
#include <string>

#include "core/error.h"
#include "signoff/gates/worst_vector.h"

using namespace gbw::signoff;

namespace {

// Every check point at the same delay (ns).
PointDelays flat(double ns) {
  PointDelays d;
  for (const char* p : kWvCheckPoints) d[p] = ns;
  return d;
}

bool has(const std::string& s, const std::string& part) { return s.find(part) != std::string::npos; }

const std::string kItem = "sky130_fd_sc_hd__a211oi_1 B1>Y tt rise";

}  // namespace

TEST(WorstVectorGate, TieBandJustPastEachSide) {
  EXPECT_DOUBLE_EQ(kWvTieBandPs, 0.1);
  const std::vector<std::string> cands = {"A1=0 A2=0 C1=0", "A1=0 A2=1 C1=0"};
  for (const double short_ps : {0.0999, 0.1001}) {
    std::map<std::string, PointDelays> ind = {{cands[0], flat(0.2 - short_ps * 1e-3)}, {cands[1], flat(0.2)}};
    const auto v = gateWorstVector(kItem, cands[0], cands, ind);
    EXPECT_EQ(v.gate, "WV");
    EXPECT_EQ(v.item, kItem);
    EXPECT_EQ(v.pass, short_ps < 0.1) << v.text();
    EXPECT_TRUE(has(v.measured, "largest 'A1=0 A2=1 C1=0' mean 200.0000 ps")) << v.text();
    EXPECT_TRUE(has(v.measured, short_ps < 0.1 ? "short by 0.0999 ps" : "short by 0.1001 ps")) << v.text();
  }
}

// Unequal candidates in both orders: the larger mean is the worst whichever comes first; the
// smaller chosen fails naming both.
TEST(WorstVectorGate, PickInBothOrders) {
  const std::string lo = "B=0", hi = "B=1";
  const std::map<std::string, PointDelays> ind = {{lo, flat(0.150)}, {hi, flat(0.151)}};
  for (const auto& order : {std::vector<std::string>{lo, hi}, std::vector<std::string>{hi, lo}}) {
    const auto good = gateWorstVector(kItem, hi, order, ind);
    EXPECT_TRUE(good.pass) << good.text();
    const auto bad = gateWorstVector(kItem, lo, order, ind);
    EXPECT_FALSE(bad.pass) << bad.text();
    EXPECT_TRUE(has(bad.measured, "chosen 'B=0' mean 150.0000 ps, largest 'B=1' mean 151.0000 ps")) << bad.text();
  }
}

// The means are over the check points: a vector larger at one point but smaller on the mean is not
// the worst.
TEST(WorstVectorGate, MeanOverTheCheckPoints) {
  PointDelays a = flat(0.100), b = flat(0.101);
  a["6_6"] = 0.104;  // a: mean 0.1008 ns; b: 0.101 ns
  const std::vector<std::string> cands = {"S=0", "S=1"};
  const std::map<std::string, PointDelays> ind = {{"S=0", a}, {"S=1", b}};
  EXPECT_TRUE(gateWorstVector(kItem, "S=1", cands, ind).pass);
  const auto v = gateWorstVector(kItem, "S=0", cands, ind);
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_TRUE(has(v.measured, "short by 0.2000 ps")) << v.text();
  EXPECT_NEAR(checkPointMean(a), 0.1008, 1e-12);
}

// Equal means (a tie) pass either choice; the measured names the first candidate as the largest.
TEST(WorstVectorGate, EqualMeansPassEitherChoice) {
  const std::vector<std::string> cands = {"A0=0", "A0=1"};
  const std::map<std::string, PointDelays> ind = {{"A0=0", flat(0.3)}, {"A0=1", flat(0.3)}};
  for (const auto& c : cands) {
    const auto v = gateWorstVector(kItem, c, cands, ind);
    EXPECT_TRUE(v.pass) << v.text();
    EXPECT_TRUE(has(v.measured, "largest 'A0=0'")) << v.text();
  }
}

TEST(WorstVectorGate, CandidateSetThatDiffersFails) {
  const std::map<std::string, PointDelays> ind = {{"a", flat(0.3)}, {"b", flat(0.2)}, {"c", flat(0.1)}};
  auto v = gateWorstVector(kItem, "a", {"a", "b"}, ind);
  EXPECT_FALSE(v.pass);
  EXPECT_TRUE(has(v.measured, "candidate vectors {a, b} are not the independent check's {a, b, c}")) << v.text();
  v = gateWorstVector(kItem, "a", {"a", "b", "c", "d"}, ind);
  EXPECT_FALSE(v.pass) << v.text();
  // One of the same count but another name.
  v = gateWorstVector(kItem, "a", {"a", "b", "x"}, ind);
  EXPECT_FALSE(v.pass) << v.text();
  // The chosen vector is no candidate.
  v = gateWorstVector(kItem, "z", {"a", "b", "c"}, ind);
  EXPECT_FALSE(v.pass);
  EXPECT_TRUE(has(v.measured, "'z' is not a candidate")) << v.text();
  // Nothing on either side.
  EXPECT_FALSE(gateWorstVector(kItem, "a", {}, ind).pass);
  EXPECT_FALSE(gateWorstVector(kItem, "a", {"a"}, {}).pass);
  EXPECT_FALSE(gateWorstVector(kItem, "a", {"a", "a"}, {{"a", flat(0.1)}}).pass);
}

TEST(WorstVectorGate, MissingOrExtraPointFails) {
  PointDelays missing = flat(0.2);
  missing.erase("0_6");
  auto v = gateWorstVector(kItem, "a", {"a", "b"}, {{"a", flat(0.3)}, {"b", missing}});
  EXPECT_FALSE(v.pass);
  EXPECT_TRUE(has(v.measured, "could not run: vector 'b': no delay at check point 0_6")) << v.text();
  PointDelays extra = flat(0.2);
  extra["1_1"] = 0.2;
  v = gateWorstVector(kItem, "a", {"a", "b"}, {{"a", flat(0.3)}, {"b", extra}});
  EXPECT_FALSE(v.pass);
  EXPECT_TRUE(has(v.measured, "point 1_1 is not a check point")) << v.text();
}

namespace {

std::string goodFile() {
  std::ostringstream o;
  o << "# independent nominal runs of the candidate vectors\n"
       "run\tcell\tsky130_fd_sc_hd__mux2_1\nrun\tarc\tA0>X\nrun\tcorner\ttt\nrun\tsense\tpositive_unate\nrun\tcandidates\t2\n"
       "edge\tvector\tpoint\tdelay_ns\n";
  for (const char* e : {"rise", "fall"})
    for (const char* v : {"A1=0 S=0", "A1=1 S=0"})
      for (const char* p : kWvCheckPoints) o << e << '\t' << v << '\t' << p << '\t' << "0.25\n";
  return o.str();
}

std::string errorOf(const std::string& text) {
  try {
    parseVectorDelays(text, "vectors_independent.tsv");
  } catch (const gbw::Error& e) {
    return e.what();
  }
  return "(no error)";
}

std::string replaceOnce(std::string s, const std::string& a, const std::string& b) {
  const auto at = s.find(a);
  if (at == std::string::npos) return s + "(no '" + a + "')";
  return s.replace(at, a.size(), b);
}

}  // namespace

TEST(VectorDelaysFile, ReadsTheInterfaceFormat) {
  const auto d = parseVectorDelays(goodFile(), "f.tsv");
  EXPECT_EQ(d.run.at("arc"), "A0>X");
  EXPECT_EQ(d.run.at("candidates"), "2");
  ASSERT_EQ(d.order.size(), 2u);
  EXPECT_EQ(d.order[0], "A1=0 S=0");
  EXPECT_EQ(d.delays.at("fall").at("A1=1 S=0").size(), 5u);
  EXPECT_DOUBLE_EQ(d.delays.at("rise").at("A1=0 S=0").at("6_0"), 0.25);
}

TEST(VectorDelaysFile, GarbledOrMissingFails) {
  const std::string g = goodFile();
  EXPECT_TRUE(has(errorOf(""), "no header row")) << errorOf("");
  EXPECT_TRUE(has(errorOf(replaceOnce(g, "edge\tvector\tpoint\tdelay_ns", "edge\tvector\tdelay_ns")), "no header row"));
  EXPECT_TRUE(has(errorOf(replaceOnce(g, "rise\tA1=0 S=0\t0_0\t0.25", "rise\tA1=0 S=0\t0_0\tabc")), "not a number 'abc'"));
  EXPECT_TRUE(has(errorOf(replaceOnce(g, "rise\tA1=0 S=0\t0_0\t0.25", "up\tA1=0 S=0\t0_0\t0.25")), "edge 'up'"));
  EXPECT_TRUE(has(errorOf(replaceOnce(g, "rise\tA1=0 S=0\t0_0\t0.25", "rise\tA1=0 S=0\t0_0\t0.25\tx")), "4 fields expected"));
  EXPECT_TRUE(has(errorOf(replaceOnce(g, "rise\tA1=0 S=0\t0_0\t0.25", "rise\t\t0_0\t0.25")), "empty vector"));
  EXPECT_TRUE(has(errorOf(replaceOnce(g, "rise\tA1=0 S=0\t3_3\t0.25", "rise\tA1=0 S=0\t0_0\t0.25")), "given twice"));
  EXPECT_TRUE(has(errorOf(g + "run\tx\ty\n"), "a run row after the header"));
  EXPECT_TRUE(has(errorOf(replaceOnce(g, "run\tcorner\ttt\n", "run\tcell\ttt\n")), "given again"));
  EXPECT_TRUE(has(errorOf("edge\tvector\tpoint\tdelay_ns\n"), "no delay rows"));
  // The line is named.
  EXPECT_TRUE(has(errorOf(replaceOnce(g, "rise\tA1=0 S=0\t0_0\t0.25", "rise\tA1=0 S=0\t0_0\tabc")), "vectors_independent.tsv:8"))
      << errorOf(replaceOnce(g, "rise\tA1=0 S=0\t0_0\t0.25", "rise\tA1=0 S=0\t0_0\tabc"));
  EXPECT_THROW(readVectorDelays(std::string(GBW_TEST_RUN_DIR) + "/no_such_vectors.tsv"), gbw::Error);
}
