#include <gtest/gtest.h>
#include <tcl.h>

#include <string>

#include "tcl/commands.hpp"

namespace {

class Commands : public ::testing::Test {
 protected:
  void SetUp() override {
    interp = Tcl_CreateInterp();
    ASSERT_EQ(wwd::tcl::registerCommands(interp), TCL_OK);
  }
  void TearDown() override { Tcl_DeleteInterp(interp); }

  // the error text of a script that must fail
  std::string errorOf(const std::string& script) {
    int code = Tcl_Eval(interp, script.c_str());
    std::string text = Tcl_GetStringResult(interp);
    EXPECT_EQ(code, TCL_ERROR) << script << " gave " << text;
    return text;
  }

  Tcl_Interp* interp = nullptr;
};

}  // namespace

TEST_F(Commands, JobsMustBeAWholePositiveCount) {
  const std::string command = "characterise_cells -cells sky130_fd_sc_hd__clkbuf_8 -jobs ";
  const std::string rest = " -netlists /nonexistent";
  for (const char* jobs : {"0", "-3", "abc", "4x", "2.5", "1000001"}) {
    std::string text = errorOf(command + jobs + rest);
    EXPECT_NE(text.find("-jobs"), std::string::npos) << text;
    EXPECT_NE(text.find(jobs), std::string::npos) << text;
  }
  // one past the checks the command goes on and stops at the missing netlist
  std::string text = errorOf(command + "1000000" + rest);
  EXPECT_NE(text.find("/nonexistent"), std::string::npos) << text;
}

TEST_F(Commands, ProgressTakesZeroOrOne) {
  std::string text = errorOf("characterise_cells -cells sky130_fd_sc_hd__clkbuf_8 -progress 2");
  EXPECT_NE(text.find("-progress"), std::string::npos) << text;
}

TEST_F(Commands, MeasureArcPointsNeedsItsPoints) {
  EXPECT_NE(errorOf("measure_arc_points -cells sky130_fd_sc_hd__clkbuf_8").find("-at"), std::string::npos);
  EXPECT_NE(errorOf("measure_arc_points -cells sky130_fd_sc_hd__clkbuf_8 -at {{1e-11}}").find("{SLEW LOAD}"),
            std::string::npos);
  EXPECT_NE(errorOf("measure_arc_points -cells sky130_fd_sc_hd__clkbuf_8 -at {{1e-11 5e-16}} -settings older")
                .find("older"),
            std::string::npos);
}

TEST_F(Commands, CheckLibraryNeedsItsFiles) {
  EXPECT_NE(errorOf("check_library -report r.txt -pending p").find("-liberty"), std::string::npos);
  std::string text = errorOf("check_library -liberty " WWD_SOURCE_DIR "/lib/tt/wuwiredelay_tt.lib -report /nonexistent/report.txt -pending p");
  EXPECT_NE(text.find("/nonexistent/report.txt"), std::string::npos) << text;
}
