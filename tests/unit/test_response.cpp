#include <cmath>
#include <complex>
#include <functional>
#include <limits>
#include <vector>

#include "delay/response.hpp"
#include "liberty/model.hpp"
#include "support.hpp"

using namespace wwd;
using Complex = std::complex<double>;

namespace {

const double pico = 1e-12;
const double notANumber = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();

// Crossings are held to 1e-18 s, a millionth of a picosecond. Both sides
// bisect far below that, so only the two evaluations of the response differ.
const double timeTolerance = 1e-18;

double relative(double value, double reference) { return std::abs(value - reference) / std::abs(reference); }

// gain times 1 / (1 + s T)
delay::PoleResidue singlePole(double constant, double gain = 1) {
  delay::PoleResidue model;
  model.poles = {Complex(-1 / constant, 0)};
  model.residues = {Complex(gain / constant, 0)};
  return model;
}

// where a rising function of time crosses level, by bisection on [low, high]
double crossing(const std::function<double(double)>& rising, double level, double low, double high) {
  EXPECT_LT(rising(low), level);
  EXPECT_GE(rising(high), level);
  for (int step = 0; step < 200; ++step) {
    double middle = 0.5 * (low + high);
    if (rising(middle) < level)
      low = middle;
    else
      high = middle;
  }
  return 0.5 * (low + high);
}

// x - 1 + e^-x, by its Taylor series below x = 0.5 where the direct form cancels
double rampShape(double x) {
  if (x >= 0.5) return x - 1 + std::exp(-x);
  double sum = 0;
  double term = x;
  for (int k = 2; k < 30; ++k) {
    term *= -x / k;
    sum += term;
  }
  return -sum;
}

// ramp response of 1 / (1 + s T) with full swing time ramp
double singlePoleRamp(double constant, double ramp, double time) {
  if (time <= 0) return 0;
  if (time <= ramp) return constant * rampShape(time / constant) / ramp;
  return 1 - constant / ramp * std::exp(-time / constant) * std::expm1(ramp / constant);
}

// 0.3 + 0.7 / (1 + s T)
const double directShare = 0.3;

double directRamp(double constant, double ramp, double time) {
  if (time <= 0) return 0;
  if (ramp == 0) return directShare - (1 - directShare) * std::expm1(-time / constant);
  if (time <= ramp) return directShare * time / ramp + (1 - directShare) * singlePoleRamp(constant, ramp, time);
  return directShare + (1 - directShare) * singlePoleRamp(constant, ramp, time);
}

liberty::Header unequalThresholds() {
  liberty::Header header;
  header.inputThresholdRise = 0.45;
  header.inputThresholdFall = 0.57;
  header.outputThresholdRise = 0.42;
  header.outputThresholdFall = 0.63;
  header.slewLowerRise = 0.15;
  header.slewUpperRise = 0.85;
  header.slewLowerFall = 0.22;
  header.slewUpperFall = 0.74;
  header.slewDerate = 0.6;
  return header;
}

}  // namespace

// BOUND

TEST(Response, BoundIsFivePercentOrTwoPicoseconds) {
  EXPECT_DOUBLE_EQ(delay::bound(100 * pico), 5 * pico);
  EXPECT_DOUBLE_EQ(delay::bound(-100 * pico), 5 * pico);
  EXPECT_DOUBLE_EQ(delay::bound(40 * pico), 2 * pico);
  EXPECT_DOUBLE_EQ(delay::bound(40 * pico * (1 + 1e-6)), 2 * pico * (1 + 1e-6));
  EXPECT_DOUBLE_EQ(delay::bound(40 * pico * (1 - 1e-6)), 2 * pico);
  EXPECT_DOUBLE_EQ(delay::bound(10 * pico), 2 * pico);
  EXPECT_DOUBLE_EQ(delay::bound(0), 2 * pico);
}

// SINGLE POLE

TEST(Response, SinglePoleStep) {
  const double constant = 10 * pico;
  delay::Timing timing = delay::measure(singlePole(constant), 0, delay::Levels());
  EXPECT_LE(relative(timing.delay, std::log(2.0) * constant), 1e-12) << timing.delay;
  EXPECT_LE(relative(timing.slew, std::log(4.0) * constant), 1e-12) << timing.slew;
  EXPECT_FALSE(timing.nonMonotone);
  EXPECT_DOUBLE_EQ(singlePole(constant).dcGain(), 1);
}

// 5 ps and 8 ps ramps end before the 50% crossing, 40 ps and 300 ps after it
TEST(Response, SinglePoleRampAgainstItsClosedForm) {
  const double constant = 10 * pico;
  for (double ramp : {5 * pico, 8 * pico, 40 * pico, 300 * pico}) {
    auto closed = [&](double time) { return singlePoleRamp(constant, ramp, time); };
    double end = ramp + 50 * constant;
    double half = crossing(closed, 0.5, 0, end);
    double low = crossing(closed, 0.2, 0, end);
    double high = crossing(closed, 0.8, 0, end);

    delay::Timing timing = delay::measure(singlePole(constant), ramp, delay::Levels());
    EXPECT_NEAR(timing.delay, half - 0.5 * ramp, timeTolerance) << "ramp " << ramp;
    EXPECT_NEAR(timing.slew, high - low, timeTolerance) << "ramp " << ramp;
    EXPECT_FALSE(timing.nonMonotone);
  }

  // the 50% crossing falls either side of the ramp end, so both pieces are used
  EXPECT_GT(crossing([&](double time) { return singlePoleRamp(constant, 8 * pico, time); }, 0.5, 0, 1e-9), 8 * pico);
  EXPECT_LT(crossing([&](double time) { return singlePoleRamp(constant, 40 * pico, time); }, 0.5, 0, 1e-9), 40 * pico);
}

TEST(Response, SinglePoleResponseValues) {
  const double constant = 10 * pico;
  const double ramp = 40 * pico;
  delay::PoleResidue model = singlePole(constant);
  for (double time : {0.001 * pico, 0.25 * ramp, ramp, 1.5 * ramp, 3 * ramp})
    EXPECT_LE(relative(delay::response(model, ramp, time), singlePoleRamp(constant, ramp, time)), 1e-12) << time;
  for (double time : {0.001 * pico, 7 * pico, 30 * pico})
    EXPECT_LE(relative(delay::response(model, 0, time), -std::expm1(-time / constant)), 1e-12) << time;
  EXPECT_EQ(delay::response(model, ramp, 0), 0);
  EXPECT_EQ(delay::response(model, 0, -1 * pico), 0);
}

// NON-MONOTONE

// Poles at w (-0.08 +/- j) with w = 2 pi 10 GHz. The step response
// 1 - e^(st) (cos wt - (s/w) sin wt) has its extremes at k pi / w and dips to
// 0.395 after the first peak and to 0.634 after the second, so it crosses 50%
// three times. The last 50% crossing lies between 2 pi / w and 3 pi / w, the
// last 80% one between 6 pi / w and 7 pi / w, and 20% is crossed once.
TEST(Response, RingingPairReportsTheLastCrossing) {
  const double frequency = 2 * M_PI * 10e9;
  const double decay = -0.08 * frequency;
  const Complex pole(decay, frequency);
  delay::PoleResidue model;
  model.poles = {pole, std::conj(pole)};
  Complex residue = std::norm(pole) / (pole - std::conj(pole));
  model.residues = {residue, std::conj(residue)};
  EXPECT_NEAR(model.dcGain(), 1, 1e-14);

  auto closed = [&](double time) {
    return 1 - std::exp(decay * time) * (std::cos(frequency * time) - decay / frequency * std::sin(frequency * time));
  };
  auto extreme = [&](int k) { return k * M_PI / frequency; };
  ASSERT_LT(closed(extreme(2)), 0.5);
  ASSERT_GT(closed(extreme(4)), 0.5);
  ASSERT_GT(closed(extreme(2)), 0.2);
  ASSERT_LT(closed(extreme(6)), 0.8);
  ASSERT_GT(closed(extreme(8)), 0.8);
  int halfCrossings = 0;
  for (int k = 0; k < 40; ++k) halfCrossings += (closed(extreme(k)) < 0.5) != (closed(extreme(k + 1)) < 0.5);
  ASSERT_EQ(halfCrossings, 3);

  double half = crossing(closed, 0.5, extreme(2), extreme(3));
  double low = crossing(closed, 0.2, 0, extreme(1));
  double high = crossing(closed, 0.8, extreme(6), extreme(7));
  for (double time : {0.3 * extreme(1), extreme(2), half, high})
    EXPECT_NEAR(delay::response(model, 0, time), closed(time), 1e-13) << time;

  delay::Timing timing = delay::measure(model, 0, delay::Levels());
  EXPECT_TRUE(timing.nonMonotone);
  EXPECT_NEAR(timing.delay, half, timeTolerance);
  EXPECT_NEAR(timing.slew, high - low, timeTolerance);
}

// Poles at w (-0.2 +/- j): the step dips to 0.715 after its first peak, so
// 50% and 20% are crossed once and 80% three times, the last between 2 pi / w
// and 3 pi / w.
TEST(Response, RingingAboveTheSinkLevelIsNonMonotone) {
  const double frequency = 2 * M_PI * 10e9;
  const double decay = -0.2 * frequency;
  const Complex pole(decay, frequency);
  delay::PoleResidue model;
  model.poles = {pole, std::conj(pole)};
  Complex residue = std::norm(pole) / (pole - std::conj(pole));
  model.residues = {residue, std::conj(residue)};

  auto closed = [&](double time) {
    return 1 - std::exp(decay * time) * (std::cos(frequency * time) - decay / frequency * std::sin(frequency * time));
  };
  auto extreme = [&](int k) { return k * M_PI / frequency; };
  ASSERT_GT(closed(extreme(2)), 0.5);
  ASSERT_LT(closed(extreme(2)), 0.8);
  ASSERT_GT(closed(extreme(4)), 0.8);

  double half = crossing(closed, 0.5, 0, extreme(1));
  double low = crossing(closed, 0.2, 0, extreme(1));
  double high = crossing(closed, 0.8, extreme(2), extreme(3));
  delay::Timing timing = delay::measure(model, 0, delay::Levels());
  EXPECT_TRUE(timing.nonMonotone);
  EXPECT_NEAR(timing.delay, half, timeTolerance);
  EXPECT_NEAR(timing.slew, high - low, timeTolerance);
}

// A direct term of 0.3 and a fast mode of weight -0.25 take the step below
// 20% again before a slow mode of weight 0.95 brings it up, so only the 20%
// level is crossed more than once. After its minimum at t* the response rises
// monotonically, and every last crossing lies after t*.
TEST(Response, DipBelowTheLowerSlewLevelIsNonMonotone) {
  const double fastConstant = 1 * pico;
  const double slowConstant = 100 * pico;
  const double fastWeight = -0.25;
  const double slowWeight = 0.95;
  delay::PoleResidue model;
  model.direct = 0.3;
  model.poles = {Complex(-1 / fastConstant, 0), Complex(-1 / slowConstant, 0)};
  model.residues = {Complex(fastWeight / fastConstant, 0), Complex(slowWeight / slowConstant, 0)};
  EXPECT_NEAR(model.dcGain(), 1, 1e-15);

  auto closed = [&](double time) {
    return 0.3 - fastWeight * std::expm1(-time / fastConstant) - slowWeight * std::expm1(-time / slowConstant);
  };
  double lowest =
      std::log(-(slowWeight * fastConstant) / (fastWeight * slowConstant)) / (1 / slowConstant - 1 / fastConstant);
  ASSERT_LT(closed(lowest), 0.2);
  ASSERT_GT(closed(1e-3 * pico), 0.2);

  double end = 50 * slowConstant;
  double half = crossing(closed, 0.5, lowest, end);
  double low = crossing(closed, 0.2, lowest, end);
  double high = crossing(closed, 0.8, lowest, end);
  delay::Timing timing = delay::measure(model, 0, delay::Levels());
  EXPECT_TRUE(timing.nonMonotone);
  EXPECT_NEAR(timing.delay, half, timeTolerance);
  EXPECT_NEAR(timing.slew, high - low, timeTolerance);
}

// DIRECT TERM

TEST(Response, DirectTermStepAndRamp) {
  const double constant = 10 * pico;
  delay::PoleResidue model = singlePole(constant, 1 - directShare);
  model.direct = directShare;
  EXPECT_NEAR(model.dcGain(), 1, 1e-15);

  // the step jumps to 0.3 at once, so 20% is crossed at 0
  delay::Timing step = delay::measure(model, 0, delay::Levels());
  EXPECT_LE(relative(step.delay, constant * std::log(0.7 / 0.5)), 1e-12) << step.delay;
  EXPECT_LE(relative(step.slew, constant * std::log(0.7 / 0.2)), 1e-12) << step.slew;
  EXPECT_FALSE(step.nonMonotone);

  for (double ramp : {5 * pico, 40 * pico}) {
    auto closed = [&](double time) { return directRamp(constant, ramp, time); };
    for (double time : {0.5 * ramp, ramp, 2 * ramp})
      EXPECT_LE(relative(delay::response(model, ramp, time), closed(time)), 1e-12) << ramp << " " << time;
    double end = ramp + 50 * constant;
    double half = crossing(closed, 0.5, 0, end);
    double low = crossing(closed, 0.2, 0, end);
    double high = crossing(closed, 0.8, 0, end);
    delay::Timing timing = delay::measure(model, ramp, delay::Levels());
    EXPECT_NEAR(timing.delay, half - 0.5 * ramp, timeTolerance) << ramp;
    EXPECT_NEAR(timing.slew, high - low, timeTolerance) << ramp;
  }
}

// EDGES AND THRESHOLDS

TEST(Response, LevelsOfBothEdges) {
  liberty::Header header = unequalThresholds();
  delay::Levels rise = delay::levels(header, true);
  EXPECT_DOUBLE_EQ(rise.driver, 0.42);
  EXPECT_DOUBLE_EQ(rise.sink, 0.45);
  EXPECT_DOUBLE_EQ(rise.first, 0.15);
  EXPECT_DOUBLE_EQ(rise.second, 0.85);
  EXPECT_DOUBLE_EQ(rise.derate, 0.6);

  // a falling sink voltage v = 1 - y passes the upper slew threshold first
  delay::Levels fall = delay::levels(header, false);
  EXPECT_DOUBLE_EQ(fall.driver, 0.37);
  EXPECT_DOUBLE_EQ(fall.sink, 0.43);
  EXPECT_DOUBLE_EQ(fall.first, 0.26);
  EXPECT_DOUBLE_EQ(fall.second, 0.78);
  EXPECT_DOUBLE_EQ(fall.derate, 0.6);
}

// The falling expectation is worked in the falling voltage v = 1 - y of a
// 30 ps ramp at the driver: the driver passes 63% at 0.37 ramp, and the sink
// is timed where v falls through 57%, 74% and 22%.
TEST(Response, FallingEdgeWithUnequalThresholds) {
  const double constant = 10 * pico;
  const double ramp = 30 * pico;
  liberty::Header header = unequalThresholds();
  auto sinkVoltage = [&](double time) { return 1 - singlePoleRamp(constant, ramp, time); };
  auto fallsThrough = [&](double level) {
    return crossing([&](double time) { return -sinkVoltage(time); }, -level, 0, ramp + 50 * constant);
  };
  double driverTime = (1 - header.outputThresholdFall) * ramp;
  double expectedDelay = fallsThrough(header.inputThresholdFall) - driverTime;
  double expectedSlew = (fallsThrough(header.slewLowerFall) - fallsThrough(header.slewUpperFall)) / header.slewDerate;

  delay::Timing fall = delay::measure(singlePole(constant), ramp, delay::levels(header, false));
  EXPECT_NEAR(fall.delay, expectedDelay, timeTolerance);
  EXPECT_NEAR(fall.slew, expectedSlew, timeTolerance);

  // the rising edge of the same model with the rise thresholds
  auto rising = [&](double time) { return singlePoleRamp(constant, ramp, time); };
  auto risesThrough = [&](double level) { return crossing(rising, level, 0, ramp + 50 * constant); };
  delay::Timing rise = delay::measure(singlePole(constant), ramp, delay::levels(header, true));
  EXPECT_NEAR(rise.delay, risesThrough(header.inputThresholdRise) - header.outputThresholdRise * ramp, timeTolerance);
  EXPECT_NEAR(rise.slew, (risesThrough(header.slewUpperRise) - risesThrough(header.slewLowerRise)) / header.slewDerate,
              timeTolerance);
  EXPECT_GT(std::abs(rise.delay - fall.delay), 1e5 * timeTolerance);
  EXPECT_GT(std::abs(rise.slew - fall.slew), 1e5 * timeTolerance);
}

// LIMITS AND GARBLED INPUT

TEST(Response, LevelsJustInsideTheSupply) {
  const double constant = 10 * pico;
  delay::Levels levels;
  levels.first = 1e-6;
  levels.second = 1 - 1e-6;
  delay::Timing timing = delay::measure(singlePole(constant), 0, levels);
  EXPECT_LE(relative(timing.slew, constant * (std::log(1e6) + std::log(1 - 1e-6))), 1e-9) << timing.slew;
}

TEST(Response, LevelOutsideTheSupplyFails) {
  delay::PoleResidue model = singlePole(10 * pico);
  for (int field = 0; field < 4; ++field) {
    for (double bad : {0.0, 1.0, -0.1, 1.5, notANumber}) {
      delay::Levels levels;
      double* level[] = {&levels.driver, &levels.sink, &levels.first, &levels.second};
      *level[field] = bad;
      EXPECT_EQ(errorId([&] { delay::measure(model, 0, levels); }), 2806) << "level " << field << " at " << bad;
    }
  }
  for (double derate : {0.0, -0.5, notANumber}) {
    delay::Levels levels;
    levels.derate = derate;
    EXPECT_EQ(errorId([&] { delay::measure(model, 0, levels); }), 2807) << derate;
  }
}

// the top level is the greatest of sink, first and second, whichever holds it
TEST(Response, ModelSettlingBelowTheTopLevelFails) {
  delay::Levels levels;
  EXPECT_EQ(errorId([&] { delay::measure(singlePole(10 * pico, 0.75), 0, levels); }), 2808);
  EXPECT_EQ(errorId([&] { delay::measure(singlePole(10 * pico, 0.85), 0, levels); }), 0);

  delay::PoleResidue flat;
  flat.direct = 0.8;
  EXPECT_EQ(errorId([&] { delay::measure(flat, 0, levels); }), 2808);

  delay::Levels highSink;
  highSink.sink = 0.9;
  EXPECT_EQ(errorId([&] { delay::measure(singlePole(10 * pico, 0.85), 0, highSink); }), 2808);
  delay::Levels highFirst;
  highFirst.first = 0.9;
  highFirst.second = 0.2;
  EXPECT_EQ(errorId([&] { delay::measure(singlePole(10 * pico, 0.85), 0, highFirst); }), 2808);
}

TEST(Response, GarbledModelOrRampFails) {
  delay::PoleResidue model = singlePole(10 * pico);
  delay::Levels levels;
  for (double ramp : {-1 * pico, -1e-30, notANumber, infinity})
    EXPECT_EQ(errorId([&] { delay::measure(model, ramp, levels); }), 2800) << ramp;
  EXPECT_EQ(errorId([&] { delay::measure(model, 0, levels); }), 0);

  delay::PoleResidue counts = model;
  counts.poles.push_back(Complex(-2e11, 0));
  EXPECT_EQ(errorId([&] { delay::measure(counts, 0, levels); }), 2801);
  counts = model;
  counts.residues.push_back(Complex(1e11, 0));
  EXPECT_EQ(errorId([&] { delay::measure(counts, 0, levels); }), 2801);

  delay::PoleResidue direct = model;
  direct.direct = notANumber;
  EXPECT_EQ(errorId([&] { delay::measure(direct, 0, levels); }), 2802);

  for (Complex bad : {Complex(notANumber, 0), Complex(-1e11, infinity), Complex(-infinity, 0)}) {
    delay::PoleResidue pole = model;
    pole.poles[0] = bad;
    EXPECT_EQ(errorId([&] { delay::measure(pole, 0, levels); }), 2803) << bad;
    delay::PoleResidue residue = model;
    residue.residues[0] = bad;
    EXPECT_EQ(errorId([&] { delay::measure(residue, 0, levels); }), 2803) << bad;
  }

  // a pole on the axis or right of it, alone or beside a stable one
  for (Complex bad : {Complex(1e9, 0), Complex(0, 0), Complex(0, 1e10)}) {
    delay::PoleResidue unstable = model;
    unstable.poles[0] = bad;
    EXPECT_EQ(errorId([&] { delay::measure(unstable, 0, levels); }), 2804) << bad;
    delay::PoleResidue beside = model;
    beside.poles.push_back(bad);
    beside.residues.push_back(Complex(1e8, 0));
    EXPECT_EQ(errorId([&] { delay::measure(beside, 0, levels); }), 2804) << bad;
  }
}

// a complex pole is timed with its conjugate, which must be in the model
TEST(Response, ComplexPoleWithoutItsConjugateFails) {
  liberty::Header header;
  delay::Levels levels = delay::levels(header, true);
  const double omega = 1e11;
  Complex pole(-0.5 * omega, omega);
  delay::PoleResidue paired;
  paired.poles = {pole, std::conj(pole)};
  Complex residue = pole * std::conj(pole) / (pole - std::conj(pole));  // unit DC gain
  paired.residues = {residue, std::conj(residue)};
  EXPECT_NO_THROW(delay::measure(paired, 0, levels));
  delay::PoleResidue single = paired;
  single.poles.pop_back();
  single.residues.pop_back();
  EXPECT_EQ(errorId([&] { delay::measure(single, 0, levels); }), 2809);
  delay::PoleResidue shifted = paired;
  shifted.poles[1] += Complex(0, 1);
  EXPECT_EQ(errorId([&] { delay::measure(shifted, 0, levels); }), 2809);
}
