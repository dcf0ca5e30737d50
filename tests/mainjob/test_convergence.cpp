// A1: every written value (NLDM means and ocv_sigma tables, every grid point) of the library made
// at the bench's time step equals the one made with the largest allowed step halved, within
// 0.05 ps. The two libraries come from tests/mainjob/convergence.sh (fixture `convergence`).
#include <gtest/gtest.h>

#include <cstdlib>

#include "liberty/model.h"
#include "signoff/gates/gates.h"

TEST(Convergence, HalvingTheLargestStepMovesNoWrittenValue) {
  const char* dir = std::getenv("GBW_CONVERGENCE_DIR");
  ASSERT_NE(dir, nullptr) << "GBW_CONVERGENCE_DIR not set";
  const auto a = gbw::liberty::readLibraryFile(std::string(dir) + "/base.lib");
  const auto b = gbw::liberty::readLibraryFile(std::string(dir) + "/half.lib");
  ASSERT_EQ(a.cells.size(), 1u);
  ASSERT_EQ(b.cells.size(), 1u);
  std::size_t compared = 0, failed = 0;
  double worst = 0;
  std::string worst_item;
  for (const auto& pa : a.cells[0].pins) {
    const auto* pb = b.cells[0].pin(pa.name);
    ASSERT_NE(pb, nullptr);
    ASSERT_EQ(pa.timing.size(), pb->timing.size());
    for (std::size_t g = 0; g < pa.timing.size(); ++g)
      for (const auto& ta : pa.timing[g].tables) {
        const auto* tb = pb->timing[g].table(ta.name);
        ASSERT_NE(tb, nullptr) << ta.name;
        ASSERT_EQ(ta.values.size(), tb->values.size());
        for (std::size_t k = 0; k < ta.values.size(); ++k) {
          const auto v = gbw::signoff::gateA1(ta.name + " point " + std::to_string(k), ta.values[k], tb->values[k]);
          ++compared;
          const double d = std::abs(ta.values[k] - tb->values[k]);
          if (d > worst) {
            worst = d;
            worst_item = v.text();
          }
          if (!v.pass) {
            ++failed;
            ADD_FAILURE() << v.text();
          }
        }
      }
  }
  EXPECT_EQ(compared, 8u * 49u);
  std::cout << "A1: " << compared << " values compared, " << failed << " beyond 0.05 ps; largest change: " << worst_item << "\n";
}
