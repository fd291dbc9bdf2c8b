#include <gtest/gtest.h>

#include <cmath>
#include <functional>

#include "charz/table.hpp"
#include "support.hpp"
#include "util/reporter.hpp"

using wwd::liberty::Table;

namespace {

// corners 10, 20 / 40, 80 on a 3 by 3 table whose entries all differ
Table sampleTable() {
  Table table({1.0, 2.0, 4.0}, {10.0, 20.0, 40.0});
  double values[3][3] = {{10, 20, 35}, {40, 80, 150}, {90, 170, 400}};
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j) table.at(i, j) = values[i][j];
  return table;
}

}  // namespace

TEST(Interpolation, OnGridReturnsEntries) {
  Table table = sampleTable();
  EXPECT_DOUBLE_EQ(table.interpolate(2.0, 20.0), 80.0);
  EXPECT_DOUBLE_EQ(table.interpolate(4.0, 40.0), 400.0);
}

TEST(Interpolation, OffGridInBothAxesFirstInterval) {
  Table table = sampleTable();
  // x = 1.5 (half way), y = 12.5 (quarter way): by hand
  // low row 10 + 0.25 * 10 = 12.5, high row 40 + 0.25 * 40 = 50, then 31.25
  EXPECT_NEAR(table.interpolate(1.5, 12.5), 31.25, 1e-12);
}

TEST(Interpolation, OffGridInTheLastIntervalOfBothAxes) {
  Table table = sampleTable();
  // x = 3 (half of [2, 4]), y = 30 (half of [20, 40])
  // row 2: 80 + 0.5 * 70 = 115, row 4: 170 + 0.5 * 230 = 285, then 200
  EXPECT_NEAR(table.interpolate(3.0, 30.0), 200.0, 1e-12);
  // x = 3.5 (three quarters), y = 25 (quarter): row 2 97.5, row 4 227.5, then 195
  EXPECT_NEAR(table.interpolate(3.5, 25.0), 195.0, 1e-12);
}

TEST(Interpolation, ExtrapolatesFromTheEndIntervals) {
  Table table = sampleTable();
  // x = 5 continues the [2, 4] slope: at y = 40, 150 + 1.5 * 250 = 525
  EXPECT_NEAR(table.interpolate(5.0, 40.0), 525.0, 1e-12);
  // x = 0.5 below the first point: at y = 10, 10 - 0.5 * 30 = -5
  EXPECT_NEAR(table.interpolate(0.5, 10.0), -5.0, 1e-12);
}

TEST(Interpolation, OneDimensionalTable) {
  Table table({1.0, 3.0}, {});
  table.at(0, 0) = 2.0;
  table.at(1, 0) = 6.0;
  EXPECT_NEAR(table.interpolate(2.5, 0.0), 5.0, 1e-12);
}

// the 1-D own energy of an input pin is read off its grid by the cycle check
TEST(Interpolation, OneDimensionalOffGridInFirstAndLastInterval) {
  Table table({10e-12, 100e-12, 1500e-12}, {});
  table.values = {17.0, 19.0, 25.0};
  EXPECT_NEAR(table.interpolate(55e-12, 0.0), 18.0, 1e-12);
  EXPECT_NEAR(table.interpolate(1150e-12, 0.0), 19.0 + 6.0 * 1050.0 / 1400.0, 1e-12);
  EXPECT_NEAR(table.interpolate(100e-12, 0.0), 19.0, 1e-12);
}

TEST(Interpolation, MismatchedValuesFail) {
  Table table = sampleTable();
  table.values.pop_back();
  EXPECT_EQ(errorId([&] { table.interpolate(1.5, 15.0); }), 1731);
}

TEST(Interpolation, IndexOfOnePointFails) {
  Table two({1.0, 2.0}, {});
  two.values = {5.0, 7.0};
  EXPECT_DOUBLE_EQ(two.interpolate(1.5, 0.0), 6.0);

  Table one({1.0}, {});
  one.values = {5.0};
  EXPECT_EQ(errorId([&] { one.interpolate(1.0, 0.0); }), 1730);
}

TEST(Index, UnseenPositionsIncludeTheLastInterval) {
  std::vector<double> positions = wwd::charz::unseenPositions({1.0, 2.0, 4.0});
  ASSERT_EQ(positions.size(), 4u);
  EXPECT_DOUBLE_EQ(positions[0], 1.3);
  EXPECT_DOUBLE_EQ(positions[1], 1.7);
  EXPECT_DOUBLE_EQ(positions[2], 2.6);
  EXPECT_DOUBLE_EQ(positions[3], 3.4);
}

TEST(Index, LogSpacingHitsBothEnds) {
  std::vector<double> index = wwd::charz::logSpaced(10e-12, 1.5e-9, 7);
  ASSERT_EQ(index.size(), 7u);
  EXPECT_DOUBLE_EQ(index.front(), 10e-12);
  EXPECT_DOUBLE_EQ(index.back(), 1.5e-9);
  EXPECT_NEAR(index[1] / index[0], index[6] / index[5], 1e-9);
  EXPECT_THROW(wwd::charz::logSpaced(1.0, 0.5, 3), wwd::report::Error);
}

TEST(Bound, LargerOfPercentAndAbsolute) {
  EXPECT_DOUBLE_EQ(wwd::charz::arcBound(10e-12), 2e-12);
  EXPECT_DOUBLE_EQ(wwd::charz::arcBound(100e-12), 5e-12);
  EXPECT_DOUBLE_EQ(wwd::charz::arcBound(-100e-12), 5e-12);
}

// UNSEEN VERDICT, on a table whose corners all differ

using wwd::charz::judgeUnseen;
using wwd::charz::UnseenVerdict;

namespace {

wwd::liberty::Table cornersDiffer() {
  wwd::liberty::Table table({10e-12, 100e-12}, {10e-12, 1000e-12});
  table.at(0, 0) = 100e-12;
  table.at(0, 1) = 300e-12;
  table.at(1, 0) = 200e-12;
  table.at(1, 1) = 700e-12;
  return table;
}

}  // namespace

TEST(UnseenVerdict, JustPastTheBoundMisses) {
  wwd::liberty::Table table = cornersDiffer();
  // off the grid in both axes, halfway on index_1 and a quarter on index_2:
  // 150 ps on the first row, 325 ps on the second, 237.5 ps between them
  double x = 55e-12, y = 257.5e-12;
  double interpolated = table.interpolate(x, y);
  EXPECT_NEAR(interpolated, 237.5e-12, 1e-18);
  // the bound at a simulated value s is 5% of s: a miss of s / 20 sits on it
  double inside = interpolated / (1 + 0.05 * 0.999);
  double outside = interpolated / (1 + 0.05 * 1.001);
  EXPECT_TRUE(judgeUnseen(table, {{x, y}}, {inside}).passed);
  UnseenVerdict miss = judgeUnseen(table, {{x, y}}, {outside});
  EXPECT_FALSE(miss.passed);
  EXPECT_NEAR(miss.worstRatio, 1.001, 1e-9);
  EXPECT_NEAR(miss.worstError, interpolated - outside, 1e-18);
  // near zero the 2 ps floor holds
  wwd::liberty::Table flat({10e-12, 100e-12}, {10e-12, 100e-12});
  EXPECT_TRUE(judgeUnseen(flat, {{50e-12, 50e-12}}, {1.999e-12}).passed);
  EXPECT_FALSE(judgeUnseen(flat, {{50e-12, 50e-12}}, {-2.001e-12}).passed);
}

TEST(UnseenVerdict, WorstIsTheLargerRatioInBothOrders) {
  wwd::liberty::Table table = cornersDiffer();
  // in the last interval of both axes, where the table is 700 ps at its far corner
  std::pair<double, double> a{90e-12, 900e-12}, b{30e-12, 700e-12};
  double at = table.interpolate(a.first, a.second), bt = table.interpolate(b.first, b.second);
  // a misses by 3% and b by 4% of its value
  std::vector<double> simulated = {at * 1.03, bt * 1.04};
  UnseenVerdict forward = judgeUnseen(table, {a, b}, simulated);
  UnseenVerdict backward = judgeUnseen(table, {b, a}, {simulated[1], simulated[0]});
  for (const UnseenVerdict& verdict : {forward, backward}) {
    EXPECT_NEAR(verdict.worstX, b.first, 1e-24);
    EXPECT_NEAR(verdict.worstY, b.second, 1e-24);
    EXPECT_NEAR(verdict.worstRatio, 0.04 * bt / (0.05 * bt * 1.04), 1e-9);
    EXPECT_TRUE(verdict.passed);
    EXPECT_NEAR(verdict.medianError, 0.5 * (0.03 * at + 0.04 * bt), 1e-18);
  }
}

TEST(UnseenVerdict, NoPointsMismatchedOrNonFiniteFails) {
  wwd::liberty::Table table = cornersDiffer();
  auto id = [&](auto&& call) {
    try {
      call();
    } catch (const wwd::report::Error& error) {
      return error.id();
    }
    return 0;
  };
  EXPECT_EQ(id([&] { judgeUnseen(table, {}, {}); }), 1381);
  EXPECT_EQ(id([&] { judgeUnseen(table, {{50e-12, 50e-12}}, {}); }), 1382);
  EXPECT_EQ(id([&] { judgeUnseen(table, {{50e-12, 50e-12}}, {NAN}); }), 1383);
}
