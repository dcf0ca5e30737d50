// Gate L11 (the GuardbandWatch specification, section 7: input pin capacitance vs the independent
// run, 2 % or 0.05 fF, whichever is larger) on the small cases of tests/cases/pincap (made by
// make_cases.py there; made-up numbers): its limits against limits.tsv, just past the limit on
// each side of each term, the two planted faults of issue 7 (pin capacitance written in fF under a
// pF unit; rise and fall capacitance swapped on a pin where they differ), one pin failing while
// the others pass, missing attributes, pins and results, a run of another sample set, and the
// reader of independent_pincap.tsv on garbled files.
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "core/error.h"
#include "liberty/model.h"
#include "signoff/gates/pincap.h"
#include "signoff/record/run_record.h"

using namespace gbw;
using namespace gbw::signoff;

namespace {

const std::string kCases = std::string(GBW_SOURCE_DIR) + "/tests/cases/pincap";
const std::string kCell = "sky130_fd_sc_hd__or4_2";

std::string readText(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  EXPECT_TRUE(in.good()) << path;
  std::ostringstream s;
  s << in.rdbuf();
  return s.str();
}

std::string replaced(std::string t, const std::string& from, const std::string& to) {
  const auto p = t.find(from);
  EXPECT_NE(p, std::string::npos) << "'" << from << "' not in the case";
  if (p != std::string::npos) t.replace(p, from.size(), to);
  return t;
}

liberty::Library lib(const std::string& name) { return liberty::readLibraryFile(kCases + "/" + name); }
liberty::Library libText(const std::string& text) { return liberty::readLibraryString(text, "case.lib"); }
std::string libCase(const std::string& name) { return readText(kCases + "/" + name); }
std::string indepText() { return readText(kCases + "/independent_pincap.tsv"); }
PinCapResults indep(const std::string& text) { return parsePinCapResults(text, "independent_pincap.tsv"); }
RunRecord record() { return readRunRecord(kCases + "/run.tsv"); }

std::string whatOf(const std::function<void()>& f) {
  try {
    f();
  } catch (const gbw::Error& e) {
    return e.what();
  }
  return "";
}

// item -> pass
std::map<std::string, bool> byItem(const std::vector<Verdict>& v) {
  std::map<std::string, bool> m;
  for (const auto& x : v) {
    EXPECT_EQ(x.gate, "L11") << x.text();
    EXPECT_TRUE(m.emplace(x.item, x.pass).second) << "item twice: " << x.item;
  }
  return m;
}

// The items that failed.
std::vector<std::string> failed(const std::vector<Verdict>& v) {
  std::vector<std::string> out;
  for (const auto& x : v)
    if (!x.pass) out.push_back(x.item);
  return out;
}

std::string all(const std::vector<Verdict>& v) {
  std::string s;
  for (const auto& x : v) s += x.text() + "\n";
  return s;
}

const Verdict* find(const std::vector<Verdict>& v, const std::string& item) {
  for (const auto& x : v)
    if (x.item == item) return &x;
  return nullptr;
}

std::map<std::string, std::string> limits() {
  std::ifstream in(std::string(GBW_SOURCE_DIR) + "/tests/fixtures/limits.tsv");
  EXPECT_TRUE(in.good()) << "tests/fixtures/limits.tsv missing";
  std::map<std::string, std::string> m;
  std::string line;
  std::getline(in, line);
  EXPECT_EQ(line.rfind("id\tkey\tvalue\tunit", 0), 0u) << line;
  while (std::getline(in, line)) {
    std::istringstream f(line);
    std::string id, key, value, unit;
    std::getline(f, id, '\t');
    std::getline(f, key, '\t');
    std::getline(f, value, '\t');
    std::getline(f, unit, '\t');
    if (id == "L11") m[key] = value + " " + unit;
  }
  return m;
}

}  // namespace

TEST(PinCapLimits, L11EqualsTheSpecification) {
  const auto m = limits();
  ASSERT_TRUE(m.count("pin_cap_rel")) << "limits.tsv has no L11 pin_cap_rel";
  ASSERT_TRUE(m.count("pin_cap_abs")) << "limits.tsv has no L11 pin_cap_abs";
  EXPECT_DOUBLE_EQ(kL11PinCapRel, std::stod(m.at("pin_cap_rel")));
  EXPECT_EQ(m.at("pin_cap_rel").substr(m.at("pin_cap_rel").find(' ') + 1), "ratio");
  EXPECT_DOUBLE_EQ(kL11PinCapAbsFf, std::stod(m.at("pin_cap_abs")));
  EXPECT_EQ(m.at("pin_cap_abs").substr(m.at("pin_cap_abs").find(' ') + 1), "fF");
}

// Just past the limit on each side, for the relative term (an independent 5 fF: 2 % is 0.1 fF,
// above the floor) and for the floor (an independent 1 fF: 2 % is 0.02 fF, the floor 0.05 fF).
TEST(PinCapGate, JustPastTheLimitOnEachSideAndEachTerm) {
  struct Case {
    double ind_pf, limit_pf;
  };
  for (const Case& k : {Case{0.005, 0.0001}, Case{0.001, 0.00005}}) {
    const double in = 0.999 * k.limit_pf, out = 1.001 * k.limit_pf;
    for (const double sign : {+1.0, -1.0}) {
      const Verdict pass = gateL11("item", k.ind_pf + sign * in, k.ind_pf);
      const Verdict fail = gateL11("item", k.ind_pf + sign * out, k.ind_pf);
      EXPECT_TRUE(pass.pass) << pass.text();
      EXPECT_FALSE(fail.pass) << fail.text();
      EXPECT_EQ(fail.gate, "L11");
    }
  }
  const Verdict v = gateL11("x", 0.0011, 0.001);
  EXPECT_NE(v.limit.find("2.00 % of the independent value or 0.0500 fF, whichever is larger: 0.0500 fF"),
            std::string::npos)
      << v.limit;
  EXPECT_NE(v.measured.find("|1.1000 fF - 1.0000 fF| = 0.1000 fF"), std::string::npos) << v.measured;
  EXPECT_FALSE(gateL11("x", NAN, 0.001).pass);
  EXPECT_FALSE(gateL11("x", 0.001, NAN).pass);

  // The same through the verdicts of a written library: pin A's rise_capacitance against the
  // independent 1.5 fF (the floor: 0.05 fF) and, with the independent rise set to 5 fF, the
  // relative term (0.1 fF).
  const std::string base = libCase("written.lib");
  const std::string riseA = "rise_capacitance : 0.0015045;";
  auto riseVerdict = [&](const std::string& written, const std::string& indepRise) {
    const auto v = pinCapVerdicts(libText(replaced(base, riseA, "rise_capacitance : " + written + ";")), kCell,
                                  indep(replaced(indepText(), "A\trise\t100\t0.0015\t", "A\trise\t100\t" + indepRise + "\t")),
                                  record());
    const Verdict* r = find(v, kCell + " pin A rise_capacitance");
    EXPECT_NE(r, nullptr) << all(v);
    return r ? r->pass : false;
  };
  EXPECT_TRUE(riseVerdict("0.0015499", "0.0015"));
  EXPECT_FALSE(riseVerdict("0.0015501", "0.0015"));
  EXPECT_TRUE(riseVerdict("0.0014501", "0.0015"));
  EXPECT_FALSE(riseVerdict("0.0014499", "0.0015"));
  EXPECT_TRUE(riseVerdict("0.0050999", "0.005"));
  EXPECT_FALSE(riseVerdict("0.0051001", "0.005"));
  EXPECT_TRUE(riseVerdict("0.0049001", "0.005"));
  EXPECT_FALSE(riseVerdict("0.0048999", "0.005"));
}

TEST(PinCapGate, CorrectLibraryPassesEveryPinAndTerm) {
  const auto v = pinCapVerdicts(lib("written.lib"), kCell, indep(indepText()), record());
  EXPECT_TRUE(allPass(v)) << all(v);
  const auto m = byItem(v);
  EXPECT_EQ(v.size(), 16u) << all(v);
  for (const char* p : {"A", "B", "C", "D"})
    for (const char* t : {"capacitance", "rise_capacitance", "fall_capacitance", "point"})
      EXPECT_TRUE(m.count(kCell + " pin " + p + " " + t)) << p << " " << t << "\n" << all(v);
  // The written value is read in the file's capacitive_load_unit: fF values under a ff unit pass.
  const auto f = pinCapVerdicts(lib("written_ff_unit.lib"), kCell, indep(indepText()), record());
  EXPECT_TRUE(allPass(f)) << all(f);
  EXPECT_EQ(f.size(), 16u);
  // The measured text says both values and how the written one was read.
  const Verdict* a = find(v, kCell + " pin A capacitance");
  ASSERT_NE(a, nullptr);
  EXPECT_NE(a->measured.find("1.4250 fF"), std::string::npos) << a->measured;  // (1.5 + 1.35) / 2
  EXPECT_NE(a->measured.find("capacitive_load_unit"), std::string::npos) << a->measured;
}

// Issue 7, item 2: a planted patch that writes the pin capacitance in fF while the unit is pF.
TEST(PinCapGate, PlantedCapacitanceInFfUnderAPfUnitFails) {
  const auto v = pinCapVerdicts(lib("written_ff_values_pf_unit.lib"), kCell, indep(indepText()), record());
  const auto m = byItem(v);
  for (const char* p : {"A", "B", "C", "D"}) {
    for (const char* t : {"capacitance", "rise_capacitance", "fall_capacitance"})
      EXPECT_FALSE(m.at(kCell + " pin " + p + " " + t)) << p << " " << t << "\n" << all(v);
    EXPECT_TRUE(m.at(kCell + " pin " + p + " point")) << all(v);
  }
  // Caught by the value (1000 times the independent one), not by a reading error.
  const Verdict* a = find(v, kCell + " pin A rise_capacitance");
  ASSERT_NE(a, nullptr);
  EXPECT_NE(a->measured.find("|1504.5000 fF - 1.5000 fF|"), std::string::npos) << a->measured;
}

// Issue 7, item 2: rise and fall capacitance swapped on a pin where they differ (A: 1.5 and 1.35 fF).
TEST(PinCapGate, PlantedRiseFallSwapFails) {
  const auto v = pinCapVerdicts(lib("written_swapped_rise_fall.lib"), kCell, indep(indepText()), record());
  EXPECT_EQ(failed(v), (std::vector<std::string>{kCell + " pin A rise_capacitance", kCell + " pin A fall_capacitance"}))
      << all(v);
  EXPECT_EQ(v.size(), 16u);
}

TEST(PinCapGate, OnePinFailsWhileTheOthersPass) {
  // B's fall 0.08 fF off (past 0.05 fF); its capacitance moves 0.04 fF (inside).
  const std::string t = replaced(libCase("written.lib"), "fall_capacitance : 0.00161483;", "fall_capacitance : 0.00169483;");
  const auto v = pinCapVerdicts(libText(t), kCell, indep(indepText()), record());
  EXPECT_EQ(failed(v), std::vector<std::string>{kCell + " pin B fall_capacitance"}) << all(v);
}

TEST(PinCapGate, MissingAttributePinOrResultFails) {
  const std::string base = libCase("written.lib");
  // A written pin without rise_capacitance.
  {
    const auto v = pinCapVerdicts(libText(replaced(base, "            rise_capacitance : 0.00165495;\n", "")), kCell,
                                  indep(indepText()), record());
    EXPECT_EQ(failed(v), std::vector<std::string>{kCell + " pin C rise_capacitance"}) << all(v);
    EXPECT_NE(find(v, kCell + " pin C rise_capacitance")->measured.find("no rise_capacitance"), std::string::npos);
  }
  // Without capacitance.
  {
    const auto v = pinCapVerdicts(libText(replaced(base, "            capacitance : 0.00153459;\n", "")), kCell,
                                  indep(indepText()), record());
    EXPECT_EQ(failed(v), std::vector<std::string>{kCell + " pin D capacitance"}) << all(v);
  }
  // No independent rows of pin D: its three values and its point fail.
  {
    std::string t = indepText();
    t = replaced(t, "D\trise\t100\t0.00158\t1.58e-05\t0.122474\t0.0124574\n", "");
    t = replaced(t, "D\tfall\t100\t0.00148\t1.48e-05\t0.122474\t0.0124574\n", "");
    const auto v = pinCapVerdicts(lib("written.lib"), kCell, indep(t), record());
    EXPECT_EQ(failed(v), (std::vector<std::string>{kCell + " pin D capacitance", kCell + " pin D rise_capacitance",
                                                   kCell + " pin D fall_capacitance", kCell + " pin D point"}))
        << all(v);
  }
  // Only the fall row of A missing: A's capacitance and fall_capacitance fail, rise passes.
  {
    const std::string t = replaced(indepText(), "A\tfall\t100\t0.00135\t1.35e-05\t0.122474\t0.0124574\n", "");
    const auto v = pinCapVerdicts(lib("written.lib"), kCell, indep(t), record());
    EXPECT_EQ(failed(v), (std::vector<std::string>{kCell + " pin A capacitance", kCell + " pin A fall_capacitance",
                                                   kCell + " pin A point"}))
        << all(v);
  }
  // Independent rows of a pin that the written cell does not have.
  {
    const std::string t = indepText() + "E\trise\t100\t0.0015\t1e-05\t0.122474\t0.0124574\n";
    const auto v = pinCapVerdicts(lib("written.lib"), kCell, indep(t), record());
    EXPECT_EQ(failed(v), std::vector<std::string>{kCell + " pin E"}) << all(v);
  }
  // The written cell without pin D (its rows then belong to no written input).
  {
    std::string t = base;
    const auto b = t.find("        pin (\"D\") {");
    const auto e = t.find("        }\n", b) + 10;
    t.erase(b, e - b);
    const auto v = pinCapVerdicts(libText(t), kCell, indep(indepText()), record());
    EXPECT_EQ(failed(v), std::vector<std::string>{kCell + " pin D"}) << all(v);
  }
  // No such cell; a cell without input pins.
  EXPECT_EQ(failed(pinCapVerdicts(lib("written.lib"), "sky130_fd_sc_hd__nor4_2", indep(indepText()), record())),
            std::vector<std::string>{"sky130_fd_sc_hd__nor4_2 pins"});
  {
    std::string t = base;
    for (int k = 0; k < 4; ++k) t = replaced(t, "direction : \"input\";", "direction : \"inout\";");
    const auto v = pinCapVerdicts(libText(t), kCell, indep(indepText()), record());
    EXPECT_FALSE(allPass(v));
    EXPECT_NE(find(v, kCell + " pins"), nullptr) << all(v);
  }
  // A written file whose capacitive_load_unit cannot be read: every value fails naming it.
  {
    const auto v = pinCapVerdicts(libText(replaced(base, "    capacitive_load_unit(1.0000000000, \"pf\");\n", "")),
                                  kCell, indep(indepText()), record());
    int values = 0;
    for (const auto& x : v)
      if (x.item.find("point") == std::string::npos) {
        ++values;
        EXPECT_FALSE(x.pass) << x.text();
        EXPECT_NE(x.measured.find("capacitive_load_unit"), std::string::npos) << x.text();
      }
    EXPECT_EQ(values, 12);
  }
  // An independent row of another sample count.
  {
    const std::string t = replaced(indepText(), "A\trise\t100\t", "A\trise\t99\t");
    const auto v = pinCapVerdicts(lib("written.lib"), kCell, indep(t), record());
    EXPECT_EQ(failed(v), (std::vector<std::string>{kCell + " pin A capacitance", kCell + " pin A rise_capacitance"}))
        << all(v);
    EXPECT_NE(find(v, kCell + " pin A rise_capacitance")->measured.find("independent rise n 99, run 100"),
              std::string::npos);
  }
}

// The independent rows must be at the written arc's grid point (slew index 3, load index 3).
TEST(PinCapGate, PointOfTheWrittenArc) {
  const std::string t = replaced(indepText(), "B\tfall\t100\t0.00161\t1.61e-05\t0.122474\t",
                                 "B\tfall\t100\t0.00161\t1.61e-05\t0.282311\t");
  const auto v = pinCapVerdicts(lib("written.lib"), kCell, indep(t), record());
  EXPECT_EQ(failed(v), std::vector<std::string>{kCell + " pin B point"}) << all(v);
  // The written arc of C absent: its point cannot be checked and fails.
  std::string l = libCase("written.lib");
  const auto b = l.find("            timing () {\n                related_pin : \"C\";");
  const auto tableEnd = l.find("                }\n", b) + 18;  // the cell_rise group's closing line
  const auto e = l.find("            }\n", tableEnd) + 14;       // the timing group's
  l.erase(b, e - b);
  const auto w = pinCapVerdicts(libText(l), kCell, indep(indepText()), record());
  EXPECT_EQ(failed(w), std::vector<std::string>{kCell + " pin C point"}) << all(w);
}

// Results of another run are refused, naming the field; nothing else is judged.
TEST(PinCapGate, AnotherRunIsRefusedNamingTheField) {
  const std::map<std::string, std::pair<std::string, std::string>> change = {
      {"cell", {"run\tcell\tsky130_fd_sc_hd__or4_2", "run\tcell\tsky130_fd_sc_hd__nor4_2"}},
      {"corner", {"run\tcorner\ttt", "run\tcorner\tss"}},
      {"samples", {"run\tsamples\t100", "run\tsamples\t400"}},
      {"seed", {"run\tseed\t20261217", "run\tseed\t1"}},
      {"sample_set", {"run\tsample_set\tfnv1a64:0123456789abcdef", "run\tsample_set\tfnv1a64:0123456789abcdee"}},
  };
  for (const auto& [field, fromTo] : change) {
    const PinCapResults r = indep(replaced(indepText(), fromTo.first, fromTo.second));
    const auto v = pinCapVerdicts(lib("written.lib"), kCell, r, record());
    EXPECT_EQ(failed(v), std::vector<std::string>{kCell + " independent_pincap " + field}) << all(v);
    EXPECT_EQ(v.size(), 1u) << all(v);
    const std::string w = whatOf([&] { checkPinCapRun(r, pinCapRunOf(record())); });
    EXPECT_NE(w.find("run " + field + " "), std::string::npos) << w;
    EXPECT_NE(w.find("independent_pincap.tsv"), std::string::npos) << w;
  }
  // The same file is accepted.
  EXPECT_EQ(whatOf([&] { checkPinCapRun(indep(indepText()), pinCapRunOf(record())); }), "");
  EXPECT_EQ(whatOf([&] { readPinCapResults(kCases + "/independent_pincap.tsv", pinCapRunOf(record())); }), "");
  // readPinCapResults with the expected run refuses a file of another seed.
  PinCapRun other = pinCapRunOf(record());
  other.seed = "7";
  EXPECT_NE(whatOf([&] { readPinCapResults(kCases + "/independent_pincap.tsv", other); }).find("run seed 20261217"),
            std::string::npos);
  // A run record without a field: failed verdict naming it; pinCapRunOf throws naming it.
  const RunRecord partial = parseRunRecord(replaced(readText(kCases + "/run.tsv"), "seed\t20261217\n", ""), "run.tsv");
  const auto v = pinCapVerdicts(lib("written.lib"), kCell, indep(indepText()), partial);
  EXPECT_EQ(failed(v), std::vector<std::string>{kCell + " independent_pincap seed"}) << all(v);
  EXPECT_NE(whatOf([&] { pinCapRunOf(partial); }).find("seed"), std::string::npos);
}

TEST(PinCapResultsFile, ReadsTheFormat) {
  const PinCapResults r = readPinCapResults(kCases + "/independent_pincap.tsv");
  EXPECT_EQ(r.run.at("cell"), kCell);
  EXPECT_EQ(r.run.at("sample_set"), "fnv1a64:0123456789abcdef");
  ASSERT_EQ(r.rows.size(), 8u);
  const PinCapResultRow* a = r.row("A", "fall");
  ASSERT_NE(a, nullptr);
  EXPECT_EQ(a->n, 100u);
  EXPECT_DOUBLE_EQ(a->mean_pf, 0.00135);
  EXPECT_DOUBLE_EQ(a->sigma_pf, 1.35e-05);
  EXPECT_DOUBLE_EQ(a->slew_ns, 0.122474);
  EXPECT_DOUBLE_EQ(a->load_pf, 0.0124574);
  EXPECT_EQ(a->line, 10);
  EXPECT_EQ(r.row("A", "both"), nullptr);
}

TEST(PinCapResultsFile, GarbledFilesFailNamingFileAndLine) {
  const std::string ok = indepText();
  struct Case {
    std::string text, what;
  };
  const std::vector<Case> cases = {
      {replaced(ok, "pin\tedge\tn\tmean_pf\tsigma_pf\tslew_ns\tload_pf\n", ""), "x.tsv line 8: the header"},
      {replaced(ok, "pin\tedge\tn\tmean_pf", "pin\tedge\tcount\tmean_pf"), "x.tsv line 8: the header"},
      {replaced(ok, "run\tseed\t20261217\n", ""), "x.tsv line 7: no run row 'seed' before the header"},
      {replaced(ok, "run\tcell\tsky130_fd_sc_hd__or4_2\n", ""), "no run row 'cell'"},
      {replaced(ok, "run\tsample_set\tfnv1a64:0123456789abcdef\n", ""), "no run row 'sample_set'"},
      {replaced(ok, "run\tcorner\ttt\n", "run\tcorner\ttt\nrun\tcorner\tss\n"), "x.tsv line 5: run corner given twice"},
      {replaced(ok, "run\tcorner\ttt\n", "run\tcorner\n"), "x.tsv line 4: a run row has 2 fields"},
      {ok + "run\tnote\tlate\n", "x.tsv line 17: a run row after the header"},
      {replaced(ok, "A\tfall\t100\t0.00135\t", "A\tfall\t100\t0.00x35\t"), "x.tsv line 10 pin A fall mean_pf"},
      {replaced(ok, "A\tfall\t100\t0.00135\t1.35e-05\t0.122474\t0.0124574", "A\tfall\t100\t0.00135\t1.35e-05\t0.122474"),
       "x.tsv line 10: 6 fields, expected 7"},
      {replaced(ok, "A\tfall\t", "A\tboth\t"), "x.tsv line 10: edge 'both'"},
      {replaced(ok, "A\tfall\t100\t", "A\tfall\t1e2\t"), "x.tsv line 10 pin A fall n"},
      {replaced(ok, "A\tfall\t100\t", "A\tfall\t1\t"), "x.tsv line 10 pin A fall n: 1 samples"},
      {replaced(ok, "A\tfall\t100\t0.00135\t1.35e-05", "A\tfall\t100\t0.00135\t-1.35e-05"), "sigma_pf -1.35e-05 is negative"},
      {replaced(ok, "A\tfall\t100\t0.00135\t", "A\tfall\t100\t-0.00135\t"), "mean_pf -0.00135 is not > 0"},
      {replaced(ok, "A\tfall\t", "A\trise\t"), "x.tsv line 10: pin A rise given twice"},
      {ok.substr(0, ok.find("A\trise")), "x.tsv: no pin rows"},
      {"", "x.tsv: no run row 'cell'"},
      {"# only comments\n", "x.tsv: no run row 'cell'"},
  };
  for (const auto& k : cases) {
    const std::string w = whatOf([&] { parsePinCapResults(k.text, "x.tsv"); });
    EXPECT_NE(w.find(k.what), std::string::npos) << "expected '" << k.what << "', got '" << w << "'";
  }
  const std::string missing = kCases + "/no-such-independent_pincap.tsv";
  EXPECT_NE(whatOf([&] { readPinCapResults(missing); }).find(missing), std::string::npos);
}
