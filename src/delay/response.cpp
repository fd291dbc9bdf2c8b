#include "delay/response.hpp"

#include <algorithm>
#include <cmath>

#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::delay {

using Complex = std::complex<double>;

double PoleResidue::dcGain() const {
  Complex gain = direct;
  for (std::size_t k = 0; k < poles.size(); ++k) gain -= residues[k] / poles[k];
  return gain.real();
}

double bound(double reference) { return std::max(0.05 * std::abs(reference), 2e-12); }

Levels levels(const liberty::Header& header, bool rising) {
  Levels result;
  result.derate = header.slewDerate;
  if (rising) {
    result.driver = header.outputThresholdRise;
    result.sink = header.inputThresholdRise;
    result.first = header.slewLowerRise;
    result.second = header.slewUpperRise;
  } else {
    result.driver = 1 - header.outputThresholdFall;
    result.sink = 1 - header.inputThresholdFall;
    result.first = 1 - header.slewUpperFall;
    result.second = 1 - header.slewLowerFall;
  }
  return result;
}

std::string levelsText(const Levels& levels, bool rising, const std::string& source, double selectionSlew,
                       double selectionRamp) {
  // a falling edge is timed on 1 - v, so its levels are one minus the Liberty thresholds
  return " Thresholds of the " + std::string(rising ? "rising" : "falling") + " edge from " + source +
         ", on the response normalised to rise from 0 to 1:\n  driver " + util::formatted(levels.driver, "%.6g") +
         ", sink " + util::formatted(levels.sink, "%.6g") + ", slew " + util::formatted(levels.first, "%.6g") + " to " +
         util::formatted(levels.second, "%.6g") + ", derate " + util::formatted(levels.derate, "%.6g") + "\n" +
         " Selection ramp: " + util::formatted(selectionSlew * 1e12, "%.6g") + " ps Liberty slew, " +
         util::formatted(selectionRamp * 1e12, "%.6g") + " ps full swing\n";
}

namespace {

// (e^z - 1) / z and (e^z - 1 - z) / z^2, by their series near 0
Complex phi1(Complex z) {
  if (std::abs(z) < 1e-3) return 1.0 + z / 2.0 + z * z / 6.0 + z * z * z / 24.0;
  return (std::exp(z) - 1.0) / z;
}

Complex phi2(Complex z) {
  if (std::abs(z) < 1e-3) return 0.5 + z / 6.0 + z * z / 24.0 + z * z * z / 120.0;
  return (std::exp(z) - 1.0 - z) / (z * z);
}

double phi2(double z) {
  if (std::abs(z) < 1e-3) return 0.5 + z / 6.0 + z * z / 24.0 + z * z * z / 120.0;
  return (std::expm1(z) - z) / (z * z);
}

void validate(const PoleResidue& model, double ramp) {
  if (!std::isfinite(ramp) || ramp < 0) report::error(2800, "ramp time {} s is not a finite non-negative number", ramp);
  if (model.poles.size() != model.residues.size())
    report::error(2801, "{} poles against {} residues", model.poles.size(), model.residues.size());
  if (!std::isfinite(model.direct)) report::error(2802, "the direct term is not finite");
  for (std::size_t k = 0; k < model.poles.size(); ++k) {
    const Complex& pole = model.poles[k];
    const Complex& residue = model.residues[k];
    if (!std::isfinite(pole.real()) || !std::isfinite(pole.imag()) || !std::isfinite(residue.real()) ||
        !std::isfinite(residue.imag()))
      report::error(2803, "pole or residue {} is not finite", k + 1);
    if (!(pole.real() < 0))
      report::error(2804, "pole {} ({} + {}j 1/s) is not stable, so the response has no final value", k + 1,
                    pole.real(), pole.imag());
  }

  // the evaluator takes the upper member of a complex pair twice
  for (std::size_t k = 0; k < model.poles.size(); ++k) {
    if (model.poles[k].imag() == 0) continue;
    bool paired = false;
    for (std::size_t other = 0; other < model.poles.size() && !paired; ++other)
      paired = other != k && model.poles[other] == std::conj(model.poles[k]);
    if (!paired) report::error(2809, "complex pole {} has no conjugate in the model", k + 1);
  }
}

// The response of one ramp with each mode's constants taken once: real poles
// in real arithmetic, a complex pair by its upper member counted twice.
class Evaluator {
 public:
  Evaluator(const PoleResidue& model, double ramp) : direct_(model.direct), ramp_(ramp) {
    for (std::size_t k = 0; k < model.poles.size(); ++k) {
      const Complex& pole = model.poles[k];
      if (pole.imag() < 0) continue;
      Complex weight = -model.residues[k] / pole;
      Complex tail = ramp == 0 ? Complex(1) : phi1(pole * ramp);
      if (pole.imag() == 0) {
        // a real pole's residue is real but for rounding
        real_.push_back({pole.real(), model.residues[k].real(), weight.real(), tail.real()});
        continue;
      }
      complex_.push_back({pole, model.residues[k], weight, tail});
    }
  }

  double operator()(double time) const {
    if (time <= 0) return 0;
    double value = direct_;
    if (ramp_ == 0 || time >= ramp_) {
      // step response, or the ramp response after the ramp ends
      double delayed = ramp_ == 0 ? time : time - ramp_;
      for (const RealMode& mode : real_) value += mode.weight * (1 - std::exp(mode.pole * delayed) * mode.tail);
      for (const ComplexMode& mode : complex_)
        value += 2 * (mode.weight * (1.0 - std::exp(mode.pole * delayed) * mode.tail)).real();
      return value;
    }
    // the integral of the step response over the ramp so far, divided by the ramp
    value *= time;
    for (const RealMode& mode : real_) value += mode.residue * time * time * phi2(mode.pole * time);
    for (const ComplexMode& mode : complex_) value += 2 * (mode.residue * time * time * phi2(mode.pole * time)).real();
    return value / ramp_;
  }

 private:
  struct RealMode {
    double pole, residue, weight, tail;
  };
  struct ComplexMode {
    Complex pole, residue, weight, tail;
  };
  double direct_;
  double ramp_;
  std::vector<RealMode> real_;
  std::vector<ComplexMode> complex_;
};

// Sample times: a geometric grid over every time constant, a uniform grid
// over the whole window and the ramp, and a finer uniform grid wherever a
// complex pair still rings.
std::vector<double> sampleTimes(const PoleResidue& model, double ramp) {
  double slowest = 0;
  double fastest = 0;
  for (const Complex& pole : model.poles) {
    slowest = std::max(slowest, 1 / -pole.real());
    double constant = 1 / std::abs(pole);
    fastest = fastest == 0 ? constant : std::min(fastest, constant);
  }
  double end = ramp + 40 * slowest;
  if (end <= 0) end = 1e-15;

  std::vector<double> times{0};
  double start = 1e-2 * (fastest > 0 ? std::min(fastest, end) : end);
  const double ratio = std::pow(10.0, 1.0 / 16);
  for (double time = start; time < end; time *= ratio) times.push_back(time);
  const int uniform = 64;
  for (int k = 1; k <= uniform; ++k) times.push_back(end * k / uniform);
  if (ramp > 0)
    for (int k = 1; k <= 16; ++k) times.push_back(ramp * k / 16);
  for (const Complex& pole : model.poles) {
    if (pole.imag() <= 0) continue;
    double step = M_PI / (8 * pole.imag());
    double ringing = std::min(end, ramp + 30 / -pole.real());
    int count = static_cast<int>(std::min(4096.0, ringing / step));
    for (int k = 1; k <= count; ++k) times.push_back(k * step);
  }
  std::sort(times.begin(), times.end());
  times.erase(std::unique(times.begin(), times.end()), times.end());
  return times;
}

// the last time the response crosses level, and how many times it does
template <typename Response>
double lastCrossing(const Response& response, const std::vector<double>& times, const std::vector<double>& values,
                    double level, int& crossings) {
  crossings = 0;
  int last = -1;
  for (std::size_t k = 1; k < times.size(); ++k) {
    bool before = values[k - 1] >= level;
    bool after = values[k] >= level;
    if (before != after) {
      ++crossings;
      last = static_cast<int>(k);
    }
  }
  if (last < 0) report::error(2805, "the response never crosses {} of the supply", level);

  double low = times[last - 1];
  double high = times[last];
  bool lowAbove = values[last - 1] >= level;
  for (int step = 0; step < 60; ++step) {
    double middle = 0.5 * (low + high);
    if ((response(middle) >= level) == lowAbove)
      low = middle;
    else
      high = middle;
  }
  return 0.5 * (low + high);
}

}  // namespace

double response(const PoleResidue& model, double ramp, double time) { return Evaluator(model, ramp)(time); }

Timing measure(const PoleResidue& model, double ramp, const Levels& levels) {
  validate(model, ramp);
  for (double level : {levels.driver, levels.sink, levels.first, levels.second})
    if (!(level > 0 && level < 1)) report::error(2806, "threshold {} is not between 0 and 1", level);
  if (!(levels.derate > 0)) report::error(2807, "slew derate {} is not positive", levels.derate);
  double final = model.dcGain();
  double top = std::max({levels.sink, levels.first, levels.second});
  if (!(final > top))
    report::error(2808, "the response settles at {} of the supply, not above the threshold {}", final, top);

  Evaluator response(model, ramp);
  std::vector<double> times = sampleTimes(model, ramp);
  std::vector<double> values;
  values.reserve(times.size());
  for (double time : times) values.push_back(response(time));

  Timing timing;
  int crossings = 0;
  double sink = lastCrossing(response, times, values, levels.sink, crossings);
  timing.nonMonotone = crossings > 1;
  double first = lastCrossing(response, times, values, levels.first, crossings);
  timing.nonMonotone = timing.nonMonotone || crossings > 1;
  double second = lastCrossing(response, times, values, levels.second, crossings);
  timing.nonMonotone = timing.nonMonotone || crossings > 1;

  timing.delay = sink - levels.driver * ramp;
  timing.slew = (second - first) / levels.derate;
  return timing;
}

}  // namespace wwd::delay
