#pragma once

#include <map>
#include <string>
#include <vector>

#include "parasitics/net.hpp"

namespace wwd::parasitics {

enum class Edge { Rise, Fall };

struct PinCapacitance {
  double rise = 0;  // farads
  double fall = 0;
};

// cell/pin -> capacitance of every input pin of a Liberty file
using PinCapacitances = std::map<std::string, PinCapacitance>;

PinCapacitances readPinCapacitances(const std::string& libertyPath);

// Receiver load of every sink for one edge. With a library, each sink takes
// rise_capacitance or fall_capacitance of its *D cell and pin. Without one,
// each sink takes its own *L load, as the synthetic cases carry. A sink with
// no such figure is an error.
std::vector<double> sinkLoads(const Net& net, Edge edge, const PinCapacitances* library);

}  // namespace wwd::parasitics
