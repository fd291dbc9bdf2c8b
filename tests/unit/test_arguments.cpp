#include <gtest/gtest.h>
#include <tcl.h>

#include <string>

#include "support.hpp"
#include "tcl/arguments.hpp"
#include "util/reporter.hpp"

using namespace wwd::tcl;

namespace {

class CommandArguments : public ::testing::Test {
 protected:
  void SetUp() override { interp = Tcl_CreateInterp(); }
  void TearDown() override { Tcl_DeleteInterp(interp); }

  CommandSpec spec() const {
    return {"probe",
            "A command of every kind of value.",
            {{"-count", Kind::Count, "count"},
             {"-slew", Kind::Time, "slew"},
             {"-load", Kind::Capacitance, "load"},
             {"-file", Kind::File, "file"},
             {"-mode", Kind::Choice, "mode", "a", false, {"a", "b"}},
             {"-flag", Kind::Flag, "flag"},
             {"-factor", Kind::Factor, "factor"},
             {"-cells", Kind::Cells, "cells"},
             {"-at", Kind::Points, "points"},
             {"-name", Kind::Text, "name", "", true}},
            {{"FILE", Kind::Path, "output"}}};
  }

  // id of the error the words raise, or 0
  int idOf(const std::vector<std::string>& words) {
    try {
      parseArguments(interp, spec(), words);
    } catch (const wwd::report::Error& error) {
      return error.id();
    }
    return 0;
  }

  Tcl_Interp* interp = nullptr;
};

}  // namespace

TEST_F(CommandArguments, CountLimits) {
  EXPECT_EQ(idOf({"-name", "x", "-count", "0", "out"}), 2111);
  EXPECT_EQ(idOf({"-name", "x", "-count", "1", "out"}), 0);
  EXPECT_EQ(idOf({"-name", "x", "-count", "1000000", "out"}), 0);
  EXPECT_EQ(idOf({"-name", "x", "-count", "1000001", "out"}), 2111);
  EXPECT_EQ(idOf({"-name", "x", "-count", "99999999999999999999999", "out"}), 2111);
  for (const char* garbled : {"-3", "abc", "4x", "2.5", "+4", ""}) EXPECT_EQ(idOf({"-name", "x", "-count", garbled, "out"}), 2110) << garbled;
}

TEST_F(CommandArguments, FactorFromZeroToTwo) {
  EXPECT_EQ(idOf({"-name", "x", "-factor", "0", "out"}), 0);
  EXPECT_EQ(idOf({"-name", "x", "-factor", "2", "out"}), 0);
  EXPECT_EQ(idOf({"-name", "x", "-factor", "2.01", "out"}), 2128);
  EXPECT_EQ(idOf({"-name", "x", "-factor", "-0.01", "out"}), 2128);
  for (const char* garbled : {"abc", "1x", "nan", "inf", ""}) EXPECT_EQ(idOf({"-name", "x", "-factor", garbled, "out"}), 2128) << garbled;
  EXPECT_DOUBLE_EQ(parseArguments(interp, spec(), {"-name", "x", "-factor", "1.5", "out"}).number("-factor"), 1.5);
}

TEST_F(CommandArguments, TimeAndCapacitanceNeedTheirUnit) {
  wwd::tcl::Arguments given = parseArguments(interp, spec(), {"-name", "x", "-slew", "50ps", "-load", "5fF", "out"});
  EXPECT_DOUBLE_EQ(given.number("-slew"), 50e-12);
  EXPECT_DOUBLE_EQ(given.number("-load"), 5e-15);
  EXPECT_DOUBLE_EQ(parseArguments(interp, spec(), {"-name", "x", "-slew", "1.5ns", "out"}).number("-slew"), 1.5e-9);
  EXPECT_DOUBLE_EQ(parseArguments(interp, spec(), {"-name", "x", "-load", "0.002pF", "out"}).number("-load"), 2e-15);
  EXPECT_EQ(idOf({"-name", "x", "-slew", "50", "out"}), 2113);
  EXPECT_EQ(idOf({"-name", "x", "-slew", "50pF", "out"}), 2113);
  EXPECT_EQ(idOf({"-name", "x", "-load", "5ps", "out"}), 2127);
  EXPECT_EQ(idOf({"-name", "x", "-load", "5ff", "out"}), 2127);
  EXPECT_EQ(idOf({"-name", "x", "-slew", "0ps", "out"}), 2113);
  EXPECT_EQ(idOf({"-name", "x", "-slew", "1ps", "out"}), 0);
  EXPECT_EQ(idOf({"-name", "x", "-slew", "-5ps", "out"}), 2113);
}

TEST_F(CommandArguments, OptionErrors) {
  EXPECT_EQ(idOf({"-name", "x", "-bogus", "1", "out"}), 2100);
  EXPECT_EQ(idOf({"-name", "x", "out", "-count"}), 2101);
  EXPECT_EQ(idOf({"-name", "-count", "3", "out"}), 2101);
  EXPECT_EQ(idOf({"-count", "3", "out"}), 2102);
  EXPECT_EQ(idOf({"-name", "x", "-name", "y", "out"}), 2103);
  EXPECT_EQ(idOf({"-name", "x", "out", "more"}), 2104);
  EXPECT_EQ(idOf({"-name", "x"}), 2105);
  EXPECT_EQ(idOf({"-name", "x", "-mode", "c", "out"}), 2117);
  EXPECT_EQ(idOf({"-name", "x", "-mode", "b", "out"}), 0);
  EXPECT_EQ(idOf({"-name", "x", "-flag", "2", "out"}), 2116);
  EXPECT_EQ(idOf({"-name", "x", "-file", "/nonexistent/a.lib", "out"}), 2114);
  EXPECT_EQ(idOf({"-name", "", "out"}), 2126);
}

TEST_F(CommandArguments, ErrorNamesOptionAndValue) {
  std::string text = messageOf([&] { parseArguments(interp, spec(), {"-name", "x", "-count", "4x", "out"}); });
  EXPECT_TRUE(contains(text, "probe: -count")) << text;
  EXPECT_TRUE(contains(text, "'4x'")) << text;
}

TEST_F(CommandArguments, CellsAndPoints) {
  EXPECT_EQ(idOf({"-name", "x", "-cells", "sky130_fd_sc_hd__clkbuf_8", "out"}), 0);
  EXPECT_EQ(idOf({"-name", "x", "-cells", "nokit_cell", "out"}), 2120);
  EXPECT_EQ(idOf({"-name", "x", "-cells", "sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__clkbuf_8", "out"}), 2123);
  EXPECT_EQ(idOf({"-name", "x", "-cells", "", "out"}), 2122);
  EXPECT_EQ(idOf({"-name", "x", "-cells", "{a", "out"}), 2121);
  EXPECT_EQ(idOf({"-name", "x", "-at", "{1e-11 5e-16} {1e-10 1e-15}", "out"}), 0);
  EXPECT_EQ(idOf({"-name", "x", "-at", "{1e-11}", "out"}), 2125);
  EXPECT_EQ(idOf({"-name", "x", "-at", "{1e-11 abc}", "out"}), 2112);
  EXPECT_EQ(idOf({"-name", "x", "-at", "", "out"}), 2124);
}

TEST_F(CommandArguments, HelpSkipsEveryCheck) {
  wwd::tcl::Arguments given = parseArguments(interp, spec(), {"-count", "abc", "-help"});
  EXPECT_TRUE(given.help);
  std::string text = helpText(spec());
  EXPECT_TRUE(contains(text, "usage: probe [-count N] [-slew TIME] [-load CAP] [-file FILE] [-mode a|b] [-flag 0|1]"))
      << text;
  EXPECT_TRUE(contains(text, "-name TEXT")) << text;
  EXPECT_TRUE(contains(text, "(required)")) << text;
}
