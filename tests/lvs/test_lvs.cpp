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

// ---- L10 on the netlist file the bench simulated (issue 6, items 3 and 7) ----------------------
//
// netgen's property tolerance for the two devices of the cells: `property "-circuit1 $dev"
// tolerance {w 0.01} {l 0.01}` (and the same for -circuit2) in the MOS transistor block of the
// kit's libs.tech/netgen/sky130A_setup.tcl, which lists sky130_fd_pr__nfet_01v8 and
// sky130_fd_pr__pfet_01v8_hvt. netgen reports the difference against the mean of the two values
// ("w circuit1: 0.42 circuit2: 0.63 (delta=40%, cutoff=1%)": 0.21 / 0.525). The rules below move
// MMN0's 0.42 um width 1.2 % (just past, each side) and 0.8 % (just inside, each side).

namespace {

// The converted netlist with `rules`, written as the bench writes its simulated netlist, into a
// fresh run folder; returns the file's path.
std::string simulatedFile(const std::string& dir, const kit::Netlist& net) {
  const std::string p = dir + "/" + net.cell + ".sp";
  std::ofstream(p, std::ios::binary) << net.spice();
  return p;
}

kit::Netlist or4WithRule(const kit::Kit& k, const std::string& rule_file) {
  return kit::convertCdl(k, CellLibrary::hd, "or4_2",
                         kit::readNetlistRules(std::string(GBW_CASES_DIR) + "/lvs/" + rule_file));
}

}  // namespace

TEST(LvsOnFile, SimulatedNetlistFilePasses) {
  const auto k = theKit();
  const std::string dir = runDir("file_hd_or4_2");
  const std::string path = simulatedFile(dir, kit::convertCdl(k, CellLibrary::hd, "or4_2"));
  const auto v = signoff::lvs::runLvsOnFile(dir + "/lvs", k, CellLibrary::hd, "or4_2", path);
  std::cout << v.text() << "\n";
  EXPECT_TRUE(v.pass) << v.text();
  EXPECT_EQ(v.item, "sky130_fd_sc_hd__or4_2 layout vs simulated netlist sky130_fd_sc_hd__or4_2.sp");
  // netgen was given the file itself, byte for byte.
  EXPECT_EQ(readText(fs::path(dir) / "lvs" / "ref.spice"), readText(path));
}

TEST(LvsOnFile, WidthJustPastTheToleranceFailsOnEachSide) {
  const auto k = theKit();
  for (const char* rule : {"width_scale_mmn0_up_past.rule", "width_scale_mmn0_down_past.rule"}) {
    const std::string dir = runDir(std::string("file_") + rule);
    const auto v = signoff::lvs::runLvsOnFile(dir + "/lvs", k, CellLibrary::hd, "or4_2", simulatedFile(dir, or4WithRule(k, rule)));
    std::cout << v.text() << "\n";
    EXPECT_FALSE(v.pass) << rule << ": " << v.text();
    EXPECT_TRUE(has(v.measured, "with property errors")) << v.text();
    EXPECT_TRUE(has(v.measured, "cutoff=1%")) << v.text();
  }
}

TEST(LvsOnFile, WidthJustInsideTheTolerancePassesOnEachSide) {
  const auto k = theKit();
  for (const char* rule : {"width_scale_mmn0_up_inside.rule", "width_scale_mmn0_down_inside.rule"}) {
    const std::string dir = runDir(std::string("file_") + rule);
    const auto v = signoff::lvs::runLvsOnFile(dir + "/lvs", k, CellLibrary::hd, "or4_2", simulatedFile(dir, or4WithRule(k, rule)));
    std::cout << v.text() << "\n";
    EXPECT_TRUE(v.pass) << rule << ": " << v.text();
  }
}

// A length change: MMN0's length doubled (F13's change, on or4_2's first pull-down nMOS) and
// 1.2 % longer (just past the 1 % tolerance). The netlist rules know only widths, so the test
// changes the converted device in code before writing the file.
TEST(LvsOnFile, LengthChangeFails) {
  const auto k = theKit();
  for (const double f : {2.0, 1.012}) {
    auto net = kit::convertCdl(k, CellLibrary::hd, "or4_2");
    bool found = false;
    for (auto& d : net.devices)
      if (d.cdl_name == "MMN0") {
        d.l *= f;
        found = true;
      }
    ASSERT_TRUE(found);
    const std::string dir = runDir("file_length_" + std::to_string(f));
    const auto v = signoff::lvs::runLvsOnFile(dir + "/lvs", k, CellLibrary::hd, "or4_2", simulatedFile(dir, net));
    std::cout << v.text() << "\n";
    EXPECT_FALSE(v.pass) << f << ": " << v.text();
    EXPECT_TRUE(has(v.measured, "with property errors")) << v.text();
    EXPECT_TRUE(has(v.measured, " l circuit1: 0.15")) << v.text();
  }
}

TEST(LvsOnFile, MissingEmptyOrGarbledFileFailsWithoutRunning) {
  const auto k = theKit();
  const std::string dir = runDir("file_bad");
  auto v = signoff::lvs::runLvsOnFile(dir + "/lvs", k, CellLibrary::hd, "or4_2", dir + "/no_such.sp");
  EXPECT_FALSE(v.pass);
  EXPECT_TRUE(has(v.measured, "not run: the simulated netlist")) << v.text();
  const std::string good = kit::convertCdl(k, CellLibrary::hd, "or4_2").spice();
  const std::pair<std::string, std::string> bad[] = {
      {"", "no .subckt"},
      {good.substr(0, good.rfind(".ends")), "has no .ends"},  // the last line gone
      {good + "XEXTRA a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "unparsed line outside the subcircuit"},
      {"* comment\n.include models.spice\n" + good, "unparsed line outside"},
  };
  for (const auto& [text, why] : bad) {
    const std::string p = dir + "/sky130_fd_sc_hd__or4_2.sp";
    std::ofstream(p, std::ios::binary) << text;
    v = signoff::lvs::runLvsOnFile(dir + "/lvs", k, CellLibrary::hd, "or4_2", p);
    EXPECT_FALSE(v.pass) << why;
    EXPECT_TRUE(has(v.measured, "not run: ")) << v.text();
    EXPECT_TRUE(has(v.measured, why)) << v.text();
  }
}

TEST(SimulatedNetlist, ParsesTheBenchFormat) {
  const std::string text =
      "* a netlist as the bench writes it\n"
      ".subckt sky130_fd_sc_hd__gbw A VGND VNB VPB VPWR Y\n"
      "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28\n"
      "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt\n"
      "+ w=650000u l=150000u\n"
      ".ends sky130_fd_sc_hd__gbw\n";
  const auto n = signoff::lvs::parseSimulatedNetlist(text, "t.sp", "sky130_fd_sc_hd__gbw");
  EXPECT_EQ(n.cell, "sky130_fd_sc_hd__gbw");
  ASSERT_EQ(n.ports.size(), 6u);
  EXPECT_EQ(n.ports[5], "Y");
  ASSERT_EQ(n.devices.size(), 2u);
  EXPECT_DOUBLE_EQ(n.devices[0].sd, 0.28);
  EXPECT_EQ(n.devices[1].model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_NEAR(n.devices[1].w, 0.65, 1e-15);  // 650000u
  EXPECT_NEAR(n.devices[1].l, 0.15, 1e-15);
}

TEST(SimulatedNetlist, GarbledLinesNameTheLine) {
  const std::string head = ".subckt C A Y\n";
  const std::string dev = "XM1 Y A 0 0 nmos w=1 l=1\n";
  const std::pair<std::string, std::string> bad[] = {
      {head + "XM1 Y A 0 nmos w=1 l=1\n.ends\n", "t.sp:2: device XM1 has 4 nodes"},
      {head + "XM1 Y A 0 0 nmos w=1\n.ends\n", "t.sp:2: device XM1 has no l"},
      {head + "XM1 Y A 0 0 nmos w=1 l=x\n.ends\n", "t.sp:2: device XM1: parameter l=x is not a number"},
      {head + "XM1 Y A 0 0 nmos w=1 l=1 w=2\n.ends\n", "parameter w given twice"},
      {head + dev + dev + ".ends\n", "t.sp:3: device XM1 given twice"},
      {head + "R1 Y A 1k\n.ends\n", "t.sp:2: unparsed line"},
      {head + dev + ".ends D\n", "does not end C"},
      {head + dev + ".ends\n.subckt C A Y\n" + dev + ".ends\n", "t.sp:4: a second subcircuit"},
      {".subckt D A Y\n" + dev + ".ends\n", "t.sp:1: subcircuit D, not C"},
      {head + ".ends\n", "holds no device"},
      {"+ w=1\n", "t.sp:1: continuation line"},
      {head + "XM1 Y A 0 0 nmos w=0 l=1\n.ends\n", "w or l not above zero"},
  };
  for (const auto& [text, want] : bad) {
    try {
      signoff::lvs::parseSimulatedNetlist(text, "t.sp", "C");
      ADD_FAILURE() << "read: " << text;
    } catch (const Error& e) {
      EXPECT_TRUE(has(e.what(), want)) << e.what() << "\n(want " << want << ")";
    }
  }
}
