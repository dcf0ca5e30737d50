// Yosys sign-off: read_liberty -lib reads the test library and stat -liberty gives the cell its
// area, to 1e-9 relative; a wrong expected area on each side, a garbled or missing library, a
// missing yosys and damaged statistics fail. Runs the `yosys` on PATH.
#include <gtest/gtest.h>
#include <sys/stat.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "core/error.h"
#include "signoff/sta/process.h"
#include "signoff/yosys/yosys.h"

namespace fs = std::filesystem;
using namespace gbw::signoff;
using namespace gbw::signoff::yosys;

namespace {

const std::string kSrc = GBW_SOURCE_DIR;
const std::string kRun = GBW_RUN_DIR;
constexpr double kArea = 6.2560;  // area of gbw_test_or2 in the test library

AreaSetup or2(const std::string& lib, const std::string& run, double area = kArea) {
  AreaSetup s;
  s.liberty_path = kSrc + "/tests/cases/" + lib;
  s.cell = "gbw_test_or2";
  s.inputs = {"A", "B"};
  s.outputs = {"X"};
  s.expected_area = area;
  s.run_dir = kRun + "/" + run;
  fs::remove_all(s.run_dir);
  return s;
}

}  // namespace

TEST(Yosys, TestLibraryPassesWithItsArea) {
  const Verdict v = checkYosys(or2("sta/gbw_test_or2.lib", "pass"));
  EXPECT_EQ(v.gate, "Yosys");
  EXPECT_TRUE(v.pass) << v.text();
  const AreaResult r = runYosysArea(or2("sta/gbw_test_or2.lib", "pass_area"));
  EXPECT_EQ(r.count, 100000);
  EXPECT_NEAR(r.area(), kArea, 1e-12);
  EXPECT_DOUBLE_EQ(r.one_instance_area, kArea);
}

TEST(Yosys, AreaLimitEachSide) {
  for (const double sign : {1.0, -1.0}) {
    const Verdict past = checkYosys(or2("sta/gbw_test_or2.lib", "past", kArea * (1 + sign * 1.01e-9)));
    EXPECT_FALSE(past.pass) << past.text();
    EXPECT_EQ(past.measured.find("error"), std::string::npos) << past.text();
    const Verdict inside =
        checkYosys(or2("sta/gbw_test_or2.lib", "inside", kArea * (1 + sign * 0.99e-9)));
    EXPECT_TRUE(inside.pass) << inside.text();
  }
}

TEST(Yosys, GarbledLibraryFails) {
  for (const char* lib : {"yosys/gbw_test_or2_garbled.lib", "sta/gbw_test_or2_garbled.lib"}) {
    const Verdict v = checkYosys(or2(lib, "garbled"));
    EXPECT_FALSE(v.pass) << v.text();
    EXPECT_NE(v.measured.find("ERROR"), std::string::npos) << v.text();
  }
}

TEST(Yosys, MissingLibraryFails) {
  const Verdict v = checkYosys(or2("yosys/no_such_library.lib", "missing"));
  EXPECT_FALSE(v.pass) << v.text();
}

TEST(Yosys, CellNotInLibraryFails) {
  AreaSetup s = or2("sta/gbw_test_or2.lib", "no_cell");
  s.cell = "gbw_test_or3";
  const Verdict v = checkYosys(s);
  EXPECT_FALSE(v.pass) << v.text();
}

TEST(Yosys, MissingYosysFails) {
  const AreaSetup s = or2("sta/gbw_test_or2.lib", "no_yosys");
  const char* old = std::getenv("PATH");
  const std::string saved = old ? old : "";
  setenv("PATH", "", 1);
  const Verdict v = checkYosys(s);
  setenv("PATH", saved.c_str(), 1);
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_NE(v.measured.find("not found"), std::string::npos) << v.text();
}

TEST(Yosys, SilentOrCrashingYosysFails) {
  for (const char* body : {"exit 0", "kill -SEGV $$", "echo 'ERROR: x'; exit 0"}) {
    AreaSetup s = or2("sta/gbw_test_or2.lib", "fake");
    fs::create_directories(s.run_dir);
    const std::string p = s.run_dir + "/fake_yosys";
    writeTextFile(p, std::string("#!/bin/sh\n") + body + "\n");
    chmod(p.c_str(), 0755);
    s.yosys_executable = p;
    const Verdict v = checkYosys(s);
    EXPECT_FALSE(v.pass) << body << ": " << v.text();
  }
}

TEST(Yosys, BadExpectedAreaFails) {
  EXPECT_FALSE(checkYosys(or2("sta/gbw_test_or2.lib", "zero", 0.0)).pass);
  EXPECT_FALSE(checkYosys(or2("sta/gbw_test_or2.lib", "nan", std::nan(""))).pass);
}

TEST(YosysParse, ReadsTotalAndOneInstance) {
  const std::string json =
      "{ \"modules\": { \"\\\\gbw_yosys_l0\": { \"num_cells_by_type\": {\n"
      "  \"gbw_test_or2\": { \"count\": \"1\", \"area\": \"6.256000\", \"local_count\": \"1\" }\n"
      "} } },\n"
      "\"design\": { \"num_cells\": { \"count\": \"100000\" }, \"num_cells_by_type\": {\n"
      "  \"gbw_test_or2\": { \"count\": \"100000\", \"area\": \"625600.000063\" } } } }\n";
  const AreaResult r = parseStatJson(json, "gbw_test_or2");
  EXPECT_EQ(r.count, 100000);
  EXPECT_DOUBLE_EQ(r.total_area, 625600.000063);
  EXPECT_DOUBLE_EQ(r.one_instance_area, 6.256);
  EXPECT_THROW(parseStatJson(json, "gbw_other"), gbw::Error);
  std::string bad = json;
  bad.replace(bad.find("625600.000063"), 13, "625600.0x0063");
  EXPECT_THROW(parseStatJson(bad, "gbw_test_or2"), gbw::Error);
  EXPECT_THROW(parseStatJson(json.substr(0, json.find("\"design\"")), "gbw_test_or2"), gbw::Error);
  EXPECT_THROW(parseStatJson("", "gbw_test_or2"), gbw::Error);
}

// The area tolerance is a gating constant: it stands beside the specification's L9 figure
// (header numbers to 1e-9 relative), limits.tsv row L9 header_num_rel.
TEST(YosysArea, ToleranceIsTheL9FigureOfTheLimitsTable) {
  std::ifstream f(std::string(GBW_SOURCE_DIR) + "/tests/fixtures/limits.tsv");
  ASSERT_TRUE(f);
  bool found = false;
  for (std::string line; std::getline(f, line);) {
    std::istringstream is(line);
    std::string id, key, value;
    std::getline(is, id, '\t');
    std::getline(is, key, '\t');
    std::getline(is, value, '\t');
    if (id == "L9" && key == "header_num_rel") {
      EXPECT_EQ(std::stod(value), gbw::signoff::yosys::kAreaRel);
      found = true;
    }
  }
  EXPECT_TRUE(found);
}
