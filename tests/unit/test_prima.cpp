#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "delay/response.hpp"
#include "mna/mna.hpp"
#include "moments/moments.hpp"
#include "parasitics/loads.hpp"
#include "prima/prima.hpp"
#include "spef_support.hpp"
#include "support.hpp"

using namespace wwd;
using Complex = std::complex<double>;
using Dense = Eigen::MatrixXd;

namespace {

const double pico = 1e-12;
const double femto = 1e-15;

std::string caseText(const std::string& name) {
  std::ifstream in(std::string(WWD_SOURCE_DIR) + "/tests/cases/nets/" + name + ".spef");
  EXPECT_TRUE(in.good()) << name;
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::vector<double> loadsOf(const parasitics::Net& net) {
  return parasitics::sinkLoads(net, parasitics::Edge::Rise, nullptr);
}

moments::NetMoments momentsOf(const Stamped& net, int order = 15) {
  moments::Options options;
  options.order = order;
  return moments::compute(net.net, net.system, options);
}

prima::NetPrima primaOf(const Stamped& net, int highest = prima::kHighestOrder) {
  return prima::reduce(net.net, net.system, loadsOf(net.net), momentsOf(net, std::max(15, highest)), highest);
}

// uniform line of segments of the given ohms and fF, the sink at the far end
std::string lineText(int segments, double ohms, double femtofarads, double driverCap = 0) {
  std::ostringstream text;
  text << spefHeader() << "*D_NET clk 1\n*CONN\n*I drv:X O\n*I f1:CLK I *L 2\n*CAP\n";
  int id = 1;
  if (driverCap > 0) text << id++ << " drv:X " << driverCap << "\n";
  for (int k = 1; k < segments; ++k) text << id++ << " clk:" << k << " " << femtofarads << "\n";
  text << id++ << " f1:CLK " << femtofarads << "\n*RES\n";
  std::string previous = "drv:X";
  for (int k = 1; k <= segments; ++k) {
    std::string node = k < segments ? "clk:" + std::to_string(k) : "f1:CLK";
    text << k << " " << previous << " " << node << " " << ohms << "\n";
    previous = node;
  }
  text << "*END\n";
  return text.str();
}

std::string driverCapText() {
  return spefHeader() +
         "*D_NET clk 80\n*CONN\n*I drv:X O\n*I f1:CLK I *L 0\n*CAP\n1 drv:X 40\n2 f1:CLK 40\n"
         "*RES\n1 drv:X f1:CLK 1000\n*END\n";
}

// H(s) of every sink from the reduced matrices by a dense solve
Eigen::VectorXcd solvedTransfer(const prima::Reduced& model, Complex s) {
  Eigen::MatrixXcd pencil = model.gr.cast<Complex>() + s * model.cr.cast<Complex>();
  Eigen::VectorXcd state = pencil.fullPivLu().solve(model.br.cast<Complex>());
  return model.lr.transpose().cast<Complex>() * state;
}

Complex formTransfer(const delay::PoleResidue& form, Complex s) {
  Complex value = form.direct;
  for (std::size_t k = 0; k < form.poles.size(); ++k) value += form.residues[k] / (s - form.poles[k]);
  return value;
}

// a hand-made candidate with the same step and ramp figures at each sink
prima::Candidate candidate(int order, std::vector<double> delays, std::vector<double> slews, bool passive = true) {
  prima::Candidate result;
  result.order = order;
  result.passive = passive;
  for (std::size_t sink = 0; sink < delays.size(); ++sink) {
    delay::Timing timing;
    timing.delay = delays[sink];
    timing.slew = slews[sink];
    result.step.push_back(timing);
    result.ramp.push_back(timing);
  }
  return result;
}

// tree of a near sink off the driver through the given ohms, with 1 fF and a
// 1 fF load, and a far sink behind 20 segments of 500 ohm and 5 fF
std::string nearSinkText(double ohms) {
  std::ostringstream text;
  text << spefHeader() << "*D_NET clk 1\n*CONN\n*I drv:X O\n*I f1:CLK I *L 1\n*I f2:CLK I *L 2\n*CAP\n";
  text << "1 f1:CLK 1\n";
  for (int k = 1; k < 20; ++k) text << k + 1 << " clk:" << k << " 5\n";
  text << "21 f2:CLK 5\n*RES\n1 drv:X f1:CLK " << ohms << "\n";
  std::string previous = "drv:X";
  for (int k = 1; k <= 20; ++k) {
    std::string node = k < 20 ? "clk:" + std::to_string(k) : "f2:CLK";
    text << k + 1 << " " << previous << " " << node << " 500\n";
    previous = node;
  }
  text << "*END\n";
  return text.str();
}

// 500 segments of 10 kohm and 1 fF with 1.1 mohm resistors at three places
std::string milliohmLineText() {
  std::ostringstream text;
  text << spefHeader() << "*D_NET clk 1\n*CONN\n*I drv:X O\n*I f1:CLK I *L 2\n*CAP\n";
  for (int k = 1; k < 500; ++k) text << k << " clk:" << k << " 1\n";
  text << "500 f1:CLK 1\n*RES\n";
  std::string previous = "drv:X";
  for (int k = 1; k <= 500; ++k) {
    std::string node = k < 500 ? "clk:" + std::to_string(k) : "f1:CLK";
    bool milliohm = k == 100 || k == 250 || k == 400;
    text << k << " " << previous << " " << node << " " << (milliohm ? "0.0011" : "10000") << "\n";
    previous = node;
  }
  text << "*END\n";
  return text.str();
}

// the passivity of a changed copy of an order's model, held to that order's own tolerances
prima::Passivity repassed(const prima::OrderModel& original, const prima::Reduced& model) {
  const Eigen::Index size = model.gr.rows();
  const double scale = original.order * std::numeric_limits<double>::epsilon();
  return prima::passivity(model, Dense::Identity(size, size) * (original.passivity.toleranceG / scale),
                          Dense::Identity(size, size) * (original.passivity.toleranceC / scale), original.order);
}

}  // namespace

// FINDING 16: DRIVER PIN CAPACITANCE

// One internal node, so the Krylov space is exhausted at order 3 and every
// order gives the exact single-pole step delay R C ln 2.
TEST(Prima, DriverCapacitanceNetAtOrdersOneToThree) {
  Stamped net = stamped(driverCapText());
  prima::NetPrima result = primaOf(net);
  EXPECT_EQ(result.asked, 8);
  ASSERT_EQ(result.reached, 3);
  const double exact = 1000 * 40 * femto * std::log(2.0);
  for (int order = 1; order <= 3; ++order) {
    const prima::OrderModel& model = result.at(order);
    ASSERT_TRUE(model.refused.empty()) << order << ": " << model.refused;
    EXPECT_GT(model.model.gr.cwiseAbs().maxCoeff(), 0) << order;
    EXPECT_GT(model.model.br.cwiseAbs().maxCoeff(), 0) << order;
    EXPECT_GT(model.transfer.leastC, 1e-6) << "W'CW at order " << order;
    EXPECT_TRUE(model.passivity.passive()) << order << ": " << model.passivity.ratio;
    delay::Timing step = delay::measure(model.transfer.sinks.at(0), 0, {});
    EXPECT_LE(std::abs(step.delay - exact) / exact, 1e-6) << order << ": " << step.delay / pico << " ps";
  }
}

// FINDING 22: COUPLING AT THE DRIVER NODE

TEST(Prima, DriverNodeCouplingKeepsTheFirstMoment) {
  for (const char* name : {"driver_coupling", "island_driver"}) {
    Stamped net = stamped(caseText(name));
    ASSERT_FALSE(net.net.couplings.empty()) << name;
    prima::NetPrima result = primaOf(net);
    for (int order : {2, 8}) {
      const prima::OrderModel& model = result.at(order);
      ASSERT_GE(model.moments.byOrder.size(), 2u);
      EXPECT_LE(model.moments.byOrder[1], prima::kMomentLimit) << name << " order " << order;
      EXPECT_LE(model.moments.normwise, prima::kMomentLimit) << name << " order " << order;
    }
  }
}

// D of each sink is the reduced model's own limit at high frequency, and at the
// order that exhausts the Krylov space it is the full net's: the capacitive
// divider of the nodes coupled to the driver node, 0 on driver_coupling's far sink.
TEST(Prima, DirectTermAgainstTheHighFrequencyLimit) {
  for (const char* name : {"driver_coupling", "island_driver"}) {
    Stamped net = stamped(caseText(name));
    const int inner = net.system.nodes - 1;
    Dense c = Dense(net.system.C);
    Eigen::VectorXd full = -c.block(1, 1, inner, inner).ldlt().solve(c.block(1, 0, inner, 1));
    EXPECT_GT(full.cwiseAbs().maxCoeff(), 0.1) << name;

    prima::NetPrima result = primaOf(net, 40);
    ASSERT_EQ(result.reached, net.system.nodes + 1) << name << ": the whole space";
    for (int order : {2, 8, result.reached}) {
      const prima::OrderModel& model = result.at(order);
      Eigen::VectorXcd limit = solvedTransfer(model.model, Complex(1e9, 0));
      for (std::size_t sink = 0; sink < net.net.sinks.size(); ++sink) {
        double direct = model.transfer.sinks[sink].direct;
        EXPECT_NEAR(direct, limit(sink).real(), 1e-6) << name << " order " << order;
        if (order == result.reached) {
          EXPECT_NEAR(direct, full(net.net.sinks[sink].node - 1), 1e-12) << name;
        }
      }
    }
    if (std::string(name) == "driver_coupling") {
      EXPECT_EQ(full(net.net.sinks[0].node - 1), 0);
      EXPECT_GT(std::abs(result.at(2).transfer.sinks[0].direct), 0.1) << "a strictly proper form would drop this";
    }
  }
}

// FINDING 26: G-SINGULAR NET

TEST(Prima, IslandNetKeepsDcGainOne) {
  Stamped net = stamped(caseText("island_mesh"));
  ASSERT_TRUE(net.system.singular());
  ASSERT_EQ(net.net.islands.size(), 1u);
  EXPECT_EQ(net.net.islands[0].size(), 3u);
  prima::NetPrima result = primaOf(net);
  EXPECT_GT(result.s0, 0);
  for (int order = 1; order <= result.reached; ++order) {
    const prima::OrderModel& model = result.at(order);
    ASSERT_TRUE(model.refused.empty()) << model.refused;
    for (const delay::PoleResidue& sink : model.transfer.sinks)
      EXPECT_NEAR(sink.dcGain(), 1.0, 1e-12) << "order " << order;
    EXPECT_LE(model.moments.normwise, prima::kMomentLimit) << "order " << order;
  }
}

// FINDING 31: NORMWISE MOMENT FIGURE

TEST(Prima, NearSinkMomentBelowTheScaleOfItsOrder) {
  Stamped net = stamped(nearSinkText(10));
  ASSERT_EQ(nodeNamed(net.net, "f1:CLK"), net.net.sinks[0].node);
  moments::NetMoments full = momentsOf(net);
  const int order = 8;
  const int k = order - 1;
  double nearMoment = std::abs(full.sinks[0].about0[k]);
  double largest = std::max(nearMoment, std::abs(full.sinks[1].about0[k]));
  ASSERT_LT(nearMoment, 1e-12 * largest);

  prima::NetPrima result = primaOf(net);
  const prima::OrderModel& model = result.at(order);
  EXPECT_LE(model.moments.normwise, prima::kMomentLimit);
  EXPECT_TRUE(std::isfinite(model.moments.perSink));
  EXPECT_GE(model.moments.perSink, model.moments.byOrder[k]);
}

// A sink 2 mohm off the driver: orthogonal to e_d, the DC direction jumps by 1
// across 500 S, and the cancellation against the e_d column costs the reduced
// moments about 5e-10 of their scale per order. This case misses the 1e-9
// figure from order 3 and stands in signoff/pending; ctest expects it to fail.
TEST(PrimaMiss, StiffNearSinkMomentFigure) {
  Stamped net = stamped(nearSinkText(0.002));
  EXPECT_EQ(net.net.mergedNodes, 0);
  prima::NetPrima result = primaOf(net);
  for (const prima::OrderModel& model : result.orders)
    EXPECT_LE(model.moments.normwise, prima::kMomentLimit) << "order " << model.order;
}

// FINDING 36: REPEATED GRAM-SCHMIDT

TEST(Prima, LongLineKeepsItsBasisOrthonormal) {
  Stamped net = stamped(lineText(2000, 5, 0.4));
  prima::NetPrima result = primaOf(net);
  ASSERT_EQ(result.reached, 8);
  EXPECT_LT(result.orthogonality, 1e-12);
}

TEST(Prima, DeflationReportsTheOrderReached) {
  Stamped net = stamped(driverCapText());
  moments::NetMoments full = momentsOf(net);
  moments::Expansion expansion(net.system.G, net.system.C / full.tau, 0, moments::Factor::SparseLU, "clk");
  Eigen::VectorXd start = expansion.solve(Eigen::VectorXd(net.system.B));
  prima::Krylov krylov = prima::arnoldi(expansion, net.system.C / full.tau, start, 8);
  EXPECT_EQ(krylov.asked, 8);
  EXPECT_EQ(krylov.reached, 3);
  EXPECT_LT(krylov.loss, 1e-14);
  EXPECT_EQ(errorId([&] { prima::arnoldi(expansion, net.system.C, start, 0); }), 2900);
  EXPECT_EQ(errorId([&] { prima::arnoldi(expansion, net.system.C, Eigen::VectorXd::Zero(start.size()), 2); }), 2901);
}

// CONGRUENCE

TEST(Prima, IncidenceGivesTheStampedMatrices) {
  for (const char* name : {"driver_coupling", "island_mesh", "mesh_grid", "coupled_pair"}) {
    Stamped net = stamped(caseText(name));
    mna::Incidence branches = mna::incidence(net.net, loadsOf(net.net));
    const int size = net.system.nodes + 1;
    Dense g = Dense::Zero(size, size);
    for (const mna::Incidence::Branch& branch : branches.conductances) {
      g(branch.from, branch.from) += branch.value;
      g(branch.to, branch.to) += branch.value;
      g(branch.from, branch.to) -= branch.value;
      g(branch.to, branch.from) -= branch.value;
    }
    Dense c = Dense::Zero(size, size);
    for (const mna::Incidence::Branch& branch : branches.capacitances) {
      c(branch.from, branch.from) += branch.value;
      if (branch.to < 0) continue;
      c(branch.to, branch.to) += branch.value;
      c(branch.from, branch.to) -= branch.value;
      c(branch.to, branch.from) -= branch.value;
    }
    Dense stampedG = Dense(net.system.G);
    stampedG(0, size - 1) = stampedG(size - 1, 0) = 0;
    EXPECT_LE((g - stampedG).cwiseAbs().maxCoeff(), 1e-12 * stampedG.cwiseAbs().maxCoeff()) << name;
    EXPECT_LE((c - Dense(net.system.C)).cwiseAbs().maxCoeff(), 1e-12 * c.cwiseAbs().maxCoeff()) << name;
  }
}

TEST(Prima, GramFormsEqualTheDirectProjection) {
  for (const char* name : {"driver_coupling", "island_mesh", "mesh_grid"}) {
    Stamped net = stamped(caseText(name));
    prima::NetPrima result = primaOf(net);
    moments::NetMoments full = momentsOf(net);
    const prima::OrderModel& model = result.at(result.reached);
    // the basis again, to form V'GV and V'CV directly
    mna::Matrix scaledC = net.system.C / full.tau;
    double s0 = full.singular ? full.s0 * full.tau : 0.0;
    moments::Expansion expansion(net.system.G, scaledC, s0, full.singular ? full.factorS0 : full.factor, name);
    Eigen::VectorXd b = Eigen::VectorXd(net.system.B);
    prima::Krylov krylov = prima::arnoldi(expansion, scaledC, expansion.solve(b), 8);
    std::vector<Eigen::VectorXd> extra;
    if (full.singular) {
      moments::Expansion balanced(net.system.balancedG, net.system.balancedC / full.tau, 0, moments::Factor::SparseLU,
                                  name);
      extra.push_back(balanced.solve(b));
    }
    Dense v = prima::basis(krylov, 0, net.system.nodes, extra).v;
    ASSERT_EQ(v.cols(), model.model.gr.cols()) << name;
    Dense gr = v.transpose() * (net.system.G * v);
    Dense cr = v.transpose() * (scaledC * v);
    EXPECT_LE((gr - model.model.gr).cwiseAbs().maxCoeff(), 1e-9 * gr.cwiseAbs().maxCoeff()) << name;
    EXPECT_LE((cr - model.model.cr).cwiseAbs().maxCoeff(), 1e-9 * cr.cwiseAbs().maxCoeff()) << name;
    EXPECT_EQ(model.model.cr, model.model.cr.transpose()) << name;
  }
}

// POLES AND RESIDUES

// The pole and residue form against a dense solve of the reduced model at a
// complex frequency, for the symmetric pencil and for a non-symmetric copy
// that takes the general path.
TEST(Prima, PoleFormGivesBackTheReducedTransfer) {
  Stamped net = stamped(caseText("mesh_grid"));
  prima::NetPrima result = primaOf(net);
  const prima::OrderModel& model = result.at(6);
  Complex s = Complex(0.3, 0.7) / result.tau;
  Eigen::VectorXcd solved = solvedTransfer(model.model, s * result.tau);
  for (std::size_t sink = 0; sink < model.transfer.sinks.size(); ++sink) {
    Complex form = formTransfer(model.transfer.sinks[sink], s);
    EXPECT_LE(std::abs(form - solved(sink)), 1e-10 * std::abs(solved(sink))) << sink;
  }

  prima::Reduced skewed = model.model;
  const Eigen::Index last = skewed.gr.rows() - 1;
  // a skew-symmetric pair keeps the symmetric part, so the poles stay stable and turn complex
  double skew = 3 * std::max(skewed.gr(last, last), skewed.gr(last - 1, last - 1));
  skewed.gr(last, last - 1) += skew;
  skewed.gr(last - 1, last) -= skew;
  prima::Transfer general = prima::transfer(skewed, result.tau);
  solved = solvedTransfer(skewed, s * result.tau);
  bool complexPole = false;
  for (std::size_t sink = 0; sink < general.sinks.size(); ++sink) {
    Complex form = formTransfer(general.sinks[sink], s);
    EXPECT_LE(std::abs(form - solved(sink)), 1e-9 * std::abs(solved(sink))) << sink;
    for (const Complex& pole : general.sinks[sink].poles) complexPole = complexPole || pole.imag() != 0;
  }
  EXPECT_TRUE(complexPole) << "the general path takes complex pairs";
}

// PASSIVITY

// Rounding in V'GV grows with the 1.1 mohm conductances; the Gram form and its
// tolerance keep the model passive.
TEST(Prima, MilliohmLineIsPassive) {
  Stamped net = stamped(milliohmLineText());
  EXPECT_EQ(net.net.mergedNodes, 0);
  prima::NetPrima result = primaOf(net);
  ASSERT_EQ(result.reached, 8);
  for (const prima::OrderModel& model : result.orders)
    EXPECT_TRUE(model.passivity.passive()) << model.order << ": " << model.passivity.ratio;
}

// A copy of a passive model with Gr shifted down by 8% of its largest
// eigenvalue, the size of the V != U mesh of the review
TEST(Prima, IndefiniteGrInACopyOfAModelFails) {
  Stamped net = stamped(caseText("mesh_grid"));
  prima::NetPrima result = primaOf(net);
  const prima::OrderModel& original = result.at(4);
  ASSERT_TRUE(original.passivity.passive());
  const Eigen::Index size = original.model.gr.rows();
  prima::Reduced copy = original.model;
  copy.gr -= 0.08 * original.passivity.eigenvaluesG(size - 1) * Dense::Identity(size, size);
  prima::Passivity check = repassed(original, copy);
  EXPECT_FALSE(check.passive());
  EXPECT_GT(check.ratio, 1e6);
  EXPECT_NEAR(check.leastG, original.passivity.leastG - 0.08 * original.passivity.eigenvaluesG(size - 1),
              1e-9 * original.passivity.eigenvaluesG(size - 1));
}

namespace {

// a diagonal model of order 2 whose tolerances are both 2 eps
prima::Reduced diagonalModel(double leastG, double leastC) {
  prima::Reduced model;
  model.gr = Eigen::Vector3d(leastG, 1, 2).asDiagonal();
  model.cr = Eigen::Vector3d(leastC, 3, 4).asDiagonal();
  model.br = Dense::Zero(3, 1);
  model.lr = Dense::Zero(3, 1);
  return model;
}

prima::Passivity diagonalPassivity(const prima::Reduced& model) {
  return prima::passivity(model, Dense::Identity(3, 3), Dense::Identity(3, 3), 2);
}

const double unitTolerance = 2 * std::numeric_limits<double>::epsilon();

}  // namespace

TEST(Prima, PassivityJustPastItsTolerance) {
  for (double share : {0.99, 1.01}) {
    prima::Passivity byG = diagonalPassivity(diagonalModel(-share * unitTolerance, 0));
    EXPECT_DOUBLE_EQ(byG.toleranceG, unitTolerance);
    EXPECT_NEAR(byG.ratio, share, 1e-12);
    EXPECT_EQ(byG.passive(), share < 1);
    prima::Passivity byC = diagonalPassivity(diagonalModel(0, -share * unitTolerance));
    EXPECT_NEAR(byC.ratio, share, 1e-12);
    EXPECT_EQ(byC.passive(), share < 1);
  }
}

// the worse of the G and C figures whichever it is, and an asymmetric Cr
TEST(Prima, PassivityTakesTheWorseMatrix) {
  prima::Passivity first = diagonalPassivity(diagonalModel(-3 * unitTolerance, -0.5 * unitTolerance));
  EXPECT_NEAR(first.ratio, 3, 1e-12);
  EXPECT_FALSE(first.passive());
  prima::Passivity second = diagonalPassivity(diagonalModel(-0.5 * unitTolerance, -3 * unitTolerance));
  EXPECT_NEAR(second.ratio, 3, 1e-12);
  EXPECT_FALSE(second.passive());
  EXPECT_EQ(second.eigenvaluesC(0), -3 * unitTolerance);

  for (double share : {0.99, 1.01}) {
    prima::Reduced lopsided = diagonalModel(1, 1);
    lopsided.cr(1, 2) += share * unitTolerance;
    prima::Passivity check = diagonalPassivity(lopsided);
    EXPECT_EQ(check.asymmetryC, share * unitTolerance);
    EXPECT_EQ(check.passive(), share < 1) << share;
  }
}

TEST(Prima, GarbledReducedMatricesFail) {
  Stamped net = stamped(caseText("mesh_grid"));
  prima::NetPrima result = primaOf(net);
  const prima::OrderModel& original = result.at(3);
  prima::Reduced empty = original.model;
  empty.gr.resize(0, 0);
  EXPECT_EQ(errorId([&] { repassed(original, empty); }), 2907);
  prima::Reduced missingC = original.model;
  missingC.cr.resize(0, 0);
  EXPECT_EQ(errorId([&] { repassed(original, missingC); }), 2907);
  prima::Reduced garbled = original.model;
  garbled.cr(1, 1) = std::numeric_limits<double>::quiet_NaN();
  EXPECT_EQ(errorId([&] { repassed(original, garbled); }), 2908);
  Dense unit = Dense::Identity(2, 2);
  EXPECT_EQ(errorId([&] { prima::passivity(original.model, unit, unit, 3); }), 2909);
}

// MOMENTS

TEST(Prima, MomentFigureIsNormwisePerOrder) {
  prima::ReducedMoments reduced;
  std::vector<std::vector<double>> full{{1, -10, 100}, {1, -1e-3, 1e-6}};
  std::vector<double> admittance{0, 2, -3};
  for (bool largeFirst : {true, false}) {
    std::vector<std::vector<double>> ordered = full;
    if (!largeFirst) std::swap(ordered[0], ordered[1]);
    reduced.sinks = ordered;
    reduced.admittance = admittance;
    // an error of 1e-12 on the small sink's m1, 1e-9 of its own value but 1e-13 of the order's scale
    reduced.sinks[largeFirst ? 1 : 0][1] += 1e-12;
    prima::MomentCheck check = prima::checkMoments(reduced, ordered, admittance, 3);
    EXPECT_NEAR(check.byOrder[1], 1e-13, 1e-16);
    EXPECT_NEAR(check.perSink, 1e-9, 1e-12);
    EXPECT_NEAR(check.normwise, 1e-13, 1e-16);
  }
  reduced.sinks = full;
  reduced.admittance = admittance;
  reduced.admittance[2] *= 1 + 2e-9;
  EXPECT_NEAR(prima::checkMoments(reduced, full, admittance, 3).normwise, 2e-9, 1e-15);
  EXPECT_EQ(prima::checkMoments(reduced, full, admittance, 2).admittance, 0);
  EXPECT_EQ(errorId([&] { prima::checkMoments(reduced, {full[0]}, admittance, 3); }), 2916);
  EXPECT_EQ(errorId([&] { prima::checkMoments(reduced, full, admittance, 4); }), 2917);
}

TEST(Prima, EveryBenchShapeReproducesItsMoments) {
  for (const char* name : {"random_40", "mesh_loops", "island_mesh", "coupled_other", "milliohm", "lumped"}) {
    Stamped net = stamped(caseText(name));
    prima::NetPrima result = primaOf(net);
    for (const prima::OrderModel& model : result.orders) {
      EXPECT_LE(model.moments.normwise, prima::kMomentLimit) << name << " order " << model.order;
      EXPECT_TRUE(model.passivity.passive()) << name << " order " << model.order;
      EXPECT_TRUE(model.refused.empty()) << name << " order " << model.order << ": " << model.refused;
    }
  }
}

// ORDER SELECTION

TEST(Prima, ChooseTheLowestOrderThatHasSettled) {
  // changes of 0.8 then 0.1 of the 2 ps floor, and the other way round
  std::vector<prima::Candidate> settlingLate{candidate(1, {10 * pico}, {20 * pico}),
                                             candidate(2, {11.6 * pico}, {20 * pico}),
                                             candidate(3, {11.8 * pico}, {20 * pico})};
  prima::Choice late = prima::choose(settlingLate);
  EXPECT_EQ(late.order, 2);
  EXPECT_TRUE(late.converged);
  ASSERT_EQ(late.changes.size(), 2u);
  EXPECT_NEAR(late.changes[0], 0.8, 1e-9);
  EXPECT_NEAR(late.changes[1], 0.1, 1e-9);

  std::vector<prima::Candidate> settlingEarly{candidate(1, {10 * pico}, {20 * pico}),
                                              candidate(2, {10.2 * pico}, {20 * pico}),
                                              candidate(3, {11.8 * pico}, {20 * pico})};
  EXPECT_EQ(prima::choose(settlingEarly).order, 1);
}

TEST(Prima, ChooseQuarterBoundEdge) {
  // at 100 ps the bound is 5 ps, so a quarter is 1.25 ps; slews on the floor
  for (double change : {1.2499, 1.2501}) {
    std::vector<prima::Candidate> list{candidate(2, {(100 + change) * pico, 30 * pico}, {40 * pico, 40 * pico}),
                                       candidate(3, {100 * pico, 30 * pico}, {40 * pico, 40 * pico}),
                                       candidate(4, {100 * pico, 30 * pico}, {40 * pico, 40 * pico})};
    prima::Choice choice = prima::choose(list);
    EXPECT_EQ(choice.order, change < 1.25 ? 2 : 3) << change;
    EXPECT_TRUE(choice.converged);
  }
  // the slew alone moves, by 0.6 ps against a 0.5 ps quarter of the floor
  std::vector<prima::Candidate> slew{candidate(1, {10 * pico}, {20 * pico}), candidate(2, {10 * pico}, {20.6 * pico}),
                                     candidate(3, {10 * pico}, {20.6 * pico})};
  EXPECT_EQ(prima::choose(slew).order, 2);
  // the ramp alone moves
  std::vector<prima::Candidate> ramp{candidate(1, {10 * pico}, {20 * pico}), candidate(2, {10 * pico}, {20 * pico})};
  ramp[0].ramp[0].delay = 13 * pico;
  prima::Choice byRamp = prima::choose(ramp);
  EXPECT_EQ(byRamp.order, 2);
  EXPECT_FALSE(byRamp.converged);
}

TEST(Prima, ChooseSkipsOrdersThatAreNotPassive) {
  std::vector<prima::Candidate> list{candidate(1, {10 * pico}, {20 * pico}),
                                     candidate(2, {10.1 * pico}, {20 * pico}, false),
                                     candidate(3, {14 * pico}, {20 * pico}), candidate(4, {14.1 * pico}, {20 * pico})};
  prima::Choice choice = prima::choose(list);
  EXPECT_EQ(choice.order, 3);
  ASSERT_EQ(choice.changes.size(), 2u) << "orders 1 to 3 and 3 to 4";
  EXPECT_NEAR(choice.changes[0], 2.0, 1e-9);

  list[2].refused = "no timing";
  EXPECT_EQ(prima::choose(list).order, 4);
  for (prima::Candidate& entry : list) entry.passive = false;
  prima::Choice none = prima::choose(list);
  EXPECT_EQ(none.order, 0);
  EXPECT_FALSE(none.converged);
}

TEST(Prima, ChooseRefusesGarbledCandidates) {
  std::vector<prima::Candidate> falling{candidate(3, {10 * pico}, {20 * pico}), candidate(2, {10 * pico}, {20 * pico})};
  EXPECT_EQ(errorId([&] { prima::choose(falling); }), 2920);
  std::vector<prima::Candidate> uneven{candidate(1, {10 * pico}, {20 * pico}),
                                       candidate(2, {10 * pico, 11 * pico}, {20 * pico, 20 * pico})};
  EXPECT_EQ(errorId([&] { prima::choose(uneven); }), 2921);
  std::vector<prima::Candidate> garbled{candidate(1, {10 * pico}, {std::numeric_limits<double>::quiet_NaN()})};
  EXPECT_EQ(errorId([&] { prima::choose(garbled); }), 2922);
}

TEST(Prima, CandidatesOfANetTimeEveryOrder) {
  Stamped net = stamped(caseText("random_40"));
  prima::NetPrima result = primaOf(net);
  std::vector<prima::Candidate> list = prima::candidates(result, {}, 300 * pico);
  ASSERT_EQ(list.size(), 8u);
  for (const prima::Candidate& entry : list) {
    EXPECT_TRUE(entry.refused.empty()) << entry.refused;
    EXPECT_TRUE(entry.passive);
    ASSERT_EQ(entry.step.size(), net.net.sinks.size());
    for (std::size_t sink = 0; sink < entry.step.size(); ++sink)
      EXPECT_GT(entry.ramp[sink].delay, entry.step[sink].delay) << entry.order;
  }
  prima::Choice choice = prima::choose(list);
  EXPECT_GE(choice.order, 1);
  EXPECT_TRUE(choice.converged);
}

TEST(Prima, ReduceRefusesAMismatchedNet) {
  Stamped net = stamped(caseText("random_40"));
  Stamped other = stamped(caseText("mesh_grid"));
  moments::NetMoments moments = momentsOf(other);
  EXPECT_EQ(errorId([&] { prima::reduce(net.net, net.system, loadsOf(net.net), moments); }), 2919);
  EXPECT_EQ(errorId([&] { prima::reduce(net.net, net.system, loadsOf(net.net), momentsOf(net), 0); }), 2923);
  EXPECT_EQ(errorId([&] { primaOf(net).at(9); }), 2918);

  // a shared factor of another net's G, and of a G one unit in the last place off
  moments::Expansion foreign(other.system.G, other.system.C, 0, moments::Factor::LDLT, "other");
  EXPECT_EQ(errorId([&] { prima::reduce(net.net, net.system, loadsOf(net.net), momentsOf(net), 8, &foreign); }), 2924);
  mna::Matrix nudged = net.system.G;
  nudged.coeffRef(1, 1) = std::nextafter(nudged.coeff(1, 1), 1e9);
  moments::Expansion offByOne(nudged, net.system.C, 0, moments::Factor::LDLT, "nudged");
  EXPECT_EQ(errorId([&] { prima::reduce(net.net, net.system, loadsOf(net.net), momentsOf(net), 8, &offByOne); }), 2924);
  moments::Expansion own(net.system.G, net.system.C, 0, moments::Factor::LDLT, "own");
  EXPECT_EQ(errorId([&] { prima::reduce(net.net, net.system, loadsOf(net.net), momentsOf(net), 8, &own); }), 0);
}

// DEFLATION LIMIT

// A column that adds a direction of 0.98e-12 of its norm is left out of V, and
// one of 1.02e-12 is kept.
TEST(Prima, BasisDeflationJustEitherSideOfItsLimit) {
  for (double share : {0.98, 1.02}) {
    prima::Krylov krylov;
    krylov.reached = 2;
    krylov.vectors = Dense::Zero(5, 2);
    krylov.vectors(1, 0) = 1;
    krylov.vectors(1, 1) = 1;
    krylov.vectors(2, 1) = share * prima::kDeflation;
    prima::Basis space = prima::basis(krylov, 0, 4, {});
    EXPECT_EQ(space.columnsAt[1], 3);
    EXPECT_EQ(space.columnsAt[2], share < 1 ? 3 : 4) << share;
  }
  prima::Krylov narrow;
  narrow.reached = 1;
  narrow.vectors = Dense::Zero(5, 1);
  EXPECT_EQ(errorId([&] { prima::basis(narrow, 0, 5, {}); }), 2903);
  EXPECT_EQ(errorId([&] { prima::basis(narrow, 2, 2, {}); }), 2903);
  EXPECT_EQ(errorId([&] { prima::basis(narrow, 0, 4, {Eigen::VectorXd::Ones(3)}); }), 2904);
}

// With G = I and C = diag(1, 1 + 2 d, 0), A r for r = (1, 1, 0) / sqrt(2)
// keeps d of its norm after orthogonalisation, so the chain ends for d just
// below 1e-12 and goes on just above.
TEST(Prima, ArnoldiDeflationJustEitherSideOfItsLimit) {
  mna::Matrix identity(3, 3);
  identity.setIdentity();
  for (double share : {0.98, 1.02}) {
    double d = share * prima::kDeflation;
    mna::Matrix c(3, 3);
    c.insert(0, 0) = 1;
    c.insert(1, 1) = 1 + 2 * d;
    moments::Expansion expansion(identity, c, 0, moments::Factor::SparseLU, "diagonal");
    prima::Krylov krylov = prima::arnoldi(expansion, c, Eigen::Vector3d(1, 1, 0), 4);
    EXPECT_EQ(krylov.reached, share < 1 ? 1 : 2) << share;
  }
}
