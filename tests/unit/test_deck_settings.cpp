#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <future>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "charz/charz.hpp"
#include "charz/constraint.hpp"

namespace {

namespace fs = std::filesystem;
using namespace wwd::charz;

const std::string kBuffer = "sky130_fd_sc_hd__clkbuf_8";
const std::string kFlop = "sky130_fd_sc_hd__dfrtp_4";
const std::string kForeignDevice = "sky130_fd_pr__nfet_g5v0d10v5";

const ArcSpec& arcOf(const CellSpec& cell, const std::string& name) {
  for (const ArcSpec& arc : cell.arcs)
    if (arc.name == name) return arc;
  throw std::logic_error(cell.name + " has no arc " + name);
}

bool isPower(const std::string& table) { return table == "rise_power" || table == "fall_power"; }

class DeckSettings : public ::testing::Test {
 protected:
  void SetUp() override {
    folder = fs::temp_directory_path() / ("wwd_deck_settings." + std::to_string(getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);

    options.corner = "tt";
    options.cells = {kBuffer, kFlop};
    options.netlistDir = std::string(WWD_SOURCE_DIR) + "/build/extracted";
    options.modelDir = (folder / "models").string();
    for (const std::string& cell : options.cells)
      ASSERT_TRUE(fs::exists(options.netlistDir + "/" + cell + ".spice"))
          << "no extracted netlist for " << cell << " in " << options.netlistDir << "; run make extract";
  }
  void TearDown() override { fs::remove_all(folder); }

  std::unique_ptr<wwd::spice::Runner> makeRunner(const std::string& name, int jobs) {
    wwd::spice::RunnerOptions runnerOptions;
    runnerOptions.jobs = jobs;
    runnerOptions.workDir = folder / (name + "_runs");
    runnerOptions.cacheDir = folder / (name + "_cache");
    return std::make_unique<wwd::spice::Runner>(runnerOptions);
  }

  fs::path folder;
  CharzOptions options;
};

// LEAKAGE GMIN

// Every leakage state of both cells at the deck's gmin and at a tenth of it.
// Each must move by less than 1%, or gmin still sits in the figure.
TEST_F(DeckSettings, LeakageMovesLessThanOnePercentWhenGminFallsTenfold) {
  prepareModels(options);
  auto runner = makeRunner("gmin", 4);
  DeckRunner decks(*runner);
  for (const std::string& name : {kBuffer, kFlop}) {
    const CellSpec& cell = cellSpec(name);
    DeckSetup setup = deckSetup(options, cell);
    DeckSetup lower = setup;
    lower.leakageGmin = setup.leakageGmin / 10;
    // both decks have one name, and so one run folder
    auto first = measureLeakage(cell, setup, decks);
    auto second = measureLeakage(cell, lower, decks);
    ASSERT_EQ(first.size(), second.size());
    for (std::size_t k = 0; k < first.size(); ++k) {
      double change = std::fabs(first[k].watts - second[k].watts) / second[k].watts;
      std::printf("%s %-22s %.5g W at gmin %g, %.5g W at %g: %.3f%%\n", name.c_str(), first[k].when.c_str(),
                  first[k].watts, setup.leakageGmin, second[k].watts, lower.leakageGmin, 100 * change);
      EXPECT_LT(change, 0.01) << name << " " << first[k].when;
    }
  }
}

// CLK edges in reset with D high drive the master's 1 against the cleared
// slave. The library leaves that state out of the CLK energy, which holds
// only while it costs clearly more than the states it keeps.
TEST_F(DeckSettings, ClockEdgesInResetWithDataHighCostMore) {
  prepareModels(options);
  auto runner = makeRunner("reset_clock", 2);
  DeckRunner decks(*runner);
  const CellSpec& cell = cellSpec(kFlop);
  DeckSetup setup = deckSetup(options, cell);
  const PinEnergySpec* clock = nullptr;
  for (const PinEnergySpec& spec : cell.pinEnergy)
    if (spec.pin == "CLK") clock = &spec;
  ASSERT_NE(clock, nullptr);
  ASSERT_EQ(std::count(clock->states.begin(), clock->states.end(), "!RESET_B&D&!Q"), 0);

  PinEnergySpec reset{"CLK", {"!RESET_B&D&!Q"}, clock->sequence};
  PinEnergySpec kept = *clock;
  auto inReset = measurePinEnergy(cell, reset, setup, decks, {122.4745e-12}, 5e-15);
  auto outOfReset = measurePinEnergy(cell, kept, setup, decks, {122.4745e-12}, 5e-15);
  double resetSum = inReset.risePower->values[0] + inReset.fallPower->values[0];
  double keptSum = outOfReset.risePower->values[0] + outOfReset.fallPower->values[0];
  std::printf("CLK own energy at 122 ps: in reset with D high %.2f fJ rising, %.2f fJ falling; "
              "out of reset (worst) %.2f fJ, %.2f fJ\n",
              inReset.risePower->values[0] * 1e15, inReset.fallPower->values[0] * 1e15,
              outOfReset.risePower->values[0] * 1e15, outOfReset.fallPower->values[0] * 1e15);
  EXPECT_GT(resetSum, 1.5 * keptSum);
}

// MODEL INCLUDE

TEST_F(DeckSettings, FullAndReducedModelsPrintTheSameValues) {
  prepareModels(options);
  CharzOptions full = options;
  full.fullModels = true;

  struct Case {
    std::string cell;
    std::string arc;
  };
  std::vector<Case> cases = {{kBuffer, "A_X"}, {kFlop, "CLK_Q"}, {kFlop, "RESET_B_Q"}};

  std::vector<wwd::spice::RunRequest> requests;
  std::vector<std::string> modelLines;
  for (const Case& item : cases) {
    const CellSpec& cell = cellSpec(item.cell);
    const ArcSpec& arc = arcOf(cell, item.arc);
    const std::string& state = arc.states.front();
    for (const CharzOptions* settings : {&options, &full}) {
      DeckSetup setup = deckSetup(*settings, cell);
      EXPECT_EQ(setup.section.empty(), !settings->fullModels);
      Block block = makeBlock(setup, cell, BlockKind::Delay, 150e-12, {15.8e-15},
                              [&](const Timing& timing) { return arc.sequence(state, timing); });
      std::string name = cell.name + "_" + arc.name + (settings->fullModels ? "_full" : "_reduced");
      requests.push_back(buildDeck(setup, name, {block}));
      modelLines.push_back(modelLine(setup));
    }
  }
  ASSERT_EQ(requests.size(), 6u);

  // with the model line and run name swapped, the reduced deck must read as the full one
  for (std::size_t k = 0; k < requests.size(); k += 2) {
    std::string deck = requests[k].deck;
    std::size_t at = deck.find(modelLines[k]);
    ASSERT_NE(at, std::string::npos) << modelLines[k];
    deck.replace(at, modelLines[k].size(), modelLines[k + 1]);
    at = deck.find(requests[k].name);
    ASSERT_NE(at, std::string::npos) << requests[k].name;
    deck.replace(at, requests[k].name.size(), requests[k + 1].name);
    EXPECT_EQ(deck, requests[k + 1].deck);
    EXPECT_EQ(requests[k].expected, requests[k + 1].expected);
  }

  auto runner = makeRunner("models", 6);
  std::vector<wwd::spice::RunResult> results = runner->run(requests);
  ASSERT_EQ(results.size(), 6u);
  EXPECT_EQ(runner->runsStarted(), 6);

  for (std::size_t k = 0; k < results.size(); k += 2) {
    const wwd::spice::RunResult& reduced = results[k];
    const wwd::spice::RunResult& whole = results[k + 1];
    SCOPED_TRACE(reduced.name + " against " + whole.name);
    ASSERT_FALSE(reduced.values.empty());
    EXPECT_EQ(reduced.values.size(), requests[k].expected.size());
    EXPECT_EQ(reduced.values, whole.values);

    int differing = 0;
    for (const auto& [name, values] : reduced.values) {
      auto other = whole.values.find(name);
      if (other == whole.values.end() || other->second != values) {
        ++differing;
        std::printf("  %s: reduced %.17g full %.17g\n", name.c_str(), values.front(),
                    other == whole.values.end() ? NAN : other->second.front());
      }
    }
    std::printf("%s: %zu values, %d differ between reduced and full models\n", reduced.name.c_str(),
                reduced.values.size(), differing);
  }
}

// SETTLING WINDOW

TEST_F(DeckSettings, EnergyOfAHeavyLoadPointKeepsItsValue) {
  prepareModels(options);
  CharzOptions old = options;
  old.settleForHeaviestLoad = true;

  // old and new decks share names, so each setting runs in its own folder
  auto newRunner = makeRunner("new", 3);
  auto oldRunner = makeRunner("old", 3);
  DeckRunner newDecks(*newRunner);
  DeckRunner oldDecks(*oldRunner);

  struct Case {
    std::string cell;
    std::string arc;
  };
  std::vector<Case> cases = {{kFlop, "CLK_Q"}, {kBuffer, "A_X"}};
  std::vector<std::pair<double, double>> points = {{150e-12, 158e-15}};

  std::vector<std::future<std::vector<PointFigures>>> newFigures, oldFigures;
  std::vector<DeckSetup> newSetups, oldSetups;
  for (const Case& item : cases) {
    const CellSpec& cell = cellSpec(item.cell);
    newSetups.push_back(deckSetup(options, cell));
    oldSetups.push_back(deckSetup(old, cell));
  }
  for (std::size_t c = 0; c < cases.size(); ++c) {
    const CellSpec& cell = cellSpec(cases[c].cell);
    const ArcSpec& arc = arcOf(cell, cases[c].arc);
    const DeckSetup& newSetup = newSetups[c];
    const DeckSetup& oldSetup = oldSetups[c];

    // the new window must really be the shorter one
    Timing newTiming = pointTiming(newSetup, cell, 150e-12, 158e-15);
    Timing oldTiming = pointTiming(oldSetup, cell, 150e-12, 158e-15);
    EXPECT_NEAR(oldTiming.settle - newTiming.settle, 6 * cell.driveResistance * (500e-15 - 158e-15), 1e-15);
    std::printf("%s %s: settle new %.4g ns old %.4g ns\n", cell.name.c_str(), arc.name.c_str(),
                newTiming.settle * 1e9, oldTiming.settle * 1e9);

    newFigures.push_back(std::async(std::launch::async, [&cell, &arc, &newSetup, &newDecks, &points] {
      return measureArcPoints(cell, arc, newSetup, newDecks, points);
    }));
    oldFigures.push_back(std::async(std::launch::async, [&cell, &arc, &oldSetup, &oldDecks, &points] {
      return measureArcPoints(cell, arc, oldSetup, oldDecks, points);
    }));
  }

  for (std::size_t c = 0; c < cases.size(); ++c) {
    SCOPED_TRACE(cases[c].cell + " " + cases[c].arc);
    std::vector<PointFigures> shorter = newFigures[c].get();
    std::vector<PointFigures> longer = oldFigures[c].get();
    const ArcSpec& arc = arcOf(cellSpec(cases[c].cell), cases[c].arc);
    ASSERT_EQ(shorter.size(), arc.tables.size() + 2);
    ASSERT_EQ(longer.size(), shorter.size());

    for (std::size_t k = 0; k < shorter.size(); ++k) {
      const PointFigures& now = shorter[k];
      const PointFigures& before = longer[k];
      ASSERT_EQ(now.table, before.table);
      double difference = now.value - before.value;
      double percent = 100 * difference / std::fabs(before.value);
      double limit = isPower(now.table) ? 0.005 * std::fabs(before.value)
                                        : std::max(0.005 * std::fabs(before.value), 0.3e-12);
      if (isPower(now.table))
        std::printf("%s %s %-15s old %.6g fJ new %.6g fJ difference %+.4g fJ (%+.3f%%)\n", cases[c].cell.c_str(),
                    cases[c].arc.c_str(), now.table.c_str(), before.value * 1e15, now.value * 1e15,
                    difference * 1e15, percent);
      else
        std::printf("%s %s %-15s old %.6g ps new %.6g ps difference %+.4g ps (%+.3f%%)\n", cases[c].cell.c_str(),
                    cases[c].arc.c_str(), now.table.c_str(), before.value * 1e12, now.value * 1e12,
                    difference * 1e12, percent);
      EXPECT_GT(std::fabs(before.value), 0) << now.table;
      EXPECT_LE(std::fabs(difference), limit) << now.table << " old " << before.value << " new " << now.value;
    }
  }
}

// DEVICE CHECK

TEST_F(DeckSettings, UnknownDeviceIsNamed) {
  prepareModels(options);
  const CellSpec& cell = cellSpec(kBuffer);
  EXPECT_NO_THROW(deckSetup(options, cell));

  fs::path netlists = folder / "netlists";
  fs::create_directories(netlists);
  std::ifstream in(options.netlistDir + "/" + kBuffer + ".spice");
  std::ostringstream text;
  text << in.rdbuf();
  std::string netlist = text.str();
  ASSERT_EQ(netlist.find(kForeignDevice), std::string::npos);

  // the first nfet line only
  std::size_t at = netlist.find(" sky130_fd_pr__nfet_01v8 ");
  ASSERT_NE(at, std::string::npos);
  netlist.replace(at + 1, std::string("sky130_fd_pr__nfet_01v8").size(), kForeignDevice);
  std::ofstream(netlists / (kBuffer + ".spice")) << netlist;

  CharzOptions changed = options;
  changed.netlistDir = netlists.string();
  std::string message = "no error";
  try {
    deckSetup(changed, cell);
  } catch (const std::exception& error) {
    message = error.what();
  }
  EXPECT_NE(message.find(kForeignDevice), std::string::npos) << message;
  std::printf("deckSetup refused the copy: %s\n", message.c_str());
}

}  // namespace

// SHORT STEP WINDOW OF THE PUSH-OUT RULE

// A push-out step ends once its limit has passed. A second simulation of the
// same points runs every step over the whole window, with Q forced only at
// its end, and both bisections must end within one step of a 14-step
// bisection of the bracket (plus the echoed digits): a window that cut a
// passing Q short, or a limit read from the wrong edge, moves the value by
// far more. The points are the two where a 3 by 3 grid was optimistic.
TEST_F(DeckSettings, PushOutStepsOverTheWholeWindowGiveTheSameLimit) {
  prepareModels(options);
  auto runner = makeRunner("step_window", 4);
  DeckRunner decks(*runner);
  const CellSpec& cell = cellSpec(kFlop);
  DeckSetup setup = deckSetup(options, cell);
  struct Case {
    std::string check;
    ConstraintPoint point;
  };
  for (const Case& item : {Case{"D_setup_rise", {35e-12, 430e-12}}, Case{"D_hold_fall", {430e-12, 35e-12}}}) {
    const ConstraintSpec* spec = nullptr;
    for (const ConstraintSpec& candidate : cell.constraints)
      if (candidate.name == item.check) spec = &candidate;
    ASSERT_NE(spec, nullptr) << item.check;
    ConstraintSequence sequence = spec->sequence(*spec, constraintTiming(setup, cell, item.point, 5e-15));
    ASSERT_EQ(constraintRule(cell, *spec, sequence), ConstraintRule::PushOut);

    wwd::spice::RunRequest shortSteps =
        buildConstraintDeck(setup, cell, *spec, item.check + "_short", {item.point}, 5e-15, bisectionSteps);
    ASSERT_NE(shortSteps.deck.find("$&short_stop"), std::string::npos);
    // the same deck with every step over the whole window
    wwd::spice::RunRequest wholeSteps = shortSteps;
    wholeSteps.name = item.check + "_whole";
    std::string& text = wholeSteps.deck;
    char stop[32];
    std::snprintf(stop, sizeof stop, "%.9g", sequence.sequence.stop);
    char forced[32];
    std::snprintf(forced, sizeof forced, "%.9g", sequence.sequence.stop - 5e-12);
    int replaced = 0;
    for (std::size_t at = text.find("$&short_stop"); at != std::string::npos; at = text.find("$&short_stop")) {
      text.replace(at, 12, stop);
      ++replaced;
    }
    for (std::size_t at = text.find("time lt short_forced"); at != std::string::npos;
         at = text.find("time lt short_forced"))
      text.replace(at, 20, std::string("time lt ") + forced);
    for (std::size_t at = text.find("time ge short_forced"); at != std::string::npos;
         at = text.find("time ge short_forced"))
      text.replace(at, 20, std::string("time ge ") + forced);
    ASSERT_EQ(replaced, 2) << "the failing bound and the bisection step";
    ASSERT_EQ(text.find("short_forced)"), std::string::npos) << text;

    std::vector<wwd::spice::RunResult> results = decks.run({shortSteps, wholeSteps});
    BisectionOutcome fast = decodeBisection(setup, sequence, results[0], 0, item.check + " short");
    BisectionOutcome whole = decodeBisection(setup, sequence, results[1], 0, item.check + " whole");
    double span = std::fabs(sequence.passOffset - sequence.failOffset);
    double bound = span * std::ldexp(1.0, -bisectionSteps) +
                   2e-5 * std::max(std::fabs(sequence.passOffset), std::fabs(sequence.failOffset));
    std::printf("%s at %.0f ps / %.0f ps: %.3f ps with short steps, %.3f ps over the whole window (bound %.3f ps)\n",
                item.check.c_str(), item.point.relatedSlew * 1e12, item.point.constrainedSlew * 1e12, fast.value * 1e12,
                whole.value * 1e12, bound * 1e12);
    EXPECT_NEAR(fast.value, whole.value, bound) << item.check;
    EXPECT_EQ(fast.reference, whole.reference) << item.check;
  }
}
