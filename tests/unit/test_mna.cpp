#include <Eigen/Dense>
#include <Eigen/SparseLU>
#include <cmath>
#include <complex>
#include <string>

#include "mna/mna.hpp"
#include "parasitics/loads.hpp"
#include "spef_support.hpp"
#include "support.hpp"

using namespace wwd;
using Dense = Eigen::MatrixXd;

namespace {

const double femto = 1e-15;

Dense dense(const mna::Matrix& matrix) { return Dense(matrix); }

std::vector<double> zeros(const parasitics::Net& net) { return std::vector<double>(net.sinks.size(), 0.0); }

// response x of (G + sC) x = B at one complex frequency, dense
Eigen::VectorXcd response(const mna::Matrix& g, const mna::Matrix& c, const mna::Matrix& b, std::complex<double> s) {
  Eigen::MatrixXcd pencil = dense(g).cast<std::complex<double>>() + s * dense(c).cast<std::complex<double>>();
  return pencil.fullPivLu().solve(dense(b).cast<std::complex<double>>());
}

// a 20-node line with a three-node pinless island hung on it by capacitors;
// link is the resistance inside the island
std::string islandSpef(const std::string& link, const std::string& secondLink = "") {
  std::string text = spefHeader() + "*D_NET clk 100\n*CONN\n*I drv:X O\n*I fa:CLK I *L 2\n*I fb:CLK I *L 1.5\n*CAP\n";
  int index = 1;
  for (int node = 1; node <= 20; ++node) text += std::to_string(index++) + " clk:" + std::to_string(node) + " 2\n";
  text += std::to_string(index++) + " clk:41 clk:8 3\n";
  text += std::to_string(index++) + " clk:43 clk:16 2\n";
  text += std::to_string(index++) + " clk:42 1\n";
  text += "*RES\n1 drv:X clk:1 10\n";
  index = 2;
  for (int node = 1; node < 20; ++node)
    text += std::to_string(index++) + " clk:" + std::to_string(node) + " clk:" + std::to_string(node + 1) + " 15\n";
  text += std::to_string(index++) + " clk:10 fa:CLK 5\n";
  text += std::to_string(index++) + " clk:20 fb:CLK 5\n";
  text += std::to_string(index++) + " clk:41 clk:42 " + link + "\n";
  text += std::to_string(index++) + " clk:42 clk:43 " + (secondLink.empty() ? link : secondLink) + "\n";
  return text + "*END\n";
}

}  // namespace

// finding 3: B = [0; -1] so that the driver node follows +u
TEST(Stamping, LadderMatricesByHand) {
  parasitics::Net net = netOf(ladderSpef());
  mna::System system = mna::stamp(net, zeros(net));

  Dense g(4, 4);
  g << 0.01, -0.01, 0, 1,
       -0.01, 0.01 + 0.005, -0.005, 0,
       0, -0.005, 0.005, 0,
       -1, 0, 0, 0;
  Dense c = Dense::Zero(4, 4);
  c(1, 1) = 20 * femto;
  c(2, 2) = 30 * femto;
  Dense b = Dense::Zero(4, 1);
  b(3, 0) = -1;
  Dense l = Dense::Zero(4, 2);
  l(1, 0) = 1;
  l(2, 1) = 1;

  EXPECT_EQ(system.nodes, 3);
  EXPECT_LT((dense(system.G) - g).norm(), 1e-15);
  EXPECT_LT((dense(system.C) - c).norm(), 1e-27);
  EXPECT_EQ(dense(system.B), b);
  EXPECT_EQ(dense(system.L), l);
  EXPECT_FALSE(system.singular());

  Dense symmetric = dense(system.G) + dense(system.G).transpose();
  EXPECT_LT(symmetric.block(0, 3, 4, 1).norm(), 1e-15);
  EXPECT_LT(symmetric.block(3, 0, 1, 4).norm(), 1e-15);
}

TEST(Stamping, LadderDcSolveGivesOneVoltEverywhere) {
  parasitics::Net net = netOf(ladderSpef());
  mna::System system = mna::stamp(net, zeros(net));
  Eigen::SparseLU<mna::Matrix> lu(system.G);
  ASSERT_EQ(lu.info(), Eigen::Success);
  Eigen::VectorXd x = lu.solve(Eigen::VectorXd(system.B));
  for (int node = 0; node < 3; ++node) EXPECT_NEAR(x(node), 1.0, 1e-12);
  EXPECT_NEAR(x(3), 0.0, 1e-12);
}

TEST(Stamping, SinkLoadsAddToTheirNodes) {
  parasitics::Net net = netOf(ladderSpef());
  mna::System system = mna::stamp(net, {1 * femto, 2 * femto});
  EXPECT_NEAR(system.C.coeff(1, 1), 21 * femto, 1e-27);
  EXPECT_NEAR(system.C.coeff(2, 2), 32 * femto, 1e-27);
  EXPECT_EQ(errorId([&] { mna::stamp(net, {1 * femto}); }), 2500);
  EXPECT_EQ(errorId([&] { mna::stamp(net, {1 * femto, -1 * femto}); }), 2501);
}

TEST(Stamping, IncidenceTakesOneLoadPerSink) {
  parasitics::Net net = netOf(ladderSpef());
  EXPECT_EQ(errorId([&] { mna::incidence(net, {1 * femto, 2 * femto}); }), 0);
  EXPECT_EQ(errorId([&] { mna::incidence(net, {1 * femto}); }), 2503);
  EXPECT_EQ(errorId([&] { mna::incidence(net, {1 * femto, 2 * femto, 3 * femto}); }), 2503);
}

TEST(Stamping, SameNetCouplingBetweenItsNodes) {
  std::string text = ladderSpef();
  text.insert(text.find("*RES\n"), "3 drv:X f2:CLK 8\n");
  parasitics::Net net = netOf(text);
  mna::System system = mna::stamp(net, zeros(net));
  EXPECT_NEAR(system.C.coeff(0, 0), 8 * femto, 1e-27);
  EXPECT_NEAR(system.C.coeff(0, 2), -8 * femto, 1e-27);
  EXPECT_NEAR(system.C.coeff(2, 0), -8 * femto, 1e-27);
  EXPECT_NEAR(system.C.coeff(2, 2), 38 * femto, 1e-27);
}

TEST(Stamping, CouplingFactorChangesOnlyCn) {
  std::string text = ladderSpef();
  text.insert(text.find("*RES\n"), "3 f1:CLK victim:2 4\n");
  Dense previousC;
  for (double factor : {0.0, 1.0, 2.0}) {
    parasitics::Net net = netOf(text, factor);
    mna::System system = mna::stamp(net, zeros(net));
    Dense reference = dense(mna::stamp(netOf(ladderSpef()), {0, 0}).G);
    EXPECT_EQ(dense(system.G), reference);
    Dense difference = dense(system.C) - dense(mna::stamp(netOf(ladderSpef()), {0, 0}).C);
    EXPECT_NEAR(difference(1, 1), factor * 4 * femto, 1e-27);
    difference(1, 1) = 0;
    EXPECT_EQ(difference.norm(), 0.0);
  }
}

// finding 26: the charge-balanced G is regular and keeps the solution
TEST(Stamping, IslandChargeBalance) {
  parasitics::Net net = netOf(islandSpef("5"));
  ASSERT_EQ(net.islands.size(), 1u);
  mna::System system = mna::stamp(net, parasitics::sinkLoads(net, parasitics::Edge::Rise, nullptr));
  ASSERT_TRUE(system.singular());

  Eigen::FullPivLU<Dense> plain(dense(system.G));
  EXPECT_EQ(plain.rank(), system.nodes);

  Eigen::SparseLU<mna::Matrix> balanced(system.balancedG);
  ASSERT_EQ(balanced.info(), Eigen::Success);
  Eigen::VectorXd x = balanced.solve(Eigen::VectorXd(system.B));
  for (const parasitics::Sink& sink : net.sinks) EXPECT_NEAR(x(sink.node), 1.0, 1e-12);
  // island at DC: 3 + 2 fF to nodes at 1 V, 1 fF to ground
  for (int node : net.islands[0]) EXPECT_NEAR(x(node), 5.0 / 6.0, 1e-12);

  // the plain pencil loses accuracy as 1/s towards s = 0, so it is compared at 1 and 100 GHz
  for (double frequency : {1e9, 1e11}) {
    std::complex<double> s(0, 2 * M_PI * frequency);
    Eigen::VectorXcd exact = response(system.G, system.C, system.B, s);
    Eigen::VectorXcd charged = response(system.balancedG, system.balancedC, system.B, s);
    EXPECT_LT((exact - charged).norm(), 1e-12 * exact.norm()) << frequency;
  }
}

TEST(Stamping, IslandLinksJustBelowAndAboveTheMergeGiveOneDcSolve) {
  parasitics::Net below = netOf(islandSpef("0.0009"));
  parasitics::Net above = netOf(islandSpef("0.0011"));
  EXPECT_FALSE(below.singular());
  EXPECT_TRUE(above.singular());

  mna::System merged = mna::stamp(below, parasitics::sinkLoads(below, parasitics::Edge::Rise, nullptr));
  mna::System kept = mna::stamp(above, parasitics::sinkLoads(above, parasitics::Edge::Rise, nullptr));
  Eigen::SparseLU<mna::Matrix> mergedLu(merged.G);
  Eigen::SparseLU<mna::Matrix> keptLu(kept.balancedG);
  ASSERT_EQ(mergedLu.info(), Eigen::Success);
  ASSERT_EQ(keptLu.info(), Eigen::Success);
  Eigen::VectorXd mergedDc = mergedLu.solve(Eigen::VectorXd(merged.B));
  Eigen::VectorXd keptDc = keptLu.solve(Eigen::VectorXd(kept.B));
  for (std::size_t k = 0; k < below.sinks.size(); ++k)
    EXPECT_NEAR(mergedDc(below.sinks[k].node), keptDc(above.sinks[k].node), 1e-12);

  std::complex<double> s(0, 2 * M_PI * 1e9);
  Eigen::VectorXcd mergedAc = response(merged.G, merged.C, merged.B, s);
  Eigen::VectorXcd keptAc = response(kept.balancedG, kept.balancedC, kept.B, s);
  for (std::size_t k = 0; k < below.sinks.size(); ++k)
    EXPECT_LT(std::abs(mergedAc(below.sinks[k].node) - keptAc(above.sinks[k].node)), 1e-9);
}

// LOADS
TEST(SinkLoads, OwnLoadsOrLibertyByEdge) {
  TempFolder folder;
  std::string liberty = folder.file("pins.lib",
                                    "library (pins) {\n"
                                    "  capacitive_load_unit (1, ff);\n"
                                    "  cell (sky130_fd_sc_hd__dfrtp_4) {\n"
                                    "    pin (CLK) { direction : input; capacitance : 1.8;\n"
                                    "      rise_capacitance : 1.9; fall_capacitance : 1.7; }\n"
                                    "    pin (Q) { direction : output; }\n"
                                    "  }\n"
                                    "}\n");
  parasitics::PinCapacitances pins = parasitics::readPinCapacitances(liberty);
  parasitics::Net net = netOf(ladderSpef());

  std::vector<double> rise = parasitics::sinkLoads(net, parasitics::Edge::Rise, &pins);
  std::vector<double> fall = parasitics::sinkLoads(net, parasitics::Edge::Fall, &pins);
  EXPECT_NEAR(rise[0], 1.9 * femto, 1e-27);
  EXPECT_NEAR(fall[1], 1.7 * femto, 1e-27);
  EXPECT_EQ(parasitics::sinkLoads(net, parasitics::Edge::Rise, nullptr), std::vector<double>({0.0, 0.0}));

  std::string noLoad = ladderSpef();
  noLoad.replace(noLoad.find("*I f2:CLK I *L 0"), 16, "*I f2:CLK I");
  EXPECT_EQ(errorId([&] { parasitics::sinkLoads(netOf(noLoad), parasitics::Edge::Rise, nullptr); }), 2365);

  std::string otherCell = ladderSpef();
  otherCell.replace(otherCell.find("*D sky130_fd_sc_hd__dfrtp_4"), 27, "*D sky130_fd_sc_hd__dfxtp_1");
  EXPECT_EQ(errorId([&] { parasitics::sinkLoads(netOf(otherCell), parasitics::Edge::Rise, &pins); }), 2367);

  std::string noCell = ladderSpef();
  noCell.replace(noCell.find(" *D sky130_fd_sc_hd__dfrtp_4"), 28, "");
  EXPECT_EQ(errorId([&] { parasitics::sinkLoads(netOf(noCell), parasitics::Edge::Rise, &pins); }), 2366);
}

TEST(SinkLoads, PicofaradLibertyAndCommittedLibrary) {
  TempFolder folder;
  std::string liberty = folder.file("pins.lib",
                                    "library (pins) {\n"
                                    "  capacitive_load_unit (1, pf);\n"
                                    "  cell (c) { pin (A) { direction : input; capacitance : 0.002; } }\n"
                                    "}\n");
  parasitics::PinCapacitances pins = parasitics::readPinCapacitances(liberty);
  EXPECT_NEAR(pins.at("c/A").rise, 2 * femto, 1e-27);
  EXPECT_NEAR(pins.at("c/A").fall, 2 * femto, 1e-27);

  std::string garbled = folder.file("bad.lib",
                                    "library (pins) {\n  capacitive_load_unit (1, pf);\n"
                                    "  cell (c) { pin (A) { direction : input; capacitance : 2x; } }\n}\n");
  EXPECT_EQ(errorId([&] { parasitics::readPinCapacitances(garbled); }), 2361);
  std::string noUnit = folder.file("nounit.lib",
                                   "library (pins) {\n  cell (c) { pin (A) { direction : input; capacitance : 2; } }\n}\n");
  EXPECT_EQ(errorId([&] { parasitics::readPinCapacitances(noUnit); }), 1660);

  parasitics::PinCapacitances committed =
      parasitics::readPinCapacitances(std::string(WWD_SOURCE_DIR) + "/lib/tt/wuwiredelay_tt.lib");
  const parasitics::PinCapacitance& clock = committed.at("sky130_fd_sc_hd__dfrtp_4/CLK");
  EXPECT_GT(clock.rise, 1 * femto);
  EXPECT_LT(clock.rise, 5 * femto);
  EXPECT_NE(clock.rise, clock.fall);
}

// The balance row is scaled by the largest link of its island, so unequal
// links are tried with the larger conductance on either side.
TEST(Stamping, IslandBalanceWithUnequalLinksInBothOrders) {
  for (const auto& links : {std::pair<std::string, std::string>{"0.0011", "5"}, {"5", "0.0011"}}) {
    parasitics::Net net = netOf(islandSpef(links.first, links.second));
    ASSERT_TRUE(net.singular());
    mna::System system = mna::stamp(net, parasitics::sinkLoads(net, parasitics::Edge::Rise, nullptr));
    Eigen::SparseLU<mna::Matrix> lu(system.balancedG);
    ASSERT_EQ(lu.info(), Eigen::Success) << links.first;
    Eigen::VectorXd x = lu.solve(Eigen::VectorXd(system.B));
    for (const parasitics::Sink& sink : net.sinks) EXPECT_NEAR(x(sink.node), 1.0, 1e-12) << links.first;
    for (int node : net.islands[0]) EXPECT_NEAR(x(node), 5.0 / 6.0, 1e-12) << links.first;

    std::complex<double> s(0, 2 * M_PI * 1e11);
    Eigen::VectorXcd exact = response(system.G, system.C, system.B, s);
    Eigen::VectorXcd charged = response(system.balancedG, system.balancedC, system.B, s);
    for (const parasitics::Sink& sink : net.sinks)
      EXPECT_LT(std::abs(exact(sink.node) - charged(sink.node)), 1e-12) << links.first;
  }
}
