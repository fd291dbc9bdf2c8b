#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "liberty/model.hpp"
#include "spice/runner.hpp"

namespace wwd::spice {

struct NetReferenceSetup {
  std::string name;                        // run name and run folder name
  std::filesystem::path netlist;           // written by a case generator or tcl/ref/spef_to_spice.tcl
  std::string subcircuit;
  std::string driverPin;                   // SPEF pin names of the * pins: line
  std::vector<std::string> sinkPins;
  std::vector<double> riseLoads, fallLoads;  // farads per sinkPins entry
  std::vector<double> slews;               // Liberty slews in seconds, 0 = step
  liberty::Header thresholds;
  double couplingFactor = 1.0;
  std::filesystem::path deckDir;           // empty: WWD_SOURCE_DIR/decks/ref
  double stopScale = 1.0;                  // studies of the transient rule only
  double maxStepScale = 1.0;
};

struct SinkReference {
  std::vector<double> riseDelay, riseSlew, fallDelay, fallSlew;  // seconds, one per slew in setup order
};

struct NetReference {
  std::string name;
  std::string key;
  bool fromCache = false;
  std::vector<SinkReference> sinks;        // sinkPins order
};

// What the deck needs from one .subckt of a reference netlist
struct NetSubcircuit {
  std::vector<std::string> pins;           // of the * pins: line
  std::vector<std::string> ports;          // of the .subckt line, same order
  double resistance = 0;                   // ohm, sum of every R element
  double capacitance = 0;                  // farad, sum of every C element, {k*V} taken at the given k
  bool couplingParameter = false;          // the .subckt line declares k

  struct Branch {
    std::string from;
    std::string to;
    double ohms = 0;  // 0 for a 0 V tie
  };
  std::vector<Branch> branches;

  // the largest, over the nodes joined to port by branches, of the least
  // resistance of a path from port to that node
  double widestPath(const std::string& port) const;
};

NetSubcircuit readNetSubcircuit(const std::filesystem::path& netlist, const std::string& subcircuit,
                                double couplingFactor);

// the one subcircuit of a netlist whose * pins: line starts with the driver pin
std::string subcircuitDrivenBy(const std::filesystem::path& netlist, const std::string& driverPin);

// Transient of one slew. The bound is the widest path resistance from the
// driver port times total C with the larger of the rise and fall load sums,
// which no Elmore delay of a net of grounded capacitors exceeds.
struct SlewWindow {
  double slew = 0;
  double riseRamp = 0;                     // full swing times of the driver ramps
  double fallRamp = 0;
  double stop = 0;
  double maxStep = 0;
};

double timeConstantBound(const NetReferenceSetup& setup, const NetSubcircuit& subcircuit);
std::vector<SlewWindow> slewWindows(const NetReferenceSetup& setup, double timeConstantBound);

// full swing time of the ramp that stands for slew 0, the step
constexpr double kStepRamp = 2e-15;

// One run per net, printing slew once and four figures per sink for every slew
RunRequest netReferenceRequest(const NetReferenceSetup& setup);
NetReference parseNetReference(const NetReferenceSetup& setup, const RunResult& result);

}  // namespace wwd::spice
