#include "spice/pi.hpp"

#include <cctype>
#include <cmath>

#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::spice {

std::string spiceName(const std::string& name) {
  std::string result;
  for (char c : name) {
    if (c == '\\' || c == '[' || c == ']') continue;
    result += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
  }
  return result;
}

std::string piSubcircuit(const PiValues& pi) {
  std::string port = spiceName(pi.driverPin);
  if (port.empty() || port == "0")
    report::error(1251, "pi model of net {}: driver pin '{}' gives the SPICE port '{}'", pi.net, pi.driverPin, port);
  if (pi.subcircuit.empty() || pi.subcircuit != spiceName(pi.subcircuit))
    report::error(1252, "pi model of net {}: '{}' is not a SPICE subcircuit name", pi.net, pi.subcircuit);
  struct Element {
    const char* name;
    double value;
  };
  for (const Element& element : {Element{"C_near", pi.cNear}, Element{"R", pi.resistance}, Element{"C_far", pi.cFar}})
    if (!std::isfinite(element.value) || !(element.value > 0))
      report::error(1253, "pi model of net {}: {} is {}, not a positive finite value", pi.net, element.name,
                    element.value);

  auto number = [](double value) { return util::formatted(value, "%.12g"); };
  auto row = [](const std::string& name, const std::string& value) {
    return "*  " + name + std::string(name.size() < 12 ? 12 - name.size() : 1, ' ') + value + "\n";
  };
  std::string far = port + "_far";

  std::string text = "* O'Brien and Savarino pi model of the driving-point admittance of net " + pi.net + "\n";
  text += row("net", pi.net);
  text += row("edge", pi.edge);
  text += row("sink loads", pi.loads);
  text += row("y1", number(pi.y1) + " S s");
  text += row("y2", number(pi.y2) + " S s^2");
  text += row("y3", number(pi.y3) + " S s^3");
  text += row("C_near", number(pi.cNear * 1e15) + " fF");
  text += row("R", number(pi.resistance) + " ohm");
  text += row("C_far", number(pi.cFar * 1e15) + " fF");
  text += "\n* pins: " + pi.driverPin + "\n";
  text += ".subckt " + pi.subcircuit + " " + port + "\n";
  text += "Cnear " + port + " 0 " + number(pi.cNear) + "\n";
  text += "Rpi " + port + " " + far + " " + number(pi.resistance) + "\n";
  text += "Cfar " + far + " 0 " + number(pi.cFar) + "\n";
  text += ".ends " + pi.subcircuit + "\n";
  return text;
}

}  // namespace wwd::spice
