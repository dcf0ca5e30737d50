// The sign-off's cell gates (bench/cellgates.h) beside L11's numbers: the --pin-side arguments read
// from the bench's pincap.tsv (its side_inputs column) on good, garbled and missing files, and the
// three-or4_2 path of L12 run for hd or4_2 only.
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "bench/cellgates.h"
#include "core/error.h"

namespace fs = std::filesystem;

namespace {

const std::string kRun = GBW_TEST_RUN_DIR;

std::string writeCase(const std::string& name, const std::string& text) {
  fs::create_directories(kRun);
  const std::string p = kRun + "/" + name;
  std::ofstream(p) << text;
  return p;
}

const std::string kHeader = "# pin capacitance\npin\tedge\tn\tmean_pf\tsigma_pf\tslew_ns\tload_pf\tside_inputs\n";

std::string errorOf(const std::string& text) {
  try {
    gbw::bench::pinSideArgs(writeCase("bad_pincap.tsv", text));
  } catch (const gbw::Error& e) {
    return e.what();
  }
  return "(no error)";
}

bool has(const std::string& s, const std::string& part) { return s.find(part) != std::string::npos; }

}  // namespace

TEST(PinSide, OneArgumentPerPinAndInputEdge) {
  const std::string p = writeCase("pincap.tsv", kHeader +
                                                    "A0\trise\t100\t0.0017\t1e-5\t0.1\t0.01\tA1=0 S=0\n"
                                                    "A0\tfall\t100\t0.0016\t1e-5\t0.1\t0.01\tA1=1 S=0\n"
                                                    "S\trise\t100\t0.0034\t1e-5\t0.1\t0.01\tA0=0 A1=1\n"
                                                    "S\tfall\t100\t0.0033\t1e-5\t0.1\t0.01\tA0=0 A1=1\n");
  const auto a = gbw::bench::pinSideArgs(p);
  const std::vector<std::string> want = {"--pin-side", "A0 rise A1=0 S=0", "--pin-side", "A0 fall A1=1 S=0",
                                         "--pin-side", "S rise A0=0 A1=1", "--pin-side", "S fall A0=0 A1=1"};
  EXPECT_EQ(a, want);
  // A pin without side inputs (inv_8 A): "none".
  const auto n = gbw::bench::pinSideArgs(writeCase("pincap_inv.tsv", kHeader + "A\trise\t100\t0.01\t1e-5\t0.1\t0.01\tnone\n"
                                                                                "A\tfall\t100\t0.01\t1e-5\t0.1\t0.01\tnone\n"));
  EXPECT_EQ(n, (std::vector<std::string>{"--pin-side", "A rise none", "--pin-side", "A fall none"}));
}

TEST(PinSide, GarbledOrMissingFails) {
  const std::string row = "A\trise\t100\t0.01\t1e-5\t0.1\t0.01\tB=0\n";
  const std::string fall = "A\tfall\t100\t0.01\t1e-5\t0.1\t0.01\tB=0\n";
  EXPECT_TRUE(has(errorOf("pin\tedge\tn\tmean_pf\tsigma_pf\tslew_ns\tload_pf\n" + row + fall), "no side_inputs column"));
  EXPECT_TRUE(has(errorOf(row), "no header row"));
  EXPECT_TRUE(has(errorOf(kHeader + "A\trise\t100\t0.01\t1e-5\t0.1\t0.01\t\n" + fall), "side inputs expected"));
  EXPECT_TRUE(has(errorOf(kHeader + "A\tup\t100\t0.01\t1e-5\t0.1\t0.01\tB=0\n" + fall), "side inputs expected"));
  EXPECT_TRUE(has(errorOf(kHeader + row + row + fall), "given twice"));
  EXPECT_TRUE(has(errorOf(kHeader + row), "lacks an edge"));
  EXPECT_TRUE(has(errorOf(kHeader), "no pin rows"));
  EXPECT_THROW(gbw::bench::pinSideArgs(kRun + "/no_such_pincap.tsv"), gbw::Error);
}

// The three-or4_2 path is hd or4_2's; another cell's sign-off runs neither its direct Monte Carlo
// nor OpenSTA (no program folder is needed: nothing is started).
TEST(PathGate, RunsForHdOr4Only) {
  gbw::bench::CellGateSetup s;
  s.library = "hd";
  s.cell_short = "or4_2";
  EXPECT_TRUE(gbw::bench::runsOr4Path(s));
  for (const char* other : {"mux2_1", "nor4_2", "inv_8", "xor2_1", "a211oi_1"}) {
    s.cell_short = other;
    s.cell = std::string("sky130_fd_sc_hd__") + other;
    EXPECT_FALSE(gbw::bench::runsOr4Path(s)) << other;
    s.program_dir = kRun + "/no_programs_here";
    s.sign_dir = kRun + "/sign_" + other;
    EXPECT_TRUE(gbw::bench::pathGates(s).empty()) << other;
    EXPECT_FALSE(fs::exists(s.sign_dir + "/path")) << other;
  }
  s.library = "hdll";
  s.cell_short = "or4_2";
  EXPECT_FALSE(gbw::bench::runsOr4Path(s));
}
