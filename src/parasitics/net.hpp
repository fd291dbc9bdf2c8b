#pragma once

#include <optional>
#include <string>
#include <vector>

#include "parasitics/spef.hpp"

namespace wwd::parasitics {

struct NetOptions {
  double couplingFactor = 1.0;  // grounded coupling to other nets is scaled by this, 0 to 2
};

// resistors below this join their nodes before stamping
constexpr double mergeBelowOhms = 1e-3;

struct Sink {
  std::string pin;             // u1:CLK
  std::string terminal;        // CLK, empty for a port
  std::string cell;            // *D of the pin, empty when absent
  std::optional<double> load;  // *L of the pin, farads
  int node = 0;
  int line = 0;
};

struct Branch {
  int from = 0;
  int to = 0;
  double ohms = 0;
};

struct NodeCoupling {
  int from = 0;
  int to = 0;
  double farads = 0;
};

// totals of the net as read, before merging, dropping and the star-mesh transform
struct NetTotals {
  double resistance = 0;
  double ground = 0;
  double coupling = 0;  // to other nets, before the coupling factor
  double sameNet = 0;
  int resistors = 0;
  int capacitors = 0;
  int nodes = 0;
};

// One net after the connectivity pass, ready for stamping. Node 0 is the
// driver node, the nodes joined to it by resistors follow, and the nodes of
// kept pinless islands come last.
struct Net {
  std::string name;
  std::string source;
  int line = 0;
  std::string driverPin;
  std::string driverCell;
  double couplingFactor = 1.0;

  std::vector<std::string> nodeNames;  // the names merged into each node, joined by '='
  std::vector<Branch> resistors;
  std::vector<double> groundCapacitance;  // per node: ground, grounded coupling and star-mesh shares
  std::vector<NodeCoupling> couplings;    // same-net coupling between two nodes
  std::vector<Sink> sinks;
  std::vector<std::vector<int>> islands;  // resistive pinless parts held by capacitors alone

  bool lumped = false;  // no resistors: one node
  bool mesh = false;    // resistor loops after merging
  int mergedNodes = 0;  // nodes removed by merges below mergeBelowOhms
  NetTotals read;
  std::vector<std::string> notes;

  int nodes() const { return static_cast<int>(nodeNames.size()); }
  bool singular() const { return !islands.empty(); }
};

// Connectivity pass of one net. A pin without a resistive path to the driver
// is an error; pinless parts are dropped, star-meshed or kept as islands.
Net buildNet(const Spef& spef, const SpefNet& net, const NetOptions& options = {});
std::vector<Net> buildNets(const Spef& spef, const NetOptions& options = {});

}  // namespace wwd::parasitics
