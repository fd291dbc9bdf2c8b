#pragma once

#include <string>

namespace wwd::spice {

// SPICE node name of a SPEF name as the case netlists and tcl/ref write it:
// drv:X is drv_X, u1/a[3] is u1_a3
std::string spiceName(const std::string& name);

struct PiValues {
  std::string net;
  std::string subcircuit;                      // .subckt name
  std::string driverPin;                       // SPEF name; the port is spiceName of it
  std::string edge;                            // rise or fall
  std::string loads;                           // where the sink loads came from, a Liberty file or *L
  double y1 = 0, y2 = 0, y3 = 0;               // S s^k
  double cNear = 0, resistance = 0, cFar = 0;  // F, ohm, F
};

// A comment table of the values, the * pins: line and a three-element
// .subckt: C_near from the driver port to ground, R to an inner node and C_far
// from there to ground. An element that is not positive and finite, or a port
// or subcircuit name that SPICE cannot take, is an error.
std::string piSubcircuit(const PiValues& pi);

}  // namespace wwd::spice
