#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdint>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "awe/awe.hpp"
#include "mna/mna.hpp"
#include "moments/moments.hpp"
#include "parasitics/loads.hpp"
#include "spef_support.hpp"
#include "support.hpp"

using namespace wwd;
using Complex = std::complex<double>;
using Dense = Eigen::MatrixXd;

namespace {

const double pico = 1e-12;
const double femto = 1e-15;
const double notANumber = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();

moments::NetMoments momentsOf(const Stamped& net) { return moments::compute(net.net, net.system); }

double relative(double value, double reference) { return std::abs(value - reference) / std::abs(reference); }

// RC ladder with the given count of internal nodes, the sink at the far end
std::string ladderText(int nodes) {
  std::ostringstream text;
  text << spefHeader() << "*D_NET clk 1\n*CONN\n*I drv:X O\n*I f1:CLK I *L 2\n*CAP\n";
  for (int k = 1; k < nodes; ++k) text << k << " clk:" << k << " " << 1.0 + 0.7 * k << "\n";
  text << nodes << " f1:CLK 3\n*RES\n";
  std::string previous = "drv:X";
  for (int k = 1; k <= nodes; ++k) {
    std::string node = k < nodes ? "clk:" + std::to_string(k) : "f1:CLK";
    text << k << " " << previous << " " << node << " " << 40 + 25 * k << "\n";
    previous = node;
  }
  text << "*END\n";
  return text.str();
}

// two branches of unequal length off one node, 4 internal nodes
std::string smallTreeText() {
  return spefHeader() +
         "*D_NET clk 1\n*CONN\n*I drv:X O\n*I f1:CLK I *L 2.1\n*I f2:CLK I *L 1.8\n*CAP\n"
         "1 clk:1 3.5\n2 clk:2 1.2\n3 f1:CLK 0.9\n4 f2:CLK 2.6\n"
         "*RES\n1 drv:X clk:1 60\n2 clk:1 clk:2 35\n3 clk:2 f1:CLK 120\n4 clk:1 f2:CLK 85\n*END\n";
}

// one resistor loop between clk:1 and the sink, 4 internal nodes
std::string smallMeshText() {
  return spefHeader() +
         "*D_NET clk 1\n*CONN\n*I drv:X O\n*I f1:CLK I *L 2.0\n*CAP\n"
         "1 clk:1 2.5\n2 clk:2 1.1\n3 clk:3 3.3\n4 f1:CLK 0.7\n"
         "*RES\n1 drv:X clk:1 50\n2 clk:1 clk:2 40\n3 clk:1 clk:3 90\n4 clk:2 f1:CLK 70\n5 clk:3 f1:CLK 30\n*END\n";
}

// fixed-seed 64-bit LCG (Knuth's MMIX constants), uniform in [0, 1)
class Lcg {
 public:
  explicit Lcg(std::uint64_t seed) : state_(seed) {}
  double next() {
    state_ = state_ * 6364136223846793005ULL + 1442695040888963407ULL;
    return static_cast<double>(state_ >> 11) * 0x1.0p-53;
  }

 private:
  std::uint64_t state_;
};

// 150 internal nodes each hung on an earlier one and 50 sinks on random
// internal nodes: 1 to 50 ohm, 0.1 to 5 fF, sink loads 1.7 to 2.1 fF
std::string randomTreeText() {
  const int inner = 150;
  const int sinks = 50;
  Lcg draw(1);
  std::ostringstream text;
  text << spefHeader() << "*D_NET clk 1\n*CONN\n*I drv:X O\n";
  for (int sink = 1; sink <= sinks; ++sink) text << "*I f" << sink << ":CLK I *L " << 1.7 + 0.4 * draw.next() << "\n";

  text << "*CAP\n";
  int id = 1;
  for (int node = 1; node <= inner; ++node) text << id++ << " clk:" << node << " " << 0.1 + 4.9 * draw.next() << "\n";
  for (int sink = 1; sink <= sinks; ++sink) text << id++ << " f" << sink << ":CLK " << 0.1 + 4.9 * draw.next() << "\n";

  text << "*RES\n";
  id = 1;
  text << id++ << " drv:X clk:1 " << 1 + 49 * draw.next() << "\n";
  for (int node = 2; node <= inner; ++node) {
    int parent = 1 + static_cast<int>(draw.next() * (node - 1));
    text << id++ << " clk:" << parent << " clk:" << node << " " << 1 + 49 * draw.next() << "\n";
  }
  for (int sink = 1; sink <= sinks; ++sink) {
    int parent = 1 + static_cast<int>(draw.next() * inner);
    text << id++ << " clk:" << parent << " f" << sink << ":CLK " << 1 + 49 * draw.next() << "\n";
  }
  text << "*END\n";
  return text.str();
}

// -lambda of G v = lambda C v on the node block without the driver node, slowest first
std::vector<double> pencilPoles(const mna::System& system) {
  const int inner = system.nodes - 1;
  Dense g = Dense(system.G).block(1, 1, inner, inner);
  Dense c = Dense(system.C).block(1, 1, inner, inner);
  Eigen::GeneralizedSelfAdjointEigenSolver<Dense> solver(g, c);
  EXPECT_EQ(solver.info(), Eigen::Success);
  std::vector<double> poles;
  for (int k = 0; k < inner; ++k) poles.push_back(-solver.eigenvalues()(k));
  return poles;
}

std::vector<Complex> slowestFirst(const delay::PoleResidue& model) {
  std::vector<Complex> poles = model.poles;
  std::sort(poles.begin(), poles.end(), [](Complex a, Complex b) { return std::abs(a) < std::abs(b); });
  return poles;
}

// every pole of the fit against the pencil, both slowest first
void expectAllPoles(const awe::OrderFit& fit, const std::vector<double>& pencil, const std::string& label) {
  ASSERT_TRUE(fit.admissible()) << label << " " << fit.outcome();
  std::vector<Complex> poles = slowestFirst(fit.model);
  ASSERT_EQ(poles.size(), pencil.size()) << label;
  for (std::size_t k = 0; k < poles.size(); ++k) {
    EXPECT_LE(std::abs(poles[k] - pencil[k]) / std::abs(pencil[k]), 1e-6)
        << label << " pole " << k << ": " << poles[k] << " against " << pencil[k];
  }
}

// m(k) / tau^k
std::vector<double> scaledMoments(const std::vector<double>& moments, double tau, std::size_t count) {
  std::vector<double> scaled;
  double power = 1;
  for (std::size_t k = 0; k < count; ++k) {
    scaled.push_back(moments.at(k) / power);
    power *= tau;
  }
  return scaled;
}

// moment k of a model in seconds: direct at k = 0 less the sum of r / p^(k+1)
double modelMoment(const delay::PoleResidue& model, int k) {
  Complex sum = k == 0 ? model.direct : 0.0;
  for (std::size_t i = 0; i < model.poles.size(); ++i) sum -= model.residues[i] / std::pow(model.poles[i], k + 1);
  return sum.real();
}

// 2-norm condition of the unit-diagonal Hankel matrix of order q, from its eigenvalues
double hankelCondition(const std::vector<double>& moments, int order) {
  Dense hankel(order, order);
  for (int i = 0; i < order; ++i)
    for (int j = 0; j < order; ++j)
      hankel(i, j) = moments[i + j] / std::sqrt(std::abs(moments[2 * i]) * std::abs(moments[2 * j]));
  Eigen::SelfAdjointEigenSolver<Dense> solver(hankel, Eigen::EigenvaluesOnly);
  Eigen::VectorXd size = solver.eigenvalues().cwiseAbs();
  return size.maxCoeff() / size.minCoeff();
}

// HAND LADDER
// 100 ohm, 20 fF, 200 ohm, 30 fF: H(far) = 1 / (1 + b s + a s^2), H(near) = (1 + s R2 C2) H(far)
struct HandLadder {
  double r1 = 100;
  double c1 = 20 * femto;
  double r2 = 200;
  double c2 = 30 * femto;
  double a = r1 * c1 * r2 * c2;
  double b = r1 * c1 + r1 * c2 + r2 * c2;

  // the fast root without cancellation, the slow one from the product 1 / a
  double fast() const { return (-b - std::sqrt(b * b - 4 * a)) / (2 * a); }
  double slow() const { return 1 / (a * fast()); }

  // partial fractions, pole first; the near node carries the zero at -1 / (R2 C2)
  double residue(double pole, double other, bool near) const {
    double numerator = near ? 1 + pole * r2 * c2 : 1;
    return numerator / (a * (pole - other));
  }

  std::vector<double> moments(bool near) const {
    std::vector<double> far{1, -b, b * b - a, -b * b * b + 2 * a * b};
    if (!near) return far;
    double zero = r2 * c2;
    return {far[0], far[1] + zero * far[0], far[2] + zero * far[1], far[3] + zero * far[2]};
  }
};

// sink delay and slew of a hand-made candidate
awe::Candidate candidate(int order, double stepDelay, double stepSlew, double rampDelay, double rampSlew) {
  awe::Candidate result;
  result.order = order;
  result.step.delay = stepDelay;
  result.step.slew = stepSlew;
  result.ramp.delay = rampDelay;
  result.ramp.slew = rampSlew;
  return result;
}

awe::SelectionReference reference(double stepDelay, double stepSlew, double rampDelay, double rampSlew) {
  awe::SelectionReference result;
  result.stepDelay = stepDelay;
  result.stepSlew = stepSlew;
  result.rampDelay = rampDelay;
  result.rampSlew = rampSlew;
  return result;
}

awe::OrderFit flagged(int order, bool illConditioned, bool unstable, bool mismatch) {
  awe::OrderFit fit;
  fit.order = order;
  fit.illConditioned = illConditioned;
  fit.unstable = unstable;
  fit.mismatch = mismatch;
  return fit;
}

}  // namespace

// FORWARD ACCURACY

// Three internal nodes, so order 3 at the far sink holds every pole of the pencil.
TEST(Awe, LadderOfThreeGivesEveryPoleAtOrderThree) {
  Stamped ladder = stamped(ladderText(3));
  std::vector<double> pencil = pencilPoles(ladder.system);
  ASSERT_EQ(pencil.size(), 3u);
  awe::SinkAwe sink = awe::fitSink(momentsOf(ladder), 0);
  EXPECT_FALSE(sink.aboutS0);
  expectAllPoles(sink.at(3), pencil, "ladder of 3");
  for (Complex pole : sink.at(3).model.poles) EXPECT_EQ(pole.imag(), 0) << pole;
}

// Order q = nodes is ill-conditioned on ladders of 4 to 6 nodes, so the highest
// candidate order below it is compared at the far sink, on its slowest pole.
TEST(Awe, LadderDominantPoleAtTheHighestCandidate) {
  for (int nodes = 4; nodes <= 6; ++nodes) {
    Stamped ladder = stamped(ladderText(nodes));
    std::vector<double> pencil = pencilPoles(ladder.system);
    awe::SinkAwe sink = awe::fitSink(momentsOf(ladder), 0);
    std::vector<int> orders = sink.candidates();
    ASSERT_FALSE(orders.empty()) << nodes;
    int highest = orders.back();
    EXPECT_GE(highest, 3) << nodes;
    Complex slowest = slowestFirst(sink.at(highest).model).front();
    EXPECT_LE(std::abs(slowest - pencil.front()) / std::abs(pencil.front()), 1e-6)
        << "ladder of " << nodes << " at order " << highest << ": " << slowest << " against " << pencil.front();
  }
}

// Four internal nodes on two branches of unequal length, so every mode shows at
// both sinks and order 4 at each sink holds every pole of the pencil.
TEST(Awe, SmallTreeGivesEveryPoleAtOrderFourAtBothSinks) {
  Stamped tree = stamped(smallTreeText());
  std::vector<double> pencil = pencilPoles(tree.system);
  ASSERT_EQ(pencil.size(), 4u);
  std::vector<awe::SinkAwe> sinks = awe::fitNet(momentsOf(tree));
  ASSERT_EQ(sinks.size(), 2u);
  for (const awe::SinkAwe& sink : sinks) expectAllPoles(sink.at(4), pencil, "tree at " + sink.pin);
}

// four internal nodes with a loop; order 4 at the one sink
TEST(Awe, SmallMeshGivesEveryPoleAtOrderFour) {
  Stamped mesh = stamped(smallMeshText());
  ASSERT_TRUE(mesh.net.mesh);
  std::vector<double> pencil = pencilPoles(mesh.system);
  ASSERT_EQ(pencil.size(), 4u);
  awe::SinkAwe sink = awe::fitSink(momentsOf(mesh), 0);
  expectAllPoles(sink.at(4), pencil, "mesh");
}

// The island's floating mode (G v = 0) has a zero eigenvalue and no residue at
// a sink, so it is set aside. The slowest remaining pole is compared with the
// highest candidate order of the first sink, fitted about s0.
TEST(Awe, IslandDominantPoleAboutS0) {
  std::ifstream in(std::string(WWD_SOURCE_DIR) + "/tests/cases/nets/island_mesh.spef");
  ASSERT_TRUE(in.good());
  std::stringstream text;
  text << in.rdbuf();
  Stamped island = stamped(text.str());
  ASSERT_TRUE(island.system.singular());
  std::vector<double> pencil = pencilPoles(island.system);
  const std::size_t floating = island.net.islands.size();
  ASSERT_GT(pencil.size(), floating);
  for (std::size_t k = 0; k < floating; ++k) EXPECT_LE(std::abs(pencil[k]), 1e-9 * std::abs(pencil.back())) << k;
  double dominant = pencil[floating];

  awe::SinkAwe sink = awe::fitSink(momentsOf(island), 0);
  EXPECT_TRUE(sink.aboutS0);
  std::vector<int> orders = sink.candidates();
  ASSERT_FALSE(orders.empty());
  EXPECT_GE(orders.back(), 2);
  Complex slowest = slowestFirst(sink.at(orders.back()).model).front();
  EXPECT_LE(std::abs(slowest - dominant) / std::abs(dominant), 1e-6)
      << "order " << orders.back() << ": " << slowest << " against " << dominant;
}

// TWO POLES BY HAND

// Both sinks at q = 2 from the hand moments (tau 15 ps) and from the stamped
// ladder's own moments, to a relative 1e-12 on every pole and residue.
TEST(Awe, TwoPoleLadderByHand) {
  HandLadder hand;
  const double tau = 15 * pico;
  const double fast = hand.fast();
  const double slow = hand.slow();
  EXPECT_LE(relative(fast * slow, 1 / hand.a), 1e-14);
  EXPECT_LE(relative(fast + slow, -hand.b / hand.a), 1e-14);

  moments::NetMoments stampedMoments = momentsOf(stamped(ladderSpef()));
  ASSERT_EQ(stampedMoments.sinks.size(), 2u);
  for (bool near : {true, false}) {
    const std::size_t index = near ? 0 : 1;
    std::vector<double> hand4 = hand.moments(near);
    for (int k = 0; k < 4; ++k)
      EXPECT_LE(relative(stampedMoments.sinks[index].about0[k], hand4[k]), 1e-12) << "near " << near << " m" << k;

    std::vector<double> scaled = scaledMoments(hand4, tau, 4);
    awe::OrderFit fromHand = awe::fitOrder(scaled, scaled, 2, tau, 0);
    awe::OrderFit fromNet = awe::fitSink(stampedMoments, index).at(2);
    for (const awe::OrderFit* fit : {&fromHand, &fromNet}) {
      ASSERT_TRUE(fit->admissible()) << fit->outcome();
      EXPECT_EQ(fit->model.direct, 0);
      ASSERT_EQ(fit->model.poles.size(), 2u);
      for (std::size_t k = 0; k < 2; ++k) {
        Complex pole = fit->model.poles[k];
        bool isSlow = std::abs(pole) < std::sqrt(fast * slow);
        double expectedPole = isSlow ? slow : fast;
        double expectedResidue = hand.residue(expectedPole, isSlow ? fast : slow, near);
        EXPECT_LE(std::abs(pole - expectedPole) / std::abs(expectedPole), 1e-12)
            << "near " << near << ": " << pole << " against " << expectedPole;
        EXPECT_LE(std::abs(fit->model.residues[k] - expectedResidue) / std::abs(expectedResidue), 1e-12)
            << "near " << near << ": " << fit->model.residues[k] << " against " << expectedResidue;
      }
    }
  }
}

// THREE OUTCOMES ON A 200-NODE TREE

TEST(Awe, RandomTreeIllConditionedOrder) {
  Stamped tree = stamped(randomTreeText());
  ASSERT_EQ(tree.system.nodes, 201);
  ASSERT_EQ(tree.net.sinks.size(), 50u);
  moments::NetMoments net = momentsOf(tree);
  std::vector<awe::SinkAwe> sinks = awe::fitNet(net);
  ASSERT_EQ(sinks.size(), 50u);

  int illConditionedSinks = 0;
  for (std::size_t index = 0; index < sinks.size(); ++index) {
    const awe::SinkAwe& sink = sinks[index];
    ASSERT_EQ(sink.orders.size(), 8u);
    if (sink.illConditionedOrder == 0) {
      for (const awe::OrderFit& fit : sink.orders) EXPECT_FALSE(fit.illConditioned) << sink.pin << " " << fit.order;
      continue;
    }
    ++illConditionedSinks;
    const int first = sink.illConditionedOrder;
    std::vector<double> scaled = scaledMoments(net.sinks[index].about0, net.tau, 16);

    // the recorded order is the first over the limit
    const awe::OrderFit& ill = sink.at(first);
    EXPECT_TRUE(ill.illConditioned) << sink.pin;
    EXPECT_EQ(ill.outcome(), "ill-conditioned") << sink.pin;
    EXPECT_GT(ill.condition, awe::kConditionLimit) << sink.pin;
    EXPECT_GT(hankelCondition(scaled, first), awe::kConditionLimit) << sink.pin << " order " << first;
    for (int order = 1; order < first; ++order) {
      const awe::OrderFit& fit = sink.at(order);
      EXPECT_FALSE(fit.illConditioned) << sink.pin << " " << order;
      EXPECT_LE(fit.condition, awe::kConditionLimit) << sink.pin << " " << order;
      EXPECT_LE(relative(fit.condition, hankelCondition(scaled, order)), 1e-4) << sink.pin << " " << order;
    }

    // no candidate at or above it
    for (int order : sink.candidates()) EXPECT_LT(order, first) << sink.pin;
  }
  EXPECT_GT(illConditionedSinks, 0);
}

// The first sink, in pin order, whose order q is unstable but neither
// ill-conditioned nor a mismatch, with q + 1 admissible.
TEST(Awe, RandomTreeUnstableOrderThenAdmissible) {
  moments::NetMoments net = momentsOf(stamped(randomTreeText()));
  std::vector<awe::SinkAwe> sinks = awe::fitNet(net);
  const awe::SinkAwe* found = nullptr;
  int order = 0;
  for (const awe::SinkAwe& sink : sinks) {
    for (int q = 1; q < awe::kHighestOrder && !found; ++q) {
      const awe::OrderFit& fit = sink.at(q);
      if (fit.unstable && !fit.illConditioned && !fit.mismatch && sink.at(q + 1).admissible()) {
        found = &sink;
        order = q;
      }
    }
    if (found) break;
  }
  ASSERT_NE(found, nullptr) << "no sink of the tree has an unstable order followed by an admissible one";

  const awe::OrderFit& unstable = found->at(order);
  const awe::OrderFit& next = found->at(order + 1);
  EXPECT_EQ(unstable.outcome(), "unstable") << found->pin << " " << order;
  bool rightHalf = false;
  for (Complex pole : unstable.model.poles) rightHalf = rightHalf || pole.real() >= 0;
  EXPECT_TRUE(rightHalf) << found->pin << " " << order;
  EXPECT_EQ(next.outcome(), "admissible") << found->pin << " " << order + 1;
  for (Complex pole : next.model.poles) EXPECT_LT(pole.real(), 0) << found->pin << " " << order + 1;

  // both models give back the sink's moments in seconds
  const std::size_t index = static_cast<std::size_t>(found - sinks.data());
  const std::vector<double>& moments = net.sinks[index].about0;
  for (const awe::OrderFit* fit : {&unstable, &next})
    for (int k = 0; k < 2 * fit->order; ++k)
      EXPECT_LE(relative(modelMoment(fit->model, k), moments[k]), 1e-8)
          << found->pin << " order " << fit->order << " m" << k;

  std::vector<int> orders = found->candidates();
  EXPECT_EQ(std::count(orders.begin(), orders.end(), order), 0);
  EXPECT_EQ(std::count(orders.begin(), orders.end(), order + 1), 1);
}

// m(2q-1) of the check copy planted 1e-6 high, at the highest candidate order of every sink
TEST(Awe, RandomTreePlantedMismatch) {
  moments::NetMoments net = momentsOf(stamped(randomTreeText()));
  for (std::size_t index = 0; index < net.sinks.size(); ++index) {
    awe::SinkAwe sink = awe::fitSink(net, index);
    std::vector<int> orders = sink.candidates();
    ASSERT_FALSE(orders.empty()) << sink.pin;
    const int order = orders.back();
    std::vector<double> scaled = scaledMoments(net.sinks[index].about0, net.tau, 2 * order);
    std::vector<double> planted = scaled;
    planted[2 * order - 1] *= 1 + 1e-6;

    awe::OrderFit clean = awe::fitOrder(scaled, scaled, order, net.tau, 0);
    awe::OrderFit mismatch = awe::fitOrder(scaled, planted, order, net.tau, 0);
    EXPECT_EQ(clean.outcome(), "admissible") << sink.pin << " " << order;
    EXPECT_EQ(mismatch.outcome(), "mismatch") << sink.pin << " " << order;
    EXPECT_TRUE(mismatch.mismatch);
    EXPECT_FALSE(mismatch.illConditioned);
    EXPECT_FALSE(mismatch.unstable);
    EXPECT_NEAR(mismatch.reproduction, 1e-6 / (1 + 1e-6), 1e-9) << sink.pin;

    // the check copy does not move the model
    ASSERT_EQ(mismatch.model.poles.size(), clean.model.poles.size());
    for (std::size_t k = 0; k < clean.model.poles.size(); ++k) {
      EXPECT_EQ(mismatch.model.poles[k], clean.model.poles[k]);
      EXPECT_EQ(mismatch.model.residues[k], clean.model.residues[k]);
    }
  }
}

// LIMITS

// Two real poles at -(1 - d) and -(1 + d) in scaled time, weighted so that
// m(0) = m(2) = 1, give the unit-diagonal Hankel [[1, a], [a, 1]] with
// 1 - |a| = d^2 / 2. The condition (1 + |a|) / (1 - |a|) is set to 1e8 (1 -/+ 1e-6).
TEST(Awe, ConditionLimit) {
  for (double factor : {1 - 1e-6, 1 + 1e-6}) {
    const double target = awe::kConditionLimit * factor;
    const double spread = 2 / std::sqrt(target + 1);
    const double slower = 1 - spread;
    const double faster = 1 + spread;
    const double slowWeight = (2 + spread) / 4;
    const double fastWeight = (2 - spread) / 4;
    std::vector<double> moments;
    for (int k = 0; k < 4; ++k)
      moments.push_back(slowWeight * std::pow(-slower, k) + fastWeight * std::pow(-faster, k));
    double a = std::abs(moments[1]) / std::sqrt(moments[0] * moments[2]);
    double expected = (1 + a) / (1 - a);
    ASSERT_LE(relative(expected, target), 1e-7) << expected;

    // the same moments in a time unit 1024 times shorter, so the diagonal is far from unit
    std::vector<double> stretched = moments;
    for (int k = 0; k < 4; ++k) stretched[k] = std::ldexp(moments[k], 10 * k);

    for (const std::vector<double>* series : {&moments, &stretched}) {
      awe::OrderFit fit = awe::fitOrder(*series, *series, 2, 10 * pico, 0);
      EXPECT_LE(relative(fit.condition, expected), 1e-7) << fit.condition << " against " << expected;
      if (factor < 1) {
        EXPECT_FALSE(fit.illConditioned) << fit.condition;
        EXPECT_EQ(fit.outcome(), "admissible");
      } else {
        EXPECT_TRUE(fit.illConditioned) << fit.condition;
        EXPECT_EQ(fit.outcome(), "ill-conditioned");
      }
    }
  }
}

// every one of the four moments planted 1e-9 (1 -/+ 1e-3) high in turn, on the hand ladder
TEST(Awe, ReproductionLimit) {
  HandLadder hand;
  const double tau = 15 * pico;
  std::vector<double> scaled = scaledMoments(hand.moments(false), tau, 4);
  for (int k = 0; k < 4; ++k) {
    for (double factor : {1 - 1e-3, 1 + 1e-3}) {
      const double error = awe::kReproductionLimit * factor;
      std::vector<double> planted = scaled;
      planted[k] *= 1 + error;
      awe::OrderFit fit = awe::fitOrder(scaled, planted, 2, tau, 0);
      EXPECT_NEAR(fit.reproduction, error / (1 + error), 1e-14) << "m" << k;
      EXPECT_FALSE(fit.illConditioned);
      EXPECT_FALSE(fit.unstable);
      EXPECT_EQ(fit.mismatch, factor > 1) << "m" << k << " " << fit.reproduction;
      EXPECT_EQ(fit.outcome(), factor > 1 ? "mismatch" : "admissible") << "m" << k;
    }
  }
}

// One candidate off by the bound times (1 -/+ 1e-6) in one figure: 5% of a
// 100 ps delay, and the 2 ps floor on a 20 ps slew, where 5% would be 1 ps.
TEST(Awe, ChooseBoundIsFivePercentOrTwoPicoseconds) {
  awe::SelectionReference measured = reference(100 * pico, 20 * pico, 150 * pico, 60 * pico);
  for (double factor : {1 - 1e-6, 1 + 1e-6}) {
    awe::Choice delay =
        awe::choose({candidate(2, 100 * pico + 5 * pico * factor, 20 * pico, 150 * pico, 60 * pico)}, measured);
    EXPECT_EQ(delay.order, 2);
    EXPECT_NEAR(delay.share, factor, 1e-9);
    EXPECT_EQ(delay.share > 1, factor > 1) << delay.share;

    awe::Choice slew =
        awe::choose({candidate(2, 100 * pico, 20 * pico - 2 * pico * factor, 150 * pico, 60 * pico)}, measured);
    EXPECT_NEAR(slew.share, factor, 1e-9);
    EXPECT_EQ(slew.share > 1, factor > 1) << slew.share;
  }
}

// ORDER SELECTION

TEST(Awe, ChooseLeastWorstErrorInBothOrders) {
  awe::SelectionReference measured = reference(100 * pico, 40 * pico, 150 * pico, 60 * pico);
  awe::Candidate good = candidate(2, 101 * pico, 40 * pico, 150 * pico, 60 * pico);  // 0.2 of its bound
  awe::Candidate poor = candidate(4, 100 * pico, 40 * pico, 153 * pico, 60 * pico);  // 0.4

  awe::Choice first = awe::choose({good, poor}, measured);
  EXPECT_EQ(first.order, 2);
  EXPECT_NEAR(first.share, 0.2, 1e-9);
  ASSERT_EQ(first.shares.size(), 2u);
  EXPECT_NEAR(first.shares[0], 0.2, 1e-9);
  EXPECT_NEAR(first.shares[1], 0.4, 1e-9);

  awe::Choice last = awe::choose({poor, good}, measured);
  EXPECT_EQ(last.order, 2);
  EXPECT_NEAR(last.share, 0.2, 1e-9);
  ASSERT_EQ(last.shares.size(), 2u);
  EXPECT_NEAR(last.shares[0], 0.4, 1e-9);

  // the higher order wins when it is the better one, listed either way
  awe::Candidate better = candidate(4, 100 * pico, 40 * pico, 150.5 * pico, 60 * pico);  // 0.0667
  EXPECT_EQ(awe::choose({good, better}, measured).order, 4);
  EXPECT_EQ(awe::choose({better, good}, measured).order, 4);
}

// each of the four figures in turn carries the largest error
TEST(Awe, ChooseTakesTheWorstOfTheFourFigures) {
  awe::SelectionReference measured = reference(100 * pico, 40 * pico, 150 * pico, 60 * pico);
  for (int worst = 0; worst < 4; ++worst) {
    std::vector<double> shares{0.1, 0.2, 0.3, 0.15};
    shares[worst] = 0.9;
    awe::Candidate fit = candidate(3, 100 * pico + shares[0] * 5 * pico, 40 * pico - shares[1] * 2 * pico,
                                   150 * pico + shares[2] * 7.5 * pico, 60 * pico - shares[3] * 3 * pico);
    awe::Choice choice = awe::choose({fit}, measured);
    EXPECT_EQ(choice.order, 3);
    EXPECT_NEAR(choice.share, 0.9, 1e-9) << "worst figure " << worst;
  }
}

TEST(Awe, ChooseTieGoesToTheLowerOrder) {
  awe::SelectionReference measured = reference(100 * pico, 40 * pico, 150 * pico, 60 * pico);
  awe::Candidate three = candidate(3, 102 * pico, 40 * pico, 150 * pico, 60 * pico);
  awe::Candidate five = candidate(5, 102 * pico, 40 * pico, 150 * pico, 60 * pico);
  awe::Choice forward = awe::choose({three, five}, measured);
  awe::Choice backward = awe::choose({five, three}, measured);
  EXPECT_EQ(forward.order, 3);
  EXPECT_EQ(backward.order, 3);
  EXPECT_NEAR(backward.share, 0.4, 1e-9);
  ASSERT_EQ(backward.shares.size(), 2u);
  EXPECT_EQ(backward.shares[0], backward.shares[1]);
}

TEST(Awe, ChooseNeverTakesARefusedCandidate) {
  awe::SelectionReference measured = reference(100 * pico, 40 * pico, 150 * pico, 60 * pico);
  awe::Candidate refused = candidate(2, 100 * pico, 40 * pico, 150 * pico, 60 * pico);
  refused.refused = "the response settles below the threshold";
  awe::Candidate timed = candidate(3, 104 * pico, 40 * pico, 150 * pico, 60 * pico);

  for (bool refusedFirst : {true, false}) {
    std::vector<awe::Candidate> list =
        refusedFirst ? std::vector<awe::Candidate>{refused, timed} : std::vector<awe::Candidate>{timed, refused};
    awe::Choice choice = awe::choose(list, measured);
    EXPECT_EQ(choice.order, 3);
    EXPECT_NEAR(choice.share, 0.8, 1e-9);
    ASSERT_EQ(choice.shares.size(), 2u);
    EXPECT_TRUE(std::isinf(choice.shares[refusedFirst ? 0 : 1]));
  }

  awe::Choice none = awe::choose({refused}, measured);
  EXPECT_EQ(none.order, 0);
  EXPECT_EQ(awe::choose({}, measured).order, 0);
}

TEST(Awe, ChooseRefusesAGarbledReference) {
  std::vector<awe::Candidate> list{candidate(2, 100 * pico, 40 * pico, 150 * pico, 60 * pico)};
  for (int field = 0; field < 4; ++field) {
    for (double bad : {notANumber, infinity, -infinity}) {
      std::vector<double> values{100 * pico, 40 * pico, 150 * pico, 60 * pico};
      values[field] = bad;
      awe::SelectionReference garbled = reference(values[0], values[1], values[2], values[3]);
      EXPECT_EQ(errorId([&] { awe::choose(list, garbled); }), 2710) << "field " << field << " " << bad;
    }
  }
  for (double slew : {0.0, -1 * pico}) {
    EXPECT_EQ(errorId([&] { awe::choose(list, reference(100 * pico, slew, 150 * pico, 60 * pico)); }), 2711) << slew;
    EXPECT_EQ(errorId([&] { awe::choose(list, reference(100 * pico, 40 * pico, 150 * pico, slew)); }), 2711) << slew;
  }
  EXPECT_EQ(errorId([&] { awe::choose(list, reference(100 * pico, 1e-18, 150 * pico, 1e-18)); }), 0);
}

// CANDIDATES

TEST(Awe, CandidatesStopAtTheIllConditionedOrder) {
  awe::SinkAwe sink;
  sink.pin = "f1:CLK";
  sink.orders = {flagged(1, false, false, false), flagged(2, false, true, false), flagged(3, false, false, false),
                 flagged(4, false, false, true),  flagged(5, true, false, false), flagged(6, false, false, false)};
  EXPECT_EQ(sink.candidates(), std::vector<int>({1, 3, 6}));
  sink.illConditionedOrder = 5;
  EXPECT_EQ(sink.candidates(), std::vector<int>({1, 3}));
  sink.illConditionedOrder = 3;
  EXPECT_EQ(sink.candidates(), std::vector<int>({1}));

  EXPECT_EQ(sink.at(4).order, 4);
  EXPECT_EQ(errorId([&] { sink.at(7); }), 2702);
}

TEST(Awe, OutcomeNamesTheFirstFlag) {
  EXPECT_EQ(flagged(2, true, true, true).outcome(), "ill-conditioned");
  EXPECT_EQ(flagged(2, false, true, true).outcome(), "unstable");
  EXPECT_EQ(flagged(2, false, false, true).outcome(), "mismatch");
  EXPECT_EQ(flagged(2, false, false, false).outcome(), "admissible");
  EXPECT_FALSE(flagged(2, false, false, true).admissible());
  EXPECT_TRUE(flagged(2, false, false, false).admissible());
}

// Order 1 of the small tree's f2 is one pole at -1 / Elmore, whose step delay
// is ln 2 Elmore and 20-80% slew ln 4 Elmore; order 2 there is unstable.
TEST(Awe, CandidatesTimeEveryAdmissibleOrder) {
  moments::NetMoments net = momentsOf(stamped(smallTreeText()));
  awe::SinkAwe sink = awe::fitSink(net, 1);
  ASSERT_EQ(sink.at(2).outcome(), "unstable");
  std::vector<int> orders = sink.candidates();
  delay::Levels levels;
  const double ramp = 500 * pico;
  std::vector<awe::Candidate> list = awe::candidates(sink, levels, ramp);
  ASSERT_EQ(list.size(), orders.size());
  ASSERT_FALSE(list.empty());
  EXPECT_EQ(list.front().order, 1);
  for (std::size_t k = 0; k < list.size(); ++k) {
    EXPECT_EQ(list[k].order, orders[k]);
    EXPECT_NE(list[k].order, 2);
    EXPECT_TRUE(list[k].refused.empty()) << list[k].refused;
  }

  const double elmore = net.sinks[1].elmore();
  EXPECT_LE(relative(list.front().step.delay, std::log(2.0) * elmore), 1e-12) << list.front().step.delay;
  EXPECT_LE(relative(list.front().step.slew, std::log(4.0) * elmore), 1e-12) << list.front().step.slew;
  delay::Timing timing = delay::measure(sink.at(1).model, ramp, levels);
  EXPECT_EQ(list.front().ramp.delay, timing.delay);
  EXPECT_EQ(list.front().ramp.slew, timing.slew);
  EXPECT_GT(list.front().ramp.slew, list.front().step.slew);
}

// an admissible order whose model settles at 0.75 cannot be timed at an 0.8 level
TEST(Awe, CandidateRefusedByTheResponseCode) {
  awe::SinkAwe sink;
  sink.pin = "f1:CLK";
  sink.orders = {flagged(1, false, false, false), flagged(2, false, false, false)};
  sink.orders[0].model.poles = {Complex(-1e11, 0)};
  sink.orders[0].model.residues = {Complex(1e11, 0)};
  sink.orders[1].model.poles = {Complex(-1e11, 0)};
  sink.orders[1].model.residues = {Complex(0.75e11, 0)};
  std::vector<awe::Candidate> list = awe::candidates(sink, delay::Levels(), awe::kSelectionSlew);
  ASSERT_EQ(list.size(), 2u);
  EXPECT_TRUE(list[0].refused.empty()) << list[0].refused;
  EXPECT_TRUE(contains(list[1].refused, "WWD-2808")) << list[1].refused;
  EXPECT_EQ(awe::choose(list, reference(7 * pico, 14 * pico, 160 * pico, 250 * pico)).order, 1);
}

// GARBLED INPUT

TEST(Awe, FitOrderErrors) {
  HandLadder hand;
  std::vector<double> moments = scaledMoments(hand.moments(false), 15 * pico, 4);
  std::vector<double> three(moments.begin(), moments.begin() + 3);
  EXPECT_EQ(errorId([&] { awe::fitOrder(moments, moments, 2, 15 * pico, 0); }), 0);
  EXPECT_EQ(errorId([&] { awe::fitOrder(three, moments, 2, 15 * pico, 0); }), 2700);
  EXPECT_EQ(errorId([&] { awe::fitOrder(moments, three, 2, 15 * pico, 0); }), 2700);
  EXPECT_EQ(errorId([&] { awe::fitOrder({}, {}, 1, 15 * pico, 0); }), 2700);
  EXPECT_EQ(errorId([&] { awe::fitOrder(moments, moments, 0, 15 * pico, 0); }), 2703);
  EXPECT_EQ(errorId([&] { awe::fitOrder(moments, moments, -1, 15 * pico, 0); }), 2703);

  for (int k = 0; k < 4; ++k) {
    for (double bad : {notANumber, infinity}) {
      std::vector<double> garbled = moments;
      garbled[k] = bad;
      EXPECT_EQ(errorId([&] { awe::fitOrder(garbled, moments, 2, 15 * pico, 0); }), 2704) << "fit m" << k;
      EXPECT_EQ(errorId([&] { awe::fitOrder(moments, garbled, 2, 15 * pico, 0); }), 2704) << "check m" << k;
    }
  }
}

TEST(Awe, FitSinkErrors) {
  Stamped ladder = stamped(ladderSpef());
  moments::NetMoments full = momentsOf(ladder);
  EXPECT_EQ(errorId([&] { awe::fitSink(full, 0, 0); }), 2705);
  EXPECT_EQ(errorId([&] { awe::fitSink(full, 0, awe::kHighestOrder + 1); }), 2705);
  EXPECT_EQ(errorId([&] { awe::fitSink(full, 2); }), 2706);
  EXPECT_EQ(errorId([&] { awe::fitSink(full, 1, awe::kHighestOrder); }), 0);

  // moments to order 7 carry orders up to 4, not 5
  moments::Options options;
  options.order = 7;
  moments::NetMoments short7 = moments::compute(ladder.net, ladder.system, options);
  EXPECT_EQ(errorId([&] { awe::fitSink(short7, 0, 4); }), 0);
  EXPECT_EQ(errorId([&] { awe::fitSink(short7, 0, 5); }), 2701);
  EXPECT_EQ(errorId([&] { awe::fitNet(short7); }), 2701);
  EXPECT_EQ(awe::fitSink(short7, 0, 4).orders.size(), 4u);
}

// The denominators of these two trees have time constants over several
// decades. With the companion unbalanced, orders 3 to 5 below the
// ill-conditioned order gave their moments back only to 1e-10 to 2e-9.
TEST(Awe, SpreadTimeConstantsGiveTheirMomentsBackBelowTheLimit) {
  parasitics::PinCapacitances pins =
      parasitics::readPinCapacitances(std::string(WWD_SOURCE_DIR) + "/lib/tt/wuwiredelay_tt.lib");
  for (const char* name : {"random_12", "random_24"}) {
    std::string path = std::string(WWD_SOURCE_DIR) + "/tests/cases/wires/" + name + ".spef";
    for (const parasitics::Net& net : parasitics::buildNets(parasitics::readSpef(path))) {
      moments::Options options;
      options.order = 15;
      moments::NetMoments moments =
          moments::compute(net, mna::stamp(net, parasitics::sinkLoads(net, parasitics::Edge::Rise, &pins)), options);
      int orders = 0;
      for (const awe::SinkAwe& sink : awe::fitNet(moments)) {
        ASSERT_GT(sink.illConditionedOrder, 3) << name << " " << sink.pin;
        for (int order = 1; order < sink.illConditionedOrder; ++order) {
          EXPECT_LE(sink.at(order).reproduction, 1e-12) << name << " " << sink.pin << " order " << order;
          ++orders;
        }
      }
      EXPECT_GE(orders, 4 * static_cast<int>(net.sinks.size())) << name;
    }
  }
}
