// The bench's worst-vector step (bench/worstvector.h) on fake run folders: a run record and
// vectors.tsv written here, and a fake gbw-independent (a shell script) that records its arguments
// and writes the --vectors results it is given. Each failure path is a failed verdict: a missing or
// garbled vectors.tsv, a pick that disagrees with the record, an independent run that fails or
// writes a garbled file or one of another arc, and a chosen vector short of the largest.
#include <gtest/gtest.h>
#include <sys/stat.h>

#include <filesystem>
#include <fstream>
#include <sstream>

#include "bench/worstvector.h"
#include "signoff/gates/worst_vector.h"

namespace fs = std::filesystem;
using gbw::signoff::Verdict;
using gbw::bench::checkWorstVectors;

namespace {

const std::string kRun = GBW_TEST_RUN_DIR;

void write(const std::string& path, const std::string& text) {
  fs::create_directories(fs::path(path).parent_path());
  std::ofstream(path) << text;
}

std::string read(const std::string& path) {
  std::ifstream in(path);
  std::ostringstream s;
  s << in.rdbuf();
  return s.str();
}

bool has(const std::string& s, const std::string& part) { return s.find(part) != std::string::npos; }

std::string texts(const std::vector<Verdict>& v) {
  std::string s;
  for (const auto& x : v) s += x.text() + "\n";
  return s;
}

// A fake gbw-independent in <dir>/prog: appends its arguments to <dir>/prog/args.log and copies
// <dir>/prog/answer_<related>.tsv to --out (exit 1 without it).
std::string fakeProgram(const std::string& dir) {
  const std::string prog = dir + "/prog";
  write(prog + "/gbw-independent",
        "#!/bin/sh\n"
        "here=$(dirname \"$0\")\n"
        "echo \"$*\" >> \"$here/args.log\"\n"
        "out=''; rel=''\n"
        "while [ $# -gt 0 ]; do case \"$1\" in --out) out=$2; shift;; --related) rel=$2; shift;; esac; shift; done\n"
        "[ -f \"$here/answer_$rel.tsv\" ] || { echo 'no answer' >&2; exit 1; }\n"
        "cp \"$here/answer_$rel.tsv\" \"$out\"\n");
  chmod((prog + "/gbw-independent").c_str(), 0755);
  return prog;
}

const char* kCell = "sky130_fd_sc_hd__a211oi_1";
const std::vector<std::string> kB1 = {"A1=0 A2=0 C1=0", "A1=0 A2=1 C1=0", "A1=1 A2=0 C1=0"};

std::string record(const std::string& extra = "") {
  return std::string("key\tvalue\ncell\t") + kCell +
         "\nlibrary\thd\ncorner\ttt\narcs\tA1>Y B1>Y\nvectors:A1>Y\t1\nvectors:B1>Y\t3\n"
         "side_inputs_rise:A1>Y\tA2=1 B1=0 C1=0\nside_inputs_fall:A1>Y\tA2=1 B1=0 C1=0\n"
         "side_inputs_rise:B1>Y\tA1=0 A2=1 C1=0\nside_inputs_fall:B1>Y\tA1=1 A2=0 C1=0\n"
         "shipped_timing_sense:B1>Y\tnegative_unate\n" +
         extra;
}

// The bench's pick: B1>Y rise chooses its second candidate, fall its third.
std::string vectorsTsv() {
  std::ostringstream o;
  o << "# the bench's pick\narc\tedge\tvector\tmean_delay_ns\tpoints\tchosen\n"
    << "A1>Y\trise\tA2=1 B1=0 C1=0\t0.2\t49\tyes\nA1>Y\tfall\tA2=1 B1=0 C1=0\t0.1\t49\tyes\n";
  for (const char* e : {"rise", "fall"})
    for (std::size_t k = 0; k < kB1.size(); ++k)
      o << "B1>Y\t" << e << '\t' << kB1[k] << "\t0.3\t49\t" << ((std::string(e) == "rise" ? k == 1 : k == 2) ? "yes" : "no") << '\n';
  return o.str();
}

// Independent delays of B1>Y: per edge and candidate a flat delay (ns) at every check point.
std::string answer(const std::vector<double>& rise, const std::vector<double>& fall, const std::string& arc = "B1>Y",
                   const std::string& candidates = "3") {
  std::ostringstream o;
  o << "run\tcell\t" << kCell << "\nrun\tarc\t" << arc << "\nrun\tcorner\ttt\nrun\tsense\tnegative_unate\nrun\tcandidates\t" << candidates
    << "\nedge\tvector\tpoint\tdelay_ns\n";
  for (const char* e : {"rise", "fall"})
    for (std::size_t k = 0; k < kB1.size(); ++k)
      for (const char* p : gbw::signoff::kWvCheckPoints)
        o << e << '\t' << kB1[k] << '\t' << p << '\t' << (std::string(e) == "rise" ? rise : fall)[k] << '\n';
  return o.str();
}

struct Case {
  std::string run, prog;
};

Case makeCase(const std::string& name, const std::string& rec, const std::string& vectors, const std::string& ans) {
  Case c;
  c.run = kRun + "/" + name;
  fs::remove_all(c.run);
  fs::create_directories(c.run);
  write(c.run + "/run.tsv", rec);
  if (!vectors.empty()) write(c.run + "/vectors.tsv", vectors);
  c.prog = fakeProgram(c.run);
  if (!ans.empty()) write(c.prog + "/answer_B1.tsv", ans);
  return c;
}

}  // namespace

TEST(CheckWorstVectors, ChosenLargestPassesAndTheIndependentIsAskedForTheArc) {
  const auto c = makeCase("good", record(), vectorsTsv(), answer({0.30, 0.31, 0.29}, {0.20, 0.19, 0.2001}));
  const auto v = checkWorstVectors(c.run, c.prog, 2);
  ASSERT_EQ(v.size(), 2u) << texts(v);
  EXPECT_TRUE(gbw::signoff::allPass(v)) << texts(v);
  EXPECT_EQ(v[0].item, std::string(kCell) + " B1>Y tt cell_rise vector");
  EXPECT_EQ(v[1].item, std::string(kCell) + " B1>Y tt cell_fall vector");
  const std::string args = read(c.prog + "/args.log");
  EXPECT_TRUE(has(args, "--vectors --library hd --cell a211oi_1 --corner tt --related B1 --output Y --run-dir " + c.run +
                            "/signoff/vectors/B1-Y --out " + c.run + "/signoff/vectors/B1-Y/independent_vectors.tsv --jobs 2"))
      << args;
  EXPECT_FALSE(has(args, "--related A1")) << "a one-candidate arc is not run: " << args;
  EXPECT_FALSE(has(args, "--sense")) << args;
  EXPECT_TRUE(gbw::bench::needsWorstVectorCheck(c.run));
}

// The chosen vector short of the largest by more than the band fails that edge alone.
TEST(CheckWorstVectors, ChosenShortOfTheLargestFails) {
  const auto c = makeCase("short", record(), vectorsTsv(), answer({0.30, 0.31, 0.32}, {0.20, 0.19, 0.2001}));
  const auto v = checkWorstVectors(c.run, c.prog, 1);
  ASSERT_EQ(v.size(), 2u) << texts(v);
  EXPECT_FALSE(v[0].pass);
  EXPECT_TRUE(has(v[0].measured, "largest 'A1=1 A2=0 C1=0' mean 320.0000 ps")) << v[0].text();
  EXPECT_TRUE(v[1].pass) << v[1].text();
}

TEST(CheckWorstVectors, MissingOrGarbledVectorsFileFails) {
  const std::string ans = answer({0.30, 0.31, 0.29}, {0.20, 0.19, 0.2001});
  for (const std::string& vectors : {std::string(), std::string("arc\tedge\tvector\n"),
                                     vectorsTsv() + "B1>Y\trise\tA1=1 A2=1 C1=0\t0.3\t49\tyes\n",
                                     vectorsTsv() + "B1>Y\trise\tA1=0 A2=0 C1=0\t0.3\t49\tno\n",
                                     vectorsTsv() + "B1>Y\trise\tX=1\tabc\t49\tno\n"}) {
    const auto c = makeCase("garbled_vectors", record(), vectors, ans);
    const auto v = checkWorstVectors(c.run, c.prog, 1);
    ASSERT_EQ(v.size(), 2u) << vectors << texts(v);
    for (const auto& x : v) {
      EXPECT_FALSE(x.pass) << x.text();
      EXPECT_EQ(x.gate, "WV");
    }
  }
}

TEST(CheckWorstVectors, PickThatDisagreesWithTheRecordFails) {
  // The record's fall vector is not the one vectors.tsv marks chosen.
  std::string rec = record();
  const std::string fall = "side_inputs_fall:B1>Y\tA1=1 A2=0 C1=0";
  rec.replace(rec.find(fall), fall.size(), "side_inputs_fall:B1>Y\tA1=0 A2=0 C1=0");
  auto c = makeCase("disagree", rec, vectorsTsv(), answer({0.30, 0.31, 0.29}, {0.20, 0.19, 0.2001}));
  auto v = checkWorstVectors(c.run, c.prog, 1);
  ASSERT_EQ(v.size(), 2u) << texts(v);
  EXPECT_FALSE(v[0].pass);
  EXPECT_TRUE(has(v[0].measured, "fall chosen 'A1=1 A2=0 C1=0', run record side_inputs_fall:B1>Y 'A1=0 A2=0 C1=0'")) << v[0].text();
  // Another candidate count in the record.
  rec = record();
  rec.replace(rec.find("vectors:B1>Y\t3"), 14, "vectors:B1>Y\t2");
  c = makeCase("disagree_count", rec, vectorsTsv(), answer({0.30, 0.31, 0.29}, {0.20, 0.19, 0.2001}));
  v = checkWorstVectors(c.run, c.prog, 1);
  ASSERT_EQ(v.size(), 2u) << texts(v);
  EXPECT_FALSE(v[0].pass);
  EXPECT_TRUE(has(v[0].measured, "3 candidates, run record vectors:B1>Y 2")) << v[0].text();
}

TEST(CheckWorstVectors, IndependentRunThatFailsOrIsGarbledFails) {
  // No answer: the fake exits 1.
  auto c = makeCase("indep_fails", record(), vectorsTsv(), "");
  auto v = checkWorstVectors(c.run, c.prog, 1);
  ASSERT_EQ(v.size(), 2u) << texts(v);
  EXPECT_FALSE(v[0].pass);
  EXPECT_TRUE(has(v[0].measured, "gbw-independent --vectors exit 1")) << v[0].text();
  // A garbled answer.
  c = makeCase("indep_garbled", record(), vectorsTsv(), "edge\tvector\tpoint\tdelay_ns\nrise\tA1=0 A2=0 C1=0\t0_0\tnan?\n");
  v = checkWorstVectors(c.run, c.prog, 1);
  ASSERT_EQ(v.size(), 2u) << texts(v);
  EXPECT_FALSE(v[1].pass);
  EXPECT_TRUE(has(v[1].measured, "could not run")) << v[1].text();
  // Results of another arc, or another candidate count.
  c = makeCase("indep_other_arc", record(), vectorsTsv(), answer({0.30, 0.31, 0.29}, {0.20, 0.19, 0.2001}, "C1>Y"));
  v = checkWorstVectors(c.run, c.prog, 1);
  ASSERT_EQ(v.size(), 2u) << texts(v);
  EXPECT_FALSE(v[0].pass);
  EXPECT_TRUE(has(v[0].measured, "independent arc C1>Y, run B1>Y")) << v[0].text();
  c = makeCase("indep_other_count", record(), vectorsTsv(), answer({0.30, 0.31, 0.29}, {0.20, 0.19, 0.2001}, "B1>Y", "4"));
  v = checkWorstVectors(c.run, c.prog, 1);
  EXPECT_FALSE(gbw::signoff::allPass(v)) << texts(v);
}

TEST(CheckWorstVectors, SplitArcAsksForItsSense) {
  std::string rec = std::string("key\tvalue\ncell\tsky130_fd_sc_hd__xor2_1\nlibrary\thd\ncorner\ttt\narcs\tB1>Y.neg\nvectors:B1>Y.neg\t3\n") +
                    "side_inputs_rise:B1>Y.neg\tA1=0 A2=1 C1=0\nside_inputs_fall:B1>Y.neg\tA1=1 A2=0 C1=0\n";
  std::string vectors = vectorsTsv();
  for (std::size_t at; (at = vectors.find("B1>Y\t")) != std::string::npos;) vectors.replace(at, 5, "B1>Y.neg\t");
  vectors.erase(vectors.find("A1>Y\trise"), vectors.find("B1>Y.neg") - vectors.find("A1>Y\trise"));
  const auto c = makeCase("split", rec, vectors, answer({0.30, 0.31, 0.29}, {0.20, 0.19, 0.2001}, "B1>Y.neg"));
  const auto v = checkWorstVectors(c.run, c.prog, 1);
  const std::string args = read(c.prog + "/args.log");
  EXPECT_TRUE(has(args, "--related B1 --output Y --sense negative_unate --run-dir " + c.run + "/signoff/vectors/B1-Y.neg")) << args;
  // The results' cell is another cell than this record's: refused, naming the field.
  ASSERT_EQ(v.size(), 2u) << texts(v);
  EXPECT_TRUE(has(v[0].measured, "independent cell sky130_fd_sc_hd__a211oi_1, run sky130_fd_sc_hd__xor2_1")) << v[0].text();
}

TEST(CheckWorstVectors, OneCandidateArcsNeedNoCheckAndMissingCountsFail) {
  const std::string one = "key\tvalue\ncell\tsky130_fd_sc_hd__or4_2\nlibrary\thd\ncorner\ttt\narcs\tA>X B>X\nvectors:A>X\t1\nvectors:B>X\t1\n";
  auto c = makeCase("one_candidate", one, "", "");
  EXPECT_FALSE(gbw::bench::needsWorstVectorCheck(c.run));
  EXPECT_TRUE(checkWorstVectors(c.run, c.prog, 1).empty());
  const std::string missing = "key\tvalue\ncell\tsky130_fd_sc_hd__or4_2\nlibrary\thd\ncorner\ttt\narcs\tA>X B>X\nvectors:A>X\t1\nvectors:B>X\tx\n";
  c = makeCase("missing_count", missing, "", "");
  EXPECT_TRUE(gbw::bench::needsWorstVectorCheck(c.run));
  const auto v = checkWorstVectors(c.run, c.prog, 1);
  ASSERT_EQ(v.size(), 2u) << texts(v);
  EXPECT_FALSE(v[0].pass);
  EXPECT_TRUE(has(v[0].measured, "vectors:B>X 'x' is not a count")) << v[0].text();
  // No run record at all.
  fs::remove(c.run + "/run.tsv");
  EXPECT_TRUE(gbw::bench::needsWorstVectorCheck(c.run));
  const auto r = checkWorstVectors(c.run, c.prog, 1);
  ASSERT_EQ(r.size(), 1u);
  EXPECT_FALSE(r[0].pass);
}
