#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "check/playback.hpp"
#include "spice/runner.hpp"
#include "support.hpp"

using namespace wwd;
using check::PlaybackItem;
using check::Way;

namespace {

const double pico = 1e-12;

// a run of two nodes at two slews whose every value is printed
spice::RunResult twoNodes() {
  spice::RunResult run;
  run.name = "playback_tt_line_full";
  for (const std::string& label : {std::string("driver"), std::string("sink1")}) {
    run.values[label + "_rise_delay"] = {100 * pico, 120 * pico};
    run.values[label + "_rise_slew"] = {50 * pico, 60 * pico};
    run.values[label + "_fall_delay"] = {90 * pico, 110 * pico};
    run.values[label + "_fall_slew"] = {40 * pico, 45 * pico};
    run.values[label + "_high"] = {1.8, 1.79};
    run.values[label + "_low"] = {0.0, 0.01};
  }
  run.values["sink1_rise_delay"] = {300 * pico, 320 * pico};
  return run;
}

PlaybackItem item(Way way, bool isSlew, double full, double model, bool modelled = true) {
  PlaybackItem result;
  result.way = way;
  result.isSlew = isSlew;
  result.full = full;
  result.model = model;
  result.modelled = modelled;
  return result;
}

}  // namespace

// READERS

TEST(PlaybackReader, ReadsEveryNodeAtEverySlew) {
  std::vector<std::vector<check::NodeTiming>> timings = check::readTimings(twoNodes(), 2, 2, 1.8);
  ASSERT_EQ(timings.size(), 2u);
  ASSERT_EQ(timings[1].size(), 2u);
  EXPECT_DOUBLE_EQ(timings[0][0].riseDelay, 100 * pico);
  EXPECT_DOUBLE_EQ(timings[1][1].riseDelay, 320 * pico);
  EXPECT_DOUBLE_EQ(timings[1][1].fallSlew, 45 * pico);
  EXPECT_DOUBLE_EQ(timings[1][0].low, 0.01);
}

TEST(PlaybackReader, AMissingMeasurementFailsTheRun) {
  spice::RunResult run = twoNodes();
  run.values.erase("sink1_fall_slew");
  EXPECT_EQ(errorId([&] { check::readTimings(run, 2, 2, 1.8); }), 1974);
  run = twoNodes();
  run.values["sink1_fall_slew"] = {40 * pico};
  EXPECT_EQ(errorId([&] { check::readTimings(run, 2, 2, 1.8); }), 1975);
  run = twoNodes();
  run.values["driver_high"] = {1.8, NAN};
  EXPECT_EQ(errorId([&] { check::readTimings(run, 2, 2, 1.8); }), 1976);
}

// the runner's own parse: an ngspice error line rejects the run before any value is read
TEST(PlaybackReader, AnErrorLineFailsTheRun) {
  spice::RunRequest request{"playback_tt_line_pi", "", {"slew", "driver_rise_delay"}, 1};
  std::string good = "slew = 1e-11\ndriver_rise_delay = 1.0e-10\n";
  EXPECT_NO_THROW(spice::parseOutput(request, good));
  EXPECT_NE(errorId([&] { spice::parseOutput(request, good + "Error: measure driver_fall_delay failed!\n"); }), 0);
  EXPECT_NE(errorId([&] { spice::parseOutput(request, "slew = 1e-11\n"); }), 0);
}

TEST(PlaybackReader, ANodeThatHasNotSettledFailsTheRun) {
  // 1% of 1.8 V is 18 mV: just inside and just outside at both ends
  spice::RunResult run = twoNodes();
  run.values["sink1_high"] = {1.8 - 0.0179, 1.8};
  EXPECT_NO_THROW(check::readTimings(run, 2, 2, 1.8));
  run.values["sink1_high"] = {1.8 - 0.0181, 1.8};
  EXPECT_EQ(errorId([&] { check::readTimings(run, 2, 2, 1.8); }), 1977);
  run = twoNodes();
  run.values["driver_low"] = {0.0179, 0};
  EXPECT_NO_THROW(check::readTimings(run, 2, 2, 1.8));
  run.values["driver_low"] = {0, -0.0181};
  EXPECT_EQ(errorId([&] { check::readTimings(run, 2, 2, 1.8); }), 1977);
}

// JUDGING

TEST(PlaybackItems, ShareIsTheErrorOverItsBound) {
  // 5% of 100 ps is 5 ps; below 40 ps the 2 ps floor holds
  EXPECT_NEAR(item(Way::Subcircuit, false, 100 * pico, 104.9 * pico).share(), 0.98, 1e-9);
  EXPECT_FALSE(item(Way::Subcircuit, false, 100 * pico, 104.9 * pico).misses());
  EXPECT_TRUE(item(Way::Subcircuit, false, 100 * pico, 95.1 * pico - 0.2 * pico).misses());
  EXPECT_FALSE(item(Way::Pi, true, 20 * pico, 21.99 * pico).misses());
  EXPECT_TRUE(item(Way::Pi, true, 20 * pico, 22.01 * pico).misses());
  EXPECT_TRUE(std::isinf(item(Way::Pi, true, 20 * pico, 20 * pico, false).share()));
}

TEST(PlaybackItems, WorstIsFoundInEitherOrder) {
  std::vector<PlaybackItem> items = {
      item(Way::Subcircuit, false, 100 * pico, 101 * pico), item(Way::Subcircuit, false, 100 * pico, 97 * pico),
      item(Way::Pi, false, 100 * pico, 130 * pico), item(Way::Subcircuit, true, 100 * pico, 150 * pico)};
  EXPECT_EQ(check::worstItem(items, Way::Subcircuit, false), 1);
  std::swap(items[0], items[1]);
  EXPECT_EQ(check::worstItem(items, Way::Subcircuit, false), 0);
  EXPECT_EQ(check::worstItem(items, Way::Pi, false), 2);
  EXPECT_EQ(check::worstItem(items, Way::Pi, true), -1);
}

TEST(PlaybackItems, AnItemWithoutAModelIsWorstAndFails) {
  std::vector<PlaybackItem> items = {item(Way::Subcircuit, false, 100 * pico, 101 * pico),
                                     item(Way::Subcircuit, false, 100 * pico, 0, false)};
  EXPECT_EQ(check::worstItem(items, Way::Subcircuit, false), 1);
  EXPECT_EQ(check::failedItems(items, Way::Subcircuit, false), 1);
  std::swap(items[0], items[1]);
  EXPECT_EQ(check::worstItem(items, Way::Subcircuit, false), 0);
  EXPECT_EQ(check::failedItems(items, Way::Subcircuit, false), 1);
  EXPECT_EQ(check::failedItems(items, Way::Subcircuit, true), 0);
}

// DRIVER SLEWS

TEST(PlaybackSlews, SmallestMiddleAndLargestOfTheDriverIndex) {
  std::vector<double> slews =
      check::driverSlews(std::string(WWD_SOURCE_DIR) + "/lib/tt/wuwiredelay_tt.lib", "sky130_fd_sc_hd__clkbuf_8");
  ASSERT_EQ(slews.size(), 3u);
  EXPECT_NEAR(slews[0], 0.01e-9, 1e-18);
  EXPECT_NEAR(slews[1], 0.2823108e-9, 1e-18);
  EXPECT_NEAR(slews[2], 1.5e-9, 1e-18);
}

TEST(PlaybackSlews, ACellMissingFromTheLibertyFails) {
  EXPECT_NE(errorId([&] {
              check::driverSlews(std::string(WWD_SOURCE_DIR) + "/lib/tt/wuwiredelay_tt.lib", "nokit_clkbuf_8");
            }),
            0);
}

// LEFT OUT

TEST(PlaybackLeftOut, ReadsStageWayAndFigure) {
  std::vector<check::PlaybackStage> stages = {{"line_met2", "", ""}, {"mesh_routes", "", ""}};
  std::vector<check::LeftOut> entries =
      check::leftOutEntries({"line_met2/pi/slew", "mesh_routes/subckt/delay"}, stages);
  ASSERT_EQ(entries.size(), 2u);
  EXPECT_EQ(entries[0].stage, "line_met2");
  EXPECT_EQ(entries[0].way, Way::Pi);
  EXPECT_TRUE(entries[0].isSlew);
  EXPECT_EQ(entries[1].way, Way::Subcircuit);
  EXPECT_FALSE(entries[1].isSlew);
}

TEST(PlaybackLeftOut, AGarbledEntryOrAnUnknownStageFails) {
  std::vector<check::PlaybackStage> stages = {{"line_met2", "", ""}};
  for (const char* entry : {"line_met2/pi", "line_met2/pi/slew/x", ""})
    EXPECT_EQ(errorId([&] { check::leftOutEntries({entry}, stages); }), 1983) << entry;
  for (const char* entry : {"line_met2/awe/slew", "line_met2/pi/slews"})
    EXPECT_EQ(errorId([&] { check::leftOutEntries({entry}, stages); }), 1985) << entry;
  EXPECT_EQ(errorId([&] { check::leftOutEntries({"line_met4/pi/slew"}, stages); }), 1984);
}

TEST(PlaybackLeftOut, ALeftOutMissIsCountedApart) {
  std::vector<PlaybackItem> items = {item(Way::Pi, true, 100 * pico, 90 * pico),
                                     item(Way::Pi, true, 100 * pico, 101 * pico)};
  items[0].leftOut = true;
  EXPECT_EQ(check::failedItems(items, Way::Pi, true), 0);
  EXPECT_EQ(check::failedItems(items, Way::Pi, true, true), 1);
  EXPECT_EQ(check::worstItem(items, Way::Pi, true), 1);
  EXPECT_EQ(check::worstItem(items, Way::Pi, true, true), 0);
  std::swap(items[0], items[1]);
  EXPECT_EQ(check::failedItems(items, Way::Pi, true), 0);
  EXPECT_EQ(check::worstItem(items, Way::Pi, true), 0);
  EXPECT_EQ(check::worstItem(items, Way::Pi, true, true), 1);
}

TEST(PlaybackItems, AModelThatIsNotPassiveFailsWithItsShareKept) {
  std::vector<PlaybackItem> items = {item(Way::Subcircuit, false, 100 * pico, 101 * pico),
                                     item(Way::Subcircuit, false, 100 * pico, 100.5 * pico)};
  items[1].passive = false;
  EXPECT_NEAR(items[1].share(), 0.1, 1e-9);
  EXPECT_TRUE(items[1].misses());
  EXPECT_EQ(check::failedItems(items, Way::Subcircuit, false), 1);
  std::swap(items[0], items[1]);
  EXPECT_EQ(check::failedItems(items, Way::Subcircuit, false), 1);
}
