// The independent check's own CDL conversion (src/signoff/independent/cdl.cpp): the committed
// made-up cells (tests/cases/independent/tiny_cell.cdl), garbled CDL text, and the kit's cells.
#include <gtest/gtest.h>

#include <functional>
#include <map>
#include <string>

#include "core/error.h"
#include "signoff/independent/cdl.h"
#include "signoff/independent/kit_files.h"
#include "test_util.h"

using namespace gbw::independent;
using gbw::independent::test::pdkRoot;
using gbw::independent::test::readText;
using gbw::independent::test::whatOf;

namespace {

const std::string kCases = GBW_CASES_DIR;
const std::string kTiny = "sky130_fd_sc_hd__tiny_cell";

std::string paramText(const CellDevice& d) {
  std::string s;
  for (const auto& [k, v] : d.params) s += (s.empty() ? "" : " ") + k + "=" + v;
  return s;
}

}  // namespace

TEST(IndependentCdl, TinyCellDeviceByDevice) {
  const auto cell = convertCdlCell(readText(kCases + "/tiny_cell.cdl"), kTiny, "tiny_cell.cdl");
  EXPECT_EQ(cell.name, kTiny);
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(cell.devices.size(), 5u);
  struct Want {
    const char *name, *cdl, *model, *d, *g, *s, *b, *params;
  };
  const Want want[5] = {
      {"XMP0", "MP0", kPfetHvt, "Y", "A", "VPWR", "VPB", "w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28"},
      {"XMP1", "MP1", kPfetHvt, "Y", "B", "VPWR", "VPB", "w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28"},
      // m=2: two devices, each its own draw (its own samples.tsv column).
      {"XMN0_1", "MN0", kNfet, "Y", "A", "mid", "VNB", "w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28"},
      {"XMN0_2", "MN0", kNfet, "Y", "A", "mid", "VNB", "w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28"},
      // sa, sb, sd kept as the CDL writes them (sa 0.3 here); mult, topography, area, perim dropped.
      {"XMN1", "MN1", kNfet, "mid", "B", "VGND", "VNB", "w=0.65 l=0.15 sa=0.3 sb=0.265 sd=0.28"},
  };
  for (int k = 0; k < 5; ++k) {
    const auto& d = cell.devices[k];
    EXPECT_EQ(d.name, want[k].name);
    EXPECT_EQ(d.cdl_name, want[k].cdl);
    EXPECT_EQ(d.model, want[k].model);
    EXPECT_EQ(d.d + " " + d.g + " " + d.s + " " + d.b,
              std::string(want[k].d) + " " + want[k].g + " " + want[k].s + " " + want[k].b);
    EXPECT_EQ(paramText(d), want[k].params) << d.name;
  }
  // The cell before it in the file.
  const auto inv = convertCdlCell(readText(kCases + "/tiny_cell.cdl"), "sky130_fd_sc_hd__tiny_inv", "t");
  ASSERT_EQ(inv.devices.size(), 2u);
  EXPECT_EQ(inv.devices[0].name, "XMP0");
  EXPECT_EQ(paramText(inv.devices[0]), "w=1.0 l=0.15 sa=0.265 sb=0.265 sd=0.28");
}

TEST(IndependentCdl, GarbledCdlThrowsNamingWhat) {
  const std::string head = ".SUBCKT c A Y VGND VNB\n";
  const std::string dev = "MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28\n";
  const std::vector<std::pair<std::string, std::string>> bad = {
      {head + dev, "has no .ENDS"},
      {".SUBCKT c\n" + dev + ".ENDS\n", "has no ports"},
      {head + ".ENDS\n", "has no devices"},
      {head + dev + dev + ".ENDS\n", "device name XMMN0 twice"},
      {head + "MMN0 Y A VGND VNB nfet_01v8_lvt m=1 w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28\n.ENDS\n",
       "model 'nfet_01v8_lvt'"},
      {head + "MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 sb=0.265 sd=0.28\n.ENDS\n", "has no sa="},
      {head + "MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 sa=0.2 sa=0.265 sb=0.265 sd=0.28\n.ENDS\n",
       "gives sa twice"},
      {head + "MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15x sa=0.265 sb=0.265 sd=0.28\n.ENDS\n",
       "'0.15x' is not a number"},
      {head + "MMN0 Y A VGND VNB nfet_01v8 m=1 w=0 l=0.15 sa=0.265 sb=0.265 sd=0.28\n.ENDS\n", "not > 0"},
      {head + "MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 sa=-0.1 sb=0.265 sd=0.28\n.ENDS\n", "negative"},
      {head + "MMN0 Y A VGND VNB nfet_01v8 m=0 w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28\n.ENDS\n",
       "not a whole count"},
      {head + "MMN0 Y A VGND VNB nfet_01v8 m=1.5 w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28\n.ENDS\n",
       "not a whole count"},
      {head + "MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 nf=2 sa=0.265 sb=0.265 sd=0.28\n.ENDS\n",
       "unknown parameter 'nf'"},
      {head + "MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 sa= sb=0.265 sd=0.28\n.ENDS\n", "not key=value"},
      {head + "MMN0 Y A VGND nfet_01v8\n.ENDS\n", "fewer than 4 pins"},
      {head + "XI0 Y A VGND VNB other\n.ENDS\n", "only transistor (M) lines"},
      {head + dev + ".ENDS other\n", ".ENDS of another cell"},
      {"+ w=1\n" + head + dev + ".ENDS\n", "continuation line"},
      {head + dev + ".ENDS\n" + head + dev + ".ENDS\n", "defined twice"},
      {".SUBCKT d A Y\n" + dev + ".ENDS\n", "cell c not found in the CDL t.cdl"},
      {"", "cell c not found"},
  };
  for (const auto& [text, what] : bad) {
    const std::string w = whatOf([&] { convertCdlCell(text, "c", "t.cdl"); });
    EXPECT_NE(w.find(what), std::string::npos) << "text:\n" << text << "\nerror: " << w;
    EXPECT_NE(w.find("t.cdl"), std::string::npos) << w;
  }
  // Continuation lines, comments, blank lines, lower-case keywords and CR line ends are read.
  const auto ok = convertCdlCell(
      "* c\r\n.subckt c A Y VGND VNB\r\n*.PININFO A:I\r\nMMN0 Y A VGND VNB nfet_01v8 m=3 w=0.42\r\n"
      "+ l=0.15 mult=1 sa=0.265\r\n+ sb=0.265 sd=0.28 topography=normal\r\n.ends\r\n",
      "c", "t.cdl");
  ASSERT_EQ(ok.devices.size(), 3u);
  EXPECT_EQ(ok.devices[2].name, "XMMN0_3");
  EXPECT_EQ(paramText(ok.devices[2]), "w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28");
}

// The kit's cells of the specification, section 2: every device line of the CDL with m=N becomes
// N devices. The hd counts are those of the kit's hd SPICE netlists (the tool facts of the shared
// notes: or4_2 12, nor4_2 16, ebufn_2 12, inv_8 16).
TEST(IndependentCdl, KitCellsUnfoldM) {
  const auto files = findKitFiles(pdkRoot(), "hd", cornerOf("tt"));
  const std::string text = readText(files.cdl);
  const std::map<std::string, std::size_t> count = {
      {"or4_2", 12}, {"nor4_2", 16}, {"ebufn_2", 12}, {"inv_8", 16}};
  for (const auto& [cell, n] : count) {
    const auto c = convertCdlCell(text, fullCellName("hd", cell), files.cdl);
    EXPECT_EQ(c.devices.size(), n) << cell;
  }
  const auto or4 = convertCdlCell(text, "sky130_fd_sc_hd__or4_2", files.cdl);
  std::string names;
  for (const auto& d : or4.devices) names += d.name + " ";
  EXPECT_EQ(names,
            "XMMP0 XMMP1 XMMP2 XMMP3 XMMIP4_1 XMMIP4_2 XMMN0 XMMN1 XMMN2 XMMN3 XMMIN4_1 XMMIN4_2 ");
  EXPECT_EQ(paramText(or4.devices[4]), "w=1.0 l=0.15 sa=0.265 sb=0.265 sd=0.28");
  // hdll from the kit's own place ($PDK_ROOT/sky130_fd_sc_hdll/cdl): its or4_2 pMOS have L = 0.18.
  const auto hdll = findKitFiles(pdkRoot(), "hdll", cornerOf("tt"));
  const auto h = convertCdlCell(readText(hdll.cdl), "sky130_fd_sc_hdll__or4_2", hdll.cdl);
  ASSERT_EQ(h.devices.size(), 12u);
  EXPECT_EQ(paramText(h.devices[0]), "w=0.42 l=0.18 sa=0.265 sb=0.265 sd=0.28");
  // A cell the kit does not have (a made-up name).
  const std::string w = whatOf([&] { convertCdlCell(text, "sky130_fd_sc_hd__nokit_1", files.cdl); });
  EXPECT_NE(w.find("cell sky130_fd_sc_hd__nokit_1 not found in the CDL " + files.cdl), std::string::npos) << w;
}
