// interpolate(): bilinear inside the grid, linear extrapolation beyond it, as OpenSTA does.
#include <gtest/gtest.h>

#include "core/error.h"
#include "liberty/model.h"

using namespace gbw::liberty;

namespace {

// 3 x 4 table whose corners all differ and whose surface is not bilinear across cells.
Table grid() {
  Table t;
  t.name = "cell_rise";
  t.index1 = {1, 2, 4};
  t.index2 = {10, 20, 40, 80};
  t.values = {1, 2, 4, 7,     //
              3, 5, 8, 12,    //
              6, 9, 15, 20};  //
  return t;
}

}  // namespace

TEST(LibertyInterpolate, GridPointsExact) {
  const Table t = grid();
  for (std::size_t i = 0; i < 3; ++i)
    for (std::size_t j = 0; j < 4; ++j)
      EXPECT_DOUBLE_EQ(interpolate(t, t.index1[i], t.index2[j]), t.at(i, j)) << i << "," << j;
}

TEST(LibertyInterpolate, OffGridBothAxesFirstInterval) {
  // x1 = 1.5 (d1 = 0.5 in [1,2]), x2 = 15 (d2 = 0.5 in [10,20]): (1 + 3 + 5 + 2) / 4.
  EXPECT_DOUBLE_EQ(interpolate(grid(), 1.5, 15), 2.75);
}

TEST(LibertyInterpolate, OffGridMixedIntervals) {
  // x1 = 3 (row interval [2,4], d1 = 0.5), x2 = 15 (column interval [10,20], d2 = 0.5):
  // (3 + 5 + 6 + 9) / 4.
  EXPECT_DOUBLE_EQ(interpolate(grid(), 3, 15), 5.75);
}

TEST(LibertyInterpolate, OffGridLastIntervalBothAxes) {
  // x1 = 3.5: d1 = 0.75 in [2,4]; x2 = 50: d2 = 0.25 in [40,80].
  // 0.25*0.75*8 + 0.75*0.75*15 + 0.75*0.25*20 + 0.25*0.25*12 = 1.5 + 8.4375 + 3.75 + 0.75.
  EXPECT_DOUBLE_EQ(interpolate(grid(), 3.5, 50), 14.4375);
}

TEST(LibertyInterpolate, ExtrapolatesAboveWithoutClamp) {
  // x1 = 5: d1 = 1.5 on [2,4]; x2 = 100: d2 = 1.5 on [40,80].
  // 0.25*8 - 0.75*15 + 2.25*20 - 0.75*12 = 2 - 11.25 + 45 - 9.
  EXPECT_DOUBLE_EQ(interpolate(grid(), 5, 100), 26.75);
}

TEST(LibertyInterpolate, ExtrapolatesBelowWithoutClamp) {
  // x1 = 0.5: d1 = -0.5 on [1,2]; x2 = 5: d2 = -0.5 on [10,20].
  // 2.25*1 - 0.75*3 + 0.25*5 - 0.75*2 = 2.25 - 2.25 + 1.25 - 1.5.
  EXPECT_DOUBLE_EQ(interpolate(grid(), 0.5, 5), -0.25);
}

TEST(LibertyInterpolate, ExtrapolatesOneAxisOnly) {
  // x1 = 4 (last row, d1 = 1 on [2,4]); x2 = 120: d2 = 2 on [40,80] -> 15 + 2*(20-15).
  EXPECT_DOUBLE_EQ(interpolate(grid(), 4, 120), 25.0);
}

TEST(LibertyInterpolate, ScalarAndOneDimensional) {
  Table s;
  s.values = {0.25};
  EXPECT_DOUBLE_EQ(interpolate(s, 7, 9), 0.25);
  Table one;
  one.index1 = {1, 3};
  one.values = {2, 6};
  EXPECT_DOUBLE_EQ(interpolate(one, 2, 0), 4.0);
  EXPECT_DOUBLE_EQ(interpolate(one, 4, 0), 8.0);
}

TEST(LibertyInterpolate, BadTableThrows) {
  Table t = grid();
  t.values.pop_back();
  EXPECT_THROW(interpolate(t, 1.5, 15), gbw::Error);
  Table u = grid();
  u.index2 = {10, 20, 20, 80};
  EXPECT_THROW(interpolate(u, 1.5, 15), gbw::Error);
  Table s;
  EXPECT_THROW(interpolate(s, 0, 0), gbw::Error);
}
