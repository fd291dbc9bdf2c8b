#include <gtest/gtest.h>

#include <cstdlib>
#include <sstream>
#include <string>
#include <vector>

#include "charz/constraint.hpp"
#include "charz/decks.hpp"

namespace {

using namespace wwd::charz;

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
constexpr double ns = 1e-9;

// Rise thresholds 25% to 75% make a ramp twice the slew, fall thresholds
// 37.5% to 62.5% four times the slew, so the fall ramp is the longest.
DeckSetup handSetup() {
  DeckSetup setup;
  setup.cell = "handcell";
  setup.netlist = "/nonexistent/handcell.spice";
  setup.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "X"};
  setup.models = "/nonexistent/models.spice";
  setup.vdd = 1.8;
  setup.temperature = 25;
  setup.loadNode = "X";
  setup.header.slewLowerRise = 0.25;
  setup.header.slewUpperRise = 0.75;
  setup.header.slewLowerFall = 0.375;
  setup.header.slewUpperFall = 0.625;
  setup.header.slewDerate = 1.0;
  setup.deckDir = std::string(WWD_SOURCE_DIR) + "/decks/charz";
  return setup;
}

// R = 2 kohm puts the knee, R C / 25 = 5 ps, at C = 62.5 fF
CellSpec handCell() {
  CellSpec cell;
  cell.name = "handcell";
  cell.inputs = {"A"};
  cell.output = "X";
  cell.function = "A";
  cell.maxLoad = 500 * fF;
  cell.driveResistance = 2000;
  cell.internalSettle = 1.5 * ns;
  return cell;
}

// A rises at 1 ns and falls after one settling window; the run stops one window later
Sequence handSequence(const Timing& timing) {
  double ramp = timing.longestRamp;
  double rise = 1 * ns;
  double fall = rise + ramp + timing.settle;
  Sequence sequence;
  sequence.state = "default";
  sequence.relatedPin = "A";
  sequence.waves = {{"A", false, {{rise, true, true}, {fall, false, true}}}};
  sequence.stop = fall + ramp / 2 + timing.settle;
  sequence.events = {{"X", 0, true, "cell_rise", "rise_transition", "rise_power", fall - ramp / 2},
                     {"X", 1, false, "cell_fall", "fall_transition", "fall_power", sequence.stop}};
  return sequence;
}

double handSettle(double slew, double load) { return 1.5 * ns + 4 * slew + 6 * 2000 * load; }

double handStop(double slew, double load) {
  double ramp = 4 * slew;
  return 1 * ns + ramp + 2 * handSettle(slew, load) + ramp / 2;
}

struct TranLine {
  double load = 0;
  double step = 0;
  double stop = 0;
  double maxStep = 0;
};

// each tran line with the load of the alter cload line before it
std::vector<TranLine> tranLines(const std::string& deck) {
  std::vector<TranLine> found;
  std::istringstream lines(deck);
  double load = -1;
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string first;
    words >> first;
    if (first == "alter") {
      std::string device, equals, value;
      words >> device >> equals >> value;
      if (device == "cload") load = std::strtod(value.c_str(), nullptr);
    } else if (first == "tran") {
      std::string step, stop, start, maxStep, extra;
      words >> step >> stop >> start >> maxStep;
      EXPECT_FALSE(words >> extra) << line;
      EXPECT_EQ(start, "0") << line;
      found.push_back({load, std::stod(step), std::stod(stop), std::stod(maxStep)});
      load = -1;
    }
  }
  return found;
}

// SETTLE TIME

TEST(PointTiming, RampsFollowTheSlewThresholds) {
  DeckSetup setup = handSetup();
  EXPECT_NEAR(rampOf(setup, 100 * ps, true), 200 * ps, 1e-6 * ps);
  EXPECT_NEAR(rampOf(setup, 100 * ps, false), 400 * ps, 1e-6 * ps);
}

TEST(PointTiming, SettleUsesThePointsOwnLoad) {
  DeckSetup setup = handSetup();
  CellSpec cell = handCell();

  // 1.5 ns + 4 * 100 ps + 6 * 2 kohm * 20 fF = 2.14 ns
  Timing light = pointTiming(setup, cell, 100 * ps, 20 * fF);
  EXPECT_NEAR(light.longestRamp, 400 * ps, 1e-6 * ps);
  EXPECT_NEAR(light.fixedRamp, 200 * ps, 1e-6 * ps);
  EXPECT_NEAR(light.settle, 2.14 * ns, 1e-6 * ps);

  // 1.5 ns + 4 * 1 ns + 6 * 2 kohm * 500 fF = 11.5 ns
  Timing heavy = pointTiming(setup, cell, 1 * ns, 500 * fF);
  EXPECT_NEAR(heavy.longestRamp, 4 * ns, 1e-6 * ps);
  EXPECT_NEAR(heavy.settle, 11.5 * ns, 1e-6 * ps);
}

// Edges that do not take the table slew ramp at the setup's fixed edge slew
TEST(PointTiming, FixedEdgesTakeTheFixedEdgeSlew) {
  DeckSetup setup = handSetup();
  CellSpec cell = handCell();
  EXPECT_NEAR(pointTiming(setup, cell, 100 * ps, 20 * fF).fixedRamp, 200 * ps, 1e-6 * ps);
  setup.fixedEdgeSlew = 80 * ps;
  EXPECT_NEAR(pointTiming(setup, cell, 100 * ps, 20 * fF).fixedRamp, 320 * ps, 1e-6 * ps);
  EXPECT_NEAR(constraintTiming(setup, cell, {100 * ps, 100 * ps}, 5 * fF).fixedRamp, 320 * ps, 1e-6 * ps);

  // a fixed rise at 1 ns ramps over 160 ps, the table fall at 3 ns over 400 ps
  auto sequence = [](const Timing&) {
    Sequence fixed;
    fixed.state = "fixed";
    fixed.relatedPin = "A";
    fixed.waves = {{"A", false, {{1 * ns, true, false}, {3 * ns, false, true}}}};
    fixed.stop = 5 * ns;
    return fixed;
  };
  Block block = makeBlock(setup, cell, BlockKind::Leakage, 100 * ps, {1 * fF}, sequence);
  std::string deck = buildDeck(setup, "handcell_fixed", {block}).deck;
  EXPECT_NE(deck.find("alter @va[pwl] = [ 0 0 9.2e-10 0 1.08e-09 1.8 2.8e-09 1.8 3.2e-09 0 ]"), std::string::npos)
      << deck;
}

TEST(PointTiming, SettleLoadOverridesThePointsLoad) {
  DeckSetup setup = handSetup();
  CellSpec cell = handCell();
  setup.settleLoad = 500 * fF;

  // 1.5 ns + 4 * 100 ps + 6 * 2 kohm * 500 fF = 7.9 ns, whatever the point's load
  EXPECT_NEAR(pointTiming(setup, cell, 100 * ps, 20 * fF).settle, 7.9 * ns, 1e-6 * ps);
  EXPECT_NEAR(pointTiming(setup, cell, 100 * ps, 1 * fF).settle, 7.9 * ns, 1e-6 * ps);
  EXPECT_NEAR(pointTiming(setup, cell, 100 * ps, 500 * fF).settle, 7.9 * ns, 1e-6 * ps);
}

// MAXIMUM STEP

TEST(PointTiming, MaxStepHasAFloorBelowTheKnee) {
  DeckSetup setup = handSetup();
  CellSpec cell = handCell();

  EXPECT_DOUBLE_EQ(pointMaxStep(setup, cell, 1 * fF), 5 * ps);
  EXPECT_DOUBLE_EQ(pointMaxStep(setup, cell, 20 * fF), 5 * ps);
  // 2 kohm * 62 fF / 25 = 4.96 ps
  EXPECT_DOUBLE_EQ(pointMaxStep(setup, cell, 62 * fF), 5 * ps);
}

TEST(PointTiming, MaxStepFollowsRcAboveTheKnee) {
  DeckSetup setup = handSetup();
  CellSpec cell = handCell();

  // 2 kohm * 63 fF / 25 = 5.04 ps
  EXPECT_NEAR(pointMaxStep(setup, cell, 63 * fF), 5.04 * ps, 1e-9 * ps);
  EXPECT_NEAR(pointMaxStep(setup, cell, 500 * fF), 40 * ps, 1e-9 * ps);
}

TEST(PointTiming, FixedMaxStepOverrides) {
  DeckSetup setup = handSetup();
  CellSpec cell = handCell();

  setup.fixedMaxStep = 5 * ps;
  EXPECT_DOUBLE_EQ(pointMaxStep(setup, cell, 500 * fF), 5 * ps);
  EXPECT_DOUBLE_EQ(pointMaxStep(setup, cell, 63 * fF), 5 * ps);

  // below the floor as well
  setup.fixedMaxStep = 2 * ps;
  EXPECT_DOUBLE_EQ(pointMaxStep(setup, cell, 1 * fF), 2 * ps);
  EXPECT_DOUBLE_EQ(pointMaxStep(setup, cell, 500 * fF), 2 * ps);
}

// BLOCKS AND DECKS

TEST(PointTiming, BlockHasOneSequencePerLoad) {
  DeckSetup setup = handSetup();
  CellSpec cell = handCell();
  std::vector<double> loads = {1 * fF, 62 * fF, 63 * fF, 500 * fF};
  std::vector<double> maxSteps = {5 * ps, 5 * ps, 5.04 * ps, 40 * ps};

  std::vector<Timing> seen;
  Block block = makeBlock(setup, cell, BlockKind::Delay, 100 * ps, loads, [&](const Timing& timing) {
    seen.push_back(timing);
    return handSequence(timing);
  });

  EXPECT_EQ(block.kind, BlockKind::Delay);
  EXPECT_DOUBLE_EQ(block.slew, 100 * ps);
  EXPECT_EQ(block.loads, loads);
  ASSERT_EQ(block.sequences.size(), loads.size());
  ASSERT_EQ(seen.size(), loads.size());
  for (std::size_t j = 0; j < loads.size(); ++j) {
    SCOPED_TRACE("load " + std::to_string(loads[j] / fF) + " fF");
    EXPECT_NEAR(seen[j].settle, handSettle(100 * ps, loads[j]), 1e-6 * ps);
    EXPECT_NEAR(block.sequences[j].stop, handStop(100 * ps, loads[j]), 1e-6 * ps);
    EXPECT_NEAR(block.sequences[j].maxStep, maxSteps[j], 1e-9 * ps);
  }
}

TEST(PointTiming, SequenceKeepsItsOwnMaxStep) {
  DeckSetup setup = handSetup();
  CellSpec cell = handCell();
  Block block = makeBlock(setup, cell, BlockKind::Delay, 100 * ps, {500 * fF}, [](const Timing& timing) {
    Sequence sequence = handSequence(timing);
    sequence.maxStep = 1 * ps;
    return sequence;
  });
  ASSERT_EQ(block.sequences.size(), 1u);
  EXPECT_DOUBLE_EQ(block.sequences[0].maxStep, 1 * ps);
}

TEST(PointTiming, DeckHasOneTranLinePerLoad) {
  DeckSetup setup = handSetup();
  CellSpec cell = handCell();
  std::vector<double> loads = {1 * fF, 62 * fF, 63 * fF, 500 * fF};
  std::vector<double> maxSteps = {5 * ps, 5 * ps, 5.04 * ps, 40 * ps};
  Block block = makeBlock(setup, cell, BlockKind::Delay, 100 * ps, loads, handSequence);

  wwd::spice::RunRequest request = buildDeck(setup, "handcell_points", {block});
  std::vector<TranLine> trans = tranLines(request.deck);
  ASSERT_EQ(trans.size(), loads.size()) << request.deck;
  for (std::size_t j = 0; j < loads.size(); ++j) {
    SCOPED_TRACE("load " + std::to_string(loads[j] / fF) + " fF");
    // the deck prints %.6g
    EXPECT_NEAR(trans[j].load, loads[j], 1e-6 * loads[j]);
    EXPECT_NEAR(trans[j].step, setup.timeStep, 1e-6 * setup.timeStep);
    EXPECT_NEAR(trans[j].stop, handStop(100 * ps, loads[j]), 1e-6 * handStop(100 * ps, loads[j]));
    EXPECT_NEAR(trans[j].maxStep, maxSteps[j], 1e-6 * maxSteps[j]);
  }
  EXPECT_LT(trans[0].stop, trans[3].stop);
}

TEST(PointTiming, DeckWithSettleLoadHasOneStopTime) {
  DeckSetup setup = handSetup();
  setup.settleLoad = 500 * fF;
  setup.fixedMaxStep = 5 * ps;
  CellSpec cell = handCell();
  std::vector<double> loads = {1 * fF, 63 * fF, 500 * fF};
  Block block = makeBlock(setup, cell, BlockKind::Delay, 100 * ps, loads, handSequence);

  std::vector<TranLine> trans = tranLines(buildDeck(setup, "handcell_old", {block}).deck);
  ASSERT_EQ(trans.size(), loads.size());
  double stop = handStop(100 * ps, 500 * fF);
  for (const TranLine& tran : trans) {
    EXPECT_NEAR(tran.stop, stop, 1e-6 * stop);
    EXPECT_NEAR(tran.maxStep, 5 * ps, 1e-6 * ps);
  }
}

}  // namespace
