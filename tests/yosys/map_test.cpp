// Yosys mapping of a small design onto a written library (the GuardbandWatch specification,
// section 12): abc -liberty with the script +strash;map;topo where the library allows it, and
// structural matching (read_liberty functions, extract -map) for a one-cell library. Mapped cell
// names and counts are checked; a library missing or4_2, a garbled or missing library, a missing,
// silent or crashing yosys and wrong expected counts on each side fail. Runs the `yosys` on PATH.
#include <gtest/gtest.h>
#include <sys/stat.h>

#include <filesystem>
#include <string>

#include "core/error.h"
#include "signoff/sta/process.h"
#include "signoff/yosys/yosys.h"

namespace fs = std::filesystem;
using namespace gbw::signoff;
using namespace gbw::signoff::yosys;

namespace {

const std::string kSrc = GBW_SOURCE_DIR;
const std::string kRun = std::string(GBW_RUN_DIR) + "/map";
const std::string kHd = "sky130_fd_sc_hd__";
// The committed one-cell library (hd or4_2 at tt) and the committed whole library at tt, which
// the library-level main job writes (the coordinator commits it).
const std::string kOneCell = kSrc + "/results/sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib";
const std::string kWhole = kSrc + "/results/sky130_fd_sc_hd__tt_025C_1v80.lib";
// Made-up test library: gbw_test_inv, gbw_test_nand2, gbw_test_or4.
const std::string kTestMap = kSrc + "/tests/cases/yosys/gbw_test_map.lib";

std::string runDir(const std::string& name) {
  const std::string d = kRun + "/" + name;
  fs::remove_all(d);
  fs::create_directories(d);
  return d;
}

MapSetup setup(const std::string& lib, MapMethod m, MapDesign d, const std::string& run) {
  MapSetup s;
  s.liberty_path = lib;
  s.method = m;
  s.design = std::move(d);
  s.run_dir = runDir(run);
  return s;
}

std::string replaceAll(std::string t, const std::string& from, const std::string& to) {
  for (std::size_t i = t.find(from); i != std::string::npos; i = t.find(from, i + to.size()))
    t.replace(i, from.size(), to);
  return t;
}

// A copy of the test library whose only 2-input gate is an XOR.
std::string xorLibrary(const std::string& dir) {
  std::string t = readTextFile(kTestMap);
  if (t.find("\"!(A&B)\"") == std::string::npos) throw gbw::Error("test library has no NAND2");
  t = replaceAll(t, "gbw_test_nand2", "gbw_test_xor2");
  t = replaceAll(t, "\"!(A&B)\"", "\"(A&!B) | (!A&B)\"");
  const std::string p = dir + "/gbw_test_map_xor.lib";
  writeTextFile(p, t);
  return p;
}

}  // namespace

// The one-cell library (or4_2 alone, as CI's library): structural matching maps two 4-input ORs
// onto two or4_2.
TEST(YosysMap, OneCellLibraryMapsByStructuralMatching) {
  const MapSetup s = setup(kOneCell, MapMethod::Extract, twoOr4Design(kHd + "or4_2"), "one_cell");
  const Verdict v = checkYosysMap(s);
  EXPECT_EQ(v.gate, "Yosys");
  EXPECT_TRUE(v.pass) << v.text();
  EXPECT_EQ(v.measured, "sky130_fd_sc_hd__or4_2 2") << v.text();
  EXPECT_NE(v.item.find("sky130_fd_sc_hd__or4_2__tt_025C_1v80.lib"), std::string::npos);
  EXPECT_NE(v.item.find("two_or4"), std::string::npos);
  // The library-level choice for this library is the same.
  const MapSetup auto_s = libraryMapSetup(kOneCell, runDir("one_cell_auto"));
  EXPECT_EQ(auto_s.method, MapMethod::Extract);
  EXPECT_EQ(auto_s.design.expected, s.design.expected);
  EXPECT_TRUE(checkYosysMap(auto_s).pass);
}

// ABC refuses the one-cell library (fewer than three function classes).
TEST(YosysMap, AbcOnOneCellLibraryFails) {
  const Verdict v = checkYosysMap(
      setup(kOneCell, MapMethod::Abc, twoOr4Design(kHd + "or4_2"), "one_cell_abc"));
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_NE(v.measured.find("error"), std::string::npos) << v.text();
}

// The whole written library at tt (inv_8, xor2_1, nor4_2, mux2_1, a211oi_1, or4_2): the
// specification's abc mapping of a 4-input OR and an inverter. Fails, naming the file, until the
// library is committed.
TEST(YosysMap, SixCellLibraryAbcMapsOr4AndInverter) {
  ASSERT_TRUE(fs::exists(kWhole)) << "missing file " << kWhole
                                  << " (the library-level main job's library at tt)";
  const MapSetup s = libraryMapSetup(kWhole, runDir("six_cell_abc"));
  EXPECT_EQ(s.method, MapMethod::Abc);
  const Verdict v = checkYosysMap(s);
  EXPECT_TRUE(v.pass) << v.text();
  EXPECT_EQ(v.measured, "sky130_fd_sc_hd__inv_8 1, sky130_fd_sc_hd__or4_2 1") << v.text();
}

// The same library and design by structural matching.
TEST(YosysMap, SixCellLibraryExtractMapsOr4AndInverter) {
  ASSERT_TRUE(fs::exists(kWhole)) << "missing file " << kWhole
                                  << " (the library-level main job's library at tt)";
  const Verdict v = checkYosysMap(setup(kWhole, MapMethod::Extract,
                                        or4InvDesign(kHd + "or4_2", kHd + "inv_8"), "six_cell_ex"));
  EXPECT_TRUE(v.pass) << v.text();
  EXPECT_EQ(v.measured, "sky130_fd_sc_hd__inv_8 1, sky130_fd_sc_hd__or4_2 1") << v.text();
}

// With an inverter and a 2-input NAND beside a 4-input OR, abc maps the OR onto the OR cell and the
// inverter onto the inverter cell.
TEST(YosysMap, AbcMapsTestLibrary) {
  const MapSetup s = setup(kTestMap, MapMethod::Abc, or4InvDesign("gbw_test_or4", "gbw_test_inv"),
                           "abc_test_lib");
  const std::string script = renderMapScript(s);
  EXPECT_NE(script.find("libcache -scl -disable\nabc -liberty "), std::string::npos) << script;
  EXPECT_NE(script.find("-script \"+strash;map;topo\""), std::string::npos) << script;
  const Verdict v = checkYosysMap(s);
  EXPECT_TRUE(v.pass) << v.text();
  EXPECT_EQ(v.measured, "gbw_test_inv 1, gbw_test_or4 1") << v.text();
  // Structural matching gives the same.
  const Verdict e = checkYosysMap(setup(kTestMap, MapMethod::Extract,
                                        or4InvDesign("gbw_test_or4", "gbw_test_inv"), "ex_test_lib"));
  EXPECT_TRUE(e.pass) << e.text();
}

// ABC's map needs a 2-input AND, NAND, OR or NOR: with an XOR as the only 2-input gate it stops.
TEST(YosysMap, AbcStopsWhenTheOnly2InputGateIsAnXor) {
  const std::string dir = runDir("abc_xor_lib");
  const std::string lib = xorLibrary(dir);
  const Verdict v = checkYosysMap(
      setup(lib, MapMethod::Abc, or4InvDesign("gbw_test_or4", "gbw_test_inv"), "abc_xor"));
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_NE(v.measured.find("Could not match both phases"), std::string::npos) << v.text();
  const Verdict e = checkYosysMap(
      setup(lib, MapMethod::Extract, or4InvDesign("gbw_test_or4", "gbw_test_inv"), "ex_xor"));
  EXPECT_TRUE(e.pass) << e.text();
}

// Expected counts one off on each side fail; a missing or extra cell type fails.
TEST(YosysMap, CountsEachSide) {
  for (const long long n : {1LL, 3LL}) {
    MapDesign d = twoOr4Design(kHd + "or4_2");
    d.expected[kHd + "or4_2"] = n;
    const Verdict v = checkYosysMap(setup(kOneCell, MapMethod::Extract, d, "count"));
    EXPECT_FALSE(v.pass) << v.text();
    EXPECT_EQ(v.measured, "sky130_fd_sc_hd__or4_2 2") << v.text();
  }
  MapDesign extra = twoOr4Design(kHd + "or4_2");
  extra.expected["$_OR_"] = 1;
  EXPECT_FALSE(checkYosysMap(setup(kOneCell, MapMethod::Extract, extra, "extra")).pass);
}

// A library without or4_2 fails before Yosys runs, naming the cell; mapped by Yosys anyway, the
// ORs stay generic gates and the counts differ.
TEST(YosysMap, LibraryMissingOr4Fails) {
  const std::string lib = kSrc + "/tests/cases/sta/gbw_test_or2.lib";
  const MapSetup s =
      setup(lib, MapMethod::Extract, or4InvDesign(kHd + "or4_2", kHd + "inv_8"), "no_or4");
  const Verdict v = checkYosysMap(s);
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_NE(v.measured.find("holds no cell sky130_fd_sc_hd__inv_8, sky130_fd_sc_hd__or4_2"),
            std::string::npos)
      << v.text();
  EXPECT_THROW(libraryMapSetup(lib, runDir("no_or4_auto")), gbw::Error);
  // The one-cell library with its cell renamed and made an AND4: nothing matches, Yosys leaves
  // the ORs as generic gates and the counts differ.
  const std::string dir = runDir("renamed");
  const std::string renamed = dir + "/renamed.lib";
  std::string text = replaceAll(readTextFile(kOneCell), "sky130_fd_sc_hd__or4_2", "gbw_test_and4");
  ASSERT_NE(text.find("\"(A) | (B) | (C) | (D)\""), std::string::npos);
  text = replaceAll(text, "\"(A) | (B) | (C) | (D)\"", "\"(A) & (B) & (C) & (D)\"");
  writeTextFile(renamed, text);
  const MapResult r = runYosysMap(
      setup(renamed, MapMethod::Extract, twoOr4Design(kHd + "or4_2"), "renamed_run"));
  EXPECT_EQ(countsText(r.counts), "$_OR_ 6");
}

// A garbled library (cut in the middle of a group) and a missing file fail.
TEST(YosysMap, GarbledOrMissingLibraryFails) {
  const std::string dir = runDir("garbled_lib");
  const std::string text = readTextFile(kOneCell);
  const std::string garbled = dir + "/garbled.lib";
  writeTextFile(garbled, text.substr(0, text.find("function")) + "function : \"(A) | (B\n");
  for (const MapMethod m : {MapMethod::Extract, MapMethod::Abc}) {
    const MapSetup s = setup(garbled, m, twoOr4Design(kHd + "or4_2"), "garbled");
    const Verdict v = checkYosysMap(s);
    EXPECT_FALSE(v.pass) << v.text();
    // Yosys itself stops on it too.
    EXPECT_THROW(runYosysMap(s), gbw::Error);
  }
  const Verdict v = checkYosysMap(setup(dir + "/no_such.lib", MapMethod::Extract,
                                        twoOr4Design(kHd + "or4_2"), "missing"));
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_NE(v.measured.find("does not exist"), std::string::npos) << v.text();
}

TEST(YosysMap, MissingYosysFails) {
  MapSetup s = setup(kOneCell, MapMethod::Extract, twoOr4Design(kHd + "or4_2"), "no_yosys");
  s.yosys_executable = "gbw_no_such_yosys";
  const Verdict v = checkYosysMap(s);
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_NE(v.measured.find("not found"), std::string::npos) << v.text();
}

TEST(YosysMap, SilentWarningOrCrashingYosysFails) {
  for (const char* body : {"exit 0", "kill -SEGV $$", "exit 1",
                           "echo 'Warning: group ignored'; echo '{\"design\": {\"num_cells_by_type\":"
                           " {\"sky130_fd_sc_hd__or4_2\": 2}}}' > map_stat.json"}) {
    MapSetup s = setup(kOneCell, MapMethod::Extract, twoOr4Design(kHd + "or4_2"), "fake");
    const std::string p = s.run_dir + "/fake_yosys";
    writeTextFile(p, std::string("#!/bin/sh\n") + body + "\n");
    chmod(p.c_str(), 0755);
    s.yosys_executable = p;
    const Verdict v = checkYosysMap(s);
    EXPECT_FALSE(v.pass) << body << ": " << v.text();
  }
}

TEST(YosysMapParse, CountsOfTheDesignSection) {
  const std::string json =
      "{ \"modules\": { \"\\\\top\": { \"num_cells_by_type\": { \"x\": 9 } } },\n"
      "  \"design\": { \"num_cells\": 3, \"num_cells_by_type\": {\n"
      "    \"$_OR_\": 1,\n    \"sky130_fd_sc_hd__or4_2\": 2\n  } } }\n";
  const auto c = parseStatCounts(json);
  ASSERT_EQ(c.size(), 2u);
  EXPECT_EQ(c.at("$_OR_"), 1);
  EXPECT_EQ(c.at("sky130_fd_sc_hd__or4_2"), 2);
  EXPECT_EQ(countsText(c), "$_OR_ 1, sky130_fd_sc_hd__or4_2 2");
  EXPECT_TRUE(parseStatCounts("{\"design\": {\"num_cells_by_type\": { }}}").empty());
  EXPECT_THROW(parseStatCounts(replaceAll(json, ": 2", ": 2x")), gbw::Error);
  EXPECT_THROW(parseStatCounts(replaceAll(json, ": 2", ": -2")), gbw::Error);
  EXPECT_THROW(parseStatCounts(json.substr(0, json.find("\"design\""))), gbw::Error);
  EXPECT_THROW(parseStatCounts(json.substr(0, json.size() - 8)), gbw::Error);
  EXPECT_THROW(parseStatCounts(""), gbw::Error);
}
