#include "parasitics/loads.hpp"

#include <cmath>
#include <cstdlib>

#include "liberty/header.hpp"
#include "liberty/reader.hpp"
#include "util/reporter.hpp"

namespace wwd::parasitics {

namespace {

double capacitance(const liberty::Group& pin, const char* name, const std::string& where, double scale) {
  const liberty::Attribute* attribute = pin.find(name);
  if (!attribute) attribute = pin.find("capacitance");
  if (!attribute) report::fileError(2360, pin.source, pin.line, "input pin {} has no {} or capacitance", where, name);
  char* end = nullptr;
  double value = std::strtod(attribute->value.c_str(), &end);
  if (end == attribute->value.c_str() || *end != '\0' || !std::isfinite(value) || value < 0)
    report::fileError(2361, pin.source, attribute->line, "{} of pin {} is '{}', not a capacitance", name, where,
                      attribute->value);
  return value * scale;
}

}  // namespace

PinCapacitances readPinCapacitances(const std::string& libertyPath) {
  liberty::Group library = liberty::readLiberty(libertyPath);

  double scale = liberty::capacitiveLoadScale(library);

  PinCapacitances capacitances;
  for (const liberty::Group* cell : library.children("cell")) {
    for (const liberty::Group* pin : cell->children("pin")) {
      const liberty::Attribute* direction = pin->find("direction");
      if (!direction || direction->value != "input") continue;
      std::string where = cell->firstArgument() + "/" + pin->firstArgument();
      capacitances[where] = {capacitance(*pin, "rise_capacitance", where, scale),
                             capacitance(*pin, "fall_capacitance", where, scale)};
    }
  }
  if (capacitances.empty()) report::error(2364, "{} holds no input pin", libertyPath);
  return capacitances;
}

std::vector<double> sinkLoads(const Net& net, Edge edge, const PinCapacitances* library) {
  std::vector<double> loads;
  for (const Sink& sink : net.sinks) {
    if (!library) {
      if (!sink.load)
        report::fileError(2365, net.source, sink.line, "sink {} of net {} has no *L load, and no Liberty was read",
                          sink.pin, net.name);
      loads.push_back(*sink.load);
      continue;
    }
    if (sink.cell.empty() || sink.terminal.empty())
      report::fileError(2366, net.source, sink.line, "sink {} of net {} has no *D cell to look up in the Liberty",
                        sink.pin, net.name);
    const std::string& pin = sink.terminal;
    auto found = library->find(sink.cell + "/" + pin);
    if (found == library->end())
      report::fileError(2367, net.source, sink.line, "input pin {}/{} of sink {} is not in the Liberty", sink.cell, pin,
                        sink.pin);
    loads.push_back(edge == Edge::Rise ? found->second.rise : found->second.fall);
  }
  return loads;
}

}  // namespace wwd::parasitics
