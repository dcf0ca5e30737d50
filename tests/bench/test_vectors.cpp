// The worst side-input vector on the bench's side (issue 8; the GuardbandWatch specification,
// section 5): the candidate vectors of a group (the sensitizing vectors of its sense, in binary
// count over the side inputs in shipped pin order), the arcs of a related pin with two groups
// (".pos"/".neg"), the pick of the largest mean nominal delay per output edge (ties to the first),
// each input edge's copies at the vector of the output edge they make, vectors.tsv, the written
// group's comments and the pin capacitance's side inputs.
#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <string>
#include <vector>

#include "bench/characterize.h"
#include "bench/plan.h"
#include "core/error.h"
#include "liberty/model.h"
#include "spice/worker.h"

using namespace gbw;

namespace {

const char* kMuxFunction = "(A0&!S) | (A1&S)";
const char* kA211oiFunction = "(!A1&!B1&!C1) | (!A2&!B1&!C1)";
const char* kXorFunction = "(A&!B) | (!A&B)";

std::string texts(const std::vector<bench::SideVector>& v, const std::vector<std::string>& order) {
  std::string out;
  for (const auto& x : v) out += (out.empty() ? "" : " | ") + bench::vectorText(x, order);
  return out;
}

std::string grid4(const char* name) {
  return std::string("                ") + name +
         " (\"del_1_4_4\") {\n"
         "                    index_1(\"0.01, 0.05, 0.1, 0.5\");\n"
         "                    index_2(\"0.001, 0.005, 0.01, 0.05\");\n"
         "                    values(\"1, 2, 3, 4\", \"5, 6, 7, 8\", \"9, 10, 11, 12\", \"13, 14, 15, 16\");\n"
         "                }\n";
}

// A shipped library of one cell: inputs `ins`, output `out` with `function`, and one timing group
// per (related pin, sense) of `groups`, in that order.
std::string cellText(const std::string& cell, const std::vector<std::string>& ins, const std::string& out, const std::string& function,
                     const std::vector<std::pair<std::string, std::string>>& groups) {
  std::string t = "library (\"gbw_test_shipped\") {\n"
                  "    capacitive_load_unit(1.0000000000, \"pf\");\n"
                  "    time_unit : \"1ns\";\n"
                  "    voltage_unit : \"1V\";\n"
                  "    slew_derate_from_library : 1.0;\n"
                  "    lu_table_template (\"del_1_4_4\") {\n"
                  "        variable_1 : \"input_net_transition\";\n"
                  "        variable_2 : \"total_output_net_capacitance\";\n"
                  "        index_1(\"1, 2, 3, 4\");\n"
                  "        index_2(\"1, 2, 3, 4\");\n"
                  "    }\n"
                  "    cell (\"" + cell + "\") {\n"
                  "        area : 8.75;\n";
  for (const auto& p : ins) t += "        pin (\"" + p + "\") {\n            direction : \"input\";\n            capacitance : 0.0014;\n        }\n";
  t += "        pin (\"" + out + "\") {\n            direction : \"output\";\n            function : \"" + function + "\";\n";
  for (const auto& [rel, sense] : groups) {
    t += "            timing () {\n                related_pin : \"" + rel + "\";\n                timing_sense : \"" + sense +
         "\";\n                timing_type : \"combinational\";\n";
    for (const char* n : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) t += grid4(n);
    t += "            }\n";
  }
  t += "        }\n    }\n}\n";
  return t;
}

liberty::Library mux2() {
  return liberty::readLibraryString(cellText("gbw_test_mux2", {"A0", "A1", "S"}, "X", kMuxFunction,
                                             {{"A0", "positive_unate"}, {"A1", "positive_unate"}, {"S", "positive_unate"}, {"S", "negative_unate"}}),
                                    "mux2");
}
liberty::Library a211oi() {
  return liberty::readLibraryString(cellText("gbw_test_a211oi", {"A1", "A2", "B1", "C1"}, "Y", kA211oiFunction,
                                             {{"A1", "negative_unate"}, {"A2", "negative_unate"}, {"B1", "negative_unate"}, {"C1", "negative_unate"}}),
                                    "a211oi");
}

std::string tempPath(const std::string& name) { return ::testing::TempDir() + "gbw_vectors_" + std::to_string(getpid()) + "_" + name; }

// Pilot rows of every copy of `a` at candidate m: delay = base + 0.001 * (i + j) ns for an output
// rise, base + 0.002 for a fall (so that each edge's mean is base + a known offset).
std::vector<bench::PilotRow> rowsOf(const bench::ArcWork& a, std::size_t m, double rise_base, double fall_base) {
  std::vector<bench::PilotRow> out;
  for (const auto& c : decks::allCopies(a.spec.slews_ns.size(), a.spec.loads_pf.size(), a.index)) {
    bench::PilotRow r;
    r.tag = c.tag();
    r.side_inputs = a.candidateText(m);
    const bool out_rise = a.outputRises(c.input_rise);
    r.delay_ns = (out_rise ? rise_base : fall_base) + 0.001 * static_cast<double>(c.i + c.j);
    r.out_start_v = out_rise ? 0.0 : 1.8;
    r.out_end_v = out_rise ? 1.8 : 0.0;
    out.push_back(r);
  }
  return out;
}

}  // namespace

// Candidate vectors of the interfaces' cells: mux2_1 A0 (2: A1 low and high, S low), S (1 per
// group), a211oi_1 B1 (3: A1 A2 in 00, 01, 10, C1 low), A1 (1), xor2_1 A (1 per group), nor4 A (1),
// inv_8 (one vector with no side input: "none").
TEST(CandidateVectors, EnumerationOfTheInterfacesCells) {
  const std::vector<std::string> mux = {"A0", "A1", "S"};
  EXPECT_EQ(texts(bench::candidateVectors(kMuxFunction, "A0", mux, "positive_unate"), {"A1", "S"}), "A1=0 S=0 | A1=1 S=0");
  EXPECT_EQ(texts(bench::candidateVectors(kMuxFunction, "A1", mux, "positive_unate"), {"A0", "S"}), "A0=0 S=1 | A0=1 S=1");
  EXPECT_EQ(texts(bench::candidateVectors(kMuxFunction, "S", mux, "positive_unate"), {"A0", "A1"}), "A0=0 A1=1");
  EXPECT_EQ(texts(bench::candidateVectors(kMuxFunction, "S", mux, "negative_unate"), {"A0", "A1"}), "A0=1 A1=0");
  EXPECT_TRUE(bench::candidateVectors(kMuxFunction, "A0", mux, "negative_unate").empty());
  // Every sensitizing vector of S, both senses, in count order.
  EXPECT_EQ(texts(bench::sensitizingVectors(kMuxFunction, "S", mux), {"A0", "A1"}), "A0=0 A1=1 | A0=1 A1=0");

  const std::vector<std::string> aoi = {"A1", "A2", "B1", "C1"};
  EXPECT_EQ(texts(bench::candidateVectors(kA211oiFunction, "B1", aoi, "negative_unate"), {"A1", "A2", "C1"}),
            "A1=0 A2=0 C1=0 | A1=0 A2=1 C1=0 | A1=1 A2=0 C1=0");
  EXPECT_EQ(texts(bench::candidateVectors(kA211oiFunction, "C1", aoi, "negative_unate"), {"A1", "A2", "B1"}),
            "A1=0 A2=0 B1=0 | A1=0 A2=1 B1=0 | A1=1 A2=0 B1=0");
  EXPECT_EQ(texts(bench::candidateVectors(kA211oiFunction, "A1", aoi, "negative_unate"), {"A2", "B1", "C1"}), "A2=1 B1=0 C1=0");
  EXPECT_TRUE(bench::candidateVectors(kA211oiFunction, "B1", aoi, "positive_unate").empty());

  EXPECT_EQ(texts(bench::candidateVectors(kXorFunction, "A", {"A", "B"}, "positive_unate"), {"B"}), "B=0");
  EXPECT_EQ(texts(bench::candidateVectors(kXorFunction, "A", {"A", "B"}, "negative_unate"), {"B"}), "B=1");
  EXPECT_EQ(texts(bench::candidateVectors(kXorFunction, "B", {"A", "B"}, "positive_unate"), {"A"}), "A=0");

  EXPECT_EQ(texts(bench::candidateVectors("(!A&!B&!C&!D)", "A", {"A", "B", "C", "D"}, "negative_unate"), {"B", "C", "D"}),
            "B=0 C=0 D=0");
  const auto inv = bench::candidateVectors("!A", "A", {"A"}, "negative_unate");
  ASSERT_EQ(inv.size(), 1u);
  EXPECT_EQ(bench::vectorText(inv[0], {}), "none");
  EXPECT_TRUE(bench::candidateVectors("!A", "A", {"A"}, "positive_unate").empty());

  EXPECT_EQ(bench::vectorSense(kMuxFunction, "S", {{"A0", 1}, {"A1", 0}}), "negative_unate");
  EXPECT_EQ(bench::vectorSense(kMuxFunction, "S", {{"A0", 1}, {"A1", 1}}), "");
  EXPECT_THROW(bench::vectorSense(kMuxFunction, "S", {{"A0", 2}, {"A1", 0}}), Error);
  EXPECT_THROW(bench::vectorSense(kMuxFunction, "S", {{"S", 1}}), Error);
  // The text names every side input in the order given, and nothing else.
  EXPECT_EQ(bench::vectorText({{"S", 0}, {"A1", 1}}, {"A1", "S"}), "A1=1 S=0");
  EXPECT_THROW(bench::vectorText({{"S", 0}}, {"A1", "S"}), Error);
  EXPECT_THROW(bench::vectorText({{"S", 0}, {"Q", 1}}, {"S"}), Error);
}

// Every shipped group of mux2 is an arc; S's two groups are S>X.pos and S>X.neg, each with its one
// candidate; A0 and A1 have two candidates each, the first taken on both edges before the pick.
TEST(PlanArcs, EveryGroupOfARelatedPinWithSeveralGroupsNamedBySense) {
  const auto arcs = bench::planArcs(mux2(), "gbw_test_mux2", "", "", decks::Thresholds{});
  ASSERT_EQ(arcs.size(), 4u);
  const char* names[] = {"A0>X", "A1>X", "S>X.pos", "S>X.neg"};
  const std::size_t counts[] = {2, 2, 1, 1};
  for (std::size_t k = 0; k < 4; ++k) {
    EXPECT_EQ(arcs[k].name(), names[k]);
    EXPECT_EQ(arcs[k].index, k);
    EXPECT_EQ(arcs[k].candidates.size(), counts[k]) << names[k];
  }
  EXPECT_EQ(arcs[2].spec.timing_sense, "positive_unate");
  EXPECT_EQ(arcs[3].spec.timing_sense, "negative_unate");
  EXPECT_EQ(arcs[2].sideVector(), "A0=0 A1=1");
  EXPECT_EQ(arcs[3].sideVector(), "A0=1 A1=0");
  EXPECT_EQ(arcs[0].sideVector(), "A1=0 S=0");
  EXPECT_EQ(arcs[0].side_pins, (std::vector<std::string>{"A1", "S"}));
  EXPECT_FALSE(arcs[0].spec.side_inputs_falling.has_value());
  // S alone: both of its groups.
  const auto s = bench::planArcs(mux2(), "gbw_test_mux2", "S", "", decks::Thresholds{});
  ASSERT_EQ(s.size(), 2u);
  EXPECT_EQ(s[1].name(), "S>X.neg");
  // a211oi: one name per pin, B1 with three candidates.
  const auto aoi = bench::planArcs(a211oi(), "gbw_test_a211oi", "", "", decks::Thresholds{});
  ASSERT_EQ(aoi.size(), 4u);
  EXPECT_EQ(aoi[2].name(), "B1>Y");
  EXPECT_EQ(aoi[2].candidates.size(), 3u);
  EXPECT_EQ(aoi[0].candidates.size(), 1u);
  // A group whose sense no vector gives, or two groups of one pin and sense, are refused.
  const auto bad_sense = liberty::readLibraryString(
      cellText("gbw_test_mux2", {"A0", "A1", "S"}, "X", kMuxFunction, {{"A0", "negative_unate"}}), "bad");
  EXPECT_THROW(bench::planArcs(bad_sense, "gbw_test_mux2", "", "", decks::Thresholds{}), Error);
  const auto twice = liberty::readLibraryString(
      cellText("gbw_test_mux2", {"A0", "A1", "S"}, "X", kMuxFunction, {{"S", "positive_unate"}, {"S", "positive_unate"}}), "twice");
  EXPECT_THROW(bench::planArcs(twice, "gbw_test_mux2", "", "", decks::Thresholds{}), Error);
}

// The pick: the largest mean as printed (6 decimals of ns), in both orders; a tie (equal printed
// values) goes to the first candidate; just past the printed digit it does not.
TEST(WorstVector, LargestMeanBothOrdersAndTiesToTheFirst) {
  EXPECT_EQ(bench::worstVector({0.120, 0.125}), 1u);
  EXPECT_EQ(bench::worstVector({0.125, 0.120}), 0u);
  EXPECT_EQ(bench::worstVector({0.1, 0.3, 0.2}), 1u);
  EXPECT_EQ(bench::worstVector({0.2, 0.1, 0.3}), 2u);
  EXPECT_EQ(bench::worstVector({0.5}), 0u);
  // Ties: exactly equal, and equal to the last printed digit.
  EXPECT_EQ(bench::worstVector({0.2, 0.2}), 0u);
  EXPECT_EQ(bench::worstVector({0.1, 0.2, 0.2}), 1u);
  EXPECT_EQ(bench::meanDelayText(0.1234561), "0.123456");
  EXPECT_EQ(bench::meanDelayText(0.1234564), "0.123456");
  EXPECT_EQ(bench::worstVector({0.1234561, 0.1234564}), 0u);
  EXPECT_EQ(bench::worstVector({0.1234564, 0.1234561}), 0u);
  // One printed digit apart: the larger, either order.
  EXPECT_EQ(bench::worstVector({0.123456, 0.123457}), 1u);
  EXPECT_EQ(bench::worstVector({0.123457, 0.123456}), 0u);
  EXPECT_THROW(bench::worstVector({}), Error);
  EXPECT_THROW(bench::worstVector({0.1, std::numeric_limits<double>::quiet_NaN()}), Error);
  EXPECT_THROW(bench::worstVector({std::numeric_limits<double>::infinity(), 0.1}), Error);
}

// pickVectors over pilot rows: per arc and output edge the candidate with the largest mean; the
// copies of each input edge then hold the vector of the output edge they make (positive_unate:
// input rise -> output rise; negative_unate: input rise -> output fall).
TEST(PickVectors, EachOutputEdgeItsWorstAndEachInputEdgeItsOutputEdgesVector) {
  auto arcs = bench::planArcs(mux2(), "gbw_test_mux2", "", "", decks::Thresholds{});
  std::vector<bench::PilotRow> pilot;
  auto add = [&](const std::vector<bench::PilotRow>& r) { pilot.insert(pilot.end(), r.begin(), r.end()); };
  // A0>X: candidate 1 (A1=1) slower on the rise, candidate 0 slower on the fall.
  add(rowsOf(arcs[0], 0, 0.100, 0.210));
  add(rowsOf(arcs[0], 1, 0.110, 0.200));
  // A1>X: candidate 1 slower on both.
  add(rowsOf(arcs[1], 0, 0.100, 0.200));
  add(rowsOf(arcs[1], 1, 0.101, 0.201));
  add(rowsOf(arcs[2], 0, 0.300, 0.300));
  add(rowsOf(arcs[3], 0, 0.300, 0.300));
  auto picked = arcs;
  bench::pickVectors(picked, pilot);
  EXPECT_EQ(picked[0].rise_vector, 1u);
  EXPECT_EQ(picked[0].fall_vector, 0u);
  EXPECT_EQ(picked[0].vectorOf(true), "A1=1 S=0");
  EXPECT_EQ(picked[0].vectorOf(false), "A1=0 S=0");
  EXPECT_EQ(picked[0].sideVector(), "cell_rise A1=1 S=0; cell_fall A1=0 S=0");
  EXPECT_EQ(picked[0].spec.sideInputs(true).at("A1"), 1);   // input rise -> output rise
  EXPECT_EQ(picked[0].spec.sideInputs(false).at("A1"), 0);  // input fall -> output fall
  EXPECT_EQ(picked[0].points, 16u);
  // Means over the 4 x 4 grid: base + 0.001 * mean(i + j) = base + 0.003.
  EXPECT_NEAR(picked[0].mean_rise_ns[1], 0.113, 1e-12);
  EXPECT_NEAR(picked[0].mean_fall_ns[0], 0.213, 1e-12);
  EXPECT_EQ(picked[1].sideVector(), "A0=1 S=1");
  EXPECT_FALSE(picked[1].spec.side_inputs_falling.has_value());
  EXPECT_EQ(picked[3].sideVector(), "A0=1 A1=0");
  // The deck set's pilot rows: each copy at its input edge's vector.
  const auto chosen = bench::chosenPilotRows(picked, pilot);
  EXPECT_EQ(chosen.size(), 4u * 32u);
  for (const auto& r : chosen) {
    const auto c = decks::parseCopy(r.tag);
    if (c.arc == 0) {
      EXPECT_EQ(r.side_inputs, c.input_rise ? "A1=1 S=0" : "A1=0 S=0") << r.tag;
    }
  }
  // The other order of the same means: the other candidates.
  std::vector<bench::PilotRow> swapped;
  auto add2 = [&](const std::vector<bench::PilotRow>& r) { swapped.insert(swapped.end(), r.begin(), r.end()); };
  add2(rowsOf(arcs[0], 0, 0.110, 0.200));
  add2(rowsOf(arcs[0], 1, 0.100, 0.210));
  add2(rowsOf(arcs[1], 0, 0.101, 0.201));
  add2(rowsOf(arcs[1], 1, 0.100, 0.200));
  add2(rowsOf(arcs[2], 0, 0.300, 0.300));
  add2(rowsOf(arcs[3], 0, 0.300, 0.300));
  auto other = arcs;
  bench::pickVectors(other, swapped);
  EXPECT_EQ(other[0].sideVector(), "cell_rise A1=0 S=0; cell_fall A1=1 S=0");
  EXPECT_EQ(other[1].sideVector(), "A0=0 S=1");
  // Equal means: the first candidate on both edges.
  std::vector<bench::PilotRow> tie;
  auto add3 = [&](const std::vector<bench::PilotRow>& r) { tie.insert(tie.end(), r.begin(), r.end()); };
  for (std::size_t k = 0; k < 4; ++k)
    for (std::size_t m = 0; m < arcs[k].candidates.size(); ++m) add3(rowsOf(arcs[k], m, 0.1, 0.2));
  auto tied = arcs;
  bench::pickVectors(tied, tie);
  EXPECT_EQ(tied[0].rise_vector, 0u);
  EXPECT_EQ(tied[0].fall_vector, 0u);
  // Missing, repeated or foreign rows are refused.
  {
    auto a = arcs;
    auto p = pilot;
    p.pop_back();
    EXPECT_THROW(bench::pickVectors(a, p), Error);
    p = pilot;
    p.push_back(pilot.front());
    EXPECT_THROW(bench::pickVectors(a, p), Error);
    p = pilot;
    p.front().side_inputs = "A1=1 S=1";
    EXPECT_THROW(bench::pickVectors(a, p), Error);
    p = pilot;
    p.front().tag = "a7r0_0";
    EXPECT_THROW(bench::pickVectors(a, p), Error);
    // The deck set's rows need every copy at its chosen vector.
    auto q = pilot;
    q.erase(q.begin());  // a0r0_0 at A1=0 S=0 (input rise, whose output rise took A1=1 ... kept)
    EXPECT_NO_THROW(bench::chosenPilotRows(picked, q));
    q.erase(q.begin());  // a0f0_0 at A1=0 S=0: the fall's chosen vector
    EXPECT_THROW(bench::chosenPilotRows(picked, q), Error);
  }
}

// A negative_unate arc of three candidates: the input rise makes the output fall, so the input
// rise's copies hold the cell_fall vector.
TEST(PickVectors, NegativeUnateInputRiseTakesTheFallVector) {
  auto arcs = bench::planArcs(a211oi(), "gbw_test_a211oi", "B1", "", decks::Thresholds{});
  ASSERT_EQ(arcs.size(), 1u);
  std::vector<bench::PilotRow> pilot;
  const double rise[] = {0.30, 0.32, 0.31}, fall[] = {0.12, 0.11, 0.13};
  for (std::size_t m = 0; m < 3; ++m) {
    const auto r = rowsOf(arcs[0], m, rise[m], fall[m]);
    pilot.insert(pilot.end(), r.begin(), r.end());
  }
  bench::pickVectors(arcs, pilot);
  EXPECT_EQ(arcs[0].vectorOf(true), "A1=0 A2=1 C1=0");
  EXPECT_EQ(arcs[0].vectorOf(false), "A1=1 A2=0 C1=0");
  EXPECT_EQ(arcs[0].spec.sideInputs(true).at("A1"), 1);   // input rise -> output fall -> cell_fall's vector
  EXPECT_EQ(arcs[0].spec.sideInputs(false).at("A2"), 1);  // input fall -> output rise -> cell_rise's vector
  EXPECT_EQ(arcs[0].sideVector(), "cell_rise A1=0 A2=1 C1=0; cell_fall A1=1 A2=0 C1=0");
}

// vectors.tsv: one row per arc x output edge x candidate, the chosen marked; read back; garbled
// files refused naming the line.
TEST(VectorsFile, WriteReadBackAndGarbledFilesThrow) {
  auto arcs = bench::planArcs(mux2(), "gbw_test_mux2", "", "", decks::Thresholds{});
  std::vector<bench::PilotRow> pilot;
  for (std::size_t k = 0; k < 4; ++k)
    for (std::size_t m = 0; m < arcs[k].candidates.size(); ++m) {
      const auto r = rowsOf(arcs[k], m, 0.1 + 0.01 * static_cast<double>(m), 0.2 - 0.01 * static_cast<double>(m));
      pilot.insert(pilot.end(), r.begin(), r.end());
    }
  bench::pickVectors(arcs, pilot);
  const std::string p = tempPath("vectors.tsv");
  bench::writeVectors(p, arcs, {"test"});
  const auto rows = bench::readVectors(p);
  ASSERT_EQ(rows.size(), 2u * (2 + 2 + 1 + 1));
  EXPECT_EQ(rows[0].arc, "A0>X");
  EXPECT_EQ(rows[0].edge, "rise");
  EXPECT_EQ(rows[0].vector, "A1=0 S=0");
  EXPECT_FALSE(rows[0].chosen);
  EXPECT_TRUE(rows[1].chosen);
  EXPECT_EQ(rows[1].vector, "A1=1 S=0");
  EXPECT_NEAR(rows[1].mean_delay_ns, 0.113, 1e-9);
  EXPECT_EQ(rows[1].points, 16u);
  EXPECT_EQ(rows[2].edge, "fall");
  EXPECT_TRUE(rows[2].chosen);
  EXPECT_EQ(rows.back().arc, "S>X.neg");
  const std::string head = "arc\tedge\tvector\tmean_delay_ns\tpoints\tchosen\n";
  const std::string good = head + "A>X\trise\tB=0\t0.1\t49\tyes\nA>X\tfall\tB=0\t0.2\t49\tyes\n";
  std::ofstream(p) << good;
  EXPECT_EQ(bench::readVectors(p).size(), 2u);
  for (const std::string& bad :
       {std::string(""), head, std::string("A>X\trise\tB=0\t0.1\t49\tyes\n"), head + "A>X\trise\tB=0\t0.1\t49\tyes\n",
        head + "A>X\trise\tB=0\t0.1\t49\tyes\nA>X\tfall\tB=0\t0.2\t49\tno\n",
        head + "A>X\trise\tB=0\t0.1\t49\tyes\nA>X\trise\tB=1\t0.1\t49\tyes\nA>X\tfall\tB=0\t0.2\t49\tyes\n",
        head + "A>X\trise\tB=0\t0.1\t49\tyes\nA>X\trise\tB=0\t0.1\t49\tno\nA>X\tfall\tB=0\t0.2\t49\tyes\n",
        head + "A>X\tup\tB=0\t0.1\t49\tyes\nA>X\tfall\tB=0\t0.2\t49\tyes\n",
        head + "A>X\trise\tB=0\tfast\t49\tyes\nA>X\tfall\tB=0\t0.2\t49\tyes\n",
        head + "A>X\trise\tB=0\t0.1\t0\tyes\nA>X\tfall\tB=0\t0.2\t49\tyes\n",
        head + "A>X\trise\tB=0\t0.1\t49\tmaybe\nA>X\tfall\tB=0\t0.2\t49\tyes\n",
        head + "A>X\trise\tB=0\t0.1\t49\nA>X\tfall\tB=0\t0.2\t49\tyes\n",
        head + "A>X\trise\t\t0.1\t49\tyes\nA>X\tfall\tB=0\t0.2\t49\tyes\n"}) {
    std::ofstream(p) << bad;
    EXPECT_THROW(bench::readVectors(p), Error) << bad;
  }
  std::filesystem::remove(p);
}

// The written library: S's two groups in shipped order with their senses; a group with several
// candidates names each edge's vector, and every group carries the candidates' means.
TEST(WrittenVectors, CommentsNameEachEdgesVectorAndTheCandidatesMeans) {
  bench::Prepared pr;
  pr.shipped = mux2();
  pr.cell = "gbw_test_mux2";
  pr.corner = kit::Corner{"tt", "tt", 25, 1.8, "tt_025C_1v80"};
  pr.arcs = bench::planArcs(pr.shipped, pr.cell, "", "", decks::Thresholds{});
  std::vector<bench::PilotRow> pilot;
  for (std::size_t k = 0; k < 4; ++k)
    for (std::size_t m = 0; m < pr.arcs[k].candidates.size(); ++m) {
      const auto r = rowsOf(pr.arcs[k], m, 0.1 + 0.01 * static_cast<double>(m), 0.2 - 0.01 * static_cast<double>(m));
      pilot.insert(pilot.end(), r.begin(), r.end());
    }
  bench::pickVectors(pr.arcs, pilot);
  std::vector<spice::PointResult> results;
  for (std::size_t s = 0; s < 2; ++s)
    for (const auto& a : pr.arcs)
      for (const auto& c : decks::allCopies(4, 4, a.index)) {
        spice::PointResult r{s, c.i, c.j, a.outputRises(c.input_rise), 0.1 + 0.01 * static_cast<double>(s), 0.05};
        r.arc = c.arc;
        r.input_rise = c.input_rise;
        results.push_back(r);
      }
  const auto tables = bench::arcTables(pr, results, 2);
  ASSERT_EQ(tables.size(), 4u);
  EXPECT_EQ(tables[2].name(), "S>X.pos");
  EXPECT_EQ(tables[0].side_rise, "A1=1 S=0");
  EXPECT_EQ(tables[0].side_fall, "A1=0 S=0");
  const auto lib = bench::buildLibrary(pr.shipped, tables);
  const liberty::Pin* x = lib.cells.at(0).pin("X");
  ASSERT_NE(x, nullptr);
  ASSERT_EQ(x->timing.size(), 4u);
  EXPECT_EQ(x->timing[2].related_pin, "S");
  EXPECT_EQ(x->timing[2].timing_sense, "positive_unate");
  EXPECT_EQ(x->timing[3].timing_sense, "negative_unate");
  ASSERT_EQ(x->timing[0].comments.size(), 2u);
  EXPECT_EQ(x->timing[0].comments[0].rfind("side inputs: cell_rise A1=1 S=0; cell_fall A1=0 S=0 (per output edge the worst of 2", 0), 0u)
      << x->timing[0].comments[0];
  EXPECT_NE(x->timing[0].comments[1].find("cell_rise A1=0 S=0 0.103000, A1=1 S=0 0.113000 (chosen); cell_fall A1=0 S=0 0.203000 (chosen), "
                                          "A1=1 S=0 0.193000"),
            std::string::npos)
      << x->timing[0].comments[1];
  // A group with one candidate keeps its comment and gains the mean.
  EXPECT_EQ(x->timing[3].comments[0], "side inputs: A0=1 A1=0 (the only sensitizing vector); 2 samples");
  EXPECT_NE(x->timing[3].comments[1].find("cell_rise A0=1 A1=0 0.103000 (chosen)"), std::string::npos) << x->timing[3].comments[1];
  // Read back through the writer and the reader: the comments stay beside their groups.
  const std::string p = tempPath("mux2.lib");
  liberty::writeLibraryFile(p, lib, {"test"});
  const auto back = liberty::readLibraryFile(p);
  const liberty::Pin* bx = back.cells.at(0).pin("X");
  ASSERT_NE(bx, nullptr);
  ASSERT_EQ(bx->timing.size(), 4u);
  EXPECT_EQ(bx->timing[0].comments, x->timing[0].comments);
  std::filesystem::remove(p);
  // The pin capacitance of each pin: measured on its first arc's copies, each at its own vector
  // (A0>X: input rise -> output rise -> A1=1; S: S>X.pos, one vector).
  for (auto& r : results)
    if (r.i == decks::kPinCapSlewIndex && r.j == decks::kPinCapLoadIndex) {
      r.has_charge = true;
      r.charge_fc = r.input_rise ? 2.7 : -2.5;
    }
  const auto caps = bench::pinCaps(pr, results, 2);
  ASSERT_EQ(caps.size(), 3u);
  EXPECT_EQ(caps[0].pin, "A0");
  EXPECT_EQ(caps[0].arc, "A0>X");
  EXPECT_EQ(caps[0].side_rise, "A1=1 S=0");
  EXPECT_EQ(caps[0].side_fall, "A1=0 S=0");
  EXPECT_EQ(caps[2].arc, "S>X.pos");
  EXPECT_EQ(caps[2].side_rise, "A0=0 A1=1");
  EXPECT_EQ(caps[2].side_fall, "A0=0 A1=1");
  const std::string pc = tempPath("pincap.tsv");
  bench::writePinCaps(pc, caps, {});
  const auto cback = bench::readPinCaps(pc);
  EXPECT_EQ(cback[0].side_rise, "A1=1 S=0");
  EXPECT_EQ(cback[0].side_fall, "A1=0 S=0");
  std::filesystem::remove(pc);
}
