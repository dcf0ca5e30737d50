// Tests of L10 (the GuardbandWatch specification, sections 2 and 7): unique match with no
// property errors passes; a changed width, a dropped device, a missing layout or tool, a netgen
// crash or output that cannot be read fails.
#include <gtest/gtest.h>

#include <sys/stat.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "core/error.h"
#include "kit/kit.h"
#include "signoff/lvs/lvs.h"

namespace fs = std::filesystem;
using namespace gbw;
using gbw::kit::CellLibrary;

namespace {

kit::Kit theKit() {
  const char* p = std::getenv("PDK_ROOT");
  if (p == nullptr || std::string(p).empty())
    throw std::runtime_error("$PDK_ROOT is not set: the LVS tests need the kit");
  return kit::Kit::find();
}

// A fresh run folder per test, under the build tree.
std::string runDir(const std::string& name) {
  const fs::path d = fs::path(GBW_RUN_DIR) / name;
  fs::remove_all(d);
  fs::create_directories(d);
  return d.string();
}

std::string readText(const fs::path& p) {
  std::ifstream in(p);
  std::ostringstream s;
  s << in.rdbuf();
  return s.str();
}

// A stand-in executable written into the run folder (shell script).
std::string fakeTool(const std::string& dir, const std::string& name, const std::string& body) {
  const fs::path p = fs::path(dir) / name;
  std::ofstream(p) << "#!/bin/sh\n" << body << "\n";
  ::chmod(p.c_str(), 0755);
  return p.string();
}

bool has(const std::string& s, const std::string& part) { return s.find(part) != std::string::npos; }

}  // namespace

TEST(Lvs, HdOr4_2Passes) {
  const auto k = theKit();
  const auto net = kit::convertCdl(k, CellLibrary::hd, "or4_2");
  const std::string dir = runDir("hd_or4_2");
  const auto v = signoff::lvs::runLvs(dir, k, CellLibrary::hd, "or4_2", net);
  EXPECT_EQ(v.gate, "L10");
  std::cout << v.text() << "\n";
  EXPECT_TRUE(v.pass) << v.text();
  EXPECT_EQ(v.measured, "Circuits match uniquely., no property errors") << v.text();
  // The extraction went beside the copy in the run folder.
  EXPECT_TRUE(fs::is_regular_file(fs::path(dir) / "sky130_fd_sc_hd__or4_2.mag"));
  EXPECT_TRUE(fs::is_regular_file(fs::path(dir) / "sky130_fd_sc_hd__or4_2.ext"));
  EXPECT_TRUE(has(readText(fs::path(dir) / "ref.spice"), "XMMIN4_2"));
}

TEST(Lvs, CommittedWidthRuleFailsWithAPropertyError) {
  const auto k = theKit();
  const auto rules =
      kit::readNetlistRules(std::string(GBW_CASES_DIR) + "/lvs/width_scale_mmn0.rule");
  const auto net = kit::convertCdl(k, CellLibrary::hd, "or4_2", rules);
  const auto v = signoff::lvs::runLvs(runDir("hd_or4_2_width"), k, CellLibrary::hd, "or4_2", net);
  std::cout << v.text() << "\n";
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_TRUE(has(v.measured, "with property errors")) << v.text();
  EXPECT_TRUE(has(v.measured, "0.63")) << v.text();  // 0.42 µm × 1.5
}

TEST(Lvs, DroppedDeviceFails) {
  const auto k = theKit();
  auto net = kit::convertCdl(k, CellLibrary::hd, "or4_2");
  // One of the two copies of MMIN4 gone (what a converter that dropped m would write).
  net.devices.erase(std::find_if(net.devices.begin(), net.devices.end(),
                                 [](const kit::Device& d) { return d.name == "XMMIN4_2"; }));
  const auto v = signoff::lvs::runLvs(runDir("hd_or4_2_drop"), k, CellLibrary::hd, "or4_2", net);
  std::cout << v.text() << "\n";
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_FALSE(has(v.measured, "not run")) << v.text();
}

TEST(Lvs, DroppedDeviceWithItsNetFails) {
  const auto k = theKit();
  auto net = kit::convertCdl(k, CellLibrary::hd, "or4_2");
  net.devices.erase(std::find_if(net.devices.begin(), net.devices.end(),
                                 [](const kit::Device& d) { return d.name == "XMMN3"; }));
  const auto v =
      signoff::lvs::runLvs(runDir("hd_or4_2_drop_mmn3"), k, CellLibrary::hd, "or4_2", net);
  std::cout << v.text() << "\n";
  EXPECT_FALSE(v.pass) << v.text();
}

TEST(Lvs, MissingLayoutFails) {
  const auto k = theKit();
  const auto net = kit::convertCdl(k, CellLibrary::hd, "or4_2");
  const std::string dir = runDir("missing_layout");
  signoff::lvs::Options opt;
  opt.layout = dir + "/no_such_layout.mag";
  const auto v = signoff::lvs::runLvs(dir, k, CellLibrary::hd, "or4_2", net, opt);
  std::cout << v.text() << "\n";
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_TRUE(has(v.measured, "no_such_layout.mag")) << v.text();
}

TEST(Lvs, MissingNetgenFails) {
  const auto k = theKit();
  const auto net = kit::convertCdl(k, CellLibrary::hd, "or4_2");
  signoff::lvs::Options opt;
  opt.netgen = "/nonexistent/bin/netgen";
  const auto v = signoff::lvs::runLvs(runDir("bogus_netgen"), k, CellLibrary::hd, "or4_2", net, opt);
  std::cout << v.text() << "\n";
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_TRUE(has(v.measured, "/nonexistent/bin/netgen")) << v.text();
}

TEST(Lvs, EmptyPathFails) {
  const auto k = theKit();
  const auto net = kit::convertCdl(k, CellLibrary::hd, "or4_2");
  const char* old = std::getenv("PATH");
  const std::string saved = old ? old : "";
  ::setenv("PATH", "", 1);
  const auto v = signoff::lvs::runLvs(runDir("empty_path"), k, CellLibrary::hd, "or4_2", net);
  ::setenv("PATH", saved.c_str(), 1);
  std::cout << v.text() << "\n";
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_TRUE(has(v.measured, "not found")) << v.text();
}

TEST(Lvs, NetgenCrashFails) {
  const auto k = theKit();
  const auto net = kit::convertCdl(k, CellLibrary::hd, "or4_2");
  const std::string dir = runDir("netgen_crash");
  signoff::lvs::Options opt;
  // Prints the passing words, then dies by a signal.
  opt.netgen = fakeTool(dir, "netgen_crash",
                        "echo 'Final result: Circuits match uniquely.'; echo 'LVS Done.'; "
                        "kill -SEGV $$");
  const auto v = signoff::lvs::runLvs(dir, k, CellLibrary::hd, "or4_2", net, opt);
  std::cout << v.text() << "\n";
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_TRUE(has(v.measured, "signal")) << v.text();
}

TEST(Lvs, NetgenWithoutReportFails) {
  const auto k = theKit();
  const auto net = kit::convertCdl(k, CellLibrary::hd, "or4_2");
  const std::string dir = runDir("netgen_noreport");
  signoff::lvs::Options opt;
  opt.netgen = fakeTool(dir, "netgen_noreport",
                        "echo 'Final result: Circuits match uniquely.'; echo 'LVS Done.'");
  const auto v = signoff::lvs::runLvs(dir, k, CellLibrary::hd, "or4_2", net, opt);
  std::cout << v.text() << "\n";
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_TRUE(has(v.measured, "no report")) << v.text();
}

TEST(Lvs, NetgenOutputNotUnderstoodFails) {
  const auto k = theKit();
  const auto net = kit::convertCdl(k, CellLibrary::hd, "or4_2");
  const std::string dir = runDir("netgen_garbled");
  signoff::lvs::Options opt;
  // Exits 0 and writes a report, but says nothing netgen would say at the end of an LVS.
  opt.netgen = fakeTool(dir, "netgen_garbled",
                        "echo 'Circuits match uniquely.' > \"$6\"; echo 'Circuits match uniquely.'");
  const auto v = signoff::lvs::runLvs(dir, k, CellLibrary::hd, "or4_2", net, opt);
  std::cout << v.text() << "\n";
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_TRUE(has(v.measured, "not understood")) << v.text();
}

TEST(Lvs, MagicWritingNothingFails) {
  const auto k = theKit();
  const auto net = kit::convertCdl(k, CellLibrary::hd, "or4_2");
  const std::string dir = runDir("magic_silent");
  signoff::lvs::Options opt;
  opt.magic = fakeTool(dir, "magic_silent", "echo GBW_MAGIC_DONE");
  const auto v = signoff::lvs::runLvs(dir, k, CellLibrary::hd, "or4_2", net, opt);
  std::cout << v.text() << "\n";
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_TRUE(has(v.measured, "Magic wrote no")) << v.text();
}

TEST(Lvs, WrongCellNetlistIsNotRun) {
  const auto k = theKit();
  const auto net = kit::convertCdl(k, CellLibrary::hd, "nor4_2");
  const auto v = signoff::lvs::runLvs(runDir("wrong_cell"), k, CellLibrary::hd, "or4_2", net);
  std::cout << v.text() << "\n";
  EXPECT_FALSE(v.pass) << v.text();
}

// netgen's own words, as its sky130A setup printed them on the kit's hd or4_2.
TEST(NetgenParse, FinalResultAndPropertyErrors) {
  const std::string ok_out = "Final result: \nCircuits match uniquely.\n.\nLVS Done.\n";
  const std::string ok_rep = "Netlists match uniquely.\nFinal result: Circuits match uniquely.\n";
  auto r = signoff::lvs::parseNetgenOutput(ok_out, ok_rep);
  EXPECT_TRUE(r.finished && r.unique_match && !r.property_errors) << r.final_result;

  const std::string bad_out = "Final result: \nCircuits match uniquely.\nProperty errors were "
                              "found.\n\nLVS Done.\n";
  const std::string bad_rep =
      "Netlists match uniquely with property errors.\nsky130_fd_pr__nfet_01v8:11 vs. "
      "sky130_fd_pr__nfet_01v8:MMN0:\n w circuit1: 0.42   circuit2: 0.63   (delta=40%, "
      "cutoff=1%)\nFinal result: Circuits match uniquely.\n";
  r = signoff::lvs::parseNetgenOutput(bad_out, bad_rep);
  EXPECT_TRUE(r.unique_match);
  EXPECT_TRUE(r.property_errors);
  EXPECT_TRUE(has(r.detail, "circuit2: 0.63")) << r.detail;
  // The property error only in the report still counts.
  r = signoff::lvs::parseNetgenOutput(ok_out, bad_rep);
  EXPECT_TRUE(r.property_errors);

  r = signoff::lvs::parseNetgenOutput("Final result: \nTop level cell failed pin matching.\n\nLVS "
                                      "Done.\n",
                                      "");
  EXPECT_FALSE(r.unique_match);
  EXPECT_EQ(r.final_result, "Top level cell failed pin matching.");
  r = signoff::lvs::parseNetgenOutput("Final result: Netlists do not match.\nLVS Done.\n", "");
  EXPECT_FALSE(r.unique_match);
  r = signoff::lvs::parseNetgenOutput("", "");
  EXPECT_FALSE(r.finished || r.final_result_seen || r.unique_match);
  r = signoff::lvs::parseNetgenOutput("Error in SPICE file read: No file ref.spice\n", "");
  EXPECT_FALSE(r.final_result_seen);
  EXPECT_TRUE(has(r.detail, "No file ref.spice"));
}

TEST(Lvs, HdllOr4_2) {
  const auto k = theKit();
  const auto net = kit::convertCdl(k, CellLibrary::hdll, "or4_2");
  const std::string dir = runDir("hdll_or4_2");
  const auto v = signoff::lvs::runLvs(dir, k, CellLibrary::hdll, "or4_2", net);
  std::cout << v.text() << "\n";
  std::cout << v.text() << "\n";
  EXPECT_TRUE(v.pass) << v.text();
  EXPECT_TRUE(fs::is_regular_file(fs::path(dir) / "sky130_fd_sc_hdll__or4_2.ext"));
}

TEST(Lvs, HdllOneCopyOfAnUnfoldedDeviceDroppedFails) {
  const auto k = theKit();
  auto net = kit::convertCdl(k, CellLibrary::hdll, "or4_2");
  // What a converter that ignored m would write: one MMIN4 and one MMIP4 where the layout has two.
  for (const char* gone : {"XMMIN4_2", "XMMIP4_2"})
    net.devices.erase(std::find_if(net.devices.begin(), net.devices.end(),
                                   [&](const kit::Device& d) { return d.name == gone; }));
  const auto v =
      signoff::lvs::runLvs(runDir("hdll_or4_2_drop"), k, CellLibrary::hdll, "or4_2", net);
  std::cout << v.text() << "\n";
  EXPECT_FALSE(v.pass) << v.text();
}

TEST(Lvs, PortWithoutALayoutLabelFails) {
  const auto k = theKit();
  auto net = kit::convertCdl(k, CellLibrary::hdll, "or4_2");
  net.ports.push_back("ZZ");
  const auto v =
      signoff::lvs::runLvs(runDir("hdll_or4_2_port_zz"), k, CellLibrary::hdll, "or4_2", net);
  std::cout << v.text() << "\n";
  EXPECT_FALSE(v.pass) << v.text();
  EXPECT_TRUE(has(v.measured, "ZZ")) << v.text();
}

namespace {
const char* const kCells[] = {"or4_2", "nor4_2", "mux2_1", "a211oi_1", "ebufn_2", "xor2_1", "inv_8"};
}

TEST(Lvs, EveryCellOfTheSetPassesInBothLibraries) {
  const auto k = theKit();
  std::vector<signoff::Verdict> all;
  for (auto lib : {CellLibrary::hd, CellLibrary::hdll})
    for (const char* cell : kCells) {
      const auto net = kit::convertCdl(k, lib, cell);
      all.push_back(signoff::lvs::runLvs(runDir("set_" + kit::libraryName(lib) + "_" + cell), k,
                                         lib, cell, net));
      std::cout << all.back().text() << "\n";
      EXPECT_TRUE(all.back().pass) << all.back().text();
    }
  EXPECT_EQ(all.size(), 14u);
  EXPECT_TRUE(signoff::allPass(all));
}

TEST(Lvs, OnePlantedFailureAmongTheHdSetIsTheOnlyFailure) {
  const auto k = theKit();
  const auto rules =
      kit::readNetlistRules(std::string(GBW_CASES_DIR) + "/lvs/width_scale_mmn0.rule");
  std::vector<signoff::Verdict> all;
  for (const char* cell : kCells) {
    const bool planted = std::string(cell) == "or4_2";
    const auto net = kit::convertCdl(k, CellLibrary::hd, cell,
                                     planted ? rules : std::vector<kit::NetlistRule>{});
    all.push_back(
        signoff::lvs::runLvs(runDir(std::string("plant_") + cell), k, CellLibrary::hd, cell, net));
    EXPECT_EQ(all.back().pass, !planted) << all.back().text();
  }
  EXPECT_FALSE(signoff::allPass(all));
}
