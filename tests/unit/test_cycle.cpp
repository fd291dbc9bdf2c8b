#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <limits>
#include <regex>
#include <sstream>

#include "check/cycle.hpp"
#include "util/reporter.hpp"

namespace {

namespace fs = std::filesystem;
using namespace wwd::check;

TEST(CycleEnergy, AgreementJustPastTheBoundFailsBothWays) {
  EXPECT_TRUE(cycleAgrees(100e-15, 104.9e-15, 0.05));
  EXPECT_TRUE(cycleAgrees(100e-15, 95.1e-15, 0.05));
  EXPECT_FALSE(cycleAgrees(100e-15, 105.1e-15, 0.05));
  EXPECT_FALSE(cycleAgrees(100e-15, 94.9e-15, 0.05));
  // the bound is a share of the simulated energy, not of the written one
  EXPECT_TRUE(cycleAgrees(105.1e-15, 100e-15, 0.05));
}

TEST(CycleEnergy, NonFiniteOrZeroFails) {
  EXPECT_FALSE(cycleAgrees(std::numeric_limits<double>::quiet_NaN(), 1e-15, 0.05));
  EXPECT_FALSE(cycleAgrees(1e-15, std::numeric_limits<double>::infinity(), 0.05));
  EXPECT_FALSE(cycleAgrees(0, 0, 0.05));
}

class CycleLibrary : public ::testing::Test {
 protected:
  void SetUp() override {
    folder = fs::temp_directory_path() / ("wwd_cycle." + std::to_string(getpid()));
    fs::create_directories(folder);
    std::ifstream in(std::string(WWD_SOURCE_DIR) + "/lib/sample/wuwiredelay_sample_tt.lib");
    ASSERT_TRUE(in);
    std::stringstream text;
    text << in.rdbuf();
    sample = text.str();
    options.netlistDir = std::string(WWD_SOURCE_DIR) + "/build/extracted";
    options.modelDir = (folder / "models").string();
    options.runner.workDir = folder / "runs";
    options.runner.cacheDir = folder / "cache";
    options.cells = {"sky130_fd_sc_hd__dfrtp_4"};
  }
  void TearDown() override { fs::remove_all(folder); }

  std::string written(const std::string& text) {
    std::string path = (folder / "edited.lib").string();
    std::ofstream(path) << text;
    return path;
  }

  fs::path folder;
  std::string sample;
  wwd::charz::CharzOptions options;
};

// The written energies are read before anything is simulated, so each of
// these fails at once.
TEST_F(CycleLibrary, MissingOrDoubledEnergyFails) {
  std::string twoOwnGroups = std::regex_replace(
      sample, std::regex(R"(pin \("CLK"\) \{)"), "pin (\"CLK\") {\n            internal_power () {\n            }",
      std::regex_constants::format_first_only);
  ASSERT_NE(twoOwnGroups, sample);
  try {
    cycleEnergy(written(twoOwnGroups), options);
    ADD_FAILURE() << "two own internal_power groups of CLK gave no error";
  } catch (const wwd::report::Error& error) {
    EXPECT_EQ(error.id(), 1920);
    EXPECT_EQ(error.file(), (folder / "edited.lib").string());
    EXPECT_NE(error.text().find("pin CLK has a second internal_power group from ''"), std::string::npos)
        << error.what();
  }

  std::string noData = std::regex_replace(sample, std::regex(R"(pin \("D"\))"), "pin (\"DX\")");
  ASSERT_NE(noData, sample);
  EXPECT_THROW(cycleEnergy(written(noData), options), std::runtime_error);

  std::string noOutput = std::regex_replace(sample, std::regex(R"(pin \("Q"\))"), "pin (\"QN\")");
  EXPECT_THROW(cycleEnergy(written(noOutput), options), std::runtime_error);

  EXPECT_THROW(cycleEnergy((folder / "none.lib").string(), options), std::runtime_error);
  EXPECT_THROW(cycleEnergy(written(sample.substr(0, sample.size() / 2)), options), std::runtime_error);
}

}  // namespace
