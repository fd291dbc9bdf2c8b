#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>

#include "liberty/kit.hpp"
#include "support.hpp"

using namespace wwd::liberty;

namespace {

std::string errorOf(void (*action)()) {
  try {
    action();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(Kit, Sky130hdCornersAndFiles) {
  Kit kit = openKit("sky130hd");
  EXPECT_TRUE(std::filesystem::exists(kit.modelLibrary));
  EXPECT_TRUE(std::filesystem::exists(kit.lef));
  ASSERT_EQ(kit.corners.size(), 3u);

  const KitCorner& tt = kit.corner("tt");
  EXPECT_EQ(tt.section, "tt");
  EXPECT_DOUBLE_EQ(tt.vdd, 1.80);
  EXPECT_DOUBLE_EQ(tt.temperature, 25);
  EXPECT_EQ(std::filesystem::path(tt.kitLiberty).filename(), "sky130_fd_sc_hd__tt_025C_1v80.lib");

  const KitCorner& ss = kit.corner("ss");
  EXPECT_DOUBLE_EQ(ss.vdd, 1.60);
  EXPECT_DOUBLE_EQ(ss.temperature, 100);
  EXPECT_EQ(std::filesystem::path(ss.kitLiberty).filename(), "sky130_fd_sc_hd__ss_100C_1v60.lib");

  const KitCorner& ff = kit.corner("ff");
  EXPECT_DOUBLE_EQ(ff.vdd, 1.95);
  EXPECT_DOUBLE_EQ(ff.temperature, -40);
  EXPECT_EQ(std::filesystem::path(ff.kitLiberty).filename(), "sky130_fd_sc_hd__ff_n40C_1v95.lib");
}

TEST(Kit, UnknownKitFails) {
  std::string message = errorOf([] { openKit("nokit"); });
  EXPECT_NE(message.find("nokit"), std::string::npos) << message;
  EXPECT_NE(message.find("sky130hd"), std::string::npos) << message;
}

TEST(Kit, UnknownCornerFails) {
  std::string message = errorOf([] { openKit("sky130hd").corner("xx"); });
  EXPECT_NE(message.find("'xx'"), std::string::npos) << message;
  EXPECT_NE(message.find("tt, ss, ff"), std::string::npos) << message;
}

TEST(Kit, MissingPdkRootFails) {
  PdkRootGuard guard;
  unsetenv("PDK_ROOT");
  EXPECT_NE(errorOf([] { openKit("sky130hd"); }).find("PDK_ROOT"), std::string::npos);

  setenv("PDK_ROOT", "/nonexistent/pdk_root_for_test", 1);
  EXPECT_NE(errorOf([] { openKit("sky130hd"); }).find("/nonexistent/pdk_root_for_test"), std::string::npos);
}
