#include "moments/pi.hpp"

#include <cmath>

#include "util/reporter.hpp"

namespace wwd::moments {

PiModel piModel(const std::vector<double>& admittance, const std::string& net) {
  if (admittance.size() < 4)
    report::error(2610, "the pi model of net {} needs the admittance moments y0 to y3, but only {} were given", net,
                  admittance.size());
  for (std::size_t k = 0; k < admittance.size(); ++k)
    if (!std::isfinite(admittance[k]))
      report::error(2611, "admittance moment y{} of net {} is {}, not finite", k, net, admittance[k]);

  PiModel pi;
  pi.y1 = admittance[1];
  pi.y2 = admittance[2];
  pi.y3 = admittance[3];
  if (pi.y2 == 0) report::error(2612, "admittance moment y2 of net {} is zero, so its pi model has no resistance", net);
  if (pi.y3 == 0)
    report::error(2613, "admittance moment y3 of net {} is zero, so its pi model has no far capacitance", net);

  pi.cFar = pi.y2 * pi.y2 / pi.y3;
  pi.resistance = -(pi.y3 * pi.y3) / (pi.y2 * pi.y2 * pi.y2);
  pi.cNear = pi.y1 - pi.cFar;

  // C_far first, because C_near is taken from it
  struct Element {
    const char* name;
    double value;
    const char* unit;
  };
  for (const Element& element :
       {Element{"C_far", pi.cFar, "F"}, Element{"R", pi.resistance, "ohm"}, Element{"C_near", pi.cNear, "F"}}) {
    if (!std::isfinite(element.value))
      report::error(2614, "{} of the pi model of net {} is {} from y1 = {}, y2 = {}, y3 = {}, not finite", element.name,
                    net, element.value, pi.y1, pi.y2, pi.y3);
    if (!(element.value > 0))
      report::error(2615, "{} of the pi model of net {} is {} {}, not positive (y1 = {}, y2 = {}, y3 = {})",
                    element.name, net, element.value, element.unit, pi.y1, pi.y2, pi.y3);
  }
  return pi;
}

PiModel piModel(const NetMoments& moments) { return piModel(moments.admittance, moments.net); }

spice::PiValues piValues(const PiModel& pi, const std::string& net, const std::string& subcircuit,
                         const std::string& driverPin, const std::string& edge, const std::string& loads) {
  spice::PiValues values;
  values.net = net;
  values.subcircuit = subcircuit;
  values.driverPin = driverPin;
  values.edge = edge;
  values.loads = loads;
  values.y1 = pi.y1;
  values.y2 = pi.y2;
  values.y3 = pi.y3;
  values.cNear = pi.cNear;
  values.resistance = pi.resistance;
  values.cFar = pi.cFar;
  return values;
}

}  // namespace wwd::moments
