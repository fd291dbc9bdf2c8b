#include <gtest/gtest.h>

#include <Eigen/Dense>
#include <cmath>
#include <filesystem>
#include <regex>
#include <string>
#include <vector>

#include "delay/response.hpp"
#include "moments/moments.hpp"
#include "prima/prima.hpp"
#include "prima/realise.hpp"
#include "spef_support.hpp"
#include "spice/reduced.hpp"
#include "spice/runner.hpp"
#include "support.hpp"
#include "util/text.hpp"

using namespace wwd;

namespace {

const double femto = 1e-15;

struct Realised : ::testing::Test {
  TempFolder folder;

  spice::RunnerOptions options() const {
    spice::RunnerOptions result;
    result.jobs = 2;
    result.workDir = folder.path() / "runs";
    result.cacheDir = folder.path() / "cache";
    return result;
  }

  // Drives the subcircuit's port from an ideal 0 to 1 V ramp and returns every
  // sink voltage at the given times, then the charge the source delivered.
  std::vector<double> simulate(const std::string& name, const std::string& subcircuit, const spice::StateSpace& model,
                               double ramp, const std::vector<double>& times, double stop) {
    std::string deck = "* realisation of " + name + "\n" + subcircuit;
    deck += "vdrv drv 0 pwl(0 0 " + util::formatted(ramp, "%.12g") + " 1)\n";
    deck += "xm drv";
    for (std::size_t sink = 0; sink < model.sinkPorts.size(); ++sink) deck += " out" + std::to_string(sink + 1);
    deck += " " + name + "\n";
    deck += ".option reltol=1e-7 abstol=1e-18 vntol=1e-10 chgtol=1e-24 trtol=1\n";
    deck += ".control\nset numdgt=12\n";
    std::string step = util::formatted(stop / 20000, "%.12g");
    deck += "tran " + step + " " + util::formatted(stop, "%.12g") + " 0 " + step + "\n";
    std::vector<std::string> expected;
    for (std::size_t sink = 0; sink < model.sinkPorts.size(); ++sink)
      for (std::size_t point = 0; point < times.size(); ++point) {
        std::string label = "v" + std::to_string(sink + 1) + "_" + std::to_string(point + 1);
        deck += "meas tran measured_" + label + " find v(out" + std::to_string(sink + 1) +
                ") at=" + util::formatted(times[point], "%.12g") + "\nlet " + label + " = measured_" + label +
                "\nprint " + label + "\n";
        expected.push_back(label);
      }
    deck += "meas tran measured_charge integ i(vdrv) from=0 to=" + util::formatted(stop, "%.12g") +
            "\nlet charge = measured_charge\nprint charge\n";
    deck += "meas tran measured_current find i(vdrv) at=" + util::formatted(0.999 * stop, "%.12g") +
            "\nlet current = measured_current\nprint current\n";
    expected.push_back("charge");
    expected.push_back("current");
    deck += "quit\n.endc\n.end\n";

    spice::Runner runner(options());
    spice::RunResult result = runner.run({{name, deck, expected}}).at(0);
    std::vector<double> values;
    for (const std::string& label : expected) values.push_back(result.values.at(label).at(0));
    return values;
  }

  // ngspice against the pole and residue form of the same model at ten times;
  // returns the charge the source delivered and its current at the end
  std::pair<double, double> compare(const std::string& name, const prima::Reduced& model, double tau, int sinks) {
    std::vector<std::string> pins;
    for (int sink = 0; sink < sinks; ++sink) pins.push_back("f" + std::to_string(sink + 1) + ":CLK");
    spice::StateSpace states = prima::realise(model, tau, "drv:X", pins);
    std::string text = spice::reducedSubcircuit(name, states, {"unit test model"});
    prima::Transfer transfer = prima::transfer(model, tau);

    double slowest = 0;
    for (const delay::PoleResidue& form : transfer.sinks)
      for (std::complex<double> pole : form.poles) slowest = std::max(slowest, 1 / std::abs(pole.real()));
    double ramp = slowest / 2;
    std::vector<double> times;
    for (int point = 1; point <= 10; ++point) times.push_back(point * 0.4 * slowest);
    double stop = 40 * slowest;

    std::vector<double> measured = simulate(name, text, states, ramp, times, stop);
    for (int sink = 0; sink < sinks; ++sink)
      for (std::size_t point = 0; point < times.size(); ++point) {
        double expected = delay::response(transfer.sinks[sink], ramp, times[point]);
        EXPECT_NEAR(measured[sink * times.size() + point], expected, 1e-4)
            << name << " sink " << sink + 1 << " at " << times[point];
      }
    std::size_t last = measured.size();
    return {-measured[last - 2], -measured[last - 1]};
  }
};

prima::NetPrima reduced(const parasitics::Net& net, int highest) {
  mna::System system = mna::stamp(net, parasitics::sinkLoads(net, parasitics::Edge::Rise, nullptr));
  moments::Options options;
  options.order = 15;
  moments::NetMoments moments = moments::compute(net, system, options);
  return prima::reduce(net, system, parasitics::sinkLoads(net, parasitics::Edge::Rise, nullptr), moments, highest);
}

// A model of two internal states whose pencil is not symmetric, so that its
// poles are a complex pair, with a u' coupling in both directions and a
// direct path from the driver to the second sink. Time is scaled by 100 ps.
prima::Reduced complexPair() {
  const double g = 1e-3;
  prima::Reduced model;
  model.gr = Eigen::MatrixXd::Zero(4, 4);
  model.cr = Eigen::MatrixXd::Zero(4, 4);
  model.gr(0, 0) = 1.5 * g;
  model.gr(0, 1) = 1;
  model.gr(1, 0) = -1;
  model.gr.block(2, 2, 2, 2) << 2 * g, 1.5 * g, -1.5 * g, 2 * g;
  model.gr.block(2, 0, 2, 1) << -g, 0.5 * g;
  model.gr.block(0, 2, 1, 2) << -g, 0.2 * g;
  model.cr(0, 0) = 0.4e-3;
  model.cr.block(2, 2, 2, 2) << 1e-3, 0, 0, 1e-3;
  model.cr.block(2, 0, 2, 1) << 0.1e-3, 0;
  model.cr.block(0, 2, 1, 2) << 0.1e-3, 0.05e-3;
  model.br = Eigen::VectorXd::Zero(4);
  model.br(1) = -1;
  model.lr = Eigen::MatrixXd::Zero(4, 2);
  model.lr.col(0) << 0, 0, 1, 0;
  model.lr.col(1) << 0.1, 0, 0.3, -0.7;
  return model;
}

}  // namespace

// REALISATION IN NGSPICE

TEST_F(Realised, TwoPoleLadderModelMatchesItsPoleResidueForm) {
  parasitics::Net net = netOf(ladderSpef());
  prima::NetPrima prima = reduced(net, 2);
  const prima::OrderModel& order = prima.at(2);
  prima::Transfer transfer = prima::transfer(order.model, prima.tau);
  ASSERT_EQ(transfer.sinks.at(0).poles.size(), 2u);
  auto [charge, current] = compare("ladder_q2", order.model, prima.tau, 2);

  // no DC path, so a 1 V step leaves the charge y1 in the model
  prima::ReducedMoments admittance = prima::reducedMoments(order.model, prima.tau, 0, 2);
  EXPECT_NEAR(admittance.admittance[1], 50 * femto, 1e-9 * 50 * femto);
  EXPECT_NEAR(charge, admittance.admittance[1], 1e-4 * admittance.admittance[1]);
  EXPECT_LT(std::abs(current), 1e-9);
}

TEST_F(Realised, ComplexPairModelMatchesItsPoleResidueForm) {
  prima::Reduced model = complexPair();
  prima::Transfer transfer = prima::transfer(model, 1e-10);
  ASSERT_EQ(transfer.sinks.at(0).poles.size(), 2u);
  ASSERT_GT(std::abs(transfer.sinks[0].poles[0].imag()), 0.1 * std::abs(transfer.sinks[0].poles[0].real()));
  spice::StateSpace states = prima::realise(model, 1e-10, "drv:X", {"f1:CLK", "f2:CLK"});
  ASSERT_EQ(states.blocks.size(), 1u);
  EXPECT_EQ(states.blocks[0].size, 2);
  auto [charge, current] = compare("pair", model, 1e-10, 2);

  // this model has a DC path, which the port conductance and the states carry
  double y0 = prima::reducedMoments(model, 1e-10, 0, 1).admittance.at(0);
  ASSERT_GT(std::abs(y0), 1e-5);
  EXPECT_NEAR(current, y0, 1e-4 * std::abs(y0));
}

// FINDING 16 NET

TEST_F(Realised, DriverPinCapacitanceIsARealCapacitorAtTheDriverPort) {
  parasitics::Net net = netOf(spefHeader() +
                              "*D_NET clk 80\n*CONN\n*I drv:X O\n*I f1:CLK I *L 0\n*CAP\n1 drv:X 40\n2 f1:CLK 40\n"
                              "*RES\n1 drv:X f1:CLK 1000\n*END\n");
  prima::NetPrima prima = reduced(net, 3);
  for (int order = 1; order <= prima.reached; ++order) {
    spice::StateSpace states = prima::realise(prima.at(order).model, prima.tau, net.driverPin, prima.pins);
    EXPECT_NEAR(states.portCapacitance, 40 * femto, 1e-12 * 40 * femto) << "order " << order;
    std::string text = spice::reducedSubcircuit("f16", states, {});
    std::smatch line;
    ASSERT_TRUE(std::regex_search(text, line, std::regex("\ncport drv_X 0 (\\S+)\n"))) << text;
    EXPECT_NEAR(std::stod(line[1]), 40 * femto, 1e-12 * 40 * femto);
  }
}

// The same net behind a 1 kohm driver, full and reduced, in one deck: the
// closed loop sees the driver pin capacitance only through the real capacitor.
TEST_F(Realised, DriverPinCapacitanceNetPlaysBackBehindAResistor) {
  parasitics::Net net = netOf(spefHeader() +
                              "*D_NET clk 80\n*CONN\n*I drv:X O\n*I f1:CLK I *L 0\n*CAP\n1 drv:X 40\n2 f1:CLK 40\n"
                              "*RES\n1 drv:X f1:CLK 1000\n*END\n");
  prima::NetPrima prima = reduced(net, 2);
  spice::StateSpace states = prima::realise(prima.at(2).model, prima.tau, net.driverPin, prima.pins);
  std::string deck = "* finding 16 net played back\n" + spice::reducedSubcircuit("f16", states, {});
  deck += "vin in 0 pwl(0 0 1p 1)\nrdrv in full 1k\ncpin full 0 40f\nrnet full sink 1k\ncsink sink 0 40f\n";
  deck += "rdrv2 in drv 1k\nxm drv out f16\n";
  deck += ".option reltol=1e-6 abstol=1e-18 vntol=1e-10 chgtol=1e-24\n.control\n";
  deck += "tran 0.05p 1n 0 0.05p\n";
  deck += "meas tran measured_full trig v(in) val=0.5 rise=1 targ v(sink) val=0.5 rise=1\n";
  deck += "meas tran measured_model trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n";
  deck += "let full_delay = measured_full\nlet model_delay = measured_model\nprint full_delay model_delay\n";
  deck += "quit\n.endc\n.end\n";
  spice::Runner runner(options());
  spice::RunResult result = runner.run({{"f16_playback", deck, {"full_delay", "model_delay"}}}).at(0);
  double full = result.values.at("full_delay").at(0);
  double model = result.values.at("model_delay").at(0);
  EXPECT_GT(full, 50e-12);
  EXPECT_NEAR(model, full, 1e-3 * full);
}

// REFUSALS

TEST(Realise, RefusesAModelThatDoesNotFitItsPins) {
  prima::Reduced model = complexPair();
  EXPECT_EQ(errorId([&] { prima::realise(model, 1e-10, "drv:X", {"f1:CLK"}); }), 2927);
  EXPECT_EQ(errorId([&] { prima::realise(model, 0, "drv:X", {"f1:CLK", "f2:CLK"}); }), 2935);
  model.cr(2, 3) = NAN;
  EXPECT_EQ(errorId([&] { prima::realise(model, 1e-10, "drv:X", {"f1:CLK", "f2:CLK"}); }), 2926);
  model = complexPair();
  model.lr.conservativeResize(3, 2);
  EXPECT_EQ(errorId([&] { prima::realise(model, 1e-10, "drv:X", {"f1:CLK", "f2:CLK"}); }), 2925);
}

TEST(Realise, RefusesInternalRowsThatSeeTheSourceCurrent) {
  prima::Reduced model = complexPair();
  model.gr(3, 1) = 1e-3;
  EXPECT_EQ(errorId([&] { prima::realise(model, 1e-10, "drv:X", {"f1:CLK", "f2:CLK"}); }), 2928);
  model = complexPair();
  model.br(2) = 1e-30;
  EXPECT_EQ(errorId([&] { prima::realise(model, 1e-10, "drv:X", {"f1:CLK", "f2:CLK"}); }), 2928);
}

TEST(Realise, SourceCurrentInTheInternalRowsJustPastItsLimit) {
  // the largest entry of this G is the 1 of the source column, and of C 1e-3
  for (double share : {0.5e-12, 2e-12}) {
    prima::Reduced model = complexPair();
    model.gr(3, 1) = share;
    int expected = share > 1e-12 ? 2928 : 0;
    EXPECT_EQ(errorId([&] { prima::realise(model, 1e-10, "drv:X", {"f1:CLK", "f2:CLK"}); }), expected) << share;
    model = complexPair();
    model.cr(2, 1) = share * 1e-3;
    EXPECT_EQ(errorId([&] { prima::realise(model, 1e-10, "drv:X", {"f1:CLK", "f2:CLK"}); }), expected) << share;
  }
}

// A = [[-1e10, k], [0, -2e10]] has eigenvectors (1, 0) and (k, -1e10) / n at
// an angle theta with tan(theta) = 1e10 / k, and a mode matrix of condition
// cot(theta / 2).
TEST(Realise, ModeMatrixConditionJustPastItsLimit) {
  for (double condition : {0.99 * prima::kModeCondition, 1.01 * prima::kModeCondition}) {
    double theta = 2 * std::atan(1 / condition);
    double k = 1e10 / std::tan(theta);
    prima::Reduced model = complexPair();
    model.cr.block(2, 2, 2, 2) << 1e-3, 0, 0, 1e-3;
    model.gr.block(2, 2, 2, 2) << 1e-3, -1e-13 * k, 0, 2e-3;
    int expected = condition > prima::kModeCondition ? 2933 : 0;
    EXPECT_EQ(errorId([&] { prima::realise(model, 1e-10, "drv:X", {"f1:CLK", "f2:CLK"}); }), expected) << condition;
  }
}

TEST(Realise, RefusesAPoleAtTheOrigin) {
  prima::Reduced model = complexPair();
  model.gr.block(2, 2, 2, 2) << 1e-3, 0, 0, 0;
  model.cr.block(2, 2, 2, 2) << 1e-3, 0, 0, 2e-3;
  EXPECT_EQ(errorId([&] { prima::realise(model, 1e-10, "drv:X", {"f1:CLK", "f2:CLK"}); }), 2934);
}

TEST(Realise, DropsAStateTheDriverNeverReaches) {
  // second mode diagonal and undriven: gd, cd and the coupling are zero there
  prima::Reduced model = complexPair();
  model.gr.block(2, 2, 2, 2) << 2e-3, 0, 0, 3e-3;
  model.gr(3, 0) = 0;
  model.cr(3, 0) = 0;
  model.gr(0, 3) = 0;
  model.cr(0, 3) = 0;
  spice::StateSpace states = prima::realise(model, 1e-10, "drv:X", {"f1:CLK", "f2:CLK"});
  ASSERT_EQ(states.states(), 1);
  EXPECT_NEAR(states.blocks[0].alpha, -2e10, 1e-12 * 2e10);
}

// WRITER

// one real pole at -1e10/s and one sink
spice::StateSpace oneState() {
  spice::StateSpace model;
  model.driverPort = "drv_X";
  model.sinkPorts = {"f1_CLK"};
  model.blocks = {{1, -1e10, 0}};
  model.input = {1e10};
  model.port = {1e-3};
  model.sinks = {{1}};
  model.direct = {0};
  return model;
}

TEST(ReducedSubcircuit, RefusesSizesThatDisagree) {
  spice::StateSpace model = oneState();
  EXPECT_NO_THROW(spice::reducedSubcircuit("m", model, {}));
  model.port = {};
  EXPECT_EQ(errorId([&] { spice::reducedSubcircuit("m", model, {}); }), 1256);
  model.port = {1e-3};
  model.sinks = {{1, 2}};
  EXPECT_EQ(errorId([&] { spice::reducedSubcircuit("m", model, {}); }), 1261);
  model.sinks = {{1}};
  model.blocks = {{3, -1e10, 0}};
  EXPECT_EQ(errorId([&] { spice::reducedSubcircuit("m", model, {}); }), 1256);
  model.input = {1e10, 1e10, 1e10};
  model.port = {1e-3, 1e-3, 1e-3};
  model.sinks = {{1, 1, 1}};
  EXPECT_EQ(errorId([&] { spice::reducedSubcircuit("m", model, {}); }), 1258);
}

TEST(ReducedSubcircuit, RefusesEntriesThatAreNotFinite) {
  spice::StateSpace model = oneState();
  model.sinks = {{INFINITY}};
  EXPECT_EQ(errorId([&] { spice::reducedSubcircuit("m", model, {}); }), 1257);
  model.sinks = {{1}};
  model.portCapacitance = NAN;
  EXPECT_EQ(errorId([&] { spice::reducedSubcircuit("m", model, {}); }), 1257);
}

TEST(ReducedSubcircuit, RefusesPortsNamedTwiceOrLikeInnerNodes) {
  spice::StateSpace model;
  model.driverPort = "drv_X";
  model.sinkPorts = {"f1_CLK", "F1_clk"};
  model.sinks = {{}, {}};
  model.direct = {0, 0};
  EXPECT_EQ(errorId([&] { spice::reducedSubcircuit("m", model, {}); }), 1259);
  model.sinkPorts = {"f1_CLK", "State_2"};
  EXPECT_EQ(errorId([&] { spice::reducedSubcircuit("m", model, {}); }), 1260);
  model.sinkPorts = {"f1_CLK", "sum1_1"};
  EXPECT_EQ(errorId([&] { spice::reducedSubcircuit("m", model, {}); }), 1260);
  model.sinkPorts = {"f1_CLK", "state_x"};
  EXPECT_NO_THROW(spice::reducedSubcircuit("m", model, {}));
  model.driverPort = "";
  EXPECT_EQ(errorId([&] { spice::reducedSubcircuit("m", model, {}); }), 1262);
}
