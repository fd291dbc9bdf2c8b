#include "spice/netdeck.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include "spice/deck.hpp"
#include "util/files.hpp"
#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::spice {

namespace fs = std::filesystem;

namespace {

// The step response of a node of an RC net with grounded capacitors rises
// like a distribution function whose mean is the node's Elmore delay, so by
// Markov's inequality 1 - v(t) <= bound / (t - ramp) after the ramp. Every
// threshold f is therefore crossed by ramp + bound / (1 - f), and the stop
// time is a quarter later. A net without resistance or capacitance has a
// zero bound and follows its driver, so its stop is 1.25 ramps.
const double kStopMargin = 1.25;
const double kStepsPerWindow = 300;   // maximum step is (ramp + bound) / 300

std::vector<std::string> words(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> result;
  for (std::string word; in >> word;) result.push_back(word);
  return result;
}

std::string joined(const std::vector<std::string>& items) {
  std::string text;
  for (const std::string& item : items) text += (text.empty() ? "" : " ") + item;
  return text;
}

// VALUES

// A plain decimal with an optional exponent, then an optional scale factor,
// then letters that SPICE ignores (1.2fF, 100ohm). Hex, inf and nan are refused.
std::optional<double> spiceNumber(const std::string& text) {
  std::size_t at = 0;
  if (at < text.size() && (text[at] == '+' || text[at] == '-')) ++at;
  std::size_t digits = 0;
  while (at < text.size() && std::isdigit((unsigned char)text[at])) ++at, ++digits;
  if (at < text.size() && text[at] == '.') {
    ++at;
    while (at < text.size() && std::isdigit((unsigned char)text[at])) ++at, ++digits;
  }
  if (digits == 0) return std::nullopt;
  if (at < text.size() && (text[at] == 'e' || text[at] == 'E')) {
    std::size_t exponent = at + 1;
    if (exponent < text.size() && (text[exponent] == '+' || text[exponent] == '-')) ++exponent;
    if (exponent >= text.size() || !std::isdigit((unsigned char)text[exponent])) return std::nullopt;
    at = exponent;
    while (at < text.size() && std::isdigit((unsigned char)text[at])) ++at;
  }
  double value = std::strtod(text.substr(0, at).c_str(), nullptr);

  std::string rest = util::lowerCase(text.substr(at));
  double scale = 1;
  if (rest.rfind("meg", 0) == 0) {
    scale = 1e6;
    rest.erase(0, 3);
  } else if (rest.rfind("mil", 0) == 0) {
    scale = 25.4e-6;
    rest.erase(0, 3);
  } else if (!rest.empty()) {
    static const std::map<char, double> factors = {{'t', 1e12}, {'g', 1e9},   {'k', 1e3},   {'m', 1e-3},
                                                   {'u', 1e-6}, {'n', 1e-9},  {'p', 1e-12}, {'f', 1e-15},
                                                   {'a', 1e-18}};
    auto factor = factors.find(rest[0]);
    if (factor != factors.end()) {
      scale = factor->second;
      rest.erase(0, 1);
    }
  }
  for (char c : rest)
    if (!std::isalpha((unsigned char)c)) return std::nullopt;
  value *= scale;
  if (!std::isfinite(value)) return std::nullopt;
  return value;
}

// a number, or {k*NUMBER} at the given coupling factor
std::optional<double> elementValue(const std::string& text, double couplingFactor) {
  if (text.size() < 2 || text.front() != '{' || text.back() != '}') return spiceNumber(text);
  std::string inner = util::lowerCase(util::trim(text.substr(1, text.size() - 2)));
  if (inner.rfind("k*", 0) != 0) return std::nullopt;
  std::optional<double> value = spiceNumber(util::trim(inner.substr(2)));
  if (!value) return std::nullopt;
  return couplingFactor * *value;
}

// CHECKS

void checkFraction(const std::string& net, const char* what, double value) {
  if (!(value > 0 && value < 1))
    report::error(1239, "net {}: threshold {} is {}, which is not between 0 and 1", net, what, value);
}

void checkThresholds(const NetReferenceSetup& setup) {
  const liberty::Header& header = setup.thresholds;
  checkFraction(setup.name, "input_threshold_pct_rise", header.inputThresholdRise);
  checkFraction(setup.name, "input_threshold_pct_fall", header.inputThresholdFall);
  checkFraction(setup.name, "output_threshold_pct_rise", header.outputThresholdRise);
  checkFraction(setup.name, "output_threshold_pct_fall", header.outputThresholdFall);
  checkFraction(setup.name, "slew_lower_threshold_pct_rise", header.slewLowerRise);
  checkFraction(setup.name, "slew_lower_threshold_pct_fall", header.slewLowerFall);
  checkFraction(setup.name, "slew_upper_threshold_pct_rise", header.slewUpperRise);
  checkFraction(setup.name, "slew_upper_threshold_pct_fall", header.slewUpperFall);
  if (header.slewLowerRise >= header.slewUpperRise || header.slewLowerFall >= header.slewUpperFall)
    report::error(1240, "net {}: slew thresholds rise {} to {} and fall {} to {} must have the lower below the upper",
                  setup.name, header.slewLowerRise, header.slewUpperRise, header.slewLowerFall, header.slewUpperFall);
  if (!(header.slewDerate > 0) || !std::isfinite(header.slewDerate))
    report::error(1241, "net {}: slew derate {} must be a positive number", setup.name, header.slewDerate);
}

void checkLoads(const NetReferenceSetup& setup, const std::vector<double>& loads, const char* side) {
  if (loads.size() != setup.sinkPins.size())
    report::error(1229, "net {}: {} {} loads for {} sink pins", setup.name, loads.size(), side,
                  setup.sinkPins.size());
  for (std::size_t i = 0; i < loads.size(); ++i)
    if (!(loads[i] >= 0) || !std::isfinite(loads[i]))
      report::error(1230, "net {}: {} load {} of sink {} is negative or not finite", setup.name, side, loads[i],
                    setup.sinkPins[i]);
}

std::size_t portOf(const NetSubcircuit& subcircuit, const std::string& pin) {
  auto found = std::find(subcircuit.pins.begin(), subcircuit.pins.end(), pin);
  return std::size_t(found - subcircuit.pins.begin());
}

// Every check of a setup that needs no file, then the subcircuit
NetSubcircuit checkedSetup(const NetReferenceSetup& setup) {
  if (setup.sinkPins.empty()) report::error(1228, "net {}: no sink pins to measure", setup.name);
  checkLoads(setup, setup.riseLoads, "rise");
  checkLoads(setup, setup.fallLoads, "fall");
  if (setup.slews.empty()) report::error(1231, "net {}: no slews", setup.name);
  for (double slew : setup.slews)
    if (!(slew >= 0) || !std::isfinite(slew))
      report::error(1232, "net {}: slew {} is negative or not finite", setup.name, slew);
  if (!(setup.couplingFactor >= 0) || !std::isfinite(setup.couplingFactor))
    report::error(1238, "net {}: coupling factor {} is negative or not finite", setup.name, setup.couplingFactor);
  if (!(setup.stopScale > 0) || !(setup.maxStepScale > 0))
    report::error(1247, "net {}: stop scale {} and maximum step scale {} must be positive", setup.name,
                  setup.stopScale, setup.maxStepScale);
  checkThresholds(setup);

  NetSubcircuit subcircuit = readNetSubcircuit(setup.netlist, setup.subcircuit, setup.couplingFactor);
  if (portOf(subcircuit, setup.driverPin) == subcircuit.pins.size())
    report::error(1224, "net {}: driver pin {} is not among the pins {} of subcircuit {}", setup.name,
                  setup.driverPin, joined(subcircuit.pins), setup.subcircuit);
  std::set<std::string> seen;
  for (const std::string& sink : setup.sinkPins) {
    if (portOf(subcircuit, sink) == subcircuit.pins.size())
      report::error(1225, "net {}: sink pin {} is not among the pins {} of subcircuit {}", setup.name, sink,
                    joined(subcircuit.pins), setup.subcircuit);
    if (sink == setup.driverPin) report::error(1226, "net {}: sink pin {} is the driver pin", setup.name, sink);
    if (!seen.insert(sink).second) report::error(1227, "net {}: sink pin {} is listed twice", setup.name, sink);
  }
  return subcircuit;
}

fs::path deckFolder(const NetReferenceSetup& setup) {
  return setup.deckDir.empty() ? fs::path(WWD_SOURCE_DIR) / "decks" / "ref" : setup.deckDir;
}

std::string printedName(const char* quantity, std::size_t sink) { return quantity + std::to_string(sink); }

}  // namespace

// The transfer resistance from any node to node i is at most the effective
// resistance of i, which is at most the least path resistance to i, so the
// Elmore delay of i is at most that path times the whole capacitance.
double timeConstantBound(const NetReferenceSetup& setup, const NetSubcircuit& subcircuit) {
  double riseLoad = 0;
  double fallLoad = 0;
  for (double load : setup.riseLoads) riseLoad += load;
  for (double load : setup.fallLoads) fallLoad += load;
  std::string driverPort = subcircuit.ports[portOf(subcircuit, setup.driverPin)];
  return subcircuit.widestPath(driverPort) * (subcircuit.capacitance + std::max(riseLoad, fallLoad));
}

// SUBCIRCUIT

double NetSubcircuit::widestPath(const std::string& port) const {
  std::map<std::string, std::vector<std::pair<std::string, double>>> links;
  for (const Branch& branch : branches) {
    links[util::lowerCase(branch.from)].push_back({util::lowerCase(branch.to), branch.ohms});
    links[util::lowerCase(branch.to)].push_back({util::lowerCase(branch.from), branch.ohms});
  }

  // Dijkstra from the port
  std::map<std::string, double> least;
  std::set<std::pair<double, std::string>> open{{0.0, util::lowerCase(port)}};
  least[util::lowerCase(port)] = 0;
  double widest = 0;
  while (!open.empty()) {
    auto [distance, node] = *open.begin();
    open.erase(open.begin());
    widest = std::max(widest, distance);
    for (const auto& [other, ohms] : links[node]) {
      auto known = least.find(other);
      if (known != least.end() && known->second <= distance + ohms) continue;
      if (known != least.end()) open.erase({known->second, other});
      least[other] = distance + ohms;
      open.insert({distance + ohms, other});
    }
  }
  return widest;
}

namespace {

std::vector<std::string> netlistLines(const fs::path& netlist) {
  if (!fs::is_regular_file(netlist))
    report::error(1220, "reference netlist {} is missing or not a file", netlist.string());
  std::vector<std::string> lines;
  std::istringstream in(util::readFile(netlist.string(), "reference netlist"));
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  return lines;
}

// pins of the * pins: line above a .subckt line, blank lines between allowed
std::optional<std::vector<std::string>> pinsAbove(const std::vector<std::string>& lines, std::size_t definition) {
  std::size_t above = definition;
  while (above > 0 && util::trim(lines[above - 1]).empty()) --above;
  std::string pinsLine = above > 0 ? util::trim(lines[above - 1]) : std::string();
  std::size_t colon = pinsLine.find(':');
  if (pinsLine.empty() || pinsLine[0] != '*' || colon == std::string::npos ||
      util::lowerCase(util::trim(pinsLine.substr(1, colon - 1))) != "pins")
    return std::nullopt;
  return words(pinsLine.substr(colon + 1));
}

}  // namespace

std::string subcircuitDrivenBy(const fs::path& netlist, const std::string& driverPin) {
  std::vector<std::string> lines = netlistLines(netlist);
  std::string found;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    std::vector<std::string> tokens = words(lines[i]);
    if (tokens.size() < 2 || util::lowerCase(tokens[0]) != ".subckt") continue;
    std::optional<std::vector<std::string>> pins = pinsAbove(lines, i);
    if (!pins || pins->empty() || pins->front() != driverPin) continue;
    if (!found.empty())
      report::fileError(1250, netlist.string(), int(i + 1), "subcircuits {} and {} are both driven from pin {}", found,
                        tokens[1], driverPin);
    found = tokens[1];
  }
  if (found.empty())
    report::error(1249, "reference netlist {} has no subcircuit driven from pin {}", netlist.string(), driverPin);
  return found;
}

NetSubcircuit readNetSubcircuit(const fs::path& netlist, const std::string& subcircuit, double couplingFactor) {
  std::string file = netlist.string();
  std::vector<std::string> lines = netlistLines(netlist);

  // .subckt line and the * pins: line above it
  std::string wanted = util::lowerCase(subcircuit);
  std::size_t definition = lines.size();
  for (std::size_t i = 0; i < lines.size(); ++i) {
    std::vector<std::string> tokens = words(lines[i]);
    if (tokens.size() < 2 || util::lowerCase(tokens[0]) != ".subckt" || util::lowerCase(tokens[1]) != wanted) continue;
    if (definition != lines.size())
      report::fileError(1246, file, int(i + 1), "subcircuit {} is defined again, first at line {}", subcircuit,
                        definition + 1);
    definition = i;
  }
  if (definition == lines.size()) report::error(1221, "reference netlist {} has no subcircuit {}", file, subcircuit);
  int definitionLine = int(definition + 1);

  NetSubcircuit result;
  std::vector<std::string> tokens = words(lines[definition]);
  for (std::size_t t = 2; t < tokens.size(); ++t) {
    std::string token = util::lowerCase(tokens[t]);
    if (token.rfind("k=", 0) == 0) result.couplingParameter = true;
    if (token.find('=') == std::string::npos && token != "params:") result.ports.push_back(tokens[t]);
  }

  std::optional<std::vector<std::string>> pins = pinsAbove(lines, definition);
  if (!pins) report::fileError(1222, file, definitionLine, "subcircuit {} has no * pins: line above it", subcircuit);
  result.pins = *pins;
  if (result.pins.size() != result.ports.size())
    report::fileError(1223, file, definitionLine, "subcircuit {} has {} ports, but its * pins: line names {} pins",
                      subcircuit, result.ports.size(), result.pins.size());

  // ELEMENTS
  for (std::size_t i = definition + 1; i < lines.size(); ++i) {
    int lineNumber = int(i + 1);
    std::string line = util::trim(lines[i]);
    if (line.empty() || line[0] == '*') continue;
    std::vector<std::string> fields = words(line);
    std::string kind = util::lowerCase(fields[0]);
    if (kind == ".ends") return result;
    if (kind[0] == '.' || kind[0] == '+' || fields.size() != 4)
      report::fileError(1237, file, lineNumber, "'{}' is not an element line of name, two nodes and a value", line);
    if (kind[0] != 'r' && kind[0] != 'c' && kind[0] != 'v')
      report::fileError(1235, file, lineNumber, "element {} is not a resistor, capacitor or 0 V source", fields[0]);

    std::optional<double> value = elementValue(fields[3], couplingFactor);
    if (!value) report::fileError(1233, file, lineNumber, "value '{}' of {} does not parse", fields[3], fields[0]);
    if (kind[0] == 'r') {
      if (!(*value > 0)) report::fileError(1234, file, lineNumber, "resistor {} is {} ohm, not positive", fields[0], *value);
      result.resistance += *value;
      result.branches.push_back({fields[1], fields[2], *value});
    } else if (kind[0] == 'c') {
      if (*value < 0) report::fileError(1242, file, lineNumber, "capacitor {} is {} F, negative", fields[0], *value);
      result.capacitance += *value;
    } else if (*value != 0) {
      report::fileError(1248, file, lineNumber, "source {} is {} V, but a net may hold only 0 V ties", fields[0],
                        *value);
    } else {
      result.branches.push_back({fields[1], fields[2], 0.0});
    }
  }
  report::fileError(1236, file, definitionLine, "subcircuit {} has no .ends", subcircuit);
}

// TRANSIENT RULE

std::vector<SlewWindow> slewWindows(const NetReferenceSetup& setup, double timeConstantBound) {
  const liberty::Header& header = setup.thresholds;
  double highest = std::max({header.inputThresholdRise, header.slewUpperRise, 1 - header.inputThresholdFall,
                             1 - header.slewLowerFall});
  std::vector<SlewWindow> windows;
  for (double slew : setup.slews) {
    SlewWindow window;
    window.slew = slew;
    window.riseRamp = slew > 0 ? header.rampTime(slew, true) : kStepRamp;
    window.fallRamp = slew > 0 ? header.rampTime(slew, false) : kStepRamp;
    double ramp = std::max(window.riseRamp, window.fallRamp);
    window.stop = setup.stopScale * kStopMargin * (ramp + timeConstantBound / (1 - highest));
    window.maxStep = setup.maxStepScale * (ramp + timeConstantBound) / kStepsPerWindow;
    windows.push_back(window);
  }
  return windows;
}

// DECK

RunRequest netReferenceRequest(const NetReferenceSetup& setup) {
  NetSubcircuit subcircuit = checkedSetup(setup);
  std::vector<SlewWindow> windows = slewWindows(setup, timeConstantBound(setup, subcircuit));
  const liberty::Header& header = setup.thresholds;
  fs::path folder = deckFolder(setup);
  std::string loadTemplate = readTemplate((folder / "sink_load.sp").string());
  std::string measureTemplate = readTemplate((folder / "sink_measure.sp").string());

  RunRequest request;
  request.name = setup.name;
  request.label = "reference " + setup.name;
  request.iterations = int(setup.slews.size());
  request.expected.push_back("slew");

  std::string risePorts;
  std::string fallPorts;
  for (std::size_t port = 0; port < subcircuit.ports.size(); ++port) {
    risePorts += (port ? " rise_" : "rise_") + std::to_string(port);
    fallPorts += (port ? " fall_" : "fall_") + std::to_string(port);
  }
  std::string driver = std::to_string(portOf(subcircuit, setup.driverPin));

  // SINKS
  std::string loads;
  std::string measures;
  for (std::size_t sink = 0; sink < setup.sinkPins.size(); ++sink) {
    std::map<std::string, std::string> values = {{"sink", std::to_string(sink)},
                                                 {"pin", setup.sinkPins[sink]},
                                                 {"port", std::to_string(portOf(subcircuit, setup.sinkPins[sink]))},
                                                 {"driver", driver},
                                                 {"rise_load", util::formatted(setup.riseLoads[sink], "%.9g")},
                                                 {"fall_load", util::formatted(setup.fallLoads[sink], "%.9g")},
                                                 {"driver_rise", util::formatted(header.outputThresholdRise, "%.9g")},
                                                 {"driver_fall", util::formatted(header.outputThresholdFall, "%.9g")},
                                                 {"sink_rise", util::formatted(header.inputThresholdRise, "%.9g")},
                                                 {"sink_fall", util::formatted(header.inputThresholdFall, "%.9g")},
                                                 {"lower_rise", util::formatted(header.slewLowerRise, "%.9g")},
                                                 {"upper_rise", util::formatted(header.slewUpperRise, "%.9g")},
                                                 {"lower_fall", util::formatted(header.slewLowerFall, "%.9g")},
                                                 {"upper_fall", util::formatted(header.slewUpperFall, "%.9g")},
                                                 {"derate", util::formatted(header.slewDerate, "%.9g")}};
    loads += fillTemplate(loadTemplate, values, "sink_load.sp");
    measures += fillTemplate(measureTemplate, values, "sink_measure.sp");
    for (const char* quantity : {"rise_delay_", "rise_slew_", "fall_delay_", "fall_slew_"})
      request.expected.push_back(printedName(quantity, sink));
  }
  if (!loads.empty() && loads.back() == '\n') loads.pop_back();
  if (!measures.empty() && measures.back() == '\n') measures.pop_back();

  // SLEWS
  std::string slews, riseRamps, fallRamps, stops, maxSteps;
  for (const SlewWindow& window : windows) {
    slews += " " + util::formatted(window.slew, "%.9g");
    riseRamps += " " + util::formatted(window.riseRamp, "%.9g");
    fallRamps += " " + util::formatted(window.fallRamp, "%.9g");
    stops += " " + util::formatted(window.stop, "%.9g");
    maxSteps += " " + util::formatted(window.maxStep, "%.9g");
  }

  request.deck = fillTemplate(
      readTemplate((folder / "net.sp").string()),
      {{"name", setup.name},
       {"netlist", fs::absolute(setup.netlist).lexically_normal().string()},
       {"subcircuit", setup.subcircuit},
       {"parameters", subcircuit.couplingParameter ? " k=" + util::formatted(setup.couplingFactor, "%.9g") : ""},
       {"driver", driver},
       {"rise_ports", risePorts},
       {"fall_ports", fallPorts},
       {"loads", loads},
       {"step_ramp", util::formatted(kStepRamp, "%.9g")},
       {"slews", util::trim(slews)},
       {"rise_ramps", util::trim(riseRamps)},
       {"fall_ramps", util::trim(fallRamps)},
       {"stops", util::trim(stops)},
       {"max_steps", util::trim(maxSteps)},
       {"measures", measures}},
      "net.sp");
  return request;
}

// RESULTS

NetReference parseNetReference(const NetReferenceSetup& setup, const RunResult& result) {
  if (result.name != setup.name)
    report::error(1243, "run {} is not the reference run of net {}", result.name, setup.name);
  std::size_t count = setup.slews.size();
  auto column = [&](const std::string& name) -> const std::vector<double>& {
    auto found = result.values.find(name);
    std::size_t printed = found == result.values.end() ? 0 : found->second.size();
    if (printed != count)
      report::error(1244, "run {}: {} is printed {} times, {} expected, one per slew", result.name, name, printed,
                    count);
    return found->second;
  };

  // the slews come back in the order they were run
  const std::vector<double>& slews = column("slew");
  for (std::size_t i = 0; i < count; ++i)
    if (slews[i] != std::strtod(util::formatted(setup.slews[i], "%.9g").c_str(), nullptr))
      report::error(1245, "run {}: slew {} was run as {}", result.name, util::formatted(setup.slews[i], "%.9g"),
                    slews[i]);

  NetReference reference;
  reference.name = setup.name;
  reference.key = result.key;
  reference.fromCache = result.fromCache;
  for (std::size_t sink = 0; sink < setup.sinkPins.size(); ++sink) {
    SinkReference figures;
    figures.riseDelay = column(printedName("rise_delay_", sink));
    figures.riseSlew = column(printedName("rise_slew_", sink));
    figures.fallDelay = column(printedName("fall_delay_", sink));
    figures.fallSlew = column(printedName("fall_slew_", sink));
    reference.sinks.push_back(std::move(figures));
  }
  return reference;
}

}  // namespace wwd::spice
