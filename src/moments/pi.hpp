#pragma once

#include <string>
#include <vector>

#include "moments/moments.hpp"
#include "spice/pi.hpp"

namespace wwd::moments {

// O'Brien and Savarino pi model of the driving-point admittance
struct PiModel {
  double cNear = 0;               // F, at the driver pin
  double resistance = 0;          // ohm
  double cFar = 0;                // F, behind the resistance
  double y1 = 0, y2 = 0, y3 = 0;  // admittance moments it matches, S s^k
};

// From y(0..3) about s = 0, as NetMoments::admittance holds them:
// C_far = y2^2 / y3, R = -y3^2 / y2^3, C_near = y1 - C_far. Fewer than four
// moments, a non-finite one, a zero y2 or y3 and an element that is not
// positive are errors naming the net.
PiModel piModel(const std::vector<double>& admittance, const std::string& net);

// from the moments about 0, which a G-singular net takes from its
// charge-balanced G; the moments about s0 are never used
PiModel piModel(const NetMoments& moments);

// the values the subcircuit writer takes, with the names and the origin of
// the loads given
spice::PiValues piValues(const PiModel& pi, const std::string& net, const std::string& subcircuit,
                         const std::string& driverPin, const std::string& edge, const std::string& loads);

}  // namespace wwd::moments
