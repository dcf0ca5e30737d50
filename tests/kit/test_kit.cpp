// Tests of the kit: found through $PDK_ROOT, the corner table of the GuardbandWatch specification,
// section 3, and the CDL converter of section 2.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "core/error.h"
#include "kit/kit.h"

namespace fs = std::filesystem;
using namespace gbw::kit;

namespace {

std::string pdkRoot() {
  const char* p = std::getenv("PDK_ROOT");
  if (p == nullptr || std::string(p).empty())
    throw std::runtime_error("$PDK_ROOT is not set: the kit tests need the kit");
  return p;
}

std::string readText(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::ostringstream s;
  s << in.rdbuf();
  return s.str();
}

std::string casePath(const std::string& name) { return std::string(GBW_CASES_DIR) + "/kit/" + name; }

// The message of the gbw::Error that f throws; fails the test if it throws none.
template <class F>
std::string errorOf(F f) {
  try {
    f();
  } catch (const gbw::Error& e) {
    return e.what();
  }
  ADD_FAILURE() << "expected gbw::Error";
  return "";
}

bool endsWith(const std::string& s, const std::string& tail) {
  return s.size() >= tail.size() && s.compare(s.size() - tail.size(), tail.size(), tail) == 0;
}

// Device instances of one subcircuit in the kit's hd SPICE netlist: (model, w µm, l µm) each.
std::multiset<std::tuple<std::string, double, double>> kitSpiceDevices(const Kit& kit,
                                                                       const std::string& full) {
  const std::string path =
      kit.root() + "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::multiset<std::tuple<std::string, double, double>> out;
  std::string line;
  bool inside = false, found = false;
  auto um = [](const std::string& v) {
    // The kit's SPICE netlist writes sizes as e.g. 650000u (scaled by .option scale=1.0u).
    if (v.empty() || v.back() != 'u') throw std::runtime_error("unexpected size " + v);
    return std::stod(v.substr(0, v.size() - 1)) * 1e-6;
  };
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    std::vector<std::string> t;
    for (std::string w; ls >> w;) t.push_back(w);
    if (t.empty()) continue;
    if (t[0] == ".subckt" && t.size() > 1 && t[1] == full) inside = found = true;
    else if (inside && t[0] == ".ends") inside = false;
    else if (inside && t[0][0] == 'X') {
      double w = -1, l = -1;
      for (const auto& kv : t) {
        if (kv.rfind("w=", 0) == 0) w = um(kv.substr(2));
        if (kv.rfind("l=", 0) == 0) l = um(kv.substr(2));
      }
      out.insert({t[5], std::round(w * 1000) / 1000, std::round(l * 1000) / 1000});
    }
  }
  if (!found) throw std::runtime_error(full + " not in " + path);
  return out;
}

const Device& device(const Netlist& n, const std::string& name) {
  for (const auto& d : n.devices)
    if (d.name == name) return d;
  throw std::runtime_error("no device " + name + " in " + n.cell);
}

}  // namespace

TEST(Corners, TableOfSection3) {
  ASSERT_EQ(corners().size(), 3u);
  const Corner& tt = corner("tt");
  EXPECT_EQ(tt.section, "tt");
  EXPECT_EQ(tt.temperature_c, 25.0);
  EXPECT_EQ(tt.supply_v, 1.80);
  EXPECT_EQ(tt.lib_suffix, "tt_025C_1v80");
  const Corner& ss = corner("ss");
  EXPECT_EQ(ss.section, "ss");
  EXPECT_EQ(ss.temperature_c, -40.0);
  EXPECT_EQ(ss.supply_v, 1.44);
  EXPECT_EQ(ss.lib_suffix, "ss_n40C_1v44");
  const Corner& ff = corner("ff");
  EXPECT_EQ(ff.section, "ff");
  EXPECT_EQ(ff.temperature_c, 100.0);
  EXPECT_EQ(ff.supply_v, 1.95);
  EXPECT_EQ(ff.lib_suffix, "ff_100C_1v95");
  const std::string msg = errorOf([] { corner("sf"); });
  EXPECT_NE(msg.find("sf"), std::string::npos) << msg;
}

TEST(Libraries, Names) {
  EXPECT_EQ(libraryName(CellLibrary::hd), "sky130_fd_sc_hd");
  EXPECT_EQ(libraryName(CellLibrary::hdll), "sky130_fd_sc_hdll");
  EXPECT_EQ(parseLibrary("hd"), CellLibrary::hd);
  EXPECT_EQ(parseLibrary("sky130_fd_sc_hdll"), CellLibrary::hdll);
  EXPECT_NE(errorOf([] { parseLibrary("hs"); }).find("hs"), std::string::npos);
}

TEST(KitFind, MadeUpKitNameIsAnErrorNamingPdkRootAndTheKit) {
  pdkRoot();
  const std::string msg = errorOf([] { Kit::find("nokit"); });
  EXPECT_NE(msg.find("$PDK_ROOT"), std::string::npos) << msg;
  EXPECT_NE(msg.find("nokit"), std::string::npos) << msg;
}

TEST(KitFind, UnsetPdkRootIsAnError) {
  const std::string saved = pdkRoot();
  ::unsetenv("PDK_ROOT");
  const std::string msg = errorOf([] { Kit::find("sky130A"); });
  ::setenv("PDK_ROOT", saved.c_str(), 1);
  EXPECT_NE(msg.find("$PDK_ROOT"), std::string::npos) << msg;
  EXPECT_NE(msg.find("sky130A"), std::string::npos) << msg;
}

TEST(KitPaths, AllUnderPdkRoot) {
  const std::string root = pdkRoot();
  const Kit kit = Kit::find();
  EXPECT_EQ(kit.root(), (fs::path(root) / "sky130A").string());
  EXPECT_TRUE(endsWith(kit.combinedModelLibrary(), "sky130A/libs.tech/combined/sky130.lib.spice"));
  EXPECT_TRUE(fs::is_regular_file(kit.modelFile("sky130.lib.spice")));
  EXPECT_TRUE(endsWith(kit.cdl(CellLibrary::hd),
                       "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"));
  const std::string hdll_cdl = kit.cdl(CellLibrary::hdll);
  EXPECT_TRUE(endsWith(hdll_cdl, "sky130_fd_sc_hdll.cdl")) << hdll_cdl;
  EXPECT_EQ(hdll_cdl.rfind(root, 0), 0u) << hdll_cdl;
  for (const auto& c : corners()) {
    const std::string hd = kit.liberty(CellLibrary::hd, c);
    EXPECT_TRUE(endsWith(hd, "sky130_fd_sc_hd__" + c.lib_suffix + ".lib")) << hd;
    const std::string hdll = kit.liberty(CellLibrary::hdll, c);
    EXPECT_TRUE(endsWith(hdll, "sky130_fd_sc_hdll__" + c.lib_suffix + ".lib.gz")) << hdll;
    EXPECT_TRUE(fs::is_regular_file(hd) && fs::is_regular_file(hdll));
  }
  EXPECT_TRUE(endsWith(kit.layout(CellLibrary::hd, "or4_2"),
                       "libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__or4_2.mag"));
  EXPECT_TRUE(endsWith(kit.layout(CellLibrary::hdll, "or4_2"), "sky130_fd_sc_hdll.gds"));
  EXPECT_TRUE(endsWith(kit.magicRc(), "libs.tech/magic/sky130A.magicrc"));
  EXPECT_TRUE(endsWith(kit.netgenSetup(), "libs.tech/netgen/sky130A_setup.tcl"));
}

TEST(KitPaths, MissingFilesAreErrorsNamingThem) {
  pdkRoot();
  const Kit kit = Kit::find();
  // hdll Liberty is shipped only at the three corners of the specification.
  const Corner other{"tt100", "tt", 100.0, 1.80, "tt_100C_1v80"};
  EXPECT_NE(errorOf([&] { kit.liberty(CellLibrary::hdll, other); }).find("tt_100C_1v80"),
            std::string::npos);
  EXPECT_NE(errorOf([&] { kit.modelFile("no_such_file.spice"); }).find("no_such_file.spice"),
            std::string::npos);
}

TEST(KitCells, FullNameAndUnknownCell) {
  pdkRoot();
  const Kit kit = Kit::find();
  EXPECT_EQ(kit.fullCellName(CellLibrary::hd, "or4_2"), "sky130_fd_sc_hd__or4_2");
  EXPECT_EQ(kit.fullCellName(CellLibrary::hdll, "sky130_fd_sc_hdll__or4_2"),
            "sky130_fd_sc_hdll__or4_2");
  for (auto lib : {CellLibrary::hd, CellLibrary::hdll}) {
    const std::string msg = errorOf([&] { kit.fullCellName(lib, "nocell_9"); });
    EXPECT_NE(msg.find(libraryName(lib) + "__nocell_9"), std::string::npos) << msg;
    EXPECT_NE(msg.find(".cdl"), std::string::npos) << msg;
    EXPECT_NE(errorOf([&] { kit.layout(lib, "nocell_9"); }).find("nocell_9"), std::string::npos);
  }
  EXPECT_NE(errorOf([&] { kit.fullCellName(CellLibrary::hd, "sky130_fd_sc_hd__nocell_9"); })
                .find("sky130_fd_sc_hd__nocell_9"),
            std::string::npos);
}

TEST(Cdl, HdOr4_2UnfoldsMAndKeepsValues) {
  pdkRoot();
  const Kit kit = Kit::find();
  const Netlist n = convertCdl(kit, CellLibrary::hd, "or4_2");
  EXPECT_EQ(n.cell, "sky130_fd_sc_hd__or4_2");
  EXPECT_EQ(n.ports, (std::vector<std::string>{"A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR",
                                               "X"}));
  ASSERT_EQ(n.devices.size(), 12u);
  for (const char* name : {"XMMIN4_1", "XMMIN4_2"}) {
    const Device& d = device(n, name);
    EXPECT_EQ(d.cdl_name, "MMIN4");
    EXPECT_EQ(d.model, "sky130_fd_pr__nfet_01v8");
    EXPECT_EQ(d.d + " " + d.g + " " + d.s + " " + d.b, "X y VGND VNB");
    EXPECT_EQ(d.w, 0.65);
    EXPECT_EQ(d.l, 0.15);
    EXPECT_EQ(d.sa, 0.265);
    EXPECT_EQ(d.sb, 0.265);
    EXPECT_EQ(d.sd, 0.28);
  }
  for (const char* name : {"XMMIP4_1", "XMMIP4_2"}) {
    const Device& d = device(n, name);
    EXPECT_EQ(d.model, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_EQ(d.w, 1.0);
  }
  EXPECT_EQ(device(n, "XMMP0").d + " " + device(n, "XMMP0").g, "VPWR A");
  EXPECT_EQ(device(n, "XMMN0").w, 0.42);
  const std::string sp = n.spice();
  EXPECT_NE(sp.find(".subckt sky130_fd_sc_hd__or4_2 A B C D VGND VNB VPB VPWR X\n"),
            std::string::npos);
  EXPECT_NE(sp.find("XMMIN4_2 X y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 "
                    "sb=0.265 sd=0.28\n"),
            std::string::npos)
      << sp;
  EXPECT_NE(sp.find(".ends"), std::string::npos);
  for (const char* gone : {"mult", "topography", "area", "perim", " m="})
    EXPECT_EQ(sp.find(gone), std::string::npos) << gone;
}

TEST(Cdl, DeviceCountsMatchTheKitsHdSpiceNetlist) {
  pdkRoot();
  const Kit kit = Kit::find();
  const std::map<std::string, std::size_t> expected = {
      {"or4_2", 12}, {"nor4_2", 16}, {"ebufn_2", 12}, {"inv_8", 16}};
  for (const auto& [cell, count] : expected) {
    const Netlist n = convertCdl(kit, CellLibrary::hd, cell);
    EXPECT_EQ(n.devices.size(), count) << cell;
    // Cross-check: the same devices (model, w, l) as the kit's hd SPICE netlist.
    std::multiset<std::tuple<std::string, double, double>> mine;
    for (const auto& d : n.devices) mine.insert({d.model, d.w, d.l});
    EXPECT_EQ(mine, kitSpiceDevices(kit, n.cell)) << cell;
  }
}

TEST(Cdl, EveryCellOfTheSetConvertsInBothLibraries) {
  pdkRoot();
  const Kit kit = Kit::find();
  for (auto lib : {CellLibrary::hd, CellLibrary::hdll})
    for (const char* cell : {"or4_2", "nor4_2", "mux2_1", "a211oi_1", "ebufn_2", "xor2_1", "inv_8"}) {
      const Netlist n = convertCdl(kit, lib, cell);
      EXPECT_FALSE(n.devices.empty()) << cell;
    }
}

TEST(Cdl, HdllOr4_2Converts) {
  pdkRoot();
  const Kit kit = Kit::find();
  const Netlist n = convertCdl(kit, CellLibrary::hdll, "or4_2");
  EXPECT_EQ(n.cell, "sky130_fd_sc_hdll__or4_2");
  ASSERT_EQ(n.devices.size(), 12u);
  EXPECT_EQ(device(n, "XMMP0").l, 0.18);
  EXPECT_EQ(device(n, "XMMIP4_2").l, 0.18);
  EXPECT_EQ(device(n, "XMMN0").l, 0.15);
}

TEST(Cdl, UnknownCellIsAnErrorNamingCellAndFile) {
  pdkRoot();
  const Kit kit = Kit::find();
  const std::string msg = errorOf([&] { convertCdl(kit, CellLibrary::hd, "nocell_9"); });
  EXPECT_NE(msg.find("sky130_fd_sc_hd__nocell_9"), std::string::npos) << msg;
  EXPECT_NE(msg.find("sky130_fd_sc_hd.cdl"), std::string::npos) << msg;
  EXPECT_NE(errorOf([] { convertCdlText(readText(casePath("two_cells.cdl")), "gbw_case__none"); })
                .find("gbw_case__none"),
            std::string::npos);
}

TEST(Cdl, UnknownModelIsAnErrorNamingIt) {
  const std::string msg =
      errorOf([] { convertCdlText(readText(casePath("unknown_model.cdl")), "gbw_case__lvt"); });
  EXPECT_NE(msg.find("pfet_01v8_lvt"), std::string::npos) << msg;
}

TEST(Cdl, GarbledLineIsAnError) {
  const std::string msg =
      errorOf([] { convertCdlText(readText(casePath("garbled_line.cdl")), "gbw_case__garbled"); });
  EXPECT_NE(msg.find("garbled"), std::string::npos) << msg;
  EXPECT_NE(msg.find("MMP0 Y A VPWR"), std::string::npos) << msg;
}

TEST(Cdl, MadeUpCellUnfoldsKeepsAndDrops) {
  const std::string text = readText(casePath("two_cells.cdl"));
  const Netlist n = convertCdlText(text, "gbw_case__inv");
  ASSERT_EQ(n.devices.size(), 4u);
  EXPECT_EQ(n.devices[0].name, "XMMN0_1");
  EXPECT_EQ(n.devices[2].name, "XMMN0_3");
  EXPECT_EQ(n.devices[2].sb, 0.3);  // from the continuation line
  EXPECT_EQ(n.devices[3].name, "XMMP0");
  EXPECT_EQ(n.devices[3].sa, 0.27);
  EXPECT_EQ(n.devices[3].sd, 0.29);
  EXPECT_EQ(n.devices[3].l, 0.18);
  EXPECT_EQ(convertCdlText(text, "gbw_case__other").devices.size(), 1u);
}

// Each garble of the made-up CDL must be refused with an error.
TEST(Cdl, GarbledVariantsOfTheCaseAreErrors) {
  const std::string text = readText(casePath("two_cells.cdl"));
  auto garble = [&](const std::string& from, const std::string& to) {
    std::string t = text;
    const auto p = t.find(from);
    if (p == std::string::npos) throw std::runtime_error("case lacks " + from);
    t.replace(p, from.size(), to);
    return t;
  };
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"w=0.65", "w=0.6x5"},                       // not a number
      {"w=0.65", "w="},                            // empty value
      {"w=0.65", "0.65"},                          // not key=value
      {"w=0.65", "w=0.65 nf=2"},                   // unknown key
      {"m=3", "m=2.5"},                            // not a whole count
      {"m=3", "m=0"},                              // not positive
      {" l=0.15 mult=1 sa=0.265\n", " mult=1 sa=0.265\n"},  // no l
      {"+ sb=0.3", "+ sb=0.3 sb=0.4"},             // twice
      {".ENDS gbw_case__inv", ""},                 // no .ENDS before the next .SUBCKT
      {"MMP0 Y A VPWR VPB", "RR0 Y A"},            // an element the converter does not know
      {"MMN0 Y A VGND VNB nfet_01v8 m=3", "\n+ MMN0 Y A VGND VNB nfet_01v8 m=3"},  // stray +
  };
  for (const auto& [from, to] : cases) {
    const std::string t = garble(from, to);
    EXPECT_THROW(convertCdlText(t, "gbw_case__inv"), gbw::Error) << from << " -> " << to;
  }
}

TEST(Rules, WidthScaleOfOneDeviceAppliesToAllItsCopies) {
  const std::string text = readText(casePath("two_cells.cdl"));
  const Netlist n = convertCdlText(text, "gbw_case__inv", {{"MMN0", 1.5}});
  for (int k = 0; k < 3; ++k) EXPECT_DOUBLE_EQ(n.devices[k].w, 0.65 * 1.5);
  EXPECT_EQ(n.devices[3].w, 1.0);
  const Netlist one = convertCdlText(text, "gbw_case__inv", {{"XMMN0_2", 2.0}});
  EXPECT_EQ(one.devices[0].w, 0.65);
  EXPECT_DOUBLE_EQ(one.devices[1].w, 1.3);
  const std::string msg = errorOf([&] { convertCdlText(text, "gbw_case__inv", {{"MMX9", 1.5}}); });
  EXPECT_NE(msg.find("MMX9"), std::string::npos) << msg;
  EXPECT_THROW(convertCdlText(text, "gbw_case__inv", {{"MMN0", 0.0}}), gbw::Error);
}

TEST(Rules, CommittedRuleFileReadsAndBadOneIsRefused) {
  const auto rules = readNetlistRules(std::string(GBW_CASES_DIR) + "/lvs/width_scale_mmn0.rule");
  ASSERT_EQ(rules.size(), 1u);
  EXPECT_EQ(rules[0].device, "MMN0");
  EXPECT_EQ(rules[0].width_scale, 1.5);
  const std::string msg = errorOf([] { readNetlistRules(casePath("bad_rule.rule")); });
  EXPECT_NE(msg.find("bad_rule.rule line 2"), std::string::npos) << msg;
  EXPECT_THROW(readNetlistRules(casePath("no_such.rule")), gbw::Error);
}
