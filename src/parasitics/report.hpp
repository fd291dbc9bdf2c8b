#pragma once

#include <string>

#include "parasitics/loads.hpp"
#include "parasitics/net.hpp"

namespace wwd::parasitics {

// Text of report_net: nodes, resistance, capacitance by kind, sinks and the
// notes of the connectivity pass. The Liberty loads are shown when a library
// is given.
std::string netReport(const Net& net, const PinCapacitances* library);

}  // namespace wwd::parasitics
