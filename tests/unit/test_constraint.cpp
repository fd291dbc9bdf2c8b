#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <sstream>
#include <limits>
#include <memory>

#include "charz/charz.hpp"
#include "charz/constraint.hpp"
#include "charz/logic.hpp"
#include "check/constraint.hpp"
#include "support.hpp"
#include "util/reporter.hpp"

namespace {

namespace fs = std::filesystem;
using namespace wwd::charz;

const std::string kFlop = "sky130_fd_sc_hd__dfrtp_4";

const ConstraintSpec& specOf(const std::string& name) {
  for (const ConstraintSpec& spec : cellSpec(kFlop).constraints)
    if (spec.name == name) return spec;
  throw std::logic_error("dfrtp_4 has no timing check " + name);
}

ConstraintTiming someTiming() { return {200e-12, 300e-12, 83e-12, 3e-9}; }

// LOGIC

TEST(Logic, ExpressionsOfPinLevels) {
  std::map<std::string, bool> levels = {{"D", true}, {"RESET_B", false}, {"CLK", true}, {"IQ", false}};
  EXPECT_TRUE(evaluateLogic("D", levels));
  EXPECT_TRUE(evaluateLogic("!RESET_B", levels));
  EXPECT_FALSE(evaluateLogic("RESET_B | IQ", levels));
  EXPECT_TRUE(evaluateLogic("(D & RESET_B) | CLK", levels));
  EXPECT_FALSE(evaluateLogic("D & RESET_B | IQ", levels));
  EXPECT_TRUE(evaluateLogic("RESET_B' * D + IQ", levels));
  EXPECT_FALSE(evaluateLogic("D ^ CLK", levels));
  EXPECT_TRUE(evaluateLogic("!(D ^ CLK) & 1", levels));
}

TEST(Logic, UnknownNameOrGarbledFails) {
  std::map<std::string, bool> levels = {{"D", true}};
  for (const char* text : {"", "D &", "(D", "D)", "E", "D $ D", "& D"})
    EXPECT_THROW(evaluateLogic(text, levels), wwd::report::Error) << "'" << text << "'";
}

// RULES FROM NEXT_STATE

TEST(ConstraintRules, FromNextStateAndClear) {
  const CellSpec& cell = cellSpec(kFlop);
  std::map<std::string, ConstraintRule> expected = {
      {"D_setup_rise", ConstraintRule::PushOut},        {"D_setup_fall", ConstraintRule::PushOut},
      {"D_hold_rise", ConstraintRule::PushOut},         {"D_hold_fall", ConstraintRule::PushOut},
      {"RESET_B_recovery", ConstraintRule::PushOut},    {"RESET_B_removal", ConstraintRule::Peak},
      {"CLK_pulse_high", ConstraintRule::ChangeThenHold}, {"CLK_pulse_low", ConstraintRule::ChangeThenHold},
      {"RESET_B_pulse_low", ConstraintRule::ChangeThenHold}};
  ASSERT_EQ(cell.constraints.size(), expected.size());
  for (const ConstraintSpec& spec : cell.constraints) {
    ConstraintSequence sequence = spec.sequence(spec, someTiming());
    EXPECT_EQ(ruleName(constraintRule(cell, spec, sequence)), ruleName(expected.at(spec.name))) << spec.name;
  }
}

// The recovery stimulus with D low leaves Q low on the clock edge, so its rule turns to the peak rule
TEST(ConstraintRules, RecoveryWithDataLowHolds) {
  const CellSpec& cell = cellSpec(kFlop);
  const ConstraintSpec& spec = specOf("RESET_B_recovery");
  ConstraintSequence sequence = spec.sequence(spec, someTiming());
  for (PinWave& wave : sequence.sequence.waves)
    if (wave.pin == "D") wave.initialHigh = false;
  EXPECT_EQ(constraintRule(cell, spec, sequence), ConstraintRule::Peak);
}

TEST(ConstraintRules, PulseThatChangesNothingFails) {
  const CellSpec& cell = cellSpec(kFlop);
  const ConstraintSpec& spec = specOf("CLK_pulse_high");
  ConstraintSequence sequence = spec.sequence(spec, someTiming());
  for (PinWave& wave : sequence.sequence.waves)
    if (wave.pin == "D") wave.initialHigh = false;
  EXPECT_TRUE(contains(messageOf([&] { constraintRule(cell, spec, sequence); }), "unchanged"));
}

// DECIDE LINES IN NGSPICE

class Judge : public ::testing::Test {
 protected:
  void SetUp() override {
    setup.cell = kFlop;
    setup.vdd = 1.8;
    setup.deckDir = std::string(WWD_SOURCE_DIR) + "/decks/charz";
    wwd::spice::RunnerOptions options;
    options.jobs = 2;
    options.workDir = folder.path() / "runs";
    options.cacheDir = folder.path() / "cache";
    runner = std::make_unique<wwd::spice::Runner>(options);
  }

  // ok of the rule's decide lines after lines that set the figures, on a q that follows source
  double ok(const std::string& specName, const std::string& figures, const std::string& source = "0") {
    const CellSpec& cell = cellSpec(kFlop);
    const ConstraintSpec& spec = specOf(specName);
    ConstraintSequence sequence = spec.sequence(spec, someTiming());
    JudgeLines lines = judgeLines(setup, cell, spec, sequence, constraintRule(cell, spec, sequence));
    char stop[32];
    std::snprintf(stop, sizeof stop, "%.9g", sequence.sequence.stop);
    wwd::spice::RunRequest request;
    request.name = "judge_" + std::to_string(count++);
    request.deck = "* decide lines\nvq q 0 " + source + "\nrq q 0 1k\n.control\ntran 1p " + stop +
                   "\nlet ok = 0\n" + figures + "\n" + lines.decide + "\necho \"ok = $&ok\"\nquit\n.endc\n.end\n";
    request.expected = {"ok"};
    return runner->run({request}).front().values.at("ok").front();
  }

  // The step lines of the push-out rule of D setup rise in ngspice: the
  // short window, the run to its end, the measure with Q forced near that end
  // and the decide line, on a Q that crosses its 50% level crossing after the
  // clock edge, with a reference delay of reference
  struct Step {
    double ok = 0;
    double stop = 0;          // where the step ended
    double edge = 0;          // the clock edge
    double stopOfWindow = 0;  // the end of the whole window
  };
  Step step(double crossing, double reference) {
    const CellSpec& cell = cellSpec(kFlop);
    const ConstraintSpec& spec = specOf("D_setup_rise");
    ConstraintSequence sequence = spec.sequence(spec, someTiming());
    JudgeLines lines = judgeLines(setup, cell, spec, sequence, constraintRule(cell, spec, sequence));
    Step result;
    result.edge = waveOf(sequence.sequence, "CLK").edges.at(std::size_t(sequence.responseEdge)).time;
    result.stopOfWindow = sequence.sequence.stop;
    // Q ramps from 0 to 1.8 V over 10 ps, centred on the crossing
    double at = result.edge + crossing;
    char values[160];
    std::snprintf(values, sizeof values, "vq q 0 pwl(0 0 %.9g 0 %.9g 1.8)\n.control\nlet reference = %.9g\n",
                  at - 5e-12, at + 5e-12, reference);
    wwd::spice::RunRequest request;
    request.name = "step_" + std::to_string(count++);
    request.deck = "* push-out step\n" + std::string(values) +
                   "let off = 0\nlet short_stop = 0\nlet short_forced = 0\nlet ok = 0\n" + lines.stepWindow +
                   "\ntran 1p " + lines.stepStop + " 0 5p\n" + lines.stepMeasure + "\n" + lines.decide +
                   "\necho \"ok = $&ok\"\necho \"stop = $&short_stop\"\nquit\n.endc\n.end\n";
    request.expected = {"ok", "stop"};
    wwd::spice::RunResult run = runner->run({request}).front();
    result.ok = run.values.at("ok").front();
    result.stop = run.values.at("stop").front();
    return result;
  }

  TempFolder folder;
  DeckSetup setup;
  std::unique_ptr<wwd::spice::Runner> runner;
  int count = 0;
};

TEST_F(Judge, ShortStepWindowJustPastThePushOutLimitFails) {
  // with a 400 ps reference the limit is 440 ps after the edge and the step ends 20 ps past it
  EXPECT_EQ(step(439e-12, 400e-12).ok, 1);
  EXPECT_EQ(step(441e-12, 400e-12).ok, 0);
  EXPECT_NEAR(step(439e-12, 400e-12).stop - step(439e-12, 400e-12).edge, 460e-12, 1e-15);
  // a Q that moves only after the step ends reads as failing at the forced edge
  EXPECT_EQ(step(500e-12, 400e-12).ok, 0);
  // the step never runs past the whole window
  Step whole = step(439e-12, 1e-6);
  EXPECT_NEAR(whole.stop, whole.stopOfWindow, 1e-15);
}

TEST_F(Judge, PushOutJustPastTenPercentFails) {
  EXPECT_EQ(ok("D_setup_rise", "let reference = 400e-12\nlet figure = 439.6e-12"), 1);
  EXPECT_EQ(ok("D_setup_rise", "let reference = 400e-12\nlet figure = 440.4e-12"), 0);
}

TEST_F(Judge, PeakJustPastTenthOfTheSupplyFails) {
  EXPECT_EQ(ok("RESET_B_removal", "let figure = 0.162"), 1);
  EXPECT_EQ(ok("RESET_B_removal", "let figure = 0.198"), 0);
}

// Q is high from 100 ps; it dips at 2 ns, past the hold window start of
// 1.1 times the 200 ps reference band
TEST_F(Judge, HeldLevelJustPastTenthOfTheSupplyFails) {
  std::string figures = "let reference = 400e-12\nlet reference_band = 200e-12\nlet t_ref = 0\nlet figure = 400e-12";
  auto dip = [](double level) {
    char text[200];
    std::snprintf(text, sizeof text, "pwl(0 0 100p 1.8 1.9n 1.8 2n %.4f 2.1n 1.8)", level);
    return std::string(text);
  };
  EXPECT_EQ(ok("CLK_pulse_high", figures, dip(1.8 * 0.91)), 1);
  EXPECT_EQ(ok("CLK_pulse_high", figures, dip(1.8 * 0.89)), 0);
  // the same dip before the window start is part of the change
  EXPECT_EQ(ok("CLK_pulse_high", "let reference = 400e-12\nlet reference_band = 2e-9\nlet t_ref = 0\nlet figure = 400e-12",
               dip(1.8 * 0.89)),
            1);
  EXPECT_EQ(ok("CLK_pulse_high", "let reference = 400e-12\nlet reference_band = 200e-12\nlet t_ref = 0\nlet figure = 440.4e-12",
               dip(1.8 * 0.91)),
            0);
}

// DECODING A BISECTION

class Decode : public ::testing::Test {
 protected:
  void SetUp() override {
    setup.vdd = 1.8;
    const ConstraintSpec& spec = specOf("D_setup_rise");
    sequence = spec.sequence(spec, someTiming());
    result.name = "decode";
    set("level_0", 0.0);
    set("level_1", 1.8);
    set("value", 100.0);
    set("reference", 400e-12);
    set("pass_ok", 1);
    set("fail_ok", 0);
  }
  void set(const std::string& quantity, double value) { result.values[printedName(quantity, 0, 0)] = {value}; }
  std::string decode() {
    return messageOf([&] { decodeBisection(setup, sequence, result, 0, "decode test"); });
  }

  DeckSetup setup;
  ConstraintSequence sequence;
  wwd::spice::RunResult result;
};

TEST_F(Decode, GoodPointReadsInSeconds) {
  BisectionOutcome outcome = decodeBisection(setup, sequence, result, 0, "decode test");
  EXPECT_DOUBLE_EQ(outcome.value, 100e-12);
  EXPECT_FALSE(outcome.atFloor);
}

TEST_F(Decode, PassingBoundThatFailsIsAnError) {
  set("pass_ok", 0);
  EXPECT_TRUE(contains(decode(), "passing bound")) << decode();
}

TEST_F(Decode, FailingBoundThatPassesIsAnErrorUnlessAtTheFloor) {
  set("fail_ok", 1);
  EXPECT_TRUE(contains(decode(), "holds no threshold")) << decode();
  sequence.floorPasses = true;
  set("value", sequence.failOffset * 1e12);
  BisectionOutcome outcome = decodeBisection(setup, sequence, result, 0, "decode test");
  EXPECT_TRUE(outcome.atFloor);
  EXPECT_DOUBLE_EQ(outcome.value, sequence.failOffset);
}

TEST_F(Decode, ValueOutsideTheBracketFails) {
  set("value", sequence.passOffset * 1e12 * 1.001);
  EXPECT_TRUE(contains(decode(), "outside its bracket")) << decode();
  set("value", sequence.failOffset * 1e12 - 1.0);
  EXPECT_TRUE(contains(decode(), "outside its bracket")) << decode();
}

TEST_F(Decode, MissingOrGarbledValuesFail) {
  result.values.erase(printedName("value", 0, 0));
  EXPECT_TRUE(contains(decode(), "printed no single value")) << decode();
  set("value", std::numeric_limits<double>::quiet_NaN());
  EXPECT_TRUE(contains(decode(), "not finite")) << decode();
  set("value", 100.0);
  set("pass_ok", 0.5);
  EXPECT_TRUE(contains(decode(), "neither 0 nor 1")) << decode();
  set("pass_ok", 1);
  set("level_1", 0.9);
  EXPECT_TRUE(contains(decode(), "expected high")) << decode();
}

// SECOND BISECTION

TEST(SecondBisection, BoundIsTheCoarserStepPlusTheFiner) {
  double bound = wwd::check::bisectionBound(1e-9, -0.5e-9, 14, 18);
  EXPECT_NEAR(bound, 1.5e-9 * (1.0 / 16384 + 1.0 / 262144) + 2e-14, 1e-18);
}

TEST(SecondBisection, JustPastTheBoundFailsInBothDirections) {
  using wwd::check::bisectionsAgree;
  EXPECT_TRUE(bisectionsAgree(100e-12, 100.099e-12, 0.1e-12));
  EXPECT_TRUE(bisectionsAgree(100.099e-12, 100e-12, 0.1e-12));
  EXPECT_FALSE(bisectionsAgree(100e-12, 100.101e-12, 0.1e-12));
  EXPECT_FALSE(bisectionsAgree(100.101e-12, 100e-12, 0.1e-12));
  EXPECT_FALSE(bisectionsAgree(std::numeric_limits<double>::quiet_NaN(), 100e-12, 0.1e-12));
  EXPECT_FALSE(bisectionsAgree(100e-12, 100e-12, std::numeric_limits<double>::infinity()));
}

// A library without a timing check that the pending file does not list, or one
// that does not parse, fails before any bisection runs, and so does one whose
// checks are all left out
TEST(SecondBisection, MissingCheckOrGarbledLibraryFails) {
  TempFolder folder;
  // a library that holds every timing check, the base of the OpenSTA read cases
  std::ifstream in(std::string(WWD_SOURCE_DIR) + "/tests/cases/sta/every_timing_check.lib");
  std::stringstream buffer;
  buffer << in.rdbuf();
  std::string text = buffer.str();
  std::size_t type = text.find("timing_type : \"setup_rising\"");
  ASSERT_NE(type, std::string::npos);
  std::string withoutSetup = text;
  withoutSetup.replace(type, std::string("timing_type : \"setup_rising\"").size(), "timing_type : \"hold_falling\"");

  CharzOptions options;
  options.cells = {kFlop};
  options.netlistDir = std::string(WWD_SOURCE_DIR) + "/build/extracted";
  options.modelDir = (folder.path() / "models").string();
  options.runner.workDir = folder.path() / "runs";
  options.runner.cacheDir = folder.path() / "cache";
  std::string pending = folder.file("pending", "");
  std::string missing =
      messageOf([&] { wwd::check::secondBisection(folder.file("no_setup.lib", withoutSetup), pending, options, 18); });
  EXPECT_TRUE(contains(missing, "[ERROR WWD-1901] " + (folder.path() / "no_setup.lib").string() + " line "))
      << missing;
  EXPECT_TRUE(contains(missing, "has no setup_rising from CLK")) << missing;
  std::string garbled = messageOf([&] {
    wwd::check::secondBisection(folder.file("garbled.lib", text.substr(0, text.size() / 2)), pending, options, 18);
  });
  EXPECT_NE(garbled, "no error");
  EXPECT_NE(
      messageOf([&] { wwd::check::secondBisection((folder.path() / "none.lib").string(), pending, options, 18); }),
      "no error");

  // every table left out: listed, none is bisected, and the check fails
  std::string none = text;
  for (const char* type : {"setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width"})
    for (std::size_t at = none.find(type); at != std::string::npos; at = none.find(type))
      none.replace(at, std::string(type).size(), "skew_rising");
  std::string list;
  for (const char* check :
       {"D_setup_rise/rise", "D_setup_fall/fall", "D_hold_rise/rise", "D_hold_fall/fall", "RESET_B_recovery/rise",
        "RESET_B_removal/rise", "CLK_pulse_high/rise", "CLK_pulse_low/fall", "RESET_B_pulse_low/fall"})
    list += std::string("wwd:charz:wuwiredelay_tt:") + kFlop + "/" + check + "_constraint  left out\n";
  wwd::check::CheckResult noneBisected = wwd::check::checkSecondBisection(folder.file("none_written.lib", none),
                                                                          folder.file("all_listed", list), options, 18);
  EXPECT_FALSE(noneBisected.passed);
  ASSERT_FALSE(noneBisected.lines.empty());
  EXPECT_TRUE(contains(noneBisected.lines[1], "left out of the library and listed")) << noneBisected.lines[1];
  EXPECT_TRUE(contains(noneBisected.lines.back(), "no timing check bisected: FAIL")) << noneBisected.lines.back();
  // one of them not listed
  list.erase(0, list.find('\n') + 1);
  std::string unlisted = messageOf([&] {
    wwd::check::secondBisection(folder.file("none_written.lib", none), folder.file("one_unlisted", list), options, 18);
  });
  EXPECT_TRUE(contains(unlisted, "has no setup_rising from CLK")) << unlisted;

  options.cells.clear();
  std::string noCells =
      messageOf([&] { wwd::check::secondBisection(folder.file("all.lib", text), pending, options, 18); });
  EXPECT_TRUE(contains(noCells, "[ERROR WWD-1902] second bisection: no cells")) << noCells;
}

// A STAND-IN FLOP WHOSE Q GLITCHES

// tests/cases/constraints/glitch_flop.spice drives Q towards the supply
// through 20 ps while RESET_B is released but CLK delayed by 200 ps is not yet
// high. Q passes a tenth of the supply once the glitch lasts 20 ps ln(1/0.9)
// = 2.107 ps, so the removal limit is 200 - 2.107 = 197.89 ps by hand. Q ends
// low at every offset, so a final-value rule finds no limit at all. The step
// is held to 0.2 ps because the switch of the behavioural source waits for the
// next time point, which at the decks' 5 ps moved the limit by 2 ps.
class GlitchFlop : public ::testing::Test {
 protected:
  void SetUp() override {
    std::string models = folder.file("models.lib", "* no devices\n.lib tt\n.endl tt\n");
    cell = cellSpec(kFlop);
    cell.name = "glitchflop";
    cell.driveResistance = 1000;
    cell.internalSettle = 1e-9;
    setup.cell = cell.name;
    setup.netlist = std::string(WWD_SOURCE_DIR) + "/tests/cases/constraints/glitch_flop.spice";
    setup.ports = subcircuitPorts(setup.netlist, cell.name);
    setup.models = models;
    setup.section = "tt";
    setup.vdd = 1.8;
    setup.temperature = 25;
    setup.loadNode = "Q";
    setup.deckDir = std::string(WWD_SOURCE_DIR) + "/decks/charz";
    setup.fixedMaxStep = 0.2e-12;
    wwd::spice::RunnerOptions options;
    options.jobs = 2;
    options.workDir = folder.path() / "runs";
    options.cacheDir = folder.path() / "cache";
    runner = std::make_unique<wwd::spice::Runner>(options);
    decks = std::make_unique<DeckRunner>(*runner);
  }

  TempFolder folder;
  CellSpec cell;
  DeckSetup setup;
  std::unique_ptr<wwd::spice::Runner> runner;
  std::unique_ptr<DeckRunner> decks;
};

TEST_F(GlitchFlop, RemovalLimitIsWhereTheGlitchPassesATenthOfTheSupply) {
  ConstraintTable table = measureConstraint(cell, specOf("RESET_B_removal"), setup, *decks, {10e-12}, {10e-12},
                                            5e-15, bisectionSteps);
  EXPECT_EQ(table.rule, ConstraintRule::Peak);
  std::printf("stand-in removal %.3f ps, 197.890 ps by hand\n", table.table.at(0, 0) * 1e12);
  EXPECT_NEAR(table.table.at(0, 0), 197.89e-12, 0.5e-12);
}

// the removal case of tests/cases/constraints at 150 ps, where Q ends low
ConstraintSequence releaseAt150(const ConstraintSpec& spec, const ConstraintTiming& timing) {
  ConstraintSequence sequence = specOf("RESET_B_removal").sequence(spec, timing);
  sequence.passOffset = 150e-12;
  return sequence;
}

TEST_F(GlitchFlop, GlitchThatEndsLowFailsThePeakRule) {
  ConstraintSpec spec = specOf("RESET_B_removal");
  spec.sequence = releaseAt150;
  std::string message = messageOf([&] { measureConstraint(cell, spec, setup, *decks, {10e-12}, {10e-12}, 5e-15, 2); });
  EXPECT_TRUE(contains(message, "passing bound at 150.0 ps fails its own rule")) << message;
}

// Q of the stand-in never takes D, so the setup deck has no output edge to time
TEST_F(GlitchFlop, SetupWithoutAnOutputEdgeFails) {
  std::string message = messageOf(
      [&] { measureConstraint(cell, specOf("D_setup_rise"), setup, *decks, {10e-12}, {10e-12}, 5e-15, 2); });
  EXPECT_TRUE(contains(message, "Q is") && contains(message, "expected high")) << message;
}

}  // namespace

// UNSEEN POINTS OF A TIMING CHECK

TEST(ConstraintUnseen, CrossProductOfBothAxesAndTheFixedPoints) {
  std::vector<double> slews = {10e-12, 122e-12, 1500e-12};
  std::vector<ConstraintPoint> points = constraintUnseenPoints(slews, slews);
  // 4 positions on each axis, then (35 ps, 430 ps) and (430 ps, 35 ps)
  ASSERT_EQ(points.size(), 18u);
  EXPECT_NEAR(points.front().relatedSlew, 10e-12 + 0.3 * 112e-12, 1e-24);
  EXPECT_NEAR(points.front().constrainedSlew, 10e-12 + 0.3 * 112e-12, 1e-24);
  // the last interval is included on both axes
  EXPECT_NEAR(points[15].relatedSlew, 122e-12 + 0.7 * 1378e-12, 1e-24);
  EXPECT_NEAR(points[15].constrainedSlew, 122e-12 + 0.7 * 1378e-12, 1e-24);
  EXPECT_NEAR(points[16].relatedSlew, 35e-12, 1e-24);
  EXPECT_NEAR(points[16].constrainedSlew, 430e-12, 1e-24);
  EXPECT_NEAR(points[17].relatedSlew, 430e-12, 1e-24);
  EXPECT_NEAR(points[17].constrainedSlew, 35e-12, 1e-24);
}

TEST(ConstraintUnseen, PulseWidthOnItsOneAxis) {
  std::vector<ConstraintPoint> points = constraintUnseenPoints({10e-12, 122e-12, 1500e-12}, {});
  // 4 positions, then 35 ps and 430 ps, each pulsed pin's slew on both of its edges
  ASSERT_EQ(points.size(), 6u);
  for (const ConstraintPoint& point : points) EXPECT_EQ(point.relatedSlew, point.constrainedSlew);
  EXPECT_NEAR(points[3].relatedSlew, 122e-12 + 0.7 * 1378e-12, 1e-24);
  EXPECT_NEAR(points[4].relatedSlew, 35e-12, 1e-24);
  EXPECT_NEAR(points[5].relatedSlew, 430e-12, 1e-24);
}
