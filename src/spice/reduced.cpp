#include "spice/reduced.hpp"

#include <cctype>
#include <cmath>
#include <regex>
#include <set>

#include "spice/pi.hpp"
#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::spice {

int StateSpace::states() const {
  int count = 0;
  for (const StateSpace::Block& block : blocks) count += block.size;
  return count;
}

namespace {

std::string number(double value) { return util::formatted(value, "%.17g"); }

std::string numbered(const std::string& prefix, int index) { return prefix + std::to_string(index); }

void requireFinite(const std::string& name, const std::string& what, double value) {
  if (!std::isfinite(value))
    report::error(1257, "reduced subcircuit {}: {} is {}, not a finite number", name, what, value);
}

}  // namespace

std::string reducedSubcircuit(const std::string& name, const StateSpace& model,
                              const std::vector<std::string>& comments) {
  const int states = model.states();
  const std::size_t sinks = model.sinkPorts.size();
  if (static_cast<int>(model.input.size()) != states || static_cast<int>(model.port.size()) != states ||
      model.sinks.size() != sinks || model.direct.size() != sinks)
    report::error(1256,
                  "reduced subcircuit {}: {} states with {} input and {} port entries, {} sink ports with {} rows "
                  "and {} direct terms",
                  name, states, model.input.size(), model.port.size(), sinks, model.sinks.size(), model.direct.size());
  for (std::size_t sink = 0; sink < sinks; ++sink)
    if (static_cast<int>(model.sinks[sink].size()) != states)
      report::error(1261, "reduced subcircuit {}: sink {} has {} entries for {} states", name, model.sinkPorts[sink],
                    model.sinks[sink].size(), states);
  for (const StateSpace::Block& block : model.blocks)
    if (block.size != 1 && block.size != 2)
      report::error(1258, "reduced subcircuit {}: a block of {} states", name, block.size);

  // SPICE names are case-insensitive
  std::set<std::string> ports{util::lowerCase(model.driverPort)};
  for (const std::string& port : model.sinkPorts)
    if (port.empty() || !ports.insert(util::lowerCase(port)).second)
      report::error(1259, "reduced subcircuit {}: port '{}' is empty or named twice", name, port);
  if (model.driverPort.empty()) report::error(1262, "reduced subcircuit {}: the driver port is empty", name);
  for (const std::string& port : ports)
    if (std::regex_match(port, std::regex("(state_[0-9]+|sum[0-9]+_[0-9]+)", std::regex::icase)))
      report::error(1260, "reduced subcircuit {}: port {} could be taken for an inner node (state_N or sumN_M)", name,
                    port);

  requireFinite(name, "the port capacitance", model.portCapacitance);
  requireFinite(name, "the port conductance", model.portConductance);
  for (const StateSpace::Block& block : model.blocks) {
    requireFinite(name, "a pole", block.alpha);
    requireFinite(name, "a pole", block.beta);
  }
  for (int state = 0; state < states; ++state) {
    requireFinite(name, "an input entry", model.input[state]);
    requireFinite(name, "a port entry", model.port[state]);
  }
  for (std::size_t sink = 0; sink < sinks; ++sink) {
    requireFinite(name, "a direct term", model.direct[sink]);
    for (double value : model.sinks[sink]) requireFinite(name, "a sink entry", value);
  }

  std::string text;
  for (const std::string& line : comments) text += "* " + line + "\n";
  text += ".subckt " + name + " " + model.driverPort;
  for (const std::string& port : model.sinkPorts) text += " " + port;
  text += "\n";

  // DRIVER PORT
  const std::string& drive = model.driverPort;
  if (model.portCapacitance != 0) text += "cport " + drive + " 0 " + number(model.portCapacitance) + "\n";
  if (model.portConductance != 0)
    text += "gport " + drive + " 0 " + drive + " 0 " + number(model.portConductance) + "\n";

  // STATES
  // Each G line injects its value times the controlling voltage into the
  // state node, so that 1 F there integrates the state equation.
  int state = 0;
  for (std::size_t index = 0; index < model.blocks.size(); ++index) {
    const StateSpace::Block& block = model.blocks[index];
    if (block.size == 1)
      text += "* state " + std::to_string(state + 1) + ", pole " + util::formatted(block.alpha, "%.6g") + "/s\n";
    else
      text += "* states " + std::to_string(state + 1) + " and " + std::to_string(state + 2) + ", poles " +
              util::formatted(block.alpha, "%.6g") + " +- j " + util::formatted(block.beta, "%.6g") + "/s\n";
    for (int k = 0; k < block.size; ++k) {
      std::string node = numbered("state_", state + k + 1);
      std::string id = std::to_string(state + k + 1);
      text += "c" + id + " " + node + " 0 1\n";
      text += "ga" + id + " 0 " + node + " " + node + " 0 " + number(block.alpha) + "\n";
      if (block.size == 2) {
        std::string other = numbered("state_", state + (1 - k) + 1);
        text += "gb" + id + " 0 " + node + " " + other + " 0 " + number(k == 0 ? block.beta : -block.beta) + "\n";
      }
      text += "gu" + id + " 0 " + node + " " + drive + " 0 " + number(model.input[state + k]) + "\n";
      text += "gy" + id + " " + drive + " 0 " + node + " 0 " + number(model.port[state + k]) + "\n";
    }
    state += block.size;
  }

  // SINK PORTS
  // A series chain of voltage-controlled voltage sources sums the states and
  // the direct term.
  for (std::size_t sink = 0; sink < sinks; ++sink) {
    std::string id = std::to_string(sink + 1);
    std::string from = model.sinkPorts[sink];
    for (int k = 0; k < states; ++k) {
      std::string to = "sum" + id + "_" + std::to_string(k + 1);
      text += "e" + id + "_" + std::to_string(k + 1) + " " + from + " " + to + " " + numbered("state_", k + 1) + " 0 " +
              number(model.sinks[sink][k]) + "\n";
      from = to;
    }
    text += "e" + id + "_d " + from + " 0 " + drive + " 0 " + number(model.direct[sink]) + "\n";
  }
  text += ".ends " + name + "\n";
  return text;
}

}  // namespace wwd::spice
