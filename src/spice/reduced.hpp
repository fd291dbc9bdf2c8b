#pragma once

#include <string>
#include <vector>

namespace wwd::spice {

// A reduced net in real block-diagonal state form, in seconds, farads and
// siemens. Each state is a node with 1 F to ground. A block of one state has
// dx/dt = alpha x; a block of two has dx1/dt = alpha x1 + beta x2 and
// dx2/dt = -beta x1 + alpha x2, the pair of poles alpha +- j beta.
struct StateSpace {
  struct Block {
    int size = 1;
    double alpha = 0;  // 1/s
    double beta = 0;
  };

  std::string driverPort;
  std::vector<std::string> sinkPorts;
  double portCapacitance = 0;  // real capacitor at the driver port
  double portConductance = 0;  // G0 u, drawn from the driver port
  std::vector<Block> blocks;
  std::vector<double> input;               // per state, times the driver voltage
  std::vector<double> port;                // per state, current drawn from the driver port
  std::vector<std::vector<double>> sinks;  // [sink][state], sink voltage per state
  std::vector<double> direct;              // per sink, times the driver voltage

  int states() const;
};

// .subckt NAME with the driver port and the sink ports, after the comment
// lines given. A model whose sizes disagree or that holds an entry that is not
// finite is refused.
std::string reducedSubcircuit(const std::string& name, const StateSpace& model,
                              const std::vector<std::string>& comments);

}  // namespace wwd::spice
