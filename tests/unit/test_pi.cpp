#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "mna/mna.hpp"
#include "moments/moments.hpp"
#include "moments/pi.hpp"
#include "spef_support.hpp"
#include "spice/deck.hpp"
#include "spice/netdeck.hpp"
#include "spice/pi.hpp"
#include "spice/runner.hpp"
#include "support.hpp"
#include "util/files.hpp"
#include "util/text.hpp"

using namespace wwd;

namespace {

const std::string casesDir = std::string(WWD_SOURCE_DIR) + "/tests/cases/";
const double femto = 1e-15;

double relative(double value, double reference) { return std::abs(value - reference) / std::abs(reference); }

// Uniform line of total R and C in equal segments from drv:X to the one sink
// f1:CLK, which has no load of its own. Pi-sections put half a segment's
// capacitance on each end node, L-sections a whole one on every node but the
// driver.
std::string uniformLine(int segments, bool piSections, double ohms, double femtofarads) {
  auto node = [&](int k) {
    if (k == 0) return std::string("drv:X");
    if (k == segments) return std::string("f1:CLK");
    return "clk:" + std::to_string(k);
  };
  double share = femtofarads / segments;
  std::string text = spefHeader() + "*D_NET clk " + util::formatted(femtofarads, "%.17g") +
                     "\n*CONN\n*I drv:X O *D sky130_fd_sc_hd__clkbuf_8\n"
                     "*I f1:CLK I *L 0 *D sky130_fd_sc_hd__dfrtp_4\n*CAP\n";
  int index = 1;
  for (int k = piSections ? 0 : 1; k <= segments; ++k) {
    bool end = k == 0 || k == segments;
    double value = piSections && end ? share / 2 : share;
    text += std::to_string(index++) + " " + node(k) + " " + util::formatted(value, "%.17g") + "\n";
  }
  text += "*RES\n";
  for (int k = 0; k < segments; ++k)
    text += std::to_string(k + 1) + " " + node(k) + " " + node(k + 1) + " " +
            util::formatted(ohms / segments, "%.17g") + "\n";
  return text + "*END\n";
}

moments::NetMoments momentsOf(const Stamped& net) {
  moments::Options options;
  options.order = 3;
  return moments::compute(net.net, net.system, options);
}

moments::PiModel piOf(const std::string& text) { return moments::piModel(momentsOf(stamped(text))); }

std::string caseText(const std::string& path) { return util::readFile(casesDir + path, "case"); }

// y(0..3) of a pi of the given elements, so a case can sit just either side
// of one limit
std::vector<double> momentsOfPi(double cNear, double resistance, double cFar) {
  return {0, cNear + cFar, -resistance * cFar * cFar, resistance * resistance * cFar * cFar * cFar};
}

// the value of the element line that starts with name
double elementValue(const std::string& text, const std::string& name) {
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);) {
    std::istringstream fields(line);
    std::string element, from, to, value;
    fields >> element >> from >> to >> value;
    if (element == name) return std::stod(value);
  }
  ADD_FAILURE() << "no element " << name;
  return std::numeric_limits<double>::quiet_NaN();
}

spice::PiValues writerValues(const moments::PiModel& pi) {
  return moments::piValues(pi, "clk", "clk_pi", "drv:X", "rise", "*L of ladder.spef");
}

}  // namespace

// UNIFORM LINE

const double lineOhms = 1000;
const double lineFarads = 100 * femto;

// signed relative error of C_near, C_far and R against C/6, 5C/6 and 12R/25
std::vector<double> lineErrors(const moments::PiModel& pi) {
  return {pi.cNear / (lineFarads / 6) - 1, pi.cFar / (5 * lineFarads / 6) - 1,
          pi.resistance / (12 * lineOhms / 25) - 1};
}

std::vector<double> lineErrors(int segments, bool piSections) {
  return lineErrors(piOf(uniformLine(segments, piSections, lineOhms, lineFarads / femto)));
}

// The line is 1 kohm and 100 fF in 200 pi-sections, stamped and taken through
// the moments. The sections' own error is printed: C_near +6.25e-5, C_far
// -1.25e-5 and R +1.875e-5, which is 2.5/N^2, -0.5/N^2 and 0.75/N^2.
TEST(PiModel, UniformLineByHand) {
  const int segments = 200;
  Stamped line = stamped(uniformLine(segments, true, lineOhms, lineFarads / femto));
  moments::NetMoments result = momentsOf(line);
  moments::PiModel pi = moments::piModel(result);

  // y1 = C, and y2 = -sum R_k C_k^2 over the segments with C_k the capacitance
  // beyond segment k, which is -R C^2 (1/3 - 1/(12 N^2)) for pi-sections
  double n = segments;
  EXPECT_LE(relative(pi.y1, lineFarads), 1e-12);
  EXPECT_LE(relative(pi.y2, -lineOhms * lineFarads * lineFarads * (1.0 / 3 - 1 / (12 * n * n))), 1e-9);
  EXPECT_DOUBLE_EQ(pi.y1, result.admittance[1]);
  EXPECT_DOUBLE_EQ(pi.y2, result.admittance[2]);
  EXPECT_DOUBLE_EQ(pi.y3, result.admittance[3]);

  std::vector<double> errors = lineErrors(pi);
  std::printf("uniform line, 200 pi-sections: C_near %+.4e, C_far %+.4e, R %+.4e\n", errors[0], errors[1], errors[2]);
  for (double error : errors) EXPECT_LE(std::abs(error), 1e-3);
}

// Halving the segments multiplies each error by four for pi-sections and by
// two for L-sections. L-sections of 200 segments miss by about 1e-2, so only
// pi-sections serve the hand check at this size.
TEST(PiModel, UniformLineSectionsConverge) {
  for (bool piSections : {true, false}) {
    std::vector<double> coarse = lineErrors(100, piSections);
    std::vector<double> fine = lineErrors(200, piSections);
    std::printf("uniform line, 200 %s: C_near %+.4e, C_far %+.4e, R %+.4e\n", piSections ? "pi-sections" : "L-sections",
                fine[0], fine[1], fine[2]);
    for (int k = 0; k < 3; ++k) EXPECT_NEAR(coarse[k] / fine[k], piSections ? 4 : 2, 0.05) << k;
  }
}

// LADDER

// 100 ohm, 20 fF, 200 ohm, 30 fF: y2 = -(100 (50 fF)^2 + 200 (30 fF)^2) by
// hand, and the pi gives back y1, y2 and y3 of the net
TEST(PiModel, LadderMatchesItsAdmittance) {
  moments::PiModel pi = piOf(ladderSpef());
  double handY2 = -(100 * 50 * femto * 50 * femto + 200 * 30 * femto * 30 * femto);
  EXPECT_LE(relative(pi.y2, handY2), 1e-12);
  EXPECT_LE(relative(pi.cNear + pi.cFar, 50 * femto), 1e-12);
  EXPECT_LE(relative(-pi.resistance * pi.cFar * pi.cFar, handY2), 1e-12);
  EXPECT_LE(relative(pi.resistance * pi.resistance * pi.cFar * pi.cFar * pi.cFar, pi.y3), 1e-12);
  EXPECT_GT(pi.cNear, 0);
}

// ISLAND

// island_link_1p1 keeps its three-node island (links of 1.1 mohm, G singular)
// and island_link_0p9 merges it into one star-meshed node. The links' own
// resistance moves the pi in proportion to it, by some 1e-8 here, so the kept
// island is taken at 1.1 and 2.2 mohm and carried linearly to zero links,
// where it must give the merged pi. The moments about s0 of the kept net give
// another pi.
TEST(PiModel, IslandNetTakesTheMomentsAboutZero) {
  std::string keptText = caseText("nets/island_link_1p1.spef");
  std::string doubledText = keptText;
  for (std::size_t at = doubledText.find(" 0.0011\n"); at != std::string::npos;
       at = doubledText.find(" 0.0011\n", at + 1))
    doubledText.replace(at, 7, " 0.0022");
  ASSERT_NE(doubledText, keptText);

  Stamped kept = stamped(keptText);
  Stamped doubled = stamped(doubledText);
  Stamped merged = stamped(caseText("nets/island_link_0p9.spef"));
  ASSERT_TRUE(kept.system.singular());
  ASSERT_TRUE(doubled.system.singular());
  ASSERT_FALSE(merged.system.singular());

  moments::NetMoments keptMoments = momentsOf(kept);
  moments::PiModel one = moments::piModel(keptMoments);
  moments::PiModel two = moments::piModel(momentsOf(doubled));
  moments::PiModel reference = moments::piModel(momentsOf(merged));
  EXPECT_LE(relative(2 * one.cNear - two.cNear, reference.cNear), 1e-9);
  EXPECT_LE(relative(2 * one.resistance - two.resistance, reference.resistance), 1e-9);
  EXPECT_LE(relative(2 * one.cFar - two.cFar, reference.cFar), 1e-9);
  EXPECT_EQ(one.y1, keptMoments.admittance[1]);
  EXPECT_EQ(one.y2, keptMoments.admittance[2]);
  EXPECT_EQ(one.y3, keptMoments.admittance[3]);

  moments::PiModel aboutS0 = moments::piModel(keptMoments.admittanceAboutS0, "clk");
  EXPECT_GT(relative(aboutS0.cFar, one.cFar), 0.1);
}

// REFUSALS

TEST(PiModel, MissingMomentsAreRefused) {
  std::vector<double> three = {0, 50 * femto, -4.3e-25};
  EXPECT_EQ(errorId([&] { moments::piModel(three, "clk"); }), 2610);
  std::string message = messageOf([&] { moments::piModel(three, "clk"); });
  EXPECT_TRUE(contains(message, "net clk")) << message;
  EXPECT_TRUE(contains(message, "only 3")) << message;
  EXPECT_EQ(errorId([] { moments::piModel(std::vector<double>{}, "clk"); }), 2610);
}

TEST(PiModel, GarbledMomentsAreRefused) {
  std::vector<double> good = momentsOfPi(5 * femto, 200, 45 * femto);
  for (double bad : {std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity(),
                     -std::numeric_limits<double>::infinity()})
    for (std::size_t k = 0; k < good.size(); ++k) {
      std::vector<double> garbled = good;
      garbled[k] = bad;
      EXPECT_EQ(errorId([&] { moments::piModel(garbled, "clk"); }), 2611) << k << " " << bad;
      std::string message = messageOf([&] { moments::piModel(garbled, "clk"); });
      EXPECT_TRUE(contains(message, "y" + std::to_string(k) + " of net clk")) << message;
    }

  // a moment past y3 is garbled too
  std::vector<double> longer = good;
  longer.push_back(std::numeric_limits<double>::quiet_NaN());
  EXPECT_EQ(errorId([&] { moments::piModel(longer, "clk"); }), 2611);
}

TEST(PiModel, ZeroY2OrY3IsRefused) {
  std::vector<double> y = momentsOfPi(5 * femto, 200, 45 * femto);
  std::vector<double> flat = y;
  flat[2] = 0;
  EXPECT_EQ(errorId([&] { moments::piModel(flat, "clk"); }), 2612);
  flat = y;
  flat[3] = 0;
  EXPECT_EQ(errorId([&] { moments::piModel(flat, "clk"); }), 2613);

  // the lumped case has no resistance, so its y2 is exactly zero
  EXPECT_EQ(errorId([&] { piOf(caseText("nets/lumped.spef")); }), 2612);
}

TEST(PiModel, ElementThatOverflowsIsRefused) {
  std::vector<double> y = {0, 50 * femto, -1e200, 1e300};
  EXPECT_EQ(errorId([&] { moments::piModel(y, "clk"); }), 2614);
  EXPECT_TRUE(contains(messageOf([&] { moments::piModel(y, "clk"); }), "C_far of the pi model of net clk"));
}

// y3 of a pi with a 1 mohm resistor is about 1e-48 S s^3, so a wrong sign by
// that much is refused and the right one is accepted.
TEST(PiModel, Y3JustPastZero) {
  std::vector<double> y = momentsOfPi(40 * femto, 1e-3, 10 * femto);
  ASSERT_LT(y[3], 1e-47);
  moments::PiModel accepted = moments::piModel(y, "clk");
  EXPECT_LE(relative(accepted.resistance, 1e-3), 1e-12);
  EXPECT_LE(relative(accepted.cFar, 10 * femto), 1e-12);
  EXPECT_LE(relative(accepted.cNear, 40 * femto), 1e-12);

  std::vector<double> wrong = y;
  wrong[3] = -y[3];
  EXPECT_EQ(errorId([&] { moments::piModel(wrong, "clk"); }), 2615);
  std::string message = messageOf([&] { moments::piModel(wrong, "clk"); });
  EXPECT_TRUE(contains(message, "C_far of the pi model of net clk is -1e-14 F")) << message;
}

// y2 of the wrong sign gives a negative R, again at a 1 mohm pi
TEST(PiModel, Y2JustPastZero) {
  std::vector<double> y = momentsOfPi(40 * femto, 1e-3, 10 * femto);
  EXPECT_NO_THROW(moments::piModel(y, "clk"));
  y[2] = -y[2];
  EXPECT_EQ(errorId([&] { moments::piModel(y, "clk"); }), 2615);
  EXPECT_TRUE(contains(messageOf([&] { moments::piModel(y, "clk"); }), "R of the pi model of net clk is -0.001 ohm"));
}

// y3 = y2^2 / y1 puts C_near at zero; 1e-9 either side of it
TEST(PiModel, NearCapacitanceJustPastZero) {
  moments::PiModel ladder = piOf(ladderSpef());
  double edge = ladder.y2 * ladder.y2 / ladder.y1;

  std::vector<double> below = {0, ladder.y1, ladder.y2, edge * (1 - 1e-9)};
  EXPECT_EQ(errorId([&] { moments::piModel(below, "clk"); }), 2615);
  EXPECT_TRUE(contains(messageOf([&] { moments::piModel(below, "clk"); }), "C_near of the pi model of net clk is -"));

  std::vector<double> above = {0, ladder.y1, ladder.y2, edge * (1 + 1e-9)};
  moments::PiModel accepted = moments::piModel(above, "clk");
  EXPECT_GT(accepted.cNear, 0);
  EXPECT_LT(accepted.cNear, 1e-8 * ladder.y1);
}

// WRITER

TEST(PiWriter, PortNamesFollowTheCaseNetlists) {
  EXPECT_EQ(spice::spiceName("drv:X"), "drv_X");
  EXPECT_EQ(spice::spiceName("u1/a[3]"), "u1_a3");
  EXPECT_EQ(spice::spiceName("clk\\[0\\]"), "clk0");
  EXPECT_EQ(spice::spiceName("a.b-c"), "a_b_c");
}

// the written file read back by the reference netlist reader, and the
// elements' own y2 = -R C_far^2 against the ladder's y2 by hand
TEST(PiWriter, WrittenPiReadsBackWithTheNetY2) {
  TempFolder folder;
  moments::PiModel pi = piOf(ladderSpef());
  std::string text = spice::piSubcircuit(writerValues(pi));
  std::string file = folder.file("clk_pi.sp", text);

  EXPECT_EQ(spice::subcircuitDrivenBy(file, "drv:X"), "clk_pi");
  spice::NetSubcircuit read = spice::readNetSubcircuit(file, "clk_pi", 1.0);
  ASSERT_EQ(read.pins, std::vector<std::string>{"drv:X"});
  ASSERT_EQ(read.ports, std::vector<std::string>{"drv_X"});
  EXPECT_LE(relative(read.resistance, pi.resistance), 1e-11);
  EXPECT_LE(relative(read.capacitance, 50 * femto), 1e-11);

  double resistance = elementValue(text, "Rpi");
  double cFar = elementValue(text, "Cfar");
  double cNear = elementValue(text, "Cnear");
  double handY2 = -(100 * 50 * femto * 50 * femto + 200 * 30 * femto * 30 * femto);
  EXPECT_LE(relative(-resistance * cFar * cFar, handY2), 1e-11);
  EXPECT_LE(relative(cNear + cFar, 50 * femto), 1e-11);
  EXPECT_TRUE(contains(text, "*  C_near      " + util::formatted(pi.cNear * 1e15, "%.12g") + " fF\n")) << text;
  EXPECT_TRUE(contains(text, "*  sink loads  *L of ladder.spef\n")) << text;
}

// The pi driven by a 1 V step through no resistance draws (C_near + C_far) V.
// The step rises in 1 ps and the run lasts about 100 R C_far. The integral of
// the source current loses about one time step's worth at the jumps of the
// current at the ramp ends, so the deck steps at 0.01 ps.
TEST(PiWriter, ChargeInNgspice) {
  TempFolder folder;
  moments::PiModel pi = piOf(ladderSpef());
  std::string file = folder.file("clk_pi.sp", spice::piSubcircuit(writerValues(pi)));

  spice::RunnerOptions options;
  options.jobs = 1;
  options.workDir = folder.path() / "runs";
  options.cacheDir = folder.path() / "cache";
  spice::Runner runner(options);
  std::string deck = spice::fillTemplate(spice::readTemplate(casesDir + "runner/pi_charge.sp"),
                                         {{"include", file}, {"subcircuit", "clk_pi"}, {"stop", "1n"}}, "pi_charge.sp");
  std::vector<spice::RunResult> results = runner.run({{"pi_charge", deck, {"q"}, 1}});
  double drawn = -results.at(0).values.at("q").at(0);
  double expected = (pi.cNear + pi.cFar) * 1.0;
  std::printf("pi of the ladder: drew %.6e C against (C_near + C_far) V = %.6e C, %.2e relative\n", drawn, expected,
              relative(drawn, expected));
  EXPECT_LE(relative(drawn, expected), 1e-3);
  EXPECT_LT(pi.resistance * pi.cFar * 100, 1e-9);
}

TEST(PiWriter, RefusesWhatSpiceCannotTake) {
  moments::PiModel pi = piOf(ladderSpef());
  spice::PiValues values = writerValues(pi);
  EXPECT_NO_THROW(spice::piSubcircuit(values));

  for (const std::string& pin : {std::string(""), std::string("0"), std::string("[]")}) {
    spice::PiValues bad = values;
    bad.driverPin = pin;
    EXPECT_EQ(errorId([&] { spice::piSubcircuit(bad); }), 1251) << pin;
  }
  for (const std::string& name : {std::string(""), std::string("clk pi"), std::string("clk:pi")}) {
    spice::PiValues bad = values;
    bad.subcircuit = name;
    EXPECT_EQ(errorId([&] { spice::piSubcircuit(bad); }), 1252) << name;
  }
  for (double spiceValue :
       {0.0, -1e-15, std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
    for (double spice::PiValues::*element :
         {&spice::PiValues::cNear, &spice::PiValues::resistance, &spice::PiValues::cFar}) {
      spice::PiValues bad = values;
      bad.*element = spiceValue;
      EXPECT_EQ(errorId([&] { spice::piSubcircuit(bad); }), 1253) << spiceValue;
    }
  }
}
