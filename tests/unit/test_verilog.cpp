#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/kit.hpp"
#include "liberty/verilog.hpp"

#include "support.hpp"

using namespace wwd::liberty;
namespace fs = std::filesystem;

namespace {

const std::vector<std::string> flopPorts = {"Q", "CLK", "D", "RESET_B", "VPWR", "VGND", "VPB", "VNB"};

Table delayTable(double first, double second) {
  Table table({10e-12, 50e-12, 300e-12}, {5e-15, 50e-15});
  for (std::size_t i = 0; i < 3; ++i)
    for (std::size_t j = 0; j < 2; ++j) table.at(i, j) = (i == 1 && j == 0) ? first : second;
  return table;
}

Cell flopCell() {
  Cell cell;
  cell.name = "test_dfrtp";
  cell.area = 28.0;
  cell.ports = flopPorts;
  FlipFlop ff;
  ff.clockedOn = "CLK";
  ff.nextState = "D";
  ff.clear = "!RESET_B";
  cell.flipFlop = ff;

  for (const char* name : {"CLK", "D", "RESET_B"}) {
    Pin pin;
    pin.name = name;
    pin.direction = "input";
    pin.clock = pin.name == "CLK";
    cell.pins.push_back(pin);
  }
  Pin q;
  q.name = "Q";
  q.direction = "output";
  q.function = "IQ";
  TimingArc clockArc;
  clockArc.relatedPin = "CLK";
  clockArc.timingType = "rising_edge";
  clockArc.cellRise = delayTable(0.35e-9, 9e-9);
  clockArc.cellFall = delayTable(0.42e-9, 9e-9);
  TimingArc clearArc;
  clearArc.relatedPin = "RESET_B";
  clearArc.timingType = "clear";
  clearArc.timingSense = "positive_unate";
  clearArc.cellFall = delayTable(0.27e-9, 9e-9);
  q.timing = {clockArc, clearArc};
  cell.pins.push_back(q);
  return cell;
}

Cell bufferCell(double rise, double fall) {
  Cell cell;
  cell.name = "test_buf";
  cell.ports = {"X", "A"};
  Pin a;
  a.name = "A";
  a.direction = "input";
  Pin x;
  x.name = "X";
  x.direction = "output";
  x.function = "A";
  TimingArc arc;
  arc.relatedPin = "A";
  arc.timingType = "combinational";
  arc.timingSense = "positive_unate";
  arc.cellRise = delayTable(rise, 9e-9);
  arc.cellFall = delayTable(fall, 9e-9);
  x.timing.push_back(arc);
  cell.pins = {a, x};
  return cell;
}

std::string verilogOf(const Cell& cell) {
  std::ostringstream out;
  writeVerilog(cell, out);
  return out.str();
}

}  // namespace

// SPECIFY POINT

TEST(SpecifyPoint, ExactPointOnIndex) {
  Table table({0.01e-9, 0.1e-9, 1e-9}, {0.001e-12, 0.01e-12, 0.1e-12});
  EXPECT_EQ(specifyPoint(table), std::make_pair(std::size_t(1), std::size_t(1)));
}

TEST(SpecifyPoint, NearestOnLogScaleBothOrders) {
  // linear distance would pick the other entry in the first two tables
  EXPECT_EQ(specifyPoint(Table({0.04e-9, 0.17e-9}, {0.004e-12, 0.017e-12})),
            std::make_pair(std::size_t(1), std::size_t(1)));
  EXPECT_EQ(specifyPoint(Table({0.06e-9, 0.2e-9}, {0.006e-12, 0.02e-12})),
            std::make_pair(std::size_t(0), std::size_t(0)));
  EXPECT_EQ(specifyPoint(Table({0.04e-9, 0.17e-9}, {0.006e-12, 0.02e-12})),
            std::make_pair(std::size_t(1), std::size_t(0)));
  EXPECT_EQ(specifyPoint(Table({0.06e-9, 0.2e-9, 1e-9}, {})).first, 0u);
  EXPECT_EQ(specifyPoint(Table({0.06e-9, 0.2e-9, 1e-9}, {})).second, 0u);
}

TEST(SpecifyPoint, BadIndexFails) {
  EXPECT_THROW(specifyPoint(Table({0.0, 0.2e-9}, {0.01e-12})), std::runtime_error);
  EXPECT_THROW(specifyPoint(Table({}, {0.01e-12})), std::runtime_error);
}

// MODELS

TEST(VerilogModel, FlipFlopWithClear) {
  std::string text = verilogOf(flopCell());
  EXPECT_EQ(text.rfind("`timescale 1ps / 1ps\n", 0), 0u) << text;
  EXPECT_TRUE(contains(text, "module test_dfrtp (Q, CLK, D, RESET_B\n"
                             "`ifdef USE_POWER_PINS\n"
                             "  , VPWR, VGND, VPB, VNB\n"
                             "`endif\n"
                             "  );\n"
                             "  output Q;\n"
                             "  input CLK;\n"
                             "  input D;\n"
                             "  input RESET_B;\n"
                             "`ifdef USE_POWER_PINS\n"
                             "  input VPWR;\n"
                             "  input VGND;\n"
                             "  input VPB;\n"
                             "  input VNB;\n"
                             "`endif\n"))
      << text;
  EXPECT_TRUE(contains(text, "  always @(posedge CLK)\n"
                             "    if (RESET_B === 1'b1) iq <= D;\n"
                             "    else if (RESET_B === 1'b0 || D === 1'b0) iq <= 1'b0;\n"
                             "    else iq <= 1'bx;\n"))
      << text;
  EXPECT_TRUE(contains(text, "  always @(RESET_B)\n"
                             "    if (RESET_B === 1'b0) iq <= 1'b0;\n"
                             "    else if (RESET_B !== 1'b1 && iq !== 1'b0) iq <= 1'bx;\n"))
      << text;
  EXPECT_TRUE(contains(text, "assign Q = iq;"));
  EXPECT_TRUE(contains(text, "(posedge CLK => (Q +: D)) = (350, 420);")) << text;
  // RESET_B falling takes Q low, so the data path does not invert
  EXPECT_TRUE(contains(text, "(negedge RESET_B => (Q +: RESET_B)) = (270, 270);")) << text;
  EXPECT_TRUE(contains(text, "// whole ps, at the index entries nearest on a log scale to 100 ps input slew and 0.01 pF load"));
}

TEST(VerilogModel, PresetAndActiveHighClear) {
  Cell preset = flopCell();
  preset.flipFlop->clear.clear();
  preset.flipFlop->preset = "!RESET_B";
  preset.pins[3].timing[1].timingType = "preset";
  preset.pins[3].timing[1].cellRise = delayTable(0.31e-9, 9e-9);
  std::string text = verilogOf(preset);
  EXPECT_TRUE(contains(text, "    else if (RESET_B === 1'b0 || D === 1'b1) iq <= 1'b1;\n")) << text;
  EXPECT_TRUE(contains(text, "    if (RESET_B === 1'b0) iq <= 1'b1;\n"
                             "    else if (RESET_B !== 1'b1 && iq !== 1'b1) iq <= 1'bx;\n"))
      << text;
  EXPECT_TRUE(contains(text, "(negedge RESET_B => (Q -: RESET_B)) = (310, 310);")) << text;

  Cell high = flopCell();
  high.flipFlop->clear = "RESET_B";
  high.pins[3].timing[1].timingSense = "negative_unate";
  text = verilogOf(high);
  EXPECT_TRUE(contains(text, "    if (RESET_B === 1'b0) iq <= D;\n"
                             "    else if (RESET_B === 1'b1 || D === 1'b0) iq <= 1'b0;\n"))
      << text;
  EXPECT_TRUE(contains(text, "    if (RESET_B === 1'b1) iq <= 1'b0;\n"
                             "    else if (RESET_B !== 1'b0 && iq !== 1'b0) iq <= 1'bx;\n"))
      << text;
  EXPECT_TRUE(contains(text, "(posedge RESET_B => (Q -: RESET_B)) = (270, 270);")) << text;
}

TEST(VerilogModel, CombinationalBuffer) {
  Cell cell = bufferCell(0.125e-9, 0.15e-9);
  std::string text = verilogOf(cell);
  EXPECT_TRUE(contains(text, "module test_buf (X, A);\n  output X;\n  input A;\n")) << text;
  EXPECT_FALSE(contains(text, "USE_POWER_PINS")) << text;
  EXPECT_TRUE(contains(text, "assign X = A;")) << text;
  EXPECT_TRUE(contains(text, "(A => X) = (125, 150);")) << text;

  cell.pins[1].function = "!(A & A) ^ A | A";
  EXPECT_TRUE(contains(verilogOf(cell), "assign X = ((~(A & A) ^ A) | A);"));
}

TEST(VerilogModel, IntegerPicosecondsRoundBothWays) {
  std::string text = verilogOf(bufferCell(463.4e-12, 463.6e-12));
  EXPECT_TRUE(contains(text, "(A => X) = (463, 464);")) << text;
  text = verilogOf(bufferCell(463.6e-12, 463.4e-12));
  EXPECT_TRUE(contains(text, "(A => X) = (464, 463);")) << text;
  EXPECT_TRUE(contains(verilogOf(bufferCell(0.6e-12, 0.999)), "(A => X) = (1, 999000000000);"));
}

TEST(VerilogModel, DelayPastLimitsFails) {
  EXPECT_TRUE(contains(messageOf([] { verilogOf(bufferCell(0.4e-12, 0.15e-9)); }), "cell_rise at the specify point rounds to 0 ps"));
  EXPECT_TRUE(contains(messageOf([] { verilogOf(bufferCell(0.15e-9, 0.4e-12)); }), "cell_fall at the specify point rounds to 0 ps"));
  EXPECT_TRUE(contains(messageOf([] { verilogOf(bufferCell(-0.6e-12, 0.15e-9)); }), "rounds to -1 ps"));
  EXPECT_TRUE(contains(messageOf([] { verilogOf(bufferCell(1.001, 0.15e-9)); }), "longer than 1 s"));
  double nan = std::numeric_limits<double>::quiet_NaN();
  double infinity = std::numeric_limits<double>::infinity();
  EXPECT_TRUE(contains(messageOf([&] { verilogOf(bufferCell(0.15e-9, nan)); }), "cell_fall at the specify point is not a finite"));
  EXPECT_TRUE(contains(messageOf([&] { verilogOf(bufferCell(infinity, 0.15e-9)); }), "not a finite"));

  Cell clear = flopCell();
  clear.pins[3].timing[1].cellFall = delayTable(0.3e-12, 9e-9);
  EXPECT_TRUE(contains(messageOf([&] { verilogOf(clear); }), "clear) cell_fall at the specify point rounds to 0 ps"));
}

TEST(VerilogModel, PortOrderAsGiven) {
  Cell cell = flopCell();
  cell.ports = {"D", "RESET_B", "Q", "CLK", "VNB", "VPWR"};
  std::string text = verilogOf(cell);
  EXPECT_TRUE(contains(text, "module test_dfrtp (D, RESET_B, Q, CLK\n"
                             "`ifdef USE_POWER_PINS\n"
                             "  , VNB, VPWR\n"
                             "`endif\n"
                             "  );\n"
                             "  input D;\n"
                             "  input RESET_B;\n"
                             "  output Q;\n"
                             "  input CLK;\n"
                             "`ifdef USE_POWER_PINS\n"
                             "  input VNB;\n"
                             "  input VPWR;\n"
                             "`endif\n"))
      << text;

  cell.ports = {"CLK", "D", "RESET_B", "Q"};
  text = verilogOf(cell);
  EXPECT_TRUE(contains(text, "module test_dfrtp (CLK, D, RESET_B, Q);\n  input CLK;\n")) << text;
  EXPECT_FALSE(contains(text, "USE_POWER_PINS")) << text;
}

TEST(VerilogModel, PortOrderFaultsFail) {
  Cell cell = flopCell();
  auto errorWith = [&](std::vector<std::string> ports) {
    cell.ports = std::move(ports);
    return messageOf([&] { verilogOf(cell); });
  };
  EXPECT_TRUE(contains(errorWith({}), "no port order"));
  EXPECT_TRUE(contains(errorWith({"Q", "CLK", "D", "VPWR"}), "pin RESET_B is missing from the port order"));
  EXPECT_TRUE(contains(errorWith({"CLK", "D", "RESET_B"}), "pin Q is missing"));
  EXPECT_TRUE(contains(errorWith({"Q", "CLK", "D", "RESET_B", "D"}), "port D is listed twice"));
  EXPECT_TRUE(contains(errorWith({"Q", "CLK", "D", "RESET_B", "VPWR", "VPWR"}), "port VPWR is listed twice"));
  EXPECT_TRUE(contains(errorWith({"Q", "CLK", "D", "RESET_B", "VDD"}), "port VDD is neither a pin"));
  EXPECT_TRUE(contains(errorWith({"Q", "CLK", "D", "RESET_B", "vpwr"}), "port vpwr is neither a pin"));
  EXPECT_TRUE(contains(errorWith({"Q", "CLK", "D", "VGND", "RESET_B"}), "pin RESET_B follows power pin VGND"));
}

TEST(VerilogModel, UnsupportedFormsFail) {
  Cell cell = flopCell();
  cell.pins[3].timing.clear();
  cell.pins.push_back(cell.pins[3]);
  cell.pins.back().name = "Y";
  cell.pins.back().function = "CLK+D";
  cell.ports = {"Q", "Y", "CLK", "D", "RESET_B"};
  EXPECT_TRUE(contains(messageOf([&] { verilogOf(cell); }), "unsupported character '+'"));

  cell.pins.back().function = "CLK D";
  EXPECT_TRUE(contains(messageOf([&] { verilogOf(cell); }), "unexpected 'D'"));

  // a latch cell reaches the writer as an IQ output without an ff group
  Cell latch = flopCell();
  latch.flipFlop.reset();
  latch.pins[3].timing.clear();
  EXPECT_TRUE(contains(messageOf([&] { verilogOf(latch); }), "'IQ'"));

  Cell both = flopCell();
  both.flipFlop->preset = "!D";
  EXPECT_TRUE(contains(messageOf([&] { verilogOf(both); }), "both clear and preset"));

  Cell clearWithoutTable = flopCell();
  clearWithoutTable.pins[3].timing[1].cellFall.reset();
  EXPECT_TRUE(contains(messageOf([&] { verilogOf(clearWithoutTable); }), "cell_fall is missing"));
}

// KIT PORT ORDER

TEST(KitVerilogPorts, BothCellsFromKit) {
  Kit kit = openKit("sky130hd");
  EXPECT_TRUE(fs::exists(kit.verilog));
  EXPECT_EQ(kitVerilogPorts(kit, "sky130_fd_sc_hd__dfrtp_4"), flopPorts);
  EXPECT_EQ(kitVerilogPorts(kit, "sky130_fd_sc_hd__clkbuf_8"),
            (std::vector<std::string>{"X", "A", "VPWR", "VGND", "VPB", "VNB"}));
}

TEST(KitVerilogPorts, MissingCellFails) {
  Kit kit = openKit("sky130hd");
  EXPECT_TRUE(contains(messageOf([&] { kitVerilogPorts(kit, "sky130_fd_sc_hd__nocell_1"); }),
                       "has no module sky130_fd_sc_hd__nocell_1"));
  // a prefix of a module name is no match
  EXPECT_TRUE(contains(messageOf([&] { kitVerilogPorts(kit, "sky130_fd_sc_hd__dfrtp"); }), "has no module"));
  EXPECT_TRUE(contains(messageOf([&] { kitVerilogPorts(kit, ""); }), "no cell name"));
}

TEST(KitVerilogPorts, FirstModuleOutsideComments) {
  TempFolder folder;
  Kit kit;
  kit.verilog = folder.file("cells.v",
                            "// module cell_a (Z, Y);\n"
                            "/* module cell_a (W);\n*/\n"
                            "module cell_a_1 (P);\nendmodule\n"
                            "module cell_a (\n  X, // output\n  A /* input */ ,\n  VPWR\n);\nendmodule\n"
                            "module cell_a (B, A);\nendmodule\n");
  EXPECT_EQ(kitVerilogPorts(kit, "cell_a"), (std::vector<std::string>{"X", "A", "VPWR"}));
  EXPECT_EQ(kitVerilogPorts(kit, "cell_a_1"), (std::vector<std::string>{"P"}));
}

TEST(KitVerilogPorts, MissingOrGarbledFileFails) {
  TempFolder folder;
  Kit kit;
  kit.verilog = folder.file("gone.v", "") + ".missing";
  EXPECT_TRUE(contains(messageOf([&] { kitVerilogPorts(kit, "cell_a"); }), "kit Verilog not found"));

  auto errorFor = [&](const std::string& text) {
    kit.verilog = folder.file("cells.v", text);
    return messageOf([&] { kitVerilogPorts(kit, "cell_a"); });
  };
  EXPECT_TRUE(contains(errorFor("module cell_a (output X, input A);\n"), "entry 'output X' is not a plain name"));
  EXPECT_TRUE(contains(errorFor("module cell_a (X, A,);\n"), "entry '' is not a plain name"));
  EXPECT_TRUE(contains(errorFor("module cell_a ();\n"), "entry '' is not a plain name"));
  EXPECT_TRUE(contains(errorFor("module cell_a (X, 1A);\n"), "entry '1A' is not a plain name"));
  EXPECT_TRUE(contains(errorFor("module cell_a (X, A\n"), "port list is not closed"));
  EXPECT_TRUE(contains(errorFor("module cell_a;\n"), "no port list"));
  EXPECT_TRUE(contains(errorFor("module cell_b (X);\n"), "has no module cell_a"));
}

TEST(KitVerilogPorts, KitOrderReachesTheModel) {
  Kit kit = openKit("sky130hd");
  Cell cell = flopCell();
  cell.name = "sky130_fd_sc_hd__dfrtp_4";
  cell.ports = kitVerilogPorts(kit, cell.name);
  EXPECT_TRUE(contains(verilogOf(cell), "module sky130_fd_sc_hd__dfrtp_4 (Q, CLK, D, RESET_B\n"));
}
