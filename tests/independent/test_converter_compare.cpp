// The bench's CDL converter (gbw::kit::convertCdl, src/kit/cdl.cpp) against the independent
// check's own (gbw::independent::convertCdlCell, src/signoff/independent/cdl.cpp), device by
// device, on every cell of the GuardbandWatch specification, section 2, in both libraries (hd and
// hdll, 14 cells): the same ports, the same devices in the same order with the same name, CDL line,
// model, terminals and w, l, sa, sb, sd, and the same device count per CDL line. Both read the
// kit's CDL through $PDK_ROOT, each finding it its own way; the test also asks that they found the
// same file. tests/faults/cdl_sa.patch (a deliberate test bug) changes one device's sa in the
// bench's converter: this test must then fail.
#include <gtest/gtest.h>

#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "signoff/independent/cdl.h"
#include "signoff/independent/kit_files.h"
#include "test_util.h"

namespace {

using gbw::independent::test::pdkRoot;
using gbw::independent::test::readText;

const char* kCells[] = {"or4_2", "nor4_2", "mux2_1", "a211oi_1", "ebufn_2", "xor2_1", "inv_8"};

double paramOf(const gbw::independent::CellDevice& d, const std::string& key) {
  for (const auto& [k, v] : d.params)
    if (k == key) return std::stod(v);
  ADD_FAILURE() << d.name << " has no " << key;
  return -1;
}

}  // namespace

TEST(ConverterCompare, EveryCellOfSection2BothLibraries) {
  const gbw::kit::Kit kit = gbw::kit::Kit::find();
  int cells = 0;
  std::size_t devices = 0;
  for (const char* lib : {"hd", "hdll"}) {
    const gbw::kit::CellLibrary cl = gbw::kit::parseLibrary(lib);
    const auto files = gbw::independent::findKitFiles(pdkRoot(), lib, gbw::independent::cornerOf("tt"));
    EXPECT_EQ(files.cdl, kit.cdl(cl)) << lib << ": the two converters read different CDL files";
    const std::string cdlText = readText(files.cdl);
    for (const char* cell : kCells) {
      const std::string full = gbw::independent::fullCellName(lib, cell);
      SCOPED_TRACE(full);
      const gbw::kit::Netlist bench = gbw::kit::convertCdl(kit, cl, cell);
      const gbw::independent::CellNetlist indep = gbw::independent::convertCdlCell(cdlText, full, files.cdl);
      ++cells;
      EXPECT_EQ(bench.cell, full);
      EXPECT_EQ(indep.name, full);
      EXPECT_EQ(bench.ports, indep.ports);
      ASSERT_EQ(bench.devices.size(), indep.devices.size());
      ASSERT_FALSE(bench.devices.empty());
      std::map<std::string, int> perLineBench, perLineIndep;
      for (std::size_t k = 0; k < bench.devices.size(); ++k) {
        const auto& b = bench.devices[k];
        const auto& i = indep.devices[k];
        const std::string at = "device " + std::to_string(k) + " (" + b.name + " / " + i.name + ")";
        EXPECT_EQ(b.name, i.name) << at;
        EXPECT_EQ(b.cdl_name, i.cdl_name) << at;
        EXPECT_EQ(b.model, i.model) << at;
        EXPECT_EQ(b.d, i.d) << at;
        EXPECT_EQ(b.g, i.g) << at;
        EXPECT_EQ(b.s, i.s) << at;
        EXPECT_EQ(b.b, i.b) << at;
        EXPECT_EQ(b.w, paramOf(i, "w")) << at << ": w";
        EXPECT_EQ(b.l, paramOf(i, "l")) << at << ": l";
        EXPECT_EQ(b.sa, paramOf(i, "sa")) << at << ": sa";
        EXPECT_EQ(b.sb, paramOf(i, "sb")) << at << ": sb";
        EXPECT_EQ(b.sd, paramOf(i, "sd")) << at << ": sd";
        ASSERT_EQ(i.params.size(), 5u) << at;  // w l sa sb sd, nothing else
        ++perLineBench[b.cdl_name];
        ++perLineIndep[i.cdl_name];
      }
      EXPECT_EQ(perLineBench, perLineIndep);
      devices += bench.devices.size();
    }
  }
  EXPECT_EQ(cells, 14);
  std::cout << cells << " cells, " << devices << " devices compared\n";
}
