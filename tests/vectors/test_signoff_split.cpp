// Sign-off of split and negative arcs (issue 8): arc names with ".pos"/".neg" where a related pin
// has two groups to the output (hd mux2_1 S>X, xor2_1 A>X and B>X), the group each name finds,
// the sense check (F8sense) on negative-unate arcs (nor4_2, inv_8) and on split arcs, and L1-L3's
// refusal of independent results whose per-edge side inputs or sense are not the run's.
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "bench/signoff.h"
#include "core/error.h"
#include "liberty/model.h"
#include "signoff/record/run_record.h"

using gbw::signoff::parseRunRecord;
using gbw::signoff::Verdict;

namespace {

gbw::liberty::TimingGroup group(const std::string& related, const std::string& sense) {
  gbw::liberty::TimingGroup g;
  g.related_pin = related;
  g.timing_sense = sense;
  g.timing_type = "combinational";
  return g;
}

// A mux2-like cell: A0>X, A1>X positive, S>X positive and negative.
gbw::liberty::Cell mux(const std::string& s_second_sense = "negative_unate") {
  gbw::liberty::Cell c;
  c.name = "sky130_fd_sc_hd__mux2_1";
  gbw::liberty::Pin x;
  x.name = "X";
  x.direction = "output";
  x.timing = {group("A0", "positive_unate"), group("A1", "positive_unate"), group("S", "positive_unate"),
              group("S", s_second_sense)};
  c.pins.push_back(x);
  return c;
}

// An inverter-like or nor-like cell: every arc negative.
gbw::liberty::Cell negativeCell(const std::string& name, const std::vector<std::string>& inputs) {
  gbw::liberty::Cell c;
  c.name = name;
  gbw::liberty::Pin y;
  y.name = "Y";
  y.direction = "output";
  for (const auto& i : inputs) y.timing.push_back(group(i, "negative_unate"));
  c.pins.push_back(y);
  return c;
}

bool has(const std::string& s, const std::string& part) { return s.find(part) != std::string::npos; }

std::string texts(const std::vector<Verdict>& v) {
  std::string s;
  for (const auto& x : v) s += x.text() + "\n";
  return s;
}

}  // namespace

TEST(ArcNames, PartsOfPlainAndSplitNames) {
  auto p = gbw::bench::arcParts("S>X.neg");
  EXPECT_EQ(p.related, "S");
  EXPECT_EQ(p.output, "X");
  EXPECT_EQ(p.sense, "negative_unate");
  p = gbw::bench::arcParts("A>X.pos");
  EXPECT_EQ(p.sense, "positive_unate");
  p = gbw::bench::arcParts("A1>Y");
  EXPECT_EQ(p.output, "Y");
  EXPECT_EQ(p.sense, "");
  for (const char* bad : {"S>X.non", "SX", ">X", "S>", "S>X>Y", "S>.pos"}) EXPECT_THROW(gbw::bench::arcParts(bad), gbw::Error) << bad;
  EXPECT_EQ(gbw::bench::arcFolder("S>X.neg"), "S-X.neg");
}

TEST(ArcNames, EachGroupNamedAndFoundByTheSameRule) {
  const auto c = mux();
  const auto& x = c.pins[0];
  std::vector<std::string> names;
  for (const auto& g : x.timing) names.push_back(gbw::bench::arcNameOf(c, "X", g));
  EXPECT_EQ(names, (std::vector<std::string>{"A0>X", "A1>X", "S>X.pos", "S>X.neg"}));
  for (std::size_t k = 0; k < names.size(); ++k) EXPECT_EQ(gbw::bench::groupOf(&c, names[k]), &x.timing[k]) << names[k];
  // A plain name of a split pin finds nothing (which group?); a suffix of a one-group pin finds
  // its group when the sense agrees.
  EXPECT_EQ(gbw::bench::groupOf(&c, "S>X"), nullptr);
  EXPECT_EQ(gbw::bench::groupOf(&c, "A0>X.pos"), &x.timing[0]);
  EXPECT_EQ(gbw::bench::groupOf(&c, "A0>X.neg"), nullptr);
  EXPECT_EQ(gbw::bench::groupOf(&c, "B>X"), nullptr);
  EXPECT_EQ(gbw::bench::groupOf(&c, "S>Y.pos"), nullptr);
  EXPECT_EQ(gbw::bench::groupOf(nullptr, "S>X.pos"), nullptr);
  // The written cell lacks the negative group: S>X.neg is missing (L9 "every shipped timing group
  // written" fails on it), S>X.pos found.
  auto one = mux();
  one.pins[0].timing.pop_back();
  EXPECT_EQ(gbw::bench::groupOf(&one, "S>X.neg"), nullptr);
  EXPECT_NE(gbw::bench::groupOf(&one, "S>X.pos"), nullptr);
  // Two groups of one sense: neither is the arc's.
  const auto twice = mux("positive_unate");
  EXPECT_EQ(gbw::bench::groupOf(&twice, "S>X.pos"), nullptr);
}

// F8sense on negative-unate cells: nor4_2 (A..D>Y) and inv_8 (A>Y) written negative and simulated
// negative pass; written positive (F8's fault) fails naming both senses.
TEST(SenseCheck, NegativeUnateCells) {
  for (const auto& [name, inputs] : std::vector<std::pair<std::string, std::vector<std::string>>>{
           {"sky130_fd_sc_hd__nor4_2", {"A", "B", "C", "D"}}, {"sky130_fd_sc_hd__inv_8", {"A"}}}) {
    std::string text = "key\tvalue\n";
    for (const auto& i : inputs) text += "observed_sense:" + i + ">Y\tnegative_unate\n";
    const auto rec = parseRunRecord(text, "run.tsv");
    auto c = negativeCell(name, inputs);
    auto v = gbw::bench::senseVerdicts(c, "tt", rec);
    ASSERT_EQ(v.size(), inputs.size());
    EXPECT_TRUE(gbw::signoff::allPass(v)) << texts(v);
    EXPECT_EQ(v[0].item, name + " A>Y tt timing_sense");
    c.pins[0].timing[0].timing_sense = "positive_unate";
    v = gbw::bench::senseVerdicts(c, "tt", rec);
    EXPECT_FALSE(v[0].pass);
    EXPECT_TRUE(has(v[0].measured, "written positive_unate, simulated negative_unate")) << v[0].text();
    for (std::size_t k = 1; k < v.size(); ++k) EXPECT_TRUE(v[k].pass) << v[k].text();
  }
}

// F8sense on a split pin: each group named by its sense and judged against observed_sense of that
// name; a sense flipped on one group gives two groups one name: both fail.
TEST(SenseCheck, SplitArcs) {
  const auto rec = parseRunRecord(
      "key\tvalue\nobserved_sense:A0>X\tpositive_unate\nobserved_sense:A1>X\tpositive_unate\n"
      "observed_sense:S>X.pos\tpositive_unate\nobserved_sense:S>X.neg\tnegative_unate\n",
      "run.tsv");
  auto v = gbw::bench::senseVerdicts(mux(), "tt", rec);
  ASSERT_EQ(v.size(), 4u);
  EXPECT_TRUE(gbw::signoff::allPass(v)) << texts(v);
  EXPECT_EQ(v[3].item, "sky130_fd_sc_hd__mux2_1 S>X.neg tt timing_sense");
  v = gbw::bench::senseVerdicts(mux("positive_unate"), "tt", rec);
  ASSERT_EQ(v.size(), 4u);
  EXPECT_TRUE(v[0].pass && v[1].pass);
  EXPECT_FALSE(v[2].pass);
  EXPECT_FALSE(v[3].pass);
  EXPECT_TRUE(has(v[3].measured, "written positive_unate on 2 of the 2 groups of S>X")) << v[3].text();
  // The bench's simulation of the negative group showed positive: fails that arc.
  const auto other = parseRunRecord(
      "key\tvalue\nobserved_sense:A0>X\tpositive_unate\nobserved_sense:A1>X\tpositive_unate\n"
      "observed_sense:S>X.pos\tpositive_unate\nobserved_sense:S>X.neg\tpositive_unate\n",
      "run.tsv");
  v = gbw::bench::senseVerdicts(mux(), "tt", other);
  EXPECT_TRUE(v[2].pass);
  EXPECT_FALSE(v[3].pass) << v[3].text();
  // No key of the split name (a record naming the pin only): fails.
  const auto plain = parseRunRecord("key\tvalue\nobserved_sense:S>X\tpositive_unate\n", "run.tsv");
  v = gbw::bench::senseVerdicts(mux(), "tt", plain);
  EXPECT_FALSE(v[2].pass);
  EXPECT_TRUE(has(v[2].measured, "no observed_sense:S>X.pos")) << v[2].text();
}

namespace {

const char* kMux = "sky130_fd_sc_hd__mux2_1";

std::string muxRecord(const std::string& extra) {
  return std::string("key\tvalue\ncell\t") + kMux +
         "\ncorner\ttt\narcs\tA0>X A1>X S>X.pos S>X.neg\nsamples\t100\nseed\t20261217\nsample_set\tfnv1a64:0123456789abcdef\n" + extra;
}

gbw::bench::IndependentResults independentOf(const std::string& arc, const std::string& sense, const std::string& rise,
                                             const std::string& fall) {
  gbw::bench::IndependentResults r;
  r.path = "independent.tsv";
  r.run = {{"cell", kMux},          {"arc", arc},
           {"corner", "tt"},        {"samples", "100"},
           {"seed", "20261217"},    {"sample_set", "fnv1a64:0123456789abcdef"},
           {"sense", sense},        {"side_inputs_rise", rise},
           {"side_inputs_fall", fall}};
  return r;
}

}  // namespace

// L1-L3's refusal: the independent run's side inputs per output edge must be the record's, and a
// split arc's sense its suffix's.
TEST(IndependentRun, PerEdgeSideInputsAndSenseOfTheRun) {
  const std::string item = std::string(kMux) + " A0>X tt";
  const auto rec = parseRunRecord(muxRecord("vectors:A0>X\t2\nside_inputs_rise:A0>X\tA1=0 S=0\nside_inputs_fall:A0>X\tA1=1 S=0\n"
                                            "vectors:S>X.neg\t1\nside_inputs_rise:S>X.neg\tA0=1 A1=0\n"
                                            "side_inputs_fall:S>X.neg\tA0=1 A1=0\n"),
                                  "run.tsv");
  auto v = gbw::bench::independentRunVerdicts(item, independentOf("A0>X", "positive_unate", "A1=0 S=0", "A1=1 S=0"), rec, kMux, "A0>X", "tt");
  EXPECT_TRUE(v.empty()) << texts(v);
  // The fall vector swapped for the rise one: refused, naming both.
  v = gbw::bench::independentRunVerdicts(item, independentOf("A0>X", "positive_unate", "A1=0 S=0", "A1=0 S=0"), rec, kMux, "A0>X", "tt");
  ASSERT_EQ(v.size(), 3u) << texts(v);
  EXPECT_EQ(v[0].item, item + " independent side_inputs_fall");
  EXPECT_EQ(v[0].measured, "independent side_inputs_fall A1=0 S=0, run side_inputs_fall:A0>X A1=1 S=0");
  // A row missing from the independent file.
  auto missing = independentOf("A0>X", "positive_unate", "A1=0 S=0", "A1=1 S=0");
  missing.run.erase("side_inputs_rise");
  v = gbw::bench::independentRunVerdicts(item, missing, rec, kMux, "A0>X", "tt");
  ASSERT_EQ(v.size(), 3u) << texts(v);
  EXPECT_EQ(v[0].measured, "independent side_inputs_rise (missing), run side_inputs_rise:A0>X A1=0 S=0");
  // The record names a count but no vectors: refused too.
  const auto bare = parseRunRecord(muxRecord("vectors:A0>X\t2\n"), "run.tsv");
  v = gbw::bench::independentRunVerdicts(item, independentOf("A0>X", "positive_unate", "A1=0 S=0", "A1=1 S=0"), bare, kMux, "A0>X", "tt");
  ASSERT_EQ(v.size(), 6u) << texts(v);
  // A split arc: the independent sense must be the suffix's.
  const std::string neg = std::string(kMux) + " S>X.neg tt";
  v = gbw::bench::independentRunVerdicts(neg, independentOf("S>X.neg", "negative_unate", "A0=1 A1=0", "A0=1 A1=0"), rec, kMux, "S>X.neg", "tt");
  EXPECT_TRUE(v.empty()) << texts(v);
  v = gbw::bench::independentRunVerdicts(neg, independentOf("S>X.neg", "positive_unate", "A0=1 A1=0", "A0=1 A1=0"), rec, kMux, "S>X.neg", "tt");
  ASSERT_EQ(v.size(), 3u) << texts(v);
  EXPECT_EQ(v[0].measured, "independent sense positive_unate, arc S>X.neg negative_unate");
  // The results of the other group of the pin: refused by the arc.
  v = gbw::bench::independentRunVerdicts(neg, independentOf("S>X.pos", "negative_unate", "A0=1 A1=0", "A0=1 A1=0"), rec, kMux, "S>X.neg", "tt");
  ASSERT_FALSE(v.empty());
  EXPECT_EQ(v[0].measured, "independent arc S>X.pos, run S>X.neg");
}
