#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <regex>
#include <sstream>

#include "charz/charz.hpp"

namespace fs = std::filesystem;
using namespace wwd::charz;

TEST(SideState, SlowestIsPickedInBothOrders) {
  EXPECT_EQ(slowestState({120e-12, 135e-12}), 1u);
  EXPECT_EQ(slowestState({135e-12, 120e-12}), 0u);
  EXPECT_EQ(slowestState({100e-12, 90e-12, 101e-12, 99e-12}), 2u);
}

TEST(SideState, EmptyOrNonFiniteFails) {
  EXPECT_THROW(slowestState({}), std::invalid_argument);
  EXPECT_THROW(slowestState({1e-12, std::numeric_limits<double>::quiet_NaN()}), std::invalid_argument);
}

TEST(EnergyWindow, CurrentJustPastOnePercentOfThePeakFails) {
  EXPECT_NO_THROW(checkEnergyWindow(-100e-6, -0.99e-6, 0.99e-6, "window"));
  EXPECT_THROW(checkEnergyWindow(-100e-6, -1.01e-6, 0.0, "window"), std::runtime_error);
  EXPECT_THROW(checkEnergyWindow(-100e-6, 0.0, 1.01e-6, "window"), std::runtime_error);
  EXPECT_THROW(checkEnergyWindow(-100e-6, 0.0, -1.01e-6, "window"), std::runtime_error);
}

TEST(EnergyWindow, MissingOrGarbledCurrentFails) {
  EXPECT_THROW(checkEnergyWindow(0.0, 0.0, 0.0, "window"), std::runtime_error);
  EXPECT_THROW(checkEnergyWindow(std::numeric_limits<double>::quiet_NaN(), 0.0, 0.0, "window"), std::runtime_error);
  EXPECT_THROW(checkEnergyWindow(-100e-6, std::numeric_limits<double>::quiet_NaN(), 0.0, "window"),
               std::runtime_error);
  try {
    checkEnergyWindow(-100e-6, 0.0, 2e-6, "dfrtp_4 CLK_Q, fall_power");
    FAIL() << "an unsettled end was accepted";
  } catch (const std::runtime_error& error) {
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
  EXPECT_THROW(cellSpec("sky130_fd_sc_hd__inv_1"), std::invalid_argument);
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
  EXPECT_THROW(measureLeakage(cell, setup, *decks), std::runtime_error);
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
  EXPECT_THROW(measureLeakage(cell, setup, *decks), std::runtime_error);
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
