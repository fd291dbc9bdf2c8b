#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "awe/awe.hpp"
#include "awe/report.hpp"
#include "delay/response.hpp"
#include "mna/mna.hpp"
#include "moments/moments.hpp"
#include "parasitics/loads.hpp"
#include "spef_support.hpp"
#include "support.hpp"

using namespace wwd;

namespace {

struct Ladder {
  moments::NetMoments moments;
  std::vector<awe::SinkAwe> fits;
};

Ladder ladder() {
  parasitics::Net net = netOf(ladderSpef());
  moments::Options options;
  options.order = 2 * awe::kHighestOrder - 1;
  Ladder result;
  result.moments =
      moments::compute(net, mna::stamp(net, parasitics::sinkLoads(net, parasitics::Edge::Rise, nullptr)), options);
  result.fits = awe::fitNet(result.moments);
  return result;
}

awe::ReportSetup plainSetup() {
  awe::ReportSetup setup;
  setup.loads = "from *L, rise capacitance";
  setup.levelSource = "a test";
  setup.selectionRamp = 500e-12;
  return setup;
}

// the reference of every sink as the timings of one order of its own fit
std::vector<awe::SelectionReference> timingsOf(const Ladder& net, int order, double ramp) {
  std::vector<awe::SelectionReference> measured;
  for (const awe::SinkAwe& sink : net.fits) {
    delay::Timing step = delay::measure(sink.at(order).model, 0, delay::Levels{});
    delay::Timing slow = delay::measure(sink.at(order).model, ramp, delay::Levels{});
    measured.push_back({step.delay, step.slew, slow.delay, slow.slew});
  }
  return measured;
}

std::size_t occurrences(const std::string& text, const std::string& part) {
  std::size_t count = 0;
  for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
  return count;
}

}  // namespace

// Order 1 of the near sink is the Elmore pole, 1 / 5 ps, with unit gain.
TEST(AweReport, LadderWithoutReference) {
  Ladder net = ladder();
  std::string text = awe::aweReport(net.moments, net.fits, plainSetup());
  EXPECT_EQ(occurrences(text, "No order is chosen, because no reference netlist was given (-netlist)."), 1u);
  EXPECT_EQ(occurrences(text, "Chosen order"), 0u);
  EXPECT_EQ(occurrences(text, "First ill-conditioned order: 3, candidates: 1, 2\n"), 2u);
  EXPECT_TRUE(contains(text, "  1      -2.0000e+11                5.000               2.0000e+11\n")) << text;
  EXPECT_TRUE(contains(text, "  1      -9.0909e+10                11.000              9.0909e+10\n")) << text;
  EXPECT_TRUE(contains(text, "  1      admissible                         1.00e+00   <1e-12        1.000000\n"))
      << text;
  EXPECT_FALSE(contains(text, "Share"));
}

// A reference equal to one order's own timings must choose that order, the
// lower and the higher one alike.
TEST(AweReport, ReferenceChoosesTheOrderItMatches) {
  Ladder net = ladder();
  for (int order : {2, 1}) {
    awe::ReportSetup setup = plainSetup();
    setup.reference = "the timings of order " + std::to_string(order);
    setup.measured = timingsOf(net, order, setup.selectionRamp);
    std::string text = awe::aweReport(net.moments, net.fits, setup);
    EXPECT_EQ(occurrences(text, "Chosen order " + std::to_string(order) + ", worst share of the bound 0.000\n"), 2u)
        << text;
    EXPECT_EQ(occurrences(text, "No order is chosen"), 0u);
    EXPECT_EQ(occurrences(text, "  ngspice  "), 2u);
  }
}

TEST(AweReport, SingularNetSaysItsFitIsAboutS0) {
  Ladder net = ladder();
  net.moments.singular = true;
  net.moments.s0 = 2e11;
  std::string text = awe::aweReport(net.moments, net.fits, plainSetup());
  EXPECT_TRUE(contains(text, "moments about s0 = 2e+11 1/s and its poles are shifted back to s = 0")) << text;
}

TEST(AweReport, Errors) {
  Ladder net = ladder();
  awe::ReportSetup setup = plainSetup();

  std::vector<awe::SinkAwe> fewer(net.fits.begin(), net.fits.begin() + 1);
  EXPECT_EQ(errorId([&] { awe::aweReport(net.moments, fewer, setup); }), 2750);

  std::vector<awe::SinkAwe> swapped{net.fits[1], net.fits[0]};
  EXPECT_EQ(errorId([&] { awe::aweReport(net.moments, swapped, setup); }), 2751);

  awe::ReportSetup missing = setup;
  missing.reference = "one sink short";
  missing.measured = timingsOf(net, 2, setup.selectionRamp);
  missing.measured.pop_back();
  EXPECT_EQ(errorId([&] { awe::aweReport(net.moments, net.fits, missing); }), 2752);
  missing.measured = timingsOf(net, 2, setup.selectionRamp);
  EXPECT_EQ(errorId([&] { awe::aweReport(net.moments, net.fits, missing); }), 0);

  for (double ramp : {0.0, -1e-12, std::nan(""), std::numeric_limits<double>::infinity()}) {
    awe::ReportSetup bad = setup;
    bad.selectionRamp = ramp;
    EXPECT_EQ(errorId([&] { awe::aweReport(net.moments, net.fits, bad); }), 2753) << ramp;
  }

  // a garbled reference value is refused by the order selection
  awe::ReportSetup garbled = setup;
  garbled.reference = "a garbled reference";
  garbled.measured = timingsOf(net, 2, setup.selectionRamp);
  garbled.measured[1].rampDelay = std::nan("");
  EXPECT_EQ(errorId([&] { awe::aweReport(net.moments, net.fits, garbled); }), 2710);
}
