#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <regex>
#include <sstream>

#include "charz/charz.hpp"
#include "util/reporter.hpp"

namespace fs = std::filesystem;
using namespace wwd::charz;

TEST(SideState, SlowestIsPickedInBothOrders) {
  EXPECT_EQ(slowestState({120e-12, 135e-12}), 1u);
  EXPECT_EQ(slowestState({135e-12, 120e-12}), 0u);
  EXPECT_EQ(slowestState({100e-12, 90e-12, 101e-12, 99e-12}), 2u);
}

TEST(SideState, EmptyOrNonFiniteFails) {
  EXPECT_THROW(slowestState({}), wwd::report::Error);
  EXPECT_THROW(slowestState({1e-12, std::numeric_limits<double>::quiet_NaN()}), wwd::report::Error);
}

TEST(EnergyWindow, CurrentJustPastOnePercentOfThePeakFails) {
  EXPECT_NO_THROW(checkEnergyWindow(-100e-6, -0.99e-6, 0.99e-6, "window"));
  EXPECT_THROW(checkEnergyWindow(-100e-6, -1.01e-6, 0.0, "window"), wwd::report::Error);
  EXPECT_THROW(checkEnergyWindow(-100e-6, 0.0, 1.01e-6, "window"), wwd::report::Error);
  EXPECT_THROW(checkEnergyWindow(-100e-6, 0.0, -1.01e-6, "window"), wwd::report::Error);
}

TEST(EnergyWindow, PeakIsTheLargerMagnitudeInBothOrders) {
  EXPECT_EQ(largerMagnitude(-100e-6, 20e-6), -100e-6);
  EXPECT_EQ(largerMagnitude(-20e-6, 100e-6), 100e-6);
  EXPECT_THROW(largerMagnitude(std::numeric_limits<double>::quiet_NaN(), 1e-6), wwd::report::Error);
}

TEST(EnergyWindow, MissingOrGarbledCurrentFails) {
  EXPECT_THROW(checkEnergyWindow(0.0, 0.0, 0.0, "window"), wwd::report::Error);
  EXPECT_THROW(checkEnergyWindow(std::numeric_limits<double>::quiet_NaN(), 0.0, 0.0, "window"), wwd::report::Error);
  EXPECT_THROW(checkEnergyWindow(-100e-6, std::numeric_limits<double>::quiet_NaN(), 0.0, "window"),
               wwd::report::Error);
  try {
    checkEnergyWindow(-100e-6, 0.0, 2e-6, "dfrtp_4 CLK_Q, fall_power");
    FAIL() << "an unsettled end was accepted";
  } catch (const wwd::report::Error& error) {
    EXPECT_EQ(error.id(), 1443);
    EXPECT_NE(std::string(error.what()).find("end of the energy window"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find("fall_power"), std::string::npos) << error.what();
  }
}

TEST(Characterise, UnknownKitOrCornerFailsClearly) {
  CharzOptions options;
  options.cells = {"sky130_fd_sc_hd__clkbuf_8"};
  options.kit = "nokit";
  try {
    characterise(options);
    FAIL() << "nokit was accepted";
  } catch (const std::exception& error) {
    EXPECT_NE(std::string(error.what()).find("nokit"), std::string::npos);
  }
  options.kit = "sky130hd";
  options.corner = "xx";
  try {
    characterise(options);
    FAIL() << "corner xx was accepted";
  } catch (const std::exception& error) {
    EXPECT_NE(std::string(error.what()).find("xx"), std::string::npos);
  }
}

TEST(Characterise, UnknownCellFails) {
  EXPECT_THROW(cellSpec("sky130_fd_sc_hd__inv_1"), wwd::report::Error);
}

// A stand-in cell with a 2 fF input capacitor, a follower output and a 1 Mohm
// leak across the supply: 2 fF and 1.8 V * 1.8 uA = 3.24 uW by hand.
class KnownCell : public ::testing::Test {
 protected:
  void SetUp() override {
    dir = fs::temp_directory_path() / ("wwd_charz_" + std::to_string(::getpid()));
    fs::create_directories(dir);
    std::ofstream(dir / "models.lib") << "* no devices\n.lib tt\n.endl tt\n";
    std::ofstream(dir / "cell.spice") << ".subckt knowncell A VGND VNB VPB VPWR X\n"
                                         "cin A VGND 2f\n"
                                         "efollow X VGND A VGND 1\n"
                                         "rleak VPWR VGND 1meg\n"
                                         ".ends knowncell\n";
    cell.name = "knowncell";
    cell.inputs = {"A"};
    cell.output = "X";
    cell.function = "A";
    cell.maxLoad = 10e-15;
    cell.driveResistance = 1000;
    cell.leakageStates = {"!A", "A"};

    setup.cell = cell.name;
    setup.netlist = (dir / "cell.spice").string();
    setup.ports = subcircuitPorts(setup.netlist, cell.name);
    setup.models = (dir / "models.lib").string();
    setup.section = "tt";
    setup.vdd = 1.8;
    setup.temperature = 25;
    setup.loadNode = "X";
    setup.deckDir = std::string(WWD_SOURCE_DIR) + "/decks/charz";

    wwd::spice::RunnerOptions runnerOptions;
    runnerOptions.jobs = 2;
    runnerOptions.workDir = dir / "runs";
    runnerOptions.cacheDir = dir / "cache";
    runner = std::make_unique<wwd::spice::Runner>(runnerOptions);
    decks = std::make_unique<DeckRunner>(*runner);
  }
  void TearDown() override { fs::remove_all(dir); }

  fs::path dir;
  CellSpec cell;
  DeckSetup setup;
  std::unique_ptr<wwd::spice::Runner> runner;
  std::unique_ptr<DeckRunner> decks;
};

TEST_F(KnownCell, PinCapacitanceIsChargeOverSwing) {
  auto pins = measureInputPins(cell, setup, *decks, 50e-12, 5e-15, 1.5e-9);
  ASSERT_EQ(pins.size(), 1u);
  EXPECT_EQ(pins[0].name, "A");
  EXPECT_NEAR(pins[0].riseCapacitance, 2e-15, 0.02e-15);
  EXPECT_NEAR(pins[0].fallCapacitance, 2e-15, 0.02e-15);
}

TEST_F(KnownCell, LeakageIsSupplyPowerPerState) {
  auto states = measureLeakage(cell, setup, *decks);
  ASSERT_EQ(states.size(), 2u);
  EXPECT_EQ(states[0].when, "!A");
  EXPECT_NEAR(states[0].watts, 3.24e-6, 0.01e-6);
  EXPECT_NEAR(states[1].watts, 3.24e-6, 0.01e-6);
}

TEST_F(KnownCell, WrongLevelIsAnError) {
  // the follower is replaced by an inverter, so the output check of state A fails
  std::ofstream(dir / "cell.spice") << ".subckt knowncell A VGND VNB VPB VPWR X\n"
                                       "cin A VGND 2f\n"
                                       "einvert X VGND VPWR A 1\n"
                                       "rleak VPWR VGND 1meg\n"
                                       ".ends knowncell\n";
  EXPECT_THROW(measureLeakage(cell, setup, *decks), wwd::report::Error);
}

TEST_F(KnownCell, OutputLevelJustPastNinetyPercentFails) {
  auto follower = [&](const char* gain) {
    std::ofstream(dir / "cell.spice") << ".subckt knowncell A VGND VNB VPB VPWR X\n"
                                         "cin A VGND 2f\n"
                                         "efollow X VGND A VGND " << gain << "\n"
                                         "rleak VPWR VGND 1meg\n"
                                         ".ends knowncell\n";
  };
  // state A wants X above 90% of the supply
  follower("0.91");
  EXPECT_EQ(measureLeakage(cell, setup, *decks).size(), 2u);
  follower("0.89");
  EXPECT_THROW(measureLeakage(cell, setup, *decks), wwd::report::Error);
}

// A reverse-biased diode of 10 fA saturation current across the supply leaks
// 1.8 V * 10 fA = 18 fW. Its model is given at 25 C, the deck's temperature,
// because at the default 27 C it would read 26% less. ngspice's default gmin of 1e-12 S across the junction
// would add 1.8 pA, a hundred and eighty times as much.
TEST_F(KnownCell, LeakageOfAReverseBiasedDiodeIsItsSaturationCurrent) {
  std::ofstream(dir / "cell.spice") << ".subckt knowncell A VGND VNB VPB VPWR X\n"
                                       "cin A VGND 2f\n"
                                       "efollow X VGND A VGND 1\n"
                                       "dleak VGND VPWR reverse\n"
                                       ".model reverse d is=1e-14 tnom=25\n"
                                       ".ends knowncell\n";
  auto states = measureLeakage(cell, setup, *decks);
  ASSERT_EQ(states.size(), 2u);
  for (const auto& state : states) EXPECT_NEAR(state.watts, 1.8e-14, 0.1 * 1.8e-14) << state.when;

  setup.leakageGmin = 1e-12;
  auto withDefault = measureLeakage(cell, setup, *decks);
  EXPECT_GT(withDefault[0].watts, 100 * 1.8e-14);
}

// Node N follows A down at once when A rises, and comes back up only 400 ps
// after A falls, through a delay line. Over the ramp and the 50 ps tail the
// rise therefore moves 2 fF + 2 * 1 fF of charge per volt and the fall 2 fF +
// 1 fF; integrated to the next edge both would read 4 fF.
TEST_F(KnownCell, RiseAndFallCapacitanceDifferByTheMillerCharge) {
  std::ofstream(dir / "cell.spice") << ".subckt knowncell A VGND VNB VPB VPWR X\n"
                                       "cin A VGND 2f\n"
                                       "cmiller A N 1f\n"
                                       "ebuffer AB VGND A VGND 1\n"
                                       "tdelay AB VGND AD VGND z0=50 td=400p\n"
                                       "rterm AD VGND 50\n"
                                       "bnode N VGND v = v(VPWR) - max(v(A), v(AD))\n"
                                       "efollow X VGND A VGND 1\n"
                                       ".ends knowncell\n";
  auto pins = measureInputPins(cell, setup, *decks, 50e-12, 5e-15, 1.5e-9);
  ASSERT_EQ(pins.size(), 1u);
  EXPECT_NEAR(pins[0].riseCapacitance, 4e-15, 0.04e-15);
  EXPECT_NEAR(pins[0].fallCapacitance, 3e-15, 0.03e-15);

  // a tail past the delay takes in the late charge, and the two agree again
  setup.capacitanceTail = 500e-12;
  pins = measureInputPins(cell, setup, *decks, 50e-12, 5e-15, 1.5e-9);
  EXPECT_NEAR(pins[0].fallCapacitance, 4e-15, 0.04e-15);
}

// The fall window ends 1 ns before the stop of the capacitance sequence less
// its tail, so a tail of 1 ns or more would integrate past the transient.
TEST_F(KnownCell, CapacitanceTailPastTheStopFails) {
  setup.capacitanceTail = 0.99e-9;
  EXPECT_EQ(measureInputPins(cell, setup, *decks, 50e-12, 5e-15, 1.5e-9).size(), 1u);
  setup.capacitanceTail = 1.01e-9;
  EXPECT_THROW(measureInputPins(cell, setup, *decks, 50e-12, 5e-15, 1.5e-9), wwd::report::Error);
}

// A 10 fF capacitor from VPWR to a node that follows A gives back C V^2 to the
// supply on the rise of A and takes it on the fall: -32.4 fJ and 32.4 fJ. The
// node follows through 1 kohm so that the supply current has no step at the
// window's edges, as in a real cell.
namespace {
Sequence followerEdges(const std::string& pin, const std::string& state, const Timing& timing) {
  double ramp = timing.longestRamp;
  double rise = 1e-9 + ramp / 2;
  double fall = rise + ramp + timing.settle;
  Sequence sequence;
  sequence.state = state;
  sequence.relatedPin = pin;
  sequence.waves = {{pin, false, {{rise, true, true}, {fall, false, true}}}};
  sequence.stop = fall + ramp / 2 + timing.settle;
  sequence.events = {{"X", 0, true, "", "", "rise_power", fall - ramp / 2},
                     {"X", 1, false, "", "", "fall_power", sequence.stop}};
  sequence.checks = {{"X", rise - ramp / 2 - 0.05e-9, false}, {"X", fall - ramp / 2, true},
                     {"X", sequence.stop - 0.01e-9, false}};
  return sequence;
}
}  // namespace

TEST_F(KnownCell, PinEnergyIsTheSupplyEnergyOfEachEdge) {
  std::ofstream(dir / "cell.spice") << ".subckt knowncell A VGND VNB VPB VPWR X\n"
                                       "cin A VGND 2f\n"
                                       "efollow F VGND A VGND 1\n"
                                       "rfollow F X 1k\n"
                                       "cswing VPWR X 10f\n"
                                       ".ends knowncell\n";
  PinEnergySpec spec{"A", {"default"}, followerEdges};
  auto power = measurePinEnergy(cell, spec, setup, *decks, {20e-12, 200e-12}, 5e-15);
  ASSERT_TRUE(power.risePower && power.fallPower);
  ASSERT_EQ(power.risePower->values.size(), 2u);
  for (std::size_t k = 0; k < 2; ++k) {
    EXPECT_NEAR(power.risePower->values[k], -32.4e-15, 0.01 * 32.4e-15);
    EXPECT_NEAR(power.fallPower->values[k], 32.4e-15, 0.01 * 32.4e-15);
  }
}

TEST(PinEnergy, SubtractedRowByRowOnTheArcSlews) {
  wwd::liberty::Table arc({10e-12, 100e-12}, {1e-15, 10e-15, 100e-15});
  arc.values = {10, 11, 12, 20, 21, 22};
  wwd::liberty::Table own({10e-12, 50e-12, 100e-12}, {});
  own.values = {1, 100, 3};
  subtractPinEnergy(arc, own, "test");
  EXPECT_EQ(arc.values, (std::vector<double>{9, 10, 11, 17, 18, 19}));
}

TEST(PinEnergy, MissingSlewOrTwoAxesFails) {
  wwd::liberty::Table arc({10e-12, 100e-12}, {1e-15});
  arc.values = {10, 20};
  wwd::liberty::Table own({10e-12, 99e-12}, {});
  own.values = {1, 2};
  EXPECT_THROW(subtractPinEnergy(arc, own, "test"), wwd::report::Error);
  wwd::liberty::Table twoAxes({10e-12, 100e-12}, {1e-15});
  twoAxes.values = {1, 2};
  EXPECT_THROW(subtractPinEnergy(arc, twoAxes, "test"), wwd::report::Error);
  wwd::liberty::Table short_({10e-12, 100e-12}, {});
  short_.values = {1};
  EXPECT_THROW(subtractPinEnergy(arc, short_, "test"), wwd::report::Error);
}

// The settling window and the maximum step take R from the recipe. It must be
// at least the R of the weaker output edge, which the committed tt library
// gives as the slope of the 20% to 80% transition over the last load
// interval at the fastest slew, divided by ln 4.
TEST(DriveResistance, RecipeBoundsTheWeakerEdgeOfTheCommittedLibrary) {
  std::ifstream in(std::string(WWD_SOURCE_DIR) + "/lib/tt/wuwiredelay_tt.lib");
  ASSERT_TRUE(in) << "lib/tt/wuwiredelay_tt.lib";
  std::stringstream buffer;
  buffer << in.rdbuf();
  std::string text = buffer.str();

  auto numbers = [](const std::string& list) {
    std::vector<double> values;
    std::stringstream words(list);
    for (std::string word; std::getline(words, word, ',');) values.push_back(std::stod(word));
    return values;
  };
  static const std::regex cellGroup(R"re(cell \("([^"]+)"\))re");
  static const std::regex transition(
      R"re((rise|fall)_transition \("[^"]*"\) \{\s*index_1\("[^"]+"\);\s*index_2\("([^"]+)"\);\s*values\("([^"]+)")re");

  std::vector<std::pair<std::size_t, std::string>> cells;
  for (auto match = std::sregex_iterator(text.begin(), text.end(), cellGroup); match != std::sregex_iterator();
       ++match)
    cells.push_back({std::size_t(match->position(0)), (*match)[1].str()});
  ASSERT_EQ(cells.size(), 2u);

  int tables = 0;
  for (std::size_t c = 0; c < cells.size(); ++c) {
    std::size_t end = c + 1 < cells.size() ? cells[c + 1].first : text.size();
    std::string group = text.substr(cells[c].first, end - cells[c].first);
    double weaker = 0;
    for (auto match = std::sregex_iterator(group.begin(), group.end(), transition); match != std::sregex_iterator();
         ++match) {
      std::vector<double> loads = numbers((*match)[2].str());
      std::vector<double> fastest = numbers((*match)[3].str());
      ASSERT_EQ(loads.size(), fastest.size());
      std::size_t last = loads.size() - 1;
      // library units: ns and pF
      double resistance = (fastest[last] - fastest[last - 1]) * 1e-9 / (std::log(4.0) * (loads[last] - loads[last - 1]) * 1e-12);
      weaker = std::max(weaker, resistance);
      ++tables;
    }
    const CellSpec& cell = cellSpec(cells[c].second);
    EXPECT_GE(cell.driveResistance, weaker) << cell.name << " weaker edge " << weaker << " ohm";
    EXPECT_LE(cell.driveResistance, 1.25 * weaker) << cell.name << " weaker edge " << weaker << " ohm";
  }
  EXPECT_EQ(tables, 5);
}
