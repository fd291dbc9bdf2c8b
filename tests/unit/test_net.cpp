#include <cmath>
#include <string>

#include "parasitics/net.hpp"
#include "parasitics/report.hpp"
#include "spef_support.hpp"
#include "support.hpp"

using namespace wwd::parasitics;

namespace {

const double femto = 1e-15;

// the ladder with extra *CAP and *RES lines added before its own
std::string ladderWith(const std::string& capacitors, const std::string& resistors,
                       const std::string& pins = "") {
  std::string text = ladderSpef();
  text.insert(text.find("*CAP\n"), pins);
  text.insert(text.find("*RES\n"), capacitors);
  text.insert(text.find("*END\n"), resistors);
  return text;
}

double groundAt(const Net& net, const std::string& name) {
  int node = nodeNamed(net, name);
  EXPECT_GE(node, 0) << name;
  return node < 0 ? NAN : net.groundCapacitance[node];
}

double couplingBetween(const Net& net, const std::string& first, const std::string& second) {
  int a = nodeNamed(net, first);
  int b = nodeNamed(net, second);
  double total = 0;
  for (const NodeCoupling& coupling : net.couplings)
    if ((coupling.from == a && coupling.to == b) || (coupling.from == b && coupling.to == a)) total += coupling.farads;
  return total;
}

}  // namespace

TEST(Connectivity, LadderNodesAndSinks) {
  Net net = netOf(ladderSpef());
  ASSERT_EQ(net.nodes(), 3);
  EXPECT_EQ(net.nodeNames[0], "drv:X");
  EXPECT_EQ(net.driverPin, "drv:X");
  EXPECT_EQ(net.driverCell, "sky130_fd_sc_hd__clkbuf_8");
  ASSERT_EQ(net.sinks.size(), 2u);
  EXPECT_EQ(net.sinks[0].pin, "f1:CLK");
  EXPECT_EQ(net.sinks[0].terminal, "CLK");
  EXPECT_EQ(net.sinks[0].node, 1);
  EXPECT_EQ(net.sinks[1].node, 2);
  EXPECT_EQ(net.resistors.size(), 2u);
  EXPECT_NEAR(net.groundCapacitance[1], 20 * femto, 1e-27);
  EXPECT_NEAR(net.groundCapacitance[2], 30 * femto, 1e-27);
  EXPECT_FALSE(net.mesh);
  EXPECT_FALSE(net.lumped);
  EXPECT_FALSE(net.singular());
  EXPECT_DOUBLE_EQ(net.read.resistance, 300);
  EXPECT_NEAR(net.read.ground, 50 * femto, 1e-27);
}

// finding 17: an open pin held by a same-net coupling capacitor
TEST(Connectivity, PinHeldByCapacitorAloneIsAnError) {
  std::string text = spefHeader() +
                     "*D_NET clk 45\n*CONN\n*I drv:X O\n*I fa:CLK I *L 0\n*I fb:CLK I *L 0\n"
                     "*CAP\n1 clk:1 10\n2 fa:CLK 20\n3 drv:X fb:CLK 10\n4 fb:CLK 5\n"
                     "*RES\n1 drv:X clk:1 100\n2 clk:1 fa:CLK 200\n*END\n";
  Spef spef = parseSpef(text, "open.spef");
  try {
    buildNet(spef, spef.nets[0]);
    ADD_FAILURE() << "the open pin was accepted";
  } catch (const wwd::report::Error& error) {
    EXPECT_EQ(error.id(), 2352);
    EXPECT_EQ(error.line(), 15);
    EXPECT_TRUE(contains(error.text(), "fb:CLK")) << error.what();
  }
}

TEST(Connectivity, PinOnAnotherResistivePartIsAnError) {
  std::string text = ladderWith("", "", "*I f3:CLK I *L 0\n");
  text.insert(text.find("*RES\n"), "3 f3:CLK 2\n");
  text.insert(text.find("*END\n"), "3 f3:CLK clk:40 10\n");
  EXPECT_EQ(errorId([&] { netOf(text); }), 2352);
}

// one-node part: C_total = 4 + 6 + 2 + 1 (grounded coupling) = 13 fF
TEST(Connectivity, OneNodePartTakesTheStarMeshTransform) {
  Net net = netOf(ladderWith("3 clk:9 f1:CLK 4\n4 clk:9 f2:CLK 6\n5 clk:9 2\n6 clk:9 other:1 1\n", ""));
  EXPECT_EQ(net.nodes(), 3);
  EXPECT_EQ(nodeNamed(net, "clk:9"), -1);
  EXPECT_FALSE(net.singular());
  EXPECT_NEAR(groundAt(net, "f1:CLK"), (20 + 4.0 * 3 / 13) * femto, 1e-27);
  EXPECT_NEAR(groundAt(net, "f2:CLK"), (30 + 6.0 * 3 / 13) * femto, 1e-27);
  EXPECT_NEAR(couplingBetween(net, "f1:CLK", "f2:CLK"), 24.0 / 13 * femto, 1e-27);
  ASSERT_FALSE(net.notes.empty());
  EXPECT_TRUE(contains(net.notes.back(), "star-mesh")) << net.notes.back();
}

TEST(Connectivity, OneNodePartOnTheDriverNode) {
  Net net = netOf(ladderWith("3 clk:9 drv:X 5\n4 clk:9 5\n", ""));
  EXPECT_EQ(net.nodes(), 3);
  EXPECT_NEAR(net.groundCapacitance[0], 2.5 * femto, 1e-27);
  EXPECT_TRUE(net.couplings.empty());
}

TEST(Connectivity, UnjoinedPartIsDroppedWithANote) {
  Net net = netOf(ladderWith("3 clk:20 1\n4 clk:21 other:2 1\n5 clk:30 clk:31 2\n",
                             "3 clk:20 clk:21 10\n"));
  EXPECT_EQ(net.nodes(), 3);
  EXPECT_EQ(nodeNamed(net, "clk:20"), -1);
  EXPECT_EQ(nodeNamed(net, "clk:30"), -1);
  EXPECT_TRUE(net.couplings.empty());
  int dropped = 0;
  for (const std::string& note : net.notes) dropped += contains(note, "joined to the net by nothing");
  EXPECT_EQ(dropped, 3);
}

TEST(Connectivity, ResistiveIslandIsKeptAndFlagged) {
  Net net = netOf(ladderWith("3 clk:30 f1:CLK 3\n4 clk:32 f2:CLK 2\n5 clk:31 1\n",
                             "3 clk:30 clk:31 5\n4 clk:31 clk:32 5\n"));
  EXPECT_EQ(net.nodes(), 6);
  ASSERT_EQ(net.islands.size(), 1u);
  EXPECT_EQ(net.islands[0].size(), 3u);
  EXPECT_TRUE(net.singular());
  for (int node : net.islands[0]) EXPECT_GE(node, 3);
  EXPECT_NEAR(couplingBetween(net, "clk:30", "f1:CLK"), 3 * femto, 1e-27);
}

// one just below and one just above the merge limit
TEST(Connectivity, MergeBelowOneMilliohm) {
  Net below = netOf(ladderWith("", "3 f2:CLK clk:5 0.0009\n"));
  EXPECT_EQ(below.nodes(), 3);
  EXPECT_EQ(below.mergedNodes, 1);
  EXPECT_EQ(nodeNamed(below, "clk:5"), nodeNamed(below, "f2:CLK"));

  Net above = netOf(ladderWith("", "3 f2:CLK clk:5 0.0011\n"));
  EXPECT_EQ(above.nodes(), 4);
  EXPECT_EQ(above.mergedNodes, 0);
  EXPECT_NE(nodeNamed(above, "clk:5"), nodeNamed(above, "f2:CLK"));
}

TEST(Connectivity, ResistorParallelToAMergedOneVanishes) {
  Net net = netOf(ladderWith("", "3 f1:CLK clk:5 0.0005\n4 f1:CLK clk:5 3\n"));
  EXPECT_EQ(net.nodes(), 3);
  EXPECT_EQ(net.resistors.size(), 2u);
  EXPECT_FALSE(net.mesh);
}

TEST(Connectivity, CouplingFactorScalesOnlyGroundedCoupling) {
  std::string text = ladderWith("3 f1:CLK victim:2 4\n4 drv:X f2:CLK 1\n", "");
  Net none = netOf(text, 0.0);
  Net one = netOf(text, 1.0);
  Net two = netOf(text, 2.0);
  EXPECT_NEAR(none.groundCapacitance[1], 20 * femto, 1e-27);
  EXPECT_NEAR(one.groundCapacitance[1], 24 * femto, 1e-27);
  EXPECT_NEAR(two.groundCapacitance[1], 28 * femto, 1e-27);
  for (const Net* net : {&none, &one, &two}) {
    EXPECT_NEAR(net->groundCapacitance[2], 30 * femto, 1e-27);
    EXPECT_NEAR(couplingBetween(*net, "drv:X", "f2:CLK"), 1 * femto, 1e-27);
    EXPECT_NEAR(net->read.coupling, 4 * femto, 1e-27);
  }
}

TEST(Connectivity, CouplingFactorOutsideItsRangeIsAnError) {
  EXPECT_EQ(errorId([] { netOf(ladderSpef(), 2.01); }), 2351);
  EXPECT_EQ(errorId([] { netOf(ladderSpef(), -0.01); }), 2351);
  EXPECT_EQ(errorId([] { netOf(ladderSpef(), NAN); }), 2351);
  EXPECT_EQ(errorId([] { netOf(ladderSpef(), 2.0); }), 0);
}

TEST(Connectivity, NetWithoutResistorsIsOneLumpedNode) {
  std::string text = spefHeader() +
                     "*D_NET clk 8\n*CONN\n*I drv:X O\n*I f1:CLK I *L 1\n*I f2:CLK I *L 1\n"
                     "*CAP\n1 drv:X 2\n2 f1:CLK 3\n3 f2:CLK other:1 2\n4 f1:CLK f2:CLK 1\n*END\n";
  Net net = netOf(text);
  EXPECT_TRUE(net.lumped);
  ASSERT_EQ(net.nodes(), 1);
  EXPECT_EQ(net.sinks[0].node, 0);
  EXPECT_EQ(net.sinks[1].node, 0);
  EXPECT_NEAR(net.groundCapacitance[0], 7 * femto, 1e-27);
  EXPECT_TRUE(net.couplings.empty());
}

TEST(Connectivity, LoopMakesAMesh) {
  EXPECT_TRUE(netOf(ladderWith("", "3 drv:X f2:CLK 400\n")).mesh);
  EXPECT_FALSE(netOf(ladderWith("", "3 drv:X f1:CLK 400\n")).mesh);
}

TEST(Connectivity, SameNetCouplingStampedBetweenItsNodes) {
  Net net = netOf(ladderWith("3 drv:X f2:CLK 8\n", ""));
  EXPECT_NEAR(couplingBetween(net, "drv:X", "f2:CLK"), 8 * femto, 1e-27);
  EXPECT_NEAR(net.read.sameNet, 8 * femto, 1e-27);
}

TEST(NetReport, LadderFiguresAndLibertyLoads) {
  std::string text = ladderSpef();
  text.insert(text.find("*RES\n"), "3 f1:CLK victim:2 4\n4 drv:X f2:CLK 1\n5 clk:9 f1:CLK 2\n6 clk:9 2\n");
  Net net = netOf(text, 2.0);
  PinCapacitances pins = {{"sky130_fd_sc_hd__dfrtp_4/CLK", {1.9 * femto, 1.7 * femto}}};
  std::string report = netReport(net, &pins);
  EXPECT_TRUE(contains(report, "Net clk (unit.spef line 11)")) << report;
  EXPECT_TRUE(contains(report, "Resistors: 2 read, total 300 ohm")) << report;
  EXPECT_TRUE(contains(report, "Ground capacitance: 52 fF")) << report;
  EXPECT_TRUE(contains(report, "Coupling to other nets: 4 fF, grounded with k = 2")) << report;
  EXPECT_TRUE(contains(report, "Same-net coupling: 3 fF")) << report;
  EXPECT_TRUE(contains(report, "Total capacitance: 59 fF")) << report;
  // 20 + 30 + 2 x 4 grounded, and the star of clk:9 gives 2 x 2 / 4 = 1 fF to ground
  EXPECT_TRUE(contains(report, "Stamped: 59 fF to ground, 1 fF between nodes")) << report;
  EXPECT_TRUE(contains(report, "f1:CLK  node 1  sky130_fd_sc_hd__dfrtp_4  *L 0 fF  Liberty rise 1.9 fF fall 1.7 fF"))
      << report;
  EXPECT_TRUE(contains(report, "star-mesh")) << report;
}
