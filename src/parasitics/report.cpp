#include "parasitics/report.hpp"

#include <cstdio>
#include <numeric>

#include "util/text.hpp"

namespace wwd::parasitics {

namespace {

std::string femtofarads(double farads) { return util::formatted(farads * 1e15, "%.6g") + " fF"; }

}  // namespace

std::string netReport(const Net& net, const PinCapacitances* library) {
  std::string out;
  auto line = [&](const std::string& text) { out += text + "\n"; };

  double stampedGround = std::accumulate(net.groundCapacitance.begin(), net.groundCapacitance.end(), 0.0);
  double stampedCoupling = 0;
  for (const NodeCoupling& coupling : net.couplings) stampedCoupling += coupling.farads;

  std::string shape = net.lumped ? "lumped, one node with no wire delay" : net.mesh ? "mesh, resistor loops" : "tree";
  if (net.singular())
    shape +=
        ", G singular with " + std::to_string(net.islands.size()) + " island" + (net.islands.size() > 1 ? "s" : "");

  line("Net " + net.name + " (" + net.source + " line " + std::to_string(net.line) + ")");
  line(" Driver pin: " + net.driverPin + (net.driverCell.empty() ? "" : " (" + net.driverCell + ")"));
  line(" Shape: " + shape);
  line(" Nodes: " + std::to_string(net.read.nodes) + " read, " + std::to_string(net.nodes()) + " stamped, " +
       std::to_string(net.mergedNodes) + " merged below 1 mohm");
  line(" Resistors: " + std::to_string(net.read.resistors) + " read, total " +
       util::formatted(net.read.resistance, "%.6g") + " ohm");
  line(" Ground capacitance: " + femtofarads(net.read.ground));
  line(" Coupling to other nets: " + femtofarads(net.read.coupling) +
       ", grounded with k = " + util::formatted(net.couplingFactor, "%.6g"));
  line(" Same-net coupling: " + femtofarads(net.read.sameNet));
  line(" Total capacitance: " + femtofarads(net.read.ground + net.read.coupling + net.read.sameNet));
  line(" Stamped: " + femtofarads(stampedGround) + " to ground, " + femtofarads(stampedCoupling) + " between nodes");

  line("Sinks");
  for (const Sink& sink : net.sinks) {
    std::string text = " " + sink.pin + "  node " + std::to_string(sink.node);
    if (!sink.cell.empty()) text += "  " + sink.cell;
    if (sink.load) text += "  *L " + femtofarads(*sink.load);
    if (library && !sink.cell.empty()) {
      auto found = library->find(sink.cell + "/" + sink.terminal);
      text += found == library->end()
                  ? "  not in the Liberty"
                  : "  Liberty rise " + femtofarads(found->second.rise) + " fall " + femtofarads(found->second.fall);
    }
    line(text);
  }

  if (!net.notes.empty()) {
    line("Notes");
    for (const std::string& note : net.notes) line(" " + note);
  }
  return out;
}

}  // namespace wwd::parasitics
