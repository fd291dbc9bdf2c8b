#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "moments/moments.hpp"
#include "parasitics/loads.hpp"
#include "prima/prima.hpp"
#include "prima/report.hpp"
#include "spef_support.hpp"
#include "support.hpp"
#include "util/text.hpp"

using namespace wwd;

namespace {

struct Ladder {
  moments::NetMoments moments;
  prima::NetPrima prima;
};

Ladder ladder() {
  Stamped net = stamped(ladderSpef());
  std::vector<double> loads = parasitics::sinkLoads(net.net, parasitics::Edge::Rise, nullptr);
  moments::Options options;
  options.order = prima::kHighestOrder;
  Ladder result;
  result.moments = moments::compute(net.net, net.system, options);
  result.prima = prima::reduce(net.net, net.system, loads, result.moments);
  return result;
}

prima::ReportSetup plainSetup() {
  prima::ReportSetup setup;
  setup.loads = "from *L, rise capacitance";
  setup.levelSource = "a test";
  setup.selectionRamp = 500e-12;
  return setup;
}

// Gr of one order with a negative diagonal entry in its Krylov block, and its
// passivity taken again on unit tolerance matrices
void makeIndefinite(prima::OrderModel& model) {
  const Eigen::Index size = model.model.gr.rows();
  model.model.gr(size - 1, size - 1) = -0.05;
  Eigen::MatrixXd unit = Eigen::MatrixXd::Identity(size, size);
  model.passivity = prima::passivity(model.model, unit, unit, model.order);
}

std::string eigenvalueText(double value) { return util::formatted(value, "%.3e"); }

}  // namespace

// The ladder's space ends at order 3, and orders 2 and 3 time alike, so the
// rule takes order 2.
TEST(PrimaReport, NamesTheChosenOrder) {
  Ladder net = ladder();
  ASSERT_EQ(net.prima.reached, 3);
  std::string text = prima::primaReport(net.moments, net.prima, plainSetup());
  EXPECT_TRUE(contains(text, " Order asked 8, reached 3 where the Krylov space ended")) << text;
  for (const char* heading : {" Order 1, V of 3 columns, passive\n", " Order 2, V of 4 columns, passive\n",
                              " Order 3, V of 4 columns, passive\n"})
    EXPECT_TRUE(contains(text, heading)) << heading << "\n" << text;
  EXPECT_TRUE(contains(text, "  2      0.000 to order 3\n")) << text;
  EXPECT_TRUE(contains(text, "  3      last passive order\n")) << text;
  EXPECT_TRUE(contains(text, " Chosen order 2, converged with its change below 0.25\n")) << text;
  EXPECT_FALSE(contains(text, "used as given")) << text;
  EXPECT_FALSE(contains(text, "not passive")) << text;
}

TEST(PrimaReport, GivenOrderIsUsedAndNotChosen) {
  Ladder net = ladder();
  prima::ReportSetup setup = plainSetup();
  setup.order = 3;
  std::string text = prima::primaReport(net.moments, net.prima, setup);
  EXPECT_TRUE(contains(text, " Order 3 used as given by -order, not chosen; the rule chooses order 2, converged"))
      << text;
  EXPECT_FALSE(contains(text, " Chosen ")) << text;

  setup.order = 4;
  EXPECT_EQ(errorId([&] { prima::primaReport(net.moments, net.prima, setup); }), 2954);
  setup.order = -1;
  EXPECT_EQ(errorId([&] { prima::primaReport(net.moments, net.prima, setup); }), 2954);
}

// An indefinite Gr written into order 2 shows its negative eigenvalue, and
// selection skips it; with order 1 left alone nothing converges, so the
// highest passive order is taken.
TEST(PrimaReport, NonPassiveOrderShowsItsEigenvalues) {
  Ladder net = ladder();
  prima::NetPrima changed = net.prima;
  makeIndefinite(changed.orders[1]);
  const prima::Passivity& passivity = changed.orders[1].passivity;
  ASSERT_FALSE(passivity.passive());
  ASSERT_LT(passivity.leastG, -1e-3);

  std::string text = prima::primaReport(net.moments, changed, plainSetup());
  EXPECT_TRUE(contains(text, " Order 2, V of 4 columns, not passive\n")) << text;
  EXPECT_TRUE(contains(text, "  Eigenvalues of sym(Gr) (S): " + eigenvalueText(passivity.leastG) + " ")) << text;
  EXPECT_TRUE(contains(text, "  2      not passive, skipped\n")) << text;
  EXPECT_TRUE(contains(text, " Chosen order 3, the highest passive order, not converged with no change below 0.25\n"))
      << text;

  prima::ReportSetup setup = plainSetup();
  setup.order = 2;
  text = prima::primaReport(net.moments, changed, setup);
  EXPECT_TRUE(contains(text, " Order 2, not passive, used as given by -order, not chosen")) << text;
}

TEST(PrimaReport, NoPassiveOrderGivesNoModel) {
  Ladder net = ladder();
  prima::NetPrima changed = net.prima;
  for (prima::OrderModel& model : changed.orders) makeIndefinite(model);
  std::string text = prima::primaReport(net.moments, changed, plainSetup());
  EXPECT_TRUE(
      contains(text, " No order chosen, because no passive order could be timed, so the net has no PRIMA model\n"))
      << text;
}

// A pencil without a pole form and a sink the response code cannot time are
// both shown with their refusal, and selection skips the order.
TEST(PrimaReport, MissingTimingShowsTheRefusal) {
  Ladder net = ladder();
  prima::NetPrima changed = net.prima;
  changed.orders[2].refused = "W'CW is singular, so the pencil has no pole form";
  std::string text = prima::primaReport(net.moments, changed, plainSetup());
  EXPECT_TRUE(contains(text, "  No pole and residue form: W'CW is singular, so the pencil has no pole form\n")) << text;
  EXPECT_TRUE(contains(text, "  3      no timing, skipped\n")) << text;
  EXPECT_TRUE(contains(text, "  2      last passive order\n")) << text;

  changed = net.prima;
  changed.orders[1].transfer.sinks[1].poles[0] = 1e11;
  text = prima::primaReport(net.moments, changed, plainSetup());
  EXPECT_TRUE(contains(text, "  f1:CLK  <1e-12      1.000000  -\n")) << text;
  EXPECT_TRUE(contains(text, "  No timing: [ERROR WWD-2804] pole 1 ")) << text;
  EXPECT_TRUE(contains(text, "  2      no timing, skipped\n")) << text;
  EXPECT_TRUE(contains(text, "  1      3.363 to order 3\n")) << text;
}

// Figures at rounding level are printed bounded, and a figure just past the
// bound with its digits.
TEST(PrimaReport, RoundingFiguresAreBounded) {
  Ladder net = ladder();
  prima::NetPrima changed = net.prima;
  prima::Passivity& passivity = changed.orders[0].passivity;
  passivity.toleranceG = 1e-16;
  passivity.eigenvaluesG = Eigen::Vector3d(-1e-16, 1.01e-16, 2e-2);
  passivity.ratio = 0.49;
  changed.orders[0].moments.byOrder = {0.99e-12};
  changed.orders[1].moments.byOrder = {1e-12, 2e-10};
  changed.orders[1].passivity.ratio = 0.5;
  changed.orders[1].transfer.leastC = -0.25;
  changed.orders[2].transfer.leastC = -0.99e-12;
  std::string text = prima::primaReport(net.moments, changed, plainSetup());
  EXPECT_TRUE(contains(text, "  Eigenvalues of sym(Gr) (S): <tol 1.010e-16 2.000e-02\n")) << text;
  EXPECT_TRUE(contains(text, "  Smallest eigenvalue of W'CW over its largest: -2.5e-01\n")) << text;
  EXPECT_TRUE(contains(text, "  Smallest eigenvalue of W'CW over its largest: <1e-12\n")) << text;
  EXPECT_TRUE(contains(text, "worst ratio <0.5\n")) << text;
  EXPECT_TRUE(contains(text, "worst ratio 0.5\n")) << text;
  EXPECT_TRUE(contains(text, "  Moment error normwise m0 <1e-12;")) << text;
  EXPECT_TRUE(contains(text, "  Moment error normwise m0 1.0e-12, m1 2.0e-10;")) << text;
}

TEST(PrimaReport, SingularNetSaysItsSpaceIsAboutS0) {
  Ladder net = ladder();
  net.moments.singular = true;
  net.prima.s0 = 2e11;
  std::string text = prima::primaReport(net.moments, net.prima, plainSetup());
  EXPECT_TRUE(contains(text, " G is singular, so the Krylov space is taken about s0 = 2e+11 1/s on the ")) << text;
  EXPECT_TRUE(contains(text, "the DC solution joins the basis")) << text;
}

TEST(PrimaReport, Errors) {
  Ladder net = ladder();
  prima::ReportSetup setup = plainSetup();
  EXPECT_EQ(errorId([&] { prima::primaReport(net.moments, net.prima, setup); }), 0);

  prima::NetPrima other = net.prima;
  other.net = "other";
  EXPECT_EQ(errorId([&] { prima::primaReport(net.moments, other, setup); }), 2950);
  other = net.prima;
  other.pins.pop_back();
  EXPECT_EQ(errorId([&] { prima::primaReport(net.moments, other, setup); }), 2950);

  other = net.prima;
  std::swap(other.pins[0], other.pins[1]);
  EXPECT_EQ(errorId([&] { prima::primaReport(net.moments, other, setup); }), 2951);

  other = net.prima;
  other.orders.pop_back();
  EXPECT_EQ(errorId([&] { prima::primaReport(net.moments, other, setup); }), 2952);
  other = net.prima;
  std::swap(other.orders[0], other.orders[1]);
  EXPECT_EQ(errorId([&] { prima::primaReport(net.moments, other, setup); }), 2952);

  other = net.prima;
  other.orders[1].transfer.sinks.pop_back();
  EXPECT_EQ(errorId([&] { prima::primaReport(net.moments, other, setup); }), 2955);
  other.orders[1].refused = "no pole form";
  EXPECT_EQ(errorId([&] { prima::primaReport(net.moments, other, setup); }), 0);

  for (double ramp : {0.0, -1e-12, std::nan(""), std::numeric_limits<double>::infinity()}) {
    prima::ReportSetup bad = setup;
    bad.selectionRamp = ramp;
    EXPECT_EQ(errorId([&] { prima::primaReport(net.moments, net.prima, bad); }), 2953) << ramp;
  }
}
