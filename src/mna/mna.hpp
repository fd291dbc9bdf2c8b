#pragma once

#include <Eigen/SparseCore>
#include <vector>

#include "parasitics/net.hpp"

namespace wwd::mna {

using Matrix = Eigen::SparseMatrix<double>;

// (G + sC) x = B u for one net, with the driver pin as a voltage source. The
// unknowns are the node voltages and, last, the current i from the driver node
// into the source, so B = [0; -1] and B'x = -i is the current into the net.
struct System {
  int nodes = 0;  // n; the matrices are n + 1 square
  Matrix G;
  Matrix C;
  Matrix B;  // n + 1 by 1
  Matrix L;  // n + 1 by sinks, one column selecting each sink node

  // Only for a net with islands: one KCL row of each island replaced by the
  // sum of the island's rows of C, scaled to the island's conductances, with
  // that row of C cleared. Its right side stays zero, and the true solution
  // satisfies it at every s.
  Matrix balancedG;
  Matrix balancedC;
  std::vector<int> balanceRows;

  bool singular() const { return !balanceRows.empty(); }
};

// sinkLoads holds one receiver capacitance in farads per sink of the net
System stamp(const parasitics::Net& net, const std::vector<double>& sinkLoads);

// Branches of the net as stamped: resistors, and capacitors to ground (to = -1)
// or between two nodes, values in siemens and farads.
struct Incidence {
  struct Branch {
    int from = 0;
    int to = -1;
    double value = 0;
  };
  int unknowns = 0;
  std::vector<Branch> conductances;
  std::vector<Branch> capacitances;
};

// the same net and loads as stamp
Incidence incidence(const parasitics::Net& net, const std::vector<double>& sinkLoads);

}  // namespace wwd::mna
