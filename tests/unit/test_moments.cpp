#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "mna/mna.hpp"
#include "moments/moments.hpp"
#include "parasitics/loads.hpp"
#include "spef_support.hpp"
#include "support.hpp"

using namespace wwd;
using Dense = Eigen::MatrixXd;

namespace {

const std::string casesDir = std::string(WWD_SOURCE_DIR) + "/tests/cases/nets/";
const double pico = 1e-12;
const double femto = 1e-15;

std::string caseText(const std::string& name) {
  std::ifstream in(casesDir + name + ".spef");
  EXPECT_TRUE(in.good()) << "no case " << name;
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

Stamped stampedCase(const std::string& name) { return stamped(caseText(name)); }

moments::NetMoments momentsOf(const Stamped& net, moments::Factor factor, int order = 16) {
  moments::Options options;
  options.order = order;
  options.factor = factor;
  return moments::compute(net.net, net.system, options);
}

// path sum of resistance times downstream capacitance, from the net's own
// branches and the stamped diagonal of C, for a tree with grounded capacitors
std::vector<double> treeSums(const Stamped& stamped) {
  const parasitics::Net& net = stamped.net;
  const int n = net.nodes();
  std::vector<std::vector<std::pair<int, double>>> links(n);
  for (const parasitics::Branch& branch : net.resistors) {
    links[branch.from].push_back({branch.to, branch.ohms});
    links[branch.to].push_back({branch.from, branch.ohms});
  }
  std::vector<int> parent(n, -1), order{0};
  std::vector<double> upstream(n, 0.0);
  std::vector<char> seen(n, 0);
  seen[0] = 1;
  for (std::size_t k = 0; k < order.size(); ++k)
    for (auto [other, ohms] : links[order[k]])
      if (!seen[other]) {
        seen[other] = 1;
        parent[other] = order[k];
        upstream[other] = ohms;
        order.push_back(other);
      }
  std::vector<double> below(n, 0.0);
  for (int node = 0; node < n; ++node) below[node] = stamped.system.C.coeff(node, node);
  for (auto node = order.rbegin(); node != order.rend(); ++node)
    if (parent[*node] >= 0) below[parent[*node]] += below[*node];
  std::vector<double> delay(n, 0.0);
  for (int node : order)
    if (parent[node] >= 0) delay[node] = delay[parent[node]] + upstream[node] * below[node];
  std::vector<double> sums;
  for (const parasitics::Sink& sink : net.sinks) sums.push_back(delay[sink.node]);
  return sums;
}

// L'(G + sC)^-1 B by a dense solve
Eigen::VectorXd transfer(const mna::System& system, double s) {
  Dense pencil = Dense(system.G) + s * Dense(system.C);
  Eigen::VectorXd x = pencil.fullPivLu().solve(Dense(system.B));
  return Dense(system.L).transpose() * x;
}

double series(const std::vector<double>& terms, double s) {
  double sum = 0;
  for (auto term = terms.rbegin(); term != terms.rend(); ++term) sum = sum * s + *term;
  return sum;
}

double relative(double value, double reference) { return std::abs(value - reference) / std::abs(reference); }

// A net stamped for two edges, the fall edge with every sink load 12% below
// its own *L, so C differs between the edges and G does not.
struct Edges {
  parasitics::Net net;
  mna::System rise;
  mna::System fall;
};

Edges edgesOf(const std::string& name) {
  Edges edges{netOf(caseText(name)), {}, {}};
  std::vector<double> loads = parasitics::sinkLoads(edges.net, parasitics::Edge::Rise, nullptr);
  edges.rise = mna::stamp(edges.net, loads);
  for (double& load : loads) load *= 0.88;
  edges.fall = mna::stamp(edges.net, loads);
  return edges;
}

// largest relative difference of every sink moment and admittance term; a
// zero reference counts only an exact match
double worstDifference(const moments::NetMoments& value, const moments::NetMoments& reference) {
  auto difference = [](double one, double other) {
    if (one == other) return 0.0;
    return other != 0 ? relative(one, other) : std::numeric_limits<double>::infinity();
  };
  double worst = 0;
  EXPECT_EQ(value.sinks.size(), reference.sinks.size());
  EXPECT_EQ(value.admittance.size(), reference.admittance.size());
  for (std::size_t sink = 0; sink < std::min(value.sinks.size(), reference.sinks.size()); ++sink) {
    EXPECT_EQ(value.sinks[sink].about0.size(), reference.sinks[sink].about0.size());
    for (std::size_t k = 0; k < std::min(value.sinks[sink].about0.size(), reference.sinks[sink].about0.size()); ++k)
      worst = std::max(worst, difference(value.sinks[sink].about0[k], reference.sinks[sink].about0[k]));
  }
  for (std::size_t k = 0; k < std::min(value.admittance.size(), reference.admittance.size()); ++k)
    worst = std::max(worst, difference(value.admittance[k], reference.admittance[k]));
  return worst;
}

}  // namespace

// finding 3 hand check, both factors
TEST(Moments, LadderByHand) {
  Stamped ladder = stamped(ladderSpef());
  for (moments::Factor factor : {moments::Factor::SparseLU, moments::Factor::LDLT}) {
    moments::NetMoments result = momentsOf(ladder, factor);
    ASSERT_EQ(result.sinks.size(), 2u);
    EXPECT_EQ(result.factor, factor);
    for (const moments::SinkMoments& sink : result.sinks) {
      EXPECT_NEAR(sink.about0[0], 1.0, 1e-15) << sink.pin;
      EXPECT_LT(sink.about0[1], 0) << sink.pin;
      EXPECT_FALSE(sink.onMesh);
    }
    EXPECT_LE(relative(result.sinks[0].elmore(), 5.0 * pico), 1e-12) << result.sinks[0].elmore();
    EXPECT_LE(relative(result.sinks[1].elmore(), 11.0 * pico), 1e-12) << result.sinks[1].elmore();
    EXPECT_LE(relative(result.admittance[1], 50 * femto), 1e-12) << result.admittance[1];
    EXPECT_LE(std::abs(result.admittance[0]), 1e-12 * std::abs(result.admittance[1]) / result.tau);
    EXPECT_FALSE(result.singular);
    EXPECT_DOUBLE_EQ(result.tau, 300 * 50 * femto);
  }
}

TEST(Moments, RandomTreeElmoreEqualsTreeSum) {
  Stamped tree = stampedCase("random_200");
  ASSERT_EQ(tree.net.sinks.size(), 200u);
  std::vector<double> sums = treeSums(tree);
  for (moments::Factor factor : {moments::Factor::SparseLU, moments::Factor::LDLT}) {
    moments::NetMoments result = momentsOf(tree, factor);
    double worst = 0;
    for (std::size_t k = 0; k < sums.size(); ++k) {
      EXPECT_FALSE(result.sinks[k].onMesh);
      worst = std::max(worst, relative(result.sinks[k].elmore(), sums[k]));
    }
    EXPECT_LE(worst, 1e-12) << moments::factorName(factor);
  }
}

TEST(Moments, LdltAndSparseLuAgreeOnATree) {
  Stamped tree = stampedCase("random_40");
  moments::NetMoments lu = momentsOf(tree, moments::Factor::SparseLU);
  moments::NetMoments ldlt = momentsOf(tree, moments::Factor::LDLT);
  double worst = 0;
  for (std::size_t sink = 0; sink < lu.sinks.size(); ++sink)
    for (int k = 0; k <= 16; ++k)
      worst = std::max(worst, relative(ldlt.sinks[sink].about0[k], lu.sinks[sink].about0[k]));
  for (int k = 1; k <= 16; ++k) worst = std::max(worst, relative(ldlt.admittance[k], lu.admittance[k]));
  EXPECT_LE(worst, 1e-12);
}

TEST(Moments, DefaultFactorIsLdltWhereGIsSymmetric) {
  EXPECT_EQ(moments::compute(stampedCase("chain_10").net, stampedCase("chain_10").system).factor,
            moments::Factor::LDLT);
  Stamped island = stampedCase("island_mesh");
  moments::NetMoments result = moments::compute(island.net, island.system);
  EXPECT_EQ(result.factor, moments::Factor::SparseLU);
  EXPECT_EQ(result.factorS0, moments::Factor::LDLT);
}

TEST(Moments, MeshFirstMomentAgainstDenseSolve) {
  for (std::string name : {"mesh_grid", "mesh_loops"}) {
    Stamped mesh = stampedCase(name);
    ASSERT_TRUE(mesh.net.mesh) << name;
    moments::NetMoments result = momentsOf(mesh, moments::Factor::LDLT);
    Dense g(mesh.system.G);
    Eigen::VectorXd x0 = g.fullPivLu().solve(Dense(mesh.system.B));
    Eigen::VectorXd x1 = -g.fullPivLu().solve(Dense(mesh.system.C) * x0);
    Eigen::VectorXd m1 = Dense(mesh.system.L).transpose() * x1;
    for (std::size_t k = 0; k < result.sinks.size(); ++k)
      EXPECT_LE(relative(result.sinks[k].about0[1], m1(k)), 1e-12) << name << " " << result.sinks[k].pin;
  }
}

// a loop on the path marks a sink; a loop hung beside the path does not
TEST(Moments, SinksOnAMeshAreMarked) {
  std::string text = spefHeader() +
                     "*D_NET clk 40\n*CONN\n*I drv:X O\n*I ahead:CLK I *L 1\n*I behind:CLK I *L 1\n"
                     "*I beside:CLK I *L 1\n*CAP\n1 clk:1 2\n2 clk:2 2\n3 clk:3 2\n4 clk:4 2\n5 clk:5 2\n"
                     "*RES\n1 drv:X clk:1 10\n2 clk:1 ahead:CLK 10\n3 clk:1 clk:2 10\n4 clk:2 clk:3 10\n"
                     "5 clk:1 clk:3 20\n6 clk:3 behind:CLK 10\n7 drv:X clk:4 10\n8 clk:4 clk:5 10\n"
                     "9 clk:5 clk:6 10\n10 clk:6 clk:4 10\n11 clk:4 beside:CLK 10\n12 clk:1 clk:7 5\n"
                     "13 clk:1 clk:7 5\n*END\n";
  parasitics::Net net = netOf(text);
  std::vector<bool> onMesh = moments::sinksOnMesh(net);
  ASSERT_EQ(onMesh.size(), 3u);
  EXPECT_FALSE(onMesh[0]) << "ahead of the loop";
  EXPECT_TRUE(onMesh[1]) << "behind the loop";
  EXPECT_FALSE(onMesh[2]) << "a loop hung beside its path";
}

// parallel resistors count as one branch
TEST(Moments, ParallelResistorsAreNoMesh) {
  std::string text = spefHeader() +
                     "*D_NET clk 10\n*CONN\n*I drv:X O\n*I f1:CLK I *L 1\n*CAP\n1 clk:1 2\n"
                     "*RES\n1 drv:X clk:1 10\n2 drv:X clk:1 30\n3 clk:1 f1:CLK 10\n*END\n";
  Stamped net = stamped(text);
  std::vector<bool> onMesh = moments::sinksOnMesh(net.net);
  EXPECT_FALSE(onMesh.at(0));
  moments::NetMoments result = moments::compute(net.net, net.system);
  EXPECT_LE(relative(result.sinks[0].elmore(), 7.5 * 3e-15 + 10 * 1e-15), 1e-12);
}

TEST(Moments, IslandBalancedMomentsAgainstDenseSolves) {
  Stamped island = stampedCase("island_mesh");
  ASSERT_TRUE(island.system.singular());
  moments::NetMoments result = moments::compute(island.net, island.system);
  ASSERT_TRUE(result.singular);
  ASSERT_GT(result.s0, 0);

  for (double fraction : {0.01, 0.02}) {
    double s = fraction * result.s0;
    Eigen::VectorXd dense = transfer(island.system, s);
    for (std::size_t k = 0; k < result.sinks.size(); ++k)
      EXPECT_LE(relative(series(result.sinks[k].about0, s), dense(k)), 1e-12)
          << result.sinks[k].pin << " at s = " << s;
  }

  // about s0, a step either side of it
  for (double step : {-0.05, 0.05}) {
    double s = result.s0 * (1 + step);
    Eigen::VectorXd dense = transfer(island.system, s);
    for (std::size_t k = 0; k < result.sinks.size(); ++k)
      EXPECT_LE(relative(series(result.sinks[k].aboutS0, s - result.s0), dense(k)), 1e-12)
          << result.sinks[k].pin << " at s = " << s;
  }
}

// finding 26: the island merged at 0.9 mohm or kept at 1.1 mohm
TEST(Moments, IslandLinksEitherSideOfTheMergeGiveOneElmore) {
  Stamped merged = stampedCase("island_link_0p9");
  Stamped kept = stampedCase("island_link_1p1");
  moments::NetMoments first = moments::compute(merged.net, merged.system);
  moments::NetMoments second = moments::compute(kept.net, kept.system);
  ASSERT_EQ(first.sinks.size(), second.sinks.size());
  for (std::size_t k = 0; k < first.sinks.size(); ++k)
    EXPECT_LE(relative(second.sinks[k].elmore(), first.sinks[k].elmore()), 1e-9) << first.sinks[k].pin;
}

TEST(Moments, EveryResistorTimesThousandScalesMomentK) {
  std::string text = caseText("random_200");
  std::string kohm = text;
  std::size_t at = kohm.find("*R_UNIT 1 OHM");
  ASSERT_NE(at, std::string::npos);
  kohm.replace(at, 13, "*R_UNIT 1 KOHM");
  moments::NetMoments plain = moments::compute(stamped(text).net, stamped(text).system);
  moments::NetMoments scaled = moments::compute(stamped(kohm).net, stamped(kohm).system);
  double worst = 0;
  for (std::size_t sink = 0; sink < plain.sinks.size(); ++sink)
    for (int k = 0; k <= 16; ++k)
      worst = std::max(worst, relative(scaled.sinks[sink].about0[k], plain.sinks[sink].about0[k] * std::pow(1e3, k)));
  EXPECT_LE(worst, 1e-12);
}

// m(0) = 1 and m(1) < 0 at every sink and y1 > 0 for every net of the cases
TEST(Moments, SignsOnEveryCase) {
  for (std::string name : {"ladder", "ladder_kohm", "chain_10", "chain_100", "balanced_16", "random_200",
                           "mesh_grid", "mesh_loops", "island_mesh", "island_driver", "driver_coupling",
                           "milliohm", "coupled_other", "port_tap"}) {
    Stamped net = stampedCase(name);
    moments::NetMoments result = moments::compute(net.net, net.system);
    for (const moments::SinkMoments& sink : result.sinks) {
      EXPECT_NEAR(sink.about0[0], 1.0, 1e-12) << name << " " << sink.pin;
      EXPECT_LT(sink.about0[1], 0) << name << " " << sink.pin;
    }
    EXPECT_GT(result.admittance[1], 0) << name;
  }
}

TEST(Moments, LumpedNetHasNoDelay) {
  Stamped lumped = stampedCase("lumped");
  moments::NetMoments result = moments::compute(lumped.net, lumped.system);
  EXPECT_FALSE(result.scaled);
  for (const moments::SinkMoments& sink : result.sinks) {
    EXPECT_EQ(sink.about0[0], 1.0);
    for (int k = 1; k <= 16; ++k) EXPECT_EQ(sink.about0[k], 0.0) << sink.pin << " m" << k;
  }
  EXPECT_GT(result.admittance[1], 0);
}

TEST(Moments, Errors) {
  Stamped ladder = stamped(ladderSpef());
  moments::Options options;
  options.order = 0;
  EXPECT_EQ(errorId([&] { moments::compute(ladder.net, ladder.system, options); }), 2603);
  options.order = 65;
  EXPECT_EQ(errorId([&] { moments::compute(ladder.net, ladder.system, options); }), 2603);
  options.order = 64;
  EXPECT_EQ(errorId([&] { moments::compute(ladder.net, ladder.system, options); }), 0);

  Stamped other = stampedCase("chain_10");
  EXPECT_EQ(errorId([&] { moments::compute(ladder.net, other.system); }), 2604);

  Stamped island = stampedCase("island_mesh");
  moments::Options ldlt;
  ldlt.factor = moments::Factor::LDLT;
  EXPECT_EQ(errorId([&] { moments::compute(island.net, island.system, ldlt); }), 2605);
}

// one factor of G, made from either edge, serves both
TEST(Moments, SharedFactorGivesTheOwnMomentsOnBothEdges) {
  for (std::string name : {"random_200", "mesh_grid"}) {
    Edges edges = edgesOf(name);
    ASSERT_FALSE(edges.rise.singular()) << name;
    ASSERT_EQ(edges.net.mesh, name == "mesh_grid");
    for (moments::Factor factor : {moments::Factor::LDLT, moments::Factor::SparseLU}) {
      moments::Options options;
      options.factor = factor;
      moments::NetMoments rise = moments::compute(edges.net, edges.rise, options);
      moments::NetMoments fall = moments::compute(edges.net, edges.fall, options);
      EXPECT_FALSE(rise.sharedFactor);
      EXPECT_GT(worstDifference(fall, rise), 1e-3) << name << ": the edges do not differ";

      for (const mna::System* source : {&edges.rise, &edges.fall}) {
        moments::Expansion shared(source->G, source->C, 0, factor, name);
        moments::NetMoments sharedRise = moments::compute(edges.net, edges.rise, options, &shared);
        moments::NetMoments sharedFall = moments::compute(edges.net, edges.fall, options, &shared);
        std::string label =
            name + " " + moments::factorName(factor) + (source == &edges.rise ? ", rise G" : ", fall G");
        EXPECT_TRUE(sharedRise.sharedFactor && sharedFall.sharedFactor) << label;
        EXPECT_EQ(sharedRise.factor, factor) << label;
        EXPECT_LE(worstDifference(sharedRise, rise), 1e-15) << label;
        EXPECT_LE(worstDifference(sharedFall, fall), 1e-15) << label;
      }
    }
  }
}

// The default factor is LDL', so a shared SparseLU needs the option. The
// island net's moments about 0 take the balanced G, which the shared factor
// is not, so it is ignored there.
TEST(Moments, SharedFactorOfAnotherKindSizeOrMatrix) {
  Edges tree = edgesOf("random_40");
  moments::Expansion ldlt(tree.rise.G, tree.rise.C, 0, moments::Factor::LDLT, "random_40");
  moments::Expansion lu(tree.rise.G, tree.rise.C, 0, moments::Factor::SparseLU, "random_40");
  moments::Options asLu;
  asLu.factor = moments::Factor::SparseLU;
  EXPECT_EQ(errorId([&] { moments::compute(tree.net, tree.fall, {}, &ldlt); }), 0);
  EXPECT_EQ(errorId([&] { moments::compute(tree.net, tree.fall, asLu, &lu); }), 0);
  EXPECT_EQ(errorId([&] { moments::compute(tree.net, tree.fall, {}, &lu); }), 2608);
  EXPECT_EQ(errorId([&] { moments::compute(tree.net, tree.fall, asLu, &ldlt); }), 2608);

  Stamped chain = stampedCase("chain_10");
  moments::Expansion small(chain.system.G, chain.system.C, 0, moments::Factor::LDLT, "chain_10");
  EXPECT_EQ(errorId([&] { moments::compute(tree.net, tree.fall, {}, &small); }), 2607);
  EXPECT_EQ(errorId([&] { moments::compute(chain.net, chain.system, {}, &ldlt); }), 2607);

  // G + s0 C in place of G
  moments::Expansion shifted(tree.rise.G, tree.rise.C, 1e-3, moments::Factor::LDLT, "random_40");
  EXPECT_EQ(errorId([&] { moments::compute(tree.net, tree.fall, {}, &shifted); }), 2609);

  // one entry of G one unit in the last place apart, above and below
  for (double direction : {1.0, -1.0}) {
    mna::System other = tree.rise;
    other.G.makeCompressed();
    double& entry = other.G.valuePtr()[other.G.nonZeros() / 2];
    entry = std::nextafter(entry, direction * std::numeric_limits<double>::infinity());
    moments::Expansion near(other.G, other.C, 0, moments::Factor::LDLT, "random_40");
    EXPECT_EQ(errorId([&] { moments::compute(tree.net, tree.fall, {}, &near); }), 2609) << direction;
  }

  Stamped island = stampedCase("island_mesh");
  ASSERT_TRUE(island.system.singular());
  moments::Expansion balanced(island.system.balancedG, island.system.balancedC, 0, moments::Factor::SparseLU,
                              "island_mesh");
  moments::NetMoments own = moments::compute(island.net, island.system);
  moments::NetMoments ignored = moments::compute(island.net, island.system, {}, &balanced);
  EXPECT_FALSE(ignored.sharedFactor);
  EXPECT_EQ(worstDifference(ignored, own), 0.0);
  EXPECT_EQ(errorId([&] { moments::compute(island.net, island.system, {}, &small); }), 2607);
}
