// The four-arc cell and its input pin capacitance on the bench's side (issue 7): the arcs planned
// from a shipped cell, the workers' results aggregated per arc and per pin (every sample present,
// rise and fall kept apart, order of the results of no weight), the pin-capacitance file, and the
// written library (four timing groups; capacitance, rise_capacitance and fall_capacitance in the
// library's own capacitive_load_unit, read back through the project's reader).
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "bench/characterize.h"
#include "bench/signoff.h"
#include "core/error.h"
#include "decks/groups.h"
#include "liberty/axes.h"
#include "liberty/model.h"
#include "spice/worker.h"

using namespace gbw;

namespace {

const char* kCell = "gbw_test_or4";

std::string grid4(const char* name) {
  return std::string("                ") + name +
         " (\"del_1_4_4\") {\n"
         "                    index_1(\"0.01, 0.05, 0.1, 0.5\");\n"
         "                    index_2(\"0.001, 0.005, 0.01, 0.05\");\n"
         "                    values(\"1, 2, 3, 4\", \"5, 6, 7, 8\", \"9, 10, 11, 12\", \"13, 14, 15, 16\");\n"
         "                }\n";
}

// A shipped library of a four-input OR with one timing group per input (B's grid of its own), in
// capacitance unit `cap_unit`.
std::string shippedText(const std::string& cap_unit = "pf") {
  std::string t = "library (\"gbw_test_shipped\") {\n"
                  "    capacitive_load_unit(1.0000000000, \"" + cap_unit + "\");\n"
                  "    time_unit : \"1ns\";\n"
                  "    voltage_unit : \"1V\";\n"
                  "    slew_derate_from_library : 1.0;\n"
                  "    lu_table_template (\"del_1_4_4\") {\n"
                  "        variable_1 : \"input_net_transition\";\n"
                  "        variable_2 : \"total_output_net_capacitance\";\n"
                  "        index_1(\"1, 2, 3, 4\");\n"
                  "        index_2(\"1, 2, 3, 4\");\n"
                  "    }\n"
                  "    cell (\"gbw_test_or4\") {\n"
                  "        area : 8.75;\n";
  for (const char* p : {"A", "B", "C", "D"})
    t += std::string("        pin (\"") + p + "\") {\n            direction : \"input\";\n            capacitance : 0.0014;\n"
         "            rise_capacitance : 0.0015;\n            fall_capacitance : 0.0013;\n        }\n";
  t += "        pin (\"X\") {\n            direction : \"output\";\n            function : \"(A) | (B) | (C) | (D)\";\n";
  for (const char* p : {"A", "B", "C", "D"}) {
    t += std::string("            timing () {\n                related_pin : \"") + p +
         "\";\n                timing_sense : \"positive_unate\";\n                timing_type : \"combinational\";\n";
    for (const char* n : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) t += grid4(n);
    t += "            }\n";
  }
  t += "        }\n    }\n}\n";
  return t;
}

liberty::Library shipped(const std::string& cap_unit = "pf") { return liberty::readLibraryString(shippedText(cap_unit), "shipped"); }

decks::Thresholds thr() { return decks::Thresholds{}; }

// A prepared run of the four arcs, without a kit: what arcTables and pinCaps read of it.
bench::Prepared prepared() {
  bench::Prepared pr;
  pr.shipped = shipped();
  pr.cell = kCell;
  pr.corner = kit::Corner{"tt", "tt", 25, 1.8, "tt_025C_1v80"};
  pr.arcs = bench::planArcs(pr.shipped, kCell, "", "", thr());
  return pr;
}

// Every copy of every arc for `samples` samples: delay = 0.1 + 0.01 k + arc/100 (ns), transition
// 0.05 + 0.001 k; the pin-capacitance copies carry a charge of (1.5 + 0.1 arc) fF x 1.8 V for an
// input rise and -(1.2 + 0.1 arc + 0.01 k) fF x 1.8 V for a fall.
std::vector<spice::PointResult> results(const bench::Prepared& pr, std::size_t samples) {
  std::vector<spice::PointResult> out;
  for (std::size_t k = 0; k < samples; ++k)
    for (const auto& a : pr.arcs)
      for (const auto& c : decks::allCopies(a.spec.slews_ns.size(), a.spec.loads_pf.size(), a.index)) {
        spice::PointResult r{k, c.i, c.j, c.input_rise, 0.1 + 0.01 * static_cast<double>(k) + 0.01 * static_cast<double>(a.index),
                             0.05 + 0.001 * static_cast<double>(k)};
        r.arc = c.arc;
        r.input_rise = c.input_rise;
        if (decks::measuresPinCap(c)) {
          r.has_charge = true;
          const double ff = c.input_rise ? 1.5 + 0.1 * static_cast<double>(a.index)
                                         : -(1.2 + 0.1 * static_cast<double>(a.index) + 0.01 * static_cast<double>(k));
          r.charge_fc = ff * 1.8;
        }
        out.push_back(r);
      }
  return out;
}

std::string tempPath(const std::string& name) { return ::testing::TempDir() + "gbw_pincap_" + std::to_string(getpid()) + "_" + name; }

}  // namespace

// Every timing group of the shipped cell is an arc, in file order, with its only sensitizing
// vector (the other inputs low), its grids and template; copies a0..a3.
TEST(PlanArcs, EveryShippedGroupWithItsSideInputs) {
  const auto arcs = bench::planArcs(shipped(), kCell, "", "", thr());
  ASSERT_EQ(arcs.size(), 4u);
  const char* side[] = {"B=0 C=0 D=0", "A=0 C=0 D=0", "A=0 B=0 D=0", "A=0 B=0 C=0"};
  for (std::size_t k = 0; k < 4; ++k) {
    EXPECT_EQ(arcs[k].index, k);
    EXPECT_EQ(arcs[k].name(), std::string(1, static_cast<char>('A' + k)) + ">X");
    EXPECT_EQ(arcs[k].sideVector(), side[k]);
    EXPECT_EQ(arcs[k].spec.timing_sense, "positive_unate");
    EXPECT_EQ(arcs[k].timing_type, "combinational");
    EXPECT_EQ(arcs[k].template_name, "del_1_4_4");
    EXPECT_EQ(arcs[k].spec.slews_ns, (std::vector<double>{0.01, 0.05, 0.1, 0.5}));
    EXPECT_EQ(arcs[k].spec.loads_pf, (std::vector<double>{0.001, 0.005, 0.01, 0.05}));
  }
  // One arc alone by its related pin; none by an unknown pin.
  const auto c = bench::planArcs(shipped(), kCell, "C", "", thr());
  ASSERT_EQ(c.size(), 1u);
  EXPECT_EQ(c[0].name(), "C>X");
  EXPECT_EQ(c[0].index, 0u);
  EXPECT_EQ(bench::planArcs(shipped(), kCell, "", "X", thr()).size(), 4u);
  EXPECT_THROW(bench::planArcs(shipped(), kCell, "E", "", thr()), Error);
  EXPECT_THROW(bench::planArcs(shipped(), kCell, "", "Y", thr()), Error);
  EXPECT_THROW(bench::planArcs(shipped(), "no_such_cell", "", "", thr()), Error);
  // A group with `when` or of another timing type is refused, naming the arc.
  std::string when = shippedText();
  when.replace(when.find("related_pin : \"C\";"), 18, "related_pin : \"C\"; when : \"!A\";");
  try {
    bench::planArcs(liberty::readLibraryString(when, "when"), kCell, "", "", thr());
    ADD_FAILURE() << "a group with when was planned";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("C>X"), std::string::npos) << e.what();
  }
}

// The workers' results of four arcs give four arcs' tables and four pins' capacitance, the same
// whatever order the results come in.
TEST(Aggregate, FourArcsTablesAndPinCapacitanceInBothOrders) {
  const auto pr = prepared();
  auto res = results(pr, 3);
  for (int order = 0; order < 2; ++order) {
    if (order) std::reverse(res.begin(), res.end());
    const auto tables = bench::arcTables(pr, res, 3);
    ASSERT_EQ(tables.size(), 4u);
    for (std::size_t k = 0; k < 4; ++k) {
      const auto& t = tables[k];
      EXPECT_EQ(t.related_pin, std::string(1, static_cast<char>('A' + k)));
      EXPECT_EQ(t.template_name, "del_1_4_4");
      ASSERT_EQ(t.tables.at("cell_rise").size(), 16u);
      // mean of 0.1 + 0.01 k + arc / 100 over k = 0, 1, 2; sigma 0.01 (n - 1).
      EXPECT_NEAR(t.tables.at("cell_rise")[5], 0.11 + 0.01 * static_cast<double>(k), 1e-12);
      EXPECT_NEAR(t.tables.at("ocv_sigma_cell_fall")[15], 0.01, 1e-12);
      EXPECT_NEAR(t.tables.at("rise_transition")[0], 0.051, 1e-12);
    }
    const auto caps = bench::pinCaps(pr, res, 3);
    ASSERT_EQ(caps.size(), 4u);
    for (std::size_t k = 0; k < 4; ++k) {
      const auto& c = caps[k];
      EXPECT_EQ(c.pin, std::string(1, static_cast<char>('A' + k)));
      EXPECT_EQ(c.arc, c.pin + ">X");
      EXPECT_EQ(c.n, 3u);
      const double a = static_cast<double>(k);
      // Rise from the input-rise copy, fall from the input-fall copy: unequal, never swapped.
      EXPECT_NEAR(c.rise_pf, (1.5 + 0.1 * a) * 1e-3, 1e-15) << c.pin;
      EXPECT_NEAR(c.fall_pf, (1.2 + 0.1 * a + 0.01) * 1e-3, 1e-15) << c.pin;
      EXPECT_NEAR(c.rise_sigma_pf, 0, 1e-15);
      EXPECT_NEAR(c.fall_sigma_pf, 0.01e-3, 1e-15);
      EXPECT_NEAR(c.capacitancePf(), 0.5 * (c.rise_pf + c.fall_pf), 1e-18);
      EXPECT_EQ(c.slew_ns, 0.5);  // slew index 3 of the grid
      EXPECT_EQ(c.load_pf, 0.05);
    }
  }
}

// A sample missing from one arc's grid point, or from one pin's edge, or given twice: an error
// naming the arc or pin; nothing is written from a partial set.
TEST(Aggregate, MissingOrRepeatedSamplesAreErrorsNamingArcAndPin) {
  const auto pr = prepared();
  const auto full = results(pr, 3);
  auto drop = [&](auto pred) {
    std::vector<spice::PointResult> v;
    for (const auto& r : full)
      if (!pred(r)) v.push_back(r);
    return v;
  };
  const auto no_c = drop([](const spice::PointResult& r) { return r.arc == 2 && r.sample == 1 && r.i == 0 && r.j == 2 && r.output_rising; });
  try {
    bench::arcTables(pr, no_c, 3);
    ADD_FAILURE();
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("arc C>X grid point (0, 2) rise: 2 of 3 samples"), std::string::npos) << e.what();
  }
  auto no_charge = full;
  for (auto& r : no_charge)
    if (r.arc == 3 && r.sample == 2 && !r.input_rise && r.has_charge) r.has_charge = false;
  try {
    bench::pinCaps(pr, no_charge, 3);
    ADD_FAILURE();
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("pin D fall capacitance (arc D>X): 2 of 3 samples"), std::string::npos) << e.what();
  }
  auto twice = full;
  twice.push_back(full[7]);
  EXPECT_THROW(bench::arcTables(pr, twice, 3), Error);
  auto charge_twice = full;
  for (const auto& r : full)
    if (r.has_charge && r.arc == 1 && !r.input_rise) {
      charge_twice.push_back(r);
      break;
    }
  ASSERT_EQ(charge_twice.size(), full.size() + 1);
  EXPECT_THROW(bench::pinCaps(pr, charge_twice, 3), Error);
  auto off_point = full;
  off_point[0].has_charge = true;  // a0r0_0 carries no sense source
  EXPECT_THROW(bench::pinCaps(pr, off_point, 3), Error);
  auto other_arc = full;
  other_arc[0].arc = 4;
  EXPECT_THROW(bench::arcTables(pr, other_arc, 3), Error);
}

// The written library of the four arcs: four timing groups with their related pins, template and
// grids; each input pin with capacitance (the mean of rise and fall), rise_capacitance and
// fall_capacitance, read back through the reader; in the library's own capacitive_load_unit (a
// shipped library in fF gets values 1000 times the pF ones); the shipped values never copied.
TEST(WrittenPinCap, FourGroupsAndTheCapacitanceInTheLibrarysUnit) {
  const auto pr = prepared();
  const auto res = results(pr, 3);
  const auto tables = bench::arcTables(pr, res, 3);
  const auto caps = bench::pinCaps(pr, res, 3);
  for (const std::string unit : {"pf", "ff"}) {
    const auto lib = bench::buildLibrary(shipped(unit), tables, caps);
    const auto text = liberty::writeLibraryString(lib, {"test"});
    const auto back = liberty::readLibraryString(text, "written");
    const double scale = unit == "pf" ? 1.0 : 1000.0;
    EXPECT_EQ(liberty::readUnits(back).pf_per_cap_unit, 1.0 / scale);
    const auto* c = back.cell(kCell);
    ASSERT_NE(c, nullptr);
    for (std::size_t k = 0; k < 4; ++k) {
      const auto* p = c->pin(caps[k].pin);
      ASSERT_NE(p, nullptr);
      ASSERT_TRUE(p->capacitance && p->rise_capacitance && p->fall_capacitance) << p->name << "\n" << text;
      EXPECT_NEAR(*p->rise_capacitance, caps[k].rise_pf * scale, 1e-12 * scale) << unit;
      EXPECT_NEAR(*p->fall_capacitance, caps[k].fall_pf * scale, 1e-12 * scale) << unit;
      EXPECT_NEAR(*p->capacitance, caps[k].capacitancePf() * scale, 1e-12 * scale) << unit;
      EXPECT_GT(*p->rise_capacitance, *p->fall_capacitance);  // unequal edges kept apart
      EXPECT_NE(*p->capacitance, 0.0014 * scale);           // not the shipped value
    }
    const auto* x = c->pin("X");
    ASSERT_NE(x, nullptr);
    ASSERT_EQ(x->timing.size(), 4u);
    for (std::size_t k = 0; k < 4; ++k) {
      EXPECT_EQ(x->timing[k].related_pin, std::string(1, static_cast<char>('A' + k)));
      EXPECT_EQ(x->timing[k].timing_sense, "positive_unate");
      EXPECT_EQ(x->timing[k].tables.size(), 8u);
      for (const auto& t : x->timing[k].tables) EXPECT_EQ(t.template_name, "del_1_4_4");
    }
    // The output pin carries no capacitance of its own.
    EXPECT_FALSE(x->capacitance);
  }
  // Without measured capacitance nothing is written on the pins (the shipped values are not copied).
  const auto none = liberty::readLibraryString(liberty::writeLibraryString(bench::buildLibrary(shipped(), tables), {}), "w");
  for (const char* p : {"A", "B", "C", "D"}) EXPECT_FALSE(none.cell(kCell)->pin(p)->capacitance) << p;
  // A capacitance on a pin the cell lacks, or on its output, is refused.
  auto bad = caps;
  bad[0].pin = "Q";
  EXPECT_THROW(bench::buildLibrary(shipped(), tables, bad), Error);
  bad[0].pin = "X";
  EXPECT_THROW(bench::buildLibrary(shipped(), tables, bad), Error);
}

// pincap.tsv (docs/formats.md, "Pin capacitance"): written and
// read back to the last digit; garbled files refused naming the line.
TEST(PinCapFile, WriteReadBackAndGarbledFilesThrow) {
  const auto pr = prepared();
  const auto caps = bench::pinCaps(pr, results(pr, 3), 3);
  const std::string p = tempPath("pincap.tsv");
  bench::writePinCaps(p, caps, {"pin A: shipped 0.0014"});
  std::ifstream in(p);
  std::string text((std::istreambuf_iterator<char>(in)), {});
  EXPECT_NE(text.find("\npin\tedge\tn\tmean_pf\tsigma_pf\tslew_ns\tload_pf\tside_inputs\nA\trise\t3\t"), std::string::npos) << text;
  EXPECT_NE(text.find("\tB=0 C=0 D=0\nA\tfall\t3\t"), std::string::npos) << text;
  EXPECT_NE(text.find("# pin A: shipped 0.0014\n"), std::string::npos) << text;
  const auto back = bench::readPinCaps(p);
  ASSERT_EQ(back.size(), 4u);
  for (std::size_t k = 0; k < 4; ++k) {
    EXPECT_EQ(back[k].pin, caps[k].pin);
    EXPECT_EQ(back[k].n, 3u);
    EXPECT_EQ(back[k].rise_pf, caps[k].rise_pf);
    EXPECT_EQ(back[k].fall_pf, caps[k].fall_pf);
    EXPECT_EQ(back[k].fall_sigma_pf, caps[k].fall_sigma_pf);
    EXPECT_EQ(back[k].slew_ns, caps[k].slew_ns);
    EXPECT_EQ(back[k].load_pf, caps[k].load_pf);
    EXPECT_EQ(back[k].side_rise, caps[k].side_rise);
    EXPECT_EQ(back[k].side_fall, caps[k].side_fall);
  }
  EXPECT_EQ(back[1].side_rise, "A=0 C=0 D=0");
  // A cap without its side inputs is not written.
  {
    auto no_side = caps;
    no_side[0].side_fall.clear();
    EXPECT_THROW(bench::writePinCaps(p, no_side, {}), Error);
  }
  const std::string head = "pin\tedge\tn\tmean_pf\tsigma_pf\tslew_ns\tload_pf\tside_inputs\n";
  const std::string old_head = "pin\tedge\tn\tmean_pf\tsigma_pf\tslew_ns\tload_pf\n";
  // The good file these garble.
  std::ofstream(p) << head + "A\trise\t3\t0.001\t0\t0.1\t0.01\tB=0\nA\tfall\t3\t0.001\t0\t0.1\t0.01\tB=1\n";
  {
    const auto good = bench::readPinCaps(p);
    ASSERT_EQ(good.size(), 1u);
    EXPECT_EQ(good[0].side_rise, "B=0");
    EXPECT_EQ(good[0].side_fall, "B=1");
  }
  for (const std::string& bad : {std::string(""), std::string("A\trise\t3\t0.001\t0\t0.1\t0.01\tB=0\n"), head,
                          head + "A\trise\t3\t0.001\t0\t0.1\t0.01\tB=0\n",
                          head + "A\trise\t3\t0.001\t0\t0.1\t0.01\tB=0\nA\trise\t3\t0.001\t0\t0.1\t0.01\tB=0\nA\tfall\t3\t0.001\t0\t0.1\t0.01\tB=0\n",
                          head + "A\tup\t3\t0.001\t0\t0.1\t0.01\tB=0\n", head + "A\trise\t3\t0.001\t0\t0.1\tB=0\n",
                          head + "A\trise\tthree\t0.001\t0\t0.1\t0.01\tB=0\nA\tfall\t3\t0.001\t0\t0.1\t0.01\tB=0\n",
                          head + "A\trise\t3\t0.001\t0\t0.1\t0.01\tB=0\nA\tfall\t4\t0.001\t0\t0.1\t0.01\tB=0\n",
                          head + "A\trise\t3\t1pF\t0\t0.1\t0.01\tB=0\nA\tfall\t3\t0.001\t0\t0.1\t0.01\tB=0\n",
                          // no side inputs: an empty field, a missing column, the header without it
                          head + "A\trise\t3\t0.001\t0\t0.1\t0.01\t\nA\tfall\t3\t0.001\t0\t0.1\t0.01\tB=0\n",
                          head + "A\trise\t3\t0.001\t0\t0.1\t0.01\nA\tfall\t3\t0.001\t0\t0.1\t0.01\tB=0\n",
                          old_head + "A\trise\t3\t0.001\t0\t0.1\t0.01\nA\tfall\t3\t0.001\t0\t0.1\t0.01\n"}) {
    std::ofstream(p) << bad;
    EXPECT_THROW(bench::readPinCaps(p), Error) << bad;
  }
  std::filesystem::remove(p);
}

// gbw-independent reads the bench's groups per arc: the groups that hold copies of that arc, with
// those copies named r<i>_<j> / f<i>_<j>, their settings kept.
TEST(BenchGroupsOfArc, EachArcsCopiesInTheIndependentChecksNames) {
  decks::GroupPlan g0, g1, g2;
  g0.id = 0;
  g0.copies = {decks::Copy{0, 0, true, 0}, decks::Copy{0, 0, true, 1}, decks::Copy{1, 2, false, 1}};
  g0.setting = {1.5, 1e-4};
  g1.id = 1;
  g1.copies = {decks::Copy{3, 3, false, 2}};
  g1.setting = {4, 1e-5};
  g2.id = 2;
  g2.copies = {decks::Copy{6, 6, true, 0}};
  g2.setting = {6, 1e-4};
  for (auto* g : {&g0, &g1, &g2}) g->tstop_ns = 5;
  const std::string p = tempPath("groups.tsv");
  decks::writeGroups(p, {g0, g1, g2}, "test");
  const std::string a1 = bench::benchGroupsOfArc(p, 1);
  EXPECT_NE(a1.find("group\ttmax_ps\treltol\tcopies\n0\t1.5\t0.0001\tr0_0,f1_2\n"), std::string::npos) << a1;
  EXPECT_EQ(a1.find("\n1\t"), std::string::npos) << a1;
  EXPECT_EQ(a1.find("\n2\t"), std::string::npos) << a1;
  const std::string a0 = bench::benchGroupsOfArc(p, 0);
  EXPECT_NE(a0.find("\n0\t1.5\t0.0001\tr0_0\n2\t6\t0.0001\tr6_6\n"), std::string::npos) << a0;
  const std::string a2 = bench::benchGroupsOfArc(p, 2);
  EXPECT_NE(a2.find("\n1\t4\t"), std::string::npos) << a2;
  EXPECT_NE(a2.find("\tf3_3\n"), std::string::npos) << a2;
  EXPECT_EQ(a2.find("\n0\t"), std::string::npos) << a2;
  EXPECT_THROW(bench::benchGroupsOfArc(p, 3), Error);
  EXPECT_EQ(bench::arcFolder("A>X"), "A-X");
  EXPECT_EQ(bench::arcFolder("TE_B>Z"), "TE_B-Z");
  EXPECT_THROW(bench::arcFolder("a/b"), Error);
  std::filesystem::remove(p);
}
