#include <gtest/gtest.h>

#include <cmath>

#include "charz/refine.hpp"
#include "util/reporter.hpp"

using namespace wwd::charz;

namespace {

// a flat 100 ps table on a 3 by 3 grid; half the bound there is 2.5 ps
Grid flatGrid() { return Grid{{10e-12, 100e-12, 1000e-12}, {1e-15, 10e-15, 100e-15}}; }

wwd::liberty::Table flatTable(const Grid& grid) {
  wwd::liberty::Table table(grid.slews, grid.loads);
  for (double& value : table.values) value = 100e-12;
  return table;
}

// measurements equal to the table except at one probe
std::vector<std::vector<double>> oneMiss(const std::vector<Probe>& probes, std::size_t which, double value) {
  std::vector<double> row(probes.size(), 100e-12);
  row[which] = value;
  return {row};
}

std::size_t findProbe(const std::vector<Probe>& probes, int slewInterval, int loadInterval) {
  for (std::size_t p = 0; p < probes.size(); ++p)
    if (probes[p].slewInterval == slewInterval && probes[p].loadInterval == loadInterval) return p;
  return probes.size();
}

}  // namespace

TEST(Refinement, ProbesAreLogMidpoints) {
  Grid grid = flatGrid();
  std::vector<Probe> probes = refinementPoints(grid);
  // 2 midpoints on 3 load lines, 3 slew lines by 2 midpoints, 4 centres
  EXPECT_EQ(probes.size(), 16u);
  EXPECT_NEAR(probes.front().slew, std::sqrt(10e-12 * 100e-12), 1e-24);
}

TEST(Refinement, MissJustPastHalfTheBoundInserts) {
  Grid grid = flatGrid();
  std::vector<Probe> probes = refinementPoints(grid);
  std::size_t p = findProbe(probes, 1, -1);  // slew midpoint of [100p, 1n] on a load line
  ASSERT_LT(p, probes.size());
  Insertion insertion = chooseInsertion(grid, {flatTable(grid)}, probes, oneMiss(probes, p, 102.6e-12));
  ASSERT_TRUE(insertion.slew.has_value());
  EXPECT_NEAR(*insertion.slew, std::sqrt(100e-12 * 1000e-12), 1e-22);
  EXPECT_FALSE(insertion.load.has_value());
}

TEST(Refinement, MissJustInsideHalfTheBoundDoesNot) {
  Grid grid = flatGrid();
  std::vector<Probe> probes = refinementPoints(grid);
  std::size_t p = findProbe(probes, 1, -1);
  Insertion insertion = chooseInsertion(grid, {flatTable(grid)}, probes, oneMiss(probes, p, 102.5e-12));
  EXPECT_FALSE(insertion.any());
  EXPECT_LT(insertion.worstRatio, 1.0);
}

TEST(Refinement, PicksTheWorstIntervalInBothOrders) {
  Grid grid = flatGrid();
  std::vector<Probe> probes = refinementPoints(grid);
  std::size_t first = findProbe(probes, -1, 0);
  std::size_t second = findProbe(probes, -1, 1);
  ASSERT_LT(second, probes.size());

  std::vector<double> row(probes.size(), 100e-12);
  row[first] = 104e-12;
  row[second] = 110e-12;
  Insertion later = chooseInsertion(grid, {flatTable(grid)}, probes, {row});
  ASSERT_TRUE(later.load.has_value());
  EXPECT_NEAR(*later.load, std::sqrt(10e-15 * 100e-15), 1e-27);

  row[first] = 110e-12;
  row[second] = 104e-12;
  Insertion earlier = chooseInsertion(grid, {flatTable(grid)}, probes, {row});
  ASSERT_TRUE(earlier.load.has_value());
  EXPECT_NEAR(*earlier.load, std::sqrt(1e-15 * 10e-15), 1e-27);
}

TEST(Refinement, StopsAfterFourInsertionsPerIndex) {
  Grid grid = flatGrid();
  grid.slewInsertions = 4;
  std::vector<Probe> probes = refinementPoints(grid);
  std::size_t p = findProbe(probes, 1, 1);  // a centre counts for both axes
  Insertion insertion = chooseInsertion(grid, {flatTable(grid)}, probes, oneMiss(probes, p, 150e-12));
  EXPECT_FALSE(insertion.slew.has_value());
  EXPECT_TRUE(insertion.load.has_value());

  insert(grid, insertion);
  EXPECT_EQ(grid.loads.size(), 4u);
  EXPECT_EQ(grid.loadInsertions, 1);
  EXPECT_TRUE(std::is_sorted(grid.loads.begin(), grid.loads.end()));
}

TEST(Refinement, GarbledMeasurementsFail) {
  Grid grid = flatGrid();
  std::vector<Probe> probes = refinementPoints(grid);
  std::vector<double> row(probes.size(), 100e-12);
  row[3] = std::nan("");
  EXPECT_THROW(chooseInsertion(grid, {flatTable(grid)}, probes, {row}), wwd::report::Error);
  row.pop_back();
  EXPECT_THROW(chooseInsertion(grid, {flatTable(grid)}, probes, {row}), wwd::report::Error);
  EXPECT_THROW(chooseInsertion(grid, {flatTable(grid)}, probes, {}), wwd::report::Error);
}

TEST(Refinement, OneDimensionalGridProbesItsSlewMidpointsAlone) {
  Grid grid{{10e-12, 100e-12, 1000e-12}, {}};
  std::vector<Probe> probes = refinementPoints(grid);
  ASSERT_EQ(probes.size(), 2u);
  EXPECT_NEAR(probes[0].slew, std::sqrt(10e-12 * 100e-12), 1e-24);
  EXPECT_NEAR(probes[1].slew, std::sqrt(100e-12 * 1000e-12), 1e-24);
  for (const Probe& probe : probes) EXPECT_EQ(probe.loadInterval, -1);

  // a 1-D table refines on its one axis only
  wwd::liberty::Table table(grid.slews, {});
  for (double& value : table.values) value = 100e-12;
  Insertion insertion = chooseInsertion(grid, {table}, probes, {{100e-12, 103e-12}});
  ASSERT_TRUE(insertion.slew);
  EXPECT_NEAR(*insertion.slew, std::sqrt(100e-12 * 1000e-12), 1e-24);
  EXPECT_FALSE(insertion.load);
}

TEST(Refinement, RecordedRoundMapsItsTwoAxes) {
  std::vector<InsertionRecord> records = {{"cellx", "D_setup_rise", 1, "related", 35e-12},
                                          {"cellx", "D_setup_rise", 1, "constrained", 430e-12},
                                          {"cellx", "D_setup_rise", 2, "constrained", 230e-12},
                                          {"cellx", "A_X", 1, "load", 8e-15}};
  Insertion first = recordedInsertion(records, "cellx", "D_setup_rise", 1, "related", "constrained");
  ASSERT_TRUE(first.slew && first.load);
  EXPECT_EQ(*first.slew, 35e-12);
  EXPECT_EQ(*first.load, 430e-12);
  Insertion second = recordedInsertion(records, "cellx", "D_setup_rise", 2, "related", "constrained");
  EXPECT_FALSE(second.slew);
  ASSERT_TRUE(second.load);
  EXPECT_EQ(*second.load, 230e-12);
  Insertion arc = recordedInsertion(records, "cellx", "A_X", 1, "slew", "load");
  EXPECT_FALSE(arc.slew);
  ASSERT_TRUE(arc.load);
  EXPECT_FALSE(recordedInsertion(records, "cellx", "D_setup_rise", 3, "related", "constrained").any());
}

TEST(Refinement, RecordedRoundOnAnotherAxisOrTwiceFails) {
  auto id = [](const std::vector<InsertionRecord>& records, const std::string& first, const std::string& second) {
    try {
      recordedInsertion(records, "cellx", "D_setup_rise", 1, first, second);
    } catch (const wwd::report::Error& error) {
      return error.id();
    }
    return 0;
  };
  std::vector<InsertionRecord> slewAxis = {{"cellx", "D_setup_rise", 1, "slew", 35e-12}};
  EXPECT_EQ(id(slewAxis, "related", "constrained"), 1388);
  EXPECT_EQ(id(slewAxis, "slew", "load"), 0);
  std::vector<InsertionRecord> twice = {{"cellx", "D_setup_rise", 1, "constrained", 35e-12},
                                        {"cellx", "D_setup_rise", 1, "constrained", 430e-12}};
  EXPECT_EQ(id(twice, "related", "constrained"), 1389);
}
