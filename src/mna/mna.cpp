#include "mna/mna.hpp"

#include <algorithm>
#include <cmath>

#include "util/reporter.hpp"

namespace wwd::mna {

namespace {

using Triplets = std::vector<Eigen::Triplet<double>>;

Matrix assemble(int rows, int columns, const Triplets& entries) {
  Matrix matrix(rows, columns);
  matrix.setFromTriplets(entries.begin(), entries.end());
  matrix.makeCompressed();
  return matrix;
}

void conductance(Triplets& entries, int from, int to, double value) {
  entries.emplace_back(from, from, value);
  entries.emplace_back(to, to, value);
  entries.emplace_back(from, to, -value);
  entries.emplace_back(to, from, -value);
}

}  // namespace

System stamp(const parasitics::Net& net, const std::vector<double>& sinkLoads) {
  if (sinkLoads.size() != net.sinks.size())
    report::error(2500, "net {} has {} sinks but {} sink loads were given", net.name, net.sinks.size(),
                  sinkLoads.size());
  for (std::size_t k = 0; k < sinkLoads.size(); ++k)
    if (!std::isfinite(sinkLoads[k]) || sinkLoads[k] < 0)
      report::error(2501, "load {} of sink {} of net {} is negative or not finite", sinkLoads[k], net.sinks[k].pin,
                    net.name);

  System system;
  const int n = net.nodes();
  const int size = n + 1;
  system.nodes = n;

  // G = [Gn e; -e' 0]
  Triplets g;
  for (const parasitics::Branch& branch : net.resistors) conductance(g, branch.from, branch.to, 1.0 / branch.ohms);
  g.emplace_back(0, n, 1.0);
  g.emplace_back(n, 0, -1.0);

  // C = [Cn 0; 0 0]
  Triplets c;
  for (int node = 0; node < n; ++node)
    if (net.groundCapacitance[node] != 0) c.emplace_back(node, node, net.groundCapacitance[node]);
  for (const parasitics::NodeCoupling& coupling : net.couplings)
    conductance(c, coupling.from, coupling.to, coupling.farads);
  for (std::size_t k = 0; k < net.sinks.size(); ++k)
    if (sinkLoads[k] != 0) c.emplace_back(net.sinks[k].node, net.sinks[k].node, sinkLoads[k]);

  system.G = assemble(size, size, g);
  system.C = assemble(size, size, c);
  system.B = assemble(size, 1, {{n, 0, -1.0}});

  Triplets l;
  for (std::size_t k = 0; k < net.sinks.size(); ++k) l.emplace_back(net.sinks[k].node, static_cast<int>(k), 1.0);
  system.L = assemble(size, static_cast<int>(net.sinks.size()), l);

  // CHARGE BALANCE OF EACH ISLAND
  if (!net.islands.empty()) {
    std::vector<int> islandOf(size, -1);
    for (std::size_t island = 0; island < net.islands.size(); ++island) {
      for (int node : net.islands[island]) islandOf[node] = static_cast<int>(island);
      system.balanceRows.push_back(net.islands[island].front());
    }
    std::vector<bool> balanceRow(size, false);
    for (int row : system.balanceRows) balanceRow[row] = true;

    // The balance row is in farads and the other rows in siemens, so it is
    // scaled to the largest conductance of its island. Without that, a pivot
    // of 1e-15 against island links of 1 kS reads as rank loss to a pivoting LU.
    // The right side is zero, so the scale does not change the solution.
    std::vector<double> largestConductance(net.islands.size(), 0.0);
    for (const auto& entry : g)
      if (islandOf[entry.row()] >= 0)
        largestConductance[islandOf[entry.row()]] =
            std::max(largestConductance[islandOf[entry.row()]], std::abs(entry.value()));
    std::vector<Eigen::VectorXd> chargeRows(net.islands.size(), Eigen::VectorXd::Zero(size));
    for (int column = 0; column < size; ++column)
      for (Matrix::InnerIterator entry(system.C, column); entry; ++entry)
        if (islandOf[entry.row()] >= 0) chargeRows[islandOf[entry.row()]](column) += entry.value();

    Triplets balancedG;
    for (const auto& entry : g)
      if (!balanceRow[entry.row()]) balancedG.push_back(entry);
    for (std::size_t island = 0; island < net.islands.size(); ++island) {
      double largestCharge = chargeRows[island].cwiseAbs().maxCoeff();
      if (largestCharge == 0)
        report::error(2502, "island at node {} of net {} holds no capacitance",
                      net.nodeNames[system.balanceRows[island]], net.name);
      double scale = largestConductance[island] / largestCharge;
      for (int column = 0; column < size; ++column)
        if (chargeRows[island](column) != 0)
          balancedG.emplace_back(system.balanceRows[island], column, scale * chargeRows[island](column));
    }
    Triplets balancedC;
    for (const auto& entry : c)
      if (!balanceRow[entry.row()]) balancedC.push_back(entry);
    system.balancedG = assemble(size, size, balancedG);
    system.balancedC = assemble(size, size, balancedC);
  }
  return system;
}

Incidence incidence(const parasitics::Net& net, const std::vector<double>& sinkLoads) {
  if (sinkLoads.size() != net.sinks.size())
    report::error(2503, "net {} has {} sinks but {} sink loads were given", net.name, net.sinks.size(),
                  sinkLoads.size());
  Incidence branches;
  branches.unknowns = net.nodes() + 1;
  for (const parasitics::Branch& branch : net.resistors)
    if (branch.from != branch.to) branches.conductances.push_back({branch.from, branch.to, 1.0 / branch.ohms});
  for (int node = 0; node < net.nodes(); ++node)
    if (net.groundCapacitance[node] != 0) branches.capacitances.push_back({node, -1, net.groundCapacitance[node]});
  for (const parasitics::NodeCoupling& coupling : net.couplings)
    if (coupling.from != coupling.to) branches.capacitances.push_back({coupling.from, coupling.to, coupling.farads});
  for (std::size_t k = 0; k < net.sinks.size(); ++k)
    if (sinkLoads[k] != 0) branches.capacitances.push_back({net.sinks[k].node, -1, sinkLoads[k]});
  return branches;
}

}  // namespace wwd::mna
