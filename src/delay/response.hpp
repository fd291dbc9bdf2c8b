#pragma once

#include <complex>
#include <string>
#include <vector>

#include "liberty/model.hpp"

namespace wwd::delay {

// H(s) = direct + sum of residues[i] / (s - poles[i]), poles and residues in 1/s.
// Complex poles come in conjugate pairs with conjugate residues.
struct PoleResidue {
  double direct = 0;
  std::vector<std::complex<double>> poles;
  std::vector<std::complex<double>> residues;

  double dcGain() const;  // H(0), the final value of the step response
};

// the judging rule of the reduced models, worst of max(5%, 2 ps)
double bound(double reference);

// Levels on the normalised response y, which rises from 0 to 1 on both edges:
// a falling sink voltage v is 1 - y.
struct Levels {
  double driver = 0.5;  // driver ramp at its output threshold
  double sink = 0.5;    // sink at its input threshold
  double first = 0.2;   // the slew threshold the sink crosses first
  double second = 0.8;
  double derate = 1;
};

Levels levels(const liberty::Header& header, bool rising);

// the levels of an edge and the selection ramp as the reports print them
std::string levelsText(const Levels& levels, bool rising, const std::string& source, double selectionSlew,
                       double selectionRamp);

// delay from the driver pin's threshold crossing to the sink's, and the sink
// slew as a Liberty slew
struct Timing {
  double delay = 0;
  double slew = 0;
  bool nonMonotone = false;  // a level was crossed more than once; the last crossing counts
};

// Response to a ramp at the driver pin whose full swing lasts ramp seconds
// (0 for a step). Each crossing is bracketed on a sample grid of the response
// and bisected a fixed 60 times.
Timing measure(const PoleResidue& model, double ramp, const Levels& levels);

// y(t) of that ramp response
double response(const PoleResidue& model, double ramp, double time);

}  // namespace wwd::delay
