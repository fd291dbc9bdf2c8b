#pragma once

#include <string>
#include <vector>

#include "prima/prima.hpp"
#include "spice/reduced.hpp"

namespace wwd::prima {

// largest condition number of the mode matrix that a realisation accepts
constexpr double kModeCondition = 1e10;

// The reduced model in real block-diagonal form. With the driver voltage u as
// the input, the internal pencil (W'GW, W'CW) is brought to real blocks by its
// eigenvectors, the u' term is moved into the states, and each state is scaled
// so that its final value for a unit step is of size 1. The driver port keeps
// the capacitance C_dd - c' Cw^-1 c as a real capacitor. Ports are named from
// the net's pins. A passive and a non-passive model are realised alike.
spice::StateSpace realise(const Reduced& model, double tau, const std::string& driverPin,
                          const std::vector<std::string>& sinkPins);

}  // namespace wwd::prima
