#pragma once

#include <string>

#include "mna/mna.hpp"
#include "parasitics/loads.hpp"
#include "parasitics/net.hpp"
#include "parasitics/spef.hpp"

// header of a small SPEF in the given capacitance and resistance units
inline std::string spefHeader(const std::string& capacitance = "FF", const std::string& resistance = "OHM") {
  return "*SPEF \"IEEE 1481-1998\"\n"
         "*DESIGN \"unit\"\n"
         "*DIVIDER /\n"
         "*DELIMITER :\n"
         "*BUS_DELIMITER [ ]\n"
         "*T_UNIT 1 PS\n"
         "*C_UNIT 1 " + capacitance + "\n"
         "*R_UNIT 1 " + resistance + "\n"
         "*L_UNIT 1 HENRY\n\n";
}

// the 100 ohm, 20 fF, 200 ohm, 30 fF ladder with its sinks at both nodes; the
// header takes 10 lines, so *D_NET is line 11
inline std::string ladderSpef() {
  return spefHeader() +
         "*D_NET clk 50\n"
         "*CONN\n"
         "*I drv:X O *D sky130_fd_sc_hd__clkbuf_8\n"
         "*I f1:CLK I *L 0 *D sky130_fd_sc_hd__dfrtp_4\n"
         "*I f2:CLK I *L 0 *D sky130_fd_sc_hd__dfrtp_4\n"
         "*CAP\n"
         "1 f1:CLK 20\n"
         "2 f2:CLK 30\n"
         "*RES\n"
         "1 drv:X f1:CLK 100\n"
         "2 f1:CLK f2:CLK 200\n"
         "*END\n";
}

// one net of a SPEF text after the connectivity pass
inline wwd::parasitics::Net netOf(const std::string& text, double couplingFactor = 1.0) {
  wwd::parasitics::Spef spef = wwd::parasitics::parseSpef(text, "unit.spef");
  return wwd::parasitics::buildNet(spef, spef.nets.at(0), {couplingFactor});
}

// index of the node whose merged names hold name, -1 when none does
inline int nodeNamed(const wwd::parasitics::Net& net, const std::string& name) {
  for (int node = 0; node < net.nodes(); ++node) {
    const std::string& names = net.nodeNames[node];
    std::size_t at = names.find(name);
    while (at != std::string::npos) {
      bool start = at == 0 || names[at - 1] == '=';
      bool end = at + name.size() == names.size() || names[at + name.size()] == '=';
      if (start && end) return node;
      at = names.find(name, at + 1);
    }
  }
  return -1;
}

// a net with its own *L loads, stamped
struct Stamped {
  wwd::parasitics::Net net;
  wwd::mna::System system;
};

inline Stamped stamped(const std::string& text) {
  Stamped result{netOf(text), {}};
  result.system =
      wwd::mna::stamp(result.net, wwd::parasitics::sinkLoads(result.net, wwd::parasitics::Edge::Rise, nullptr));
  return result;
}
