#include <cmath>
#include <filesystem>
#include <set>
#include <string>

#include "parasitics/net.hpp"
#include "parasitics/spef.hpp"
#include "spef_support.hpp"
#include "support.hpp"

using namespace wwd::parasitics;

namespace {

const double femto = 1e-15;

// error id and line of a SPEF text that must fail
void expectError(const std::string& text, int id, int line) {
  try {
    parseSpef(text, "bad.spef");
  } catch (const wwd::report::Error& error) {
    EXPECT_EQ(error.id(), id) << error.what();
    EXPECT_EQ(error.line(), line) << error.what();
    EXPECT_EQ(error.file(), "bad.spef");
    return;
  }
  ADD_FAILURE() << "no error, expected WWD-" << id;
}

std::string oneNet(const std::string& conn, const std::string& cap, const std::string& res) {
  return spefHeader() + "*D_NET clk 10\n*CONN\n" + conn + "*CAP\n" + cap + "*RES\n" + res + "*END\n";
}

const std::string driverAndSink = "*I drv:X O\n*I f1:CLK I *L 1.5\n";

}  // namespace

// UNITS
TEST(SpefReader, LadderValuesInOhmsAndFarads) {
  Spef spef = parseSpef(ladderSpef(), "ladder.spef");
  ASSERT_EQ(spef.nets.size(), 1u);
  const SpefNet& net = spef.nets[0];
  EXPECT_EQ(net.name, "clk");
  EXPECT_EQ(net.line, 11);
  EXPECT_NEAR(net.totalCapacitance, 50 * femto, 1e-27);
  ASSERT_EQ(net.resistors.size(), 2u);
  EXPECT_DOUBLE_EQ(net.resistors[0].ohms, 100);
  EXPECT_DOUBLE_EQ(net.resistors[1].ohms, 200);
  ASSERT_EQ(net.capacitors.size(), 2u);
  EXPECT_NEAR(net.capacitors[0].farads, 20 * femto, 1e-27);
  EXPECT_NEAR(net.capacitors[1].farads, 30 * femto, 1e-27);
  EXPECT_EQ(net.driver().name, "drv:X");
  EXPECT_EQ(net.driver().cell, "sky130_fd_sc_hd__clkbuf_8");
  EXPECT_EQ(net.pins[1].load.value(), 0.0);
  EXPECT_NEAR(spef.timeUnit, 1e-12, 1e-24);
}

TEST(SpefReader, KohmAndPicofaradReadLikeOhmAndFemtofarad) {
  std::string kohm = spefHeader("PF", "KOHM") +
                     "*D_NET clk 0.05\n*CONN\n*I drv:X O\n*I f1:CLK I *L 0\n*I f2:CLK I *L 0\n"
                     "*CAP\n1 f1:CLK 0.02\n2 f2:CLK 0.03\n*RES\n1 drv:X f1:CLK 0.1\n2 f1:CLK f2:CLK 0.2\n*END\n";
  const SpefNet ohm = parseSpef(ladderSpef(), "ohm.spef").nets[0];
  const SpefNet kilo = parseSpef(kohm, "kohm.spef").nets[0];
  for (std::size_t k = 0; k < 2; ++k) {
    EXPECT_NEAR(kilo.resistors[k].ohms, ohm.resistors[k].ohms, 1e-12 * ohm.resistors[k].ohms);
    EXPECT_NEAR(kilo.capacitors[k].farads, ohm.capacitors[k].farads, 1e-12 * ohm.capacitors[k].farads);
  }
  EXPECT_NEAR(kilo.totalCapacitance, ohm.totalCapacitance, 1e-12 * ohm.totalCapacitance);
}

TEST(SpefReader, TwoKilohmReadsTwoThousandOhm) {
  std::string text = spefHeader("FF", "KOHM") +
                     "*D_NET clk 1\n*CONN\n*I drv:X O\n*I f1:CLK I\n*CAP\n1 f1:CLK 1\n*RES\n1 drv:X f1:CLK 2\n*END\n";
  EXPECT_DOUBLE_EQ(parseSpef(text, "t.spef").nets[0].resistors[0].ohms, 2000);
}

TEST(SpefReader, UnitMultiplierScalesValues) {
  std::string text = ladderSpef();
  text.replace(text.find("*C_UNIT 1 FF"), 12, "*C_UNIT 10 FF");
  EXPECT_NEAR(parseSpef(text, "t.spef").nets[0].capacitors[0].farads, 200 * femto, 1e-27);
}

// NAMES, TRIPLETS AND COUPLING
TEST(SpefReader, NameMapResolvesNetsInstancesAndInternalNodes) {
  std::string text = spefHeader() +
                     "*NAME_MAP\n*1 clk_leaf\n*20 u_drv\n*21 u_flop\n\n"
                     "*D_NET *1 3\n*CONN\n*I *20:X O\n*I *21:CLK I\n"
                     "*CAP\n1 *1:1 1\n2 *21:CLK 2\n*RES\n1 *20:X *1:1 5\n2 *1:1 *21:CLK 7\n*END\n";
  const SpefNet net = parseSpef(text, "t.spef").nets[0];
  EXPECT_EQ(net.name, "clk_leaf");
  EXPECT_EQ(net.driver().name, "u_drv:X");
  EXPECT_EQ(net.resistors[0].to, "clk_leaf:1");
  EXPECT_EQ(net.resistors[1].to, "u_flop:CLK");
}

TEST(SpefReader, TripletTakesTypicalValue) {
  std::string text = oneNet(driverAndSink, "1 f1:CLK 1:2:3\n", "1 drv:X f1:CLK 4:5:6\n");
  const SpefNet net = parseSpef(text, "t.spef").nets[0];
  EXPECT_NEAR(net.capacitors[0].farads, 2 * femto, 1e-27);
  EXPECT_DOUBLE_EQ(net.resistors[0].ohms, 5);
}

TEST(SpefReader, CouplingKindFromEitherEnd) {
  std::string text = oneNet(driverAndSink,
                            "1 f1:CLK other:3 1\n2 u9:D f1:CLK 2\n3 drv:X f1:CLK 3\n4 clk:1 4\n",
                            "1 drv:X clk:1 5\n2 clk:1 f1:CLK 6\n");
  const SpefNet net = parseSpef(text, "t.spef").nets[0];
  ASSERT_EQ(net.capacitors.size(), 4u);
  EXPECT_EQ(net.capacitors[0].kind, CapacitorKind::Coupling);
  EXPECT_EQ(net.capacitors[0].other, "other:3");
  EXPECT_EQ(net.capacitors[1].kind, CapacitorKind::Coupling);
  EXPECT_EQ(net.capacitors[1].node, "f1:CLK");
  EXPECT_EQ(net.capacitors[1].other, "u9:D");
  EXPECT_EQ(net.capacitors[2].kind, CapacitorKind::SameNet);
  EXPECT_EQ(net.capacitors[3].kind, CapacitorKind::Ground);
}

TEST(SpefReader, InputPortDrivesAndOutputPortSinks) {
  std::string text = spefHeader() +
                     "*PORTS\nclk_in I\nclk_out O\n\n"
                     "*D_NET clk_in 1\n*CONN\n*P clk_in I\n*I f1:CLK I\n*CAP\n1 f1:CLK 1\n*RES\n1 clk_in f1:CLK 5\n*END\n"
                     "*D_NET n2 1\n*CONN\n*I b1:X O\n*P clk_out O\n*CAP\n1 clk_out 1\n*RES\n1 b1:X clk_out 5\n*END\n";
  Spef spef = parseSpef(text, "t.spef");
  ASSERT_EQ(spef.nets.size(), 2u);
  EXPECT_EQ(spef.nets[0].driver().name, "clk_in");
  EXPECT_EQ(spef.nets[1].driver().name, "b1:X");
  EXPECT_EQ(spef.ports.size(), 2u);
}

// READING ERRORS
TEST(SpefReader, NegativeValueIsAnError) {
  expectError(oneNet(driverAndSink, "1 f1:CLK -1\n", "1 drv:X f1:CLK 5\n"), 2308, 16);
  expectError(oneNet(driverAndSink, "1 f1:CLK 1\n", "1 drv:X f1:CLK -0.5\n"), 2308, 18);
}

TEST(SpefReader, NonFiniteValueIsAnError) {
  expectError(oneNet(driverAndSink, "1 f1:CLK 1e999\n", "1 drv:X f1:CLK 5\n"), 2307, 16);
  expectError(oneNet(driverAndSink, "1 f1:CLK nan\n", "1 drv:X f1:CLK 5\n"), 2306, 16);
  expectError(oneNet(driverAndSink, "1 f1:CLK 1\n", "1 drv:X f1:CLK inf\n"), 2306, 18);
}

TEST(SpefReader, GarbledValueIsAnError) {
  expectError(oneNet(driverAndSink, "1 f1:CLK 1.2.3\n", "1 drv:X f1:CLK 5\n"), 2306, 16);
  expectError(oneNet(driverAndSink, "1 f1:CLK 1\n", "1 drv:X f1:CLK 5ohm\n"), 2306, 18);
  expectError(oneNet(driverAndSink, "1 f1:CLK 1:2\n", "1 drv:X f1:CLK 5\n"), 2305, 16);
}

TEST(SpefReader, UnknownUnitIsAnError) {
  std::string text = ladderSpef();
  text.replace(text.find("*C_UNIT 1 FF"), 12, "*C_UNIT 1 AF");
  expectError(text, 2317, 7);
  text = ladderSpef();
  text.replace(text.find("*R_UNIT 1 OHM"), 13, "*R_UNIT 1 MOHM");
  expectError(text, 2317, 8);
  text = ladderSpef();
  text.replace(text.find("*C_UNIT 1 FF"), 12, "*C_UNIT 0 FF");
  expectError(text, 2316, 7);
}

TEST(SpefReader, NetWithoutDriverIsAnError) {
  expectError(oneNet("*I f1:CLK I\n*I f2:CLK I\n", "1 f1:CLK 1\n", "1 f1:CLK f2:CLK 5\n"), 2350, 11);
}

TEST(SpefReader, NetWithTwoDriversIsAnError) {
  expectError(oneNet("*I drv:X O\n*I f1:CLK I\n*I d2:X O\n", "1 f1:CLK 1\n", "1 drv:X f1:CLK 5\n"), 2349, 15);
}

TEST(SpefReader, FileEndingInsideNetIsAnError) {
  std::string text = ladderSpef();
  text = text.substr(0, text.find("2 f1:CLK f2:CLK"));
  expectError(text, 2301, 20);
  text = ladderSpef();
  text = text.substr(0, text.find("*END"));
  expectError(text, 2301, 21);
}

TEST(SpefReader, SecondNetBeforeEndIsAnError) {
  std::string text = ladderSpef();
  text.replace(text.find("*END"), 4, "*D_NET other 1");
  expectError(text, 2336, 22);
}

TEST(SpefReader, ElementOnUndeclaredNodeIsAnError) {
  // resistor to a pin missing from *CONN
  expectError(oneNet(driverAndSink, "1 f1:CLK 1\n", "1 drv:X u9:CLK 5\n"), 2348, 18);
  // internal node of another net
  expectError(oneNet(driverAndSink, "1 f1:CLK 1\n", "1 drv:X other:1 5\n"), 2348, 18);
  // internal node without its index
  expectError(oneNet(driverAndSink, "1 clk:x 1\n", "1 drv:X f1:CLK 5\n"), 2346, 16);
  // ground capacitor on a node of another net
  expectError(oneNet(driverAndSink, "1 other:2 1\n", "1 drv:X f1:CLK 5\n"), 2346, 16);
  // coupling capacitor with neither end on the net
  expectError(oneNet(driverAndSink, "1 other:2 u9:D 1\n", "1 drv:X f1:CLK 5\n"), 2347, 16);
}

TEST(SpefReader, UnknownNameMapIndexIsAnError) {
  std::string text = spefHeader() + "*NAME_MAP\n*1 clk\n\n*D_NET *1 1\n*CONN\n*I *7:X O\n*END\n";
  expectError(text, 2311, 16);
}

TEST(SpefReader, StructureErrors) {
  expectError("", 2302, 1);
  expectError("\n// comment only\n", 2302, 1);
  expectError("*DESIGN \"x\"\n", 2319, 1);
  expectError(spefHeader(), 2303, 10);
  std::string noUnit = ladderSpef();
  noUnit.replace(noUnit.find("*R_UNIT 1 OHM"), 13, "");
  expectError(noUnit, 2328, 11);
  std::string inductance = ladderSpef();
  inductance.replace(inductance.find("*END"), 4, "*INDUC\n1 drv:X f1:CLK 1\n*END");
  expectError(inductance, 2335, 22);
  std::string duplicate = ladderSpef() + ladderSpef().substr(ladderSpef().find("*D_NET"));
  expectError(duplicate, 2329, 23);
  expectError(oneNet("*I drv:X O\n*I f1:CLK Q\n", "1 f1:CLK 1\n", "1 drv:X f1:CLK 5\n"), 2312, 14);
  expectError(oneNet(driverAndSink, "1 f1:CLK 1\n", "1 drv:X f1:CLK\n"), 2314, 18);
  expectError(oneNet(driverAndSink, "x f1:CLK 1\n", "1 drv:X f1:CLK 5\n"), 2344, 16);
}

TEST(SpefReader, MissingFileIsAnError) {
  EXPECT_EQ(errorId([] { readSpef("/nonexistent/none.spef"); }), 1003);
}

TEST(SpefReader, RepeatedIndexAndSelfResistorAreErrors) {
  expectError(oneNet(driverAndSink, "1 f1:CLK 1\n1 clk:1 1\n", "1 drv:X f1:CLK 5\n"), 2369, 17);
  expectError(oneNet(driverAndSink, "1 f1:CLK 1\n", "1 drv:X f1:CLK 5\n1 drv:X clk:1 5\n"), 2369, 19);
  expectError(oneNet(driverAndSink, "1 f1:CLK 1\n", "1 drv:X f1:CLK 5\n2 clk:1 clk:1 5\n"), 2368, 19);
  // the same index in *CAP and *RES, and again in the next net, is allowed
  std::string text = oneNet(driverAndSink, "1 f1:CLK 1\n", "1 drv:X f1:CLK 5\n");
  text += text.substr(text.find("*D_NET")).replace(7, 3, "clk2");
  EXPECT_EQ(parseSpef(text, "t.spef").nets.size(), 2u);
}

TEST(SpefReader, TimeUnitIsNsOrPs) {
  std::string text = ladderSpef();
  text.replace(text.find("*T_UNIT 1 PS"), 12, "*T_UNIT 1 NS");
  EXPECT_NEAR(parseSpef(text, "t.spef").timeUnit, 1e-9, 1e-21);
  text.replace(text.find("*T_UNIT 1 NS"), 12, "*T_UNIT 1 FS");
  expectError(text, 2317, 6);
}

// The converter's broken inputs under tests/ref/cases, read by this reader.
// Three inputs that the converter refuses are read here on purpose: a 0 ohm
// resistor joins its nodes (below 1 mohm), a capacitance of 1e-400 is 0 F,
// and two node names that collide only as SPICE names are distinct here.
TEST(SpefReader, ConverterCasesFailOrReadAlike) {
  const std::set<std::string> readable = {"base.spef",     "collision.spef", "limits_ok.spef", "multiplier_ok.spef",
                                          "openrcx_ok.spef", "tiny_cap.spef", "zero_res.spef"};
  int files = 0;
  for (const auto& entry : std::filesystem::directory_iterator(std::string(WWD_SOURCE_DIR) + "/tests/ref/cases")) {
    if (entry.path().extension() != ".spef") continue;
    std::string name = entry.path().filename().string();
    int id = errorId([&] { buildNets(readSpef(entry.path().string())); });
    if (readable.count(name))
      EXPECT_EQ(id, 0) << name;
    else
      EXPECT_NE(id, 0) << name << " was read";
    ++files;
  }
  EXPECT_GE(files, 35);
}
