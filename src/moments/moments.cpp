#include "moments/moments.hpp"

#include <Eigen/OrderingMethods>
#include <Eigen/SparseCholesky>
#include <Eigen/SparseLU>
#include <algorithm>
#include <cmath>

#include "util/reporter.hpp"

namespace wwd::moments {

using Vector = Eigen::VectorXd;

std::string factorName(Factor factor) { return factor == Factor::LDLT ? "LDL'" : "SparseLU"; }

struct Expansion::Solvers {
  Eigen::SparseLU<mna::Matrix, Eigen::COLAMDOrdering<int>> lu;
  Eigen::SimplicialLDLT<mna::Matrix, Eigen::Lower, Eigen::AMDOrdering<int>> ldlt;
  mna::Matrix reduced;  // node block without the driver node
};

Expansion::Expansion(const mna::Matrix& g, const mna::Matrix& scaledC, double scaledS0, Factor factor,
                     const std::string& net)
    : factor_(factor), size_(static_cast<int>(g.rows())), shift_(scaledS0), solvers_(std::make_unique<Solvers>()) {
  matrix_ = scaledS0 == 0 ? g : mna::Matrix(g + scaledS0 * scaledC);
  matrix_.makeCompressed();

  if (factor_ == Factor::SparseLU) {
    solvers_->lu.analyzePattern(matrix_);
    solvers_->lu.factorize(matrix_);
    if (solvers_->lu.info() != Eigen::Success)
      report::error(2600, "SparseLU of net {} failed: {}", net, solvers_->lu.lastErrorMessage());
    return;
  }

  const int others = size_ - 2;
  if (others <= 0) return;
  solvers_->reduced = matrix_.block(1, 1, others, others);
  solvers_->ldlt.compute(solvers_->reduced);
  if (solvers_->ldlt.info() != Eigen::Success)
    report::error(2601, "LDL' of net {} failed: the node block is not positive definite", net);
}

Expansion::~Expansion() = default;

Vector Expansion::solve(const Vector& rightSide) const {
  if (factor_ == Factor::SparseLU) return solvers_->lu.solve(rightSide);

  // The last row reads -v(driver) = b(last), the driver row gives the source
  // current, and the other node rows form the reduced system.
  const int last = size_ - 1;
  const int others = size_ - 2;
  Vector x = Vector::Zero(size_);
  x(0) = -rightSide(last);
  if (others > 0) {
    Vector reducedSide = rightSide.segment(1, others);
    for (mna::Matrix::InnerIterator entry(matrix_, 0); entry; ++entry)
      if (entry.row() >= 1 && entry.row() <= others) reducedSide(entry.row() - 1) -= entry.value() * x(0);
    x.segment(1, others) = solvers_->ldlt.solve(reducedSide);
  }
  // The node block is symmetric, so the driver row is read down column 0.
  double driverRow = 0;
  for (mna::Matrix::InnerIterator entry(matrix_, 0); entry; ++entry)
    if (entry.row() <= others) driverRow += entry.value() * x(entry.row());
  x(last) = rightSide(0) - driverRow;
  return x;
}

namespace {

struct Series {
  std::vector<Vector> sinks;  // m(k) per sink, scaled time
  std::vector<double> admittance;
  std::vector<Vector> states;  // x(0) and x(1), kept for s0
};

// x(0) = solve(B), x(k+1) = -solve(C x(k)), m(k) = L' x(k), y(k) = B' x(k)
Series recurse(const Expansion& expansion, const mna::System& system, const mna::Matrix& scaledC, int order) {
  Series series;
  Vector b = Vector(system.B);
  mna::Matrix loadsTransposed = system.L.transpose();
  Vector x = expansion.solve(b);
  for (int k = 0; k <= order; ++k) {
    if (k > 0) x = -expansion.solve(scaledC * x);
    if (k < 2) series.states.push_back(x);
    series.sinks.push_back(loadsTransposed * x);
    series.admittance.push_back(b.dot(x));
  }
  return series;
}

// the nonzero entries of two sparse matrices, in order and bit for bit
bool sameEntries(const mna::Matrix& first, const mna::Matrix& second) {
  if (first.rows() != second.rows() || first.cols() != second.cols()) return false;
  for (int k = 0; k < first.outerSize(); ++k) {
    mna::Matrix::InnerIterator one(first, k), other(second, k);
    while (true) {
      while (one && one.value() == 0) ++one;
      while (other && other.value() == 0) ++other;
      if (!one || !other) {
        if (one || other) return false;
        break;
      }
      if (one.index() != other.index() || one.value() != other.value()) return false;
      ++one;
      ++other;
    }
  }
  return true;
}

void unscale(const Series& series, double tau, int order, std::vector<SinkMoments>& sinks,
             std::vector<double> SinkMoments::*target, std::vector<double>& admittance, const std::string& net) {
  double power = 1;
  for (int k = 0; k <= order; ++k) {
    for (std::size_t sink = 0; sink < sinks.size(); ++sink) {
      double value = series.sinks[k](sink) * power;
      if (!std::isfinite(value))
        report::error(2602, "moment {} of sink {} of net {} is not finite", k, sinks[sink].pin, net);
      (sinks[sink].*target).push_back(value);
    }
    admittance.push_back(series.admittance[k] * power);
    power *= tau;
  }
}

}  // namespace

bool Expansion::factorsAboutZero(const mna::Matrix& g) const { return shift_ == 0 && sameEntries(matrix_, g); }

std::vector<bool> sinksOnMesh(const parasitics::Net& net) {
  // NEIGHBOURS
  // Compressed rows, each sorted with its parallel resistors made one.
  const int n = net.nodes();
  std::vector<int> start(n + 1, 0);
  for (const parasitics::Branch& branch : net.resistors) {
    if (branch.from == branch.to) continue;
    ++start[branch.from + 1];
    ++start[branch.to + 1];
  }
  for (int node = 0; node < n; ++node) start[node + 1] += start[node];
  std::vector<int> neighbours(start[n]);
  std::vector<int> fill(start.begin(), start.end() - 1);
  for (const parasitics::Branch& branch : net.resistors) {
    if (branch.from == branch.to) continue;
    neighbours[fill[branch.from]++] = branch.to;
    neighbours[fill[branch.to]++] = branch.from;
  }
  std::vector<int> end(n);
  for (int node = 0; node < n; ++node) {
    auto first = neighbours.begin() + start[node];
    auto last = neighbours.begin() + start[node + 1];
    std::sort(first, last);
    end[node] = static_cast<int>(std::unique(first, last) - neighbours.begin());
  }

  // BRIDGES
  // Iterative depth-first search from the driver with discovery order and
  // low links.
  std::vector<int> order(n, -1), low(n, 0), parent(n, -1);
  std::vector<int> next(start.begin(), start.end() - 1);
  std::vector<int> discovered{0};
  std::vector<int> stack{0};
  int counter = 0;
  order[0] = low[0] = counter++;
  while (!stack.empty()) {
    int node = stack.back();
    if (next[node] < end[node]) {
      int other = neighbours[next[node]++];
      if (order[other] < 0) {
        parent[other] = node;
        order[other] = low[other] = counter++;
        discovered.push_back(other);
        stack.push_back(other);
      } else if (other != parent[node]) {
        low[node] = std::min(low[node], order[other]);
      }
      continue;
    }
    stack.pop_back();
    if (parent[node] >= 0) low[parent[node]] = std::min(low[parent[node]], low[node]);
  }

  // The tree branch into a node is a bridge when nothing below it reaches
  // above it. A sink is on a mesh when any branch of its path is not. A
  // parent is discovered before its children, so one pass in that order
  // settles every node.
  std::vector<char> meshed(n, 0);
  for (int node : discovered) {
    if (parent[node] < 0) continue;
    bool bridge = low[node] > order[parent[node]];
    meshed[node] = meshed[parent[node]] || !bridge;
  }

  std::vector<bool> onMesh;
  for (const parasitics::Sink& sink : net.sinks) onMesh.push_back(meshed[sink.node] != 0);
  return onMesh;
}

NetMoments compute(const parasitics::Net& net, const mna::System& system, const Options& options,
                   const Expansion* shared) {
  if (options.order < 1 || options.order > 64)
    report::error(2603, "moment order {} for net {} is outside 1 to 64", options.order, net.name);
  if (system.nodes != net.nodes() || system.L.cols() != static_cast<int>(net.sinks.size()))
    report::error(2604, "the MNA system of net {} was not stamped from this net", net.name);
  if (shared && shared->size() != system.nodes + 1)
    report::error(2607, "the shared factor has {} unknowns where the MNA system of net {} has {}", shared->size(),
                  net.name, system.nodes + 1);

  NetMoments result;
  result.net = net.name;
  result.unknowns = system.nodes + 1;
  result.singular = system.singular();

  // TIME SCALE
  double resistance = 0;
  for (const parasitics::Branch& branch : net.resistors) resistance += branch.ohms;
  double capacitance = 0;
  for (int k = 0; k < system.C.outerSize(); ++k)
    for (mna::Matrix::InnerIterator entry(system.C, k); entry; ++entry)
      if (entry.row() == entry.col()) capacitance += entry.value();
  for (const parasitics::NodeCoupling& coupling : net.couplings) capacitance -= coupling.farads;
  if (resistance > 0 && capacitance > 0) {
    result.tau = resistance * capacitance;
    result.scaled = true;
  }

  std::vector<bool> onMesh = sinksOnMesh(net);
  for (std::size_t k = 0; k < net.sinks.size(); ++k)
    result.sinks.push_back({net.sinks[k].pin, net.sinks[k].node, onMesh[k], {}, {}});

  // ABOUT 0
  if (result.singular && options.factor == Factor::LDLT)
    report::error(2605, "net {} has islands, so its charge-balanced G is not symmetric and takes SparseLU only",
                  net.name);
  result.factor = result.singular ? Factor::SparseLU : options.factor.value_or(Factor::LDLT);
  const mna::Matrix& g = result.singular ? system.balancedG : system.G;
  mna::Matrix scaledC = (result.singular ? system.balancedC : system.C) / result.tau;
  std::unique_ptr<Expansion> own;
  if (shared && !result.singular) {
    if (shared->factor() != result.factor)
      report::error(2608, "the shared factor of net {} is {} where its moments take {}", net.name,
                    factorName(shared->factor()), factorName(result.factor));
    if (!shared->factorsAboutZero(system.G))
      report::error(2609, "the shared factor is not of the G of net {} about s = 0", net.name);
    result.sharedFactor = true;
  } else {
    own = std::make_unique<Expansion>(g, scaledC, 0, result.factor, net.name);
  }
  const Expansion& about0 = own ? *own : *shared;
  Series series = recurse(about0, system, scaledC, options.order);
  unscale(series, result.tau, options.order, result.sinks, &SinkMoments::about0, result.admittance, net.name);
  if (!result.singular) return result;

  // ABOUT S0
  // s0 is the reciprocal of the largest first moment over the nodes that reach
  // the driver through resistors.
  std::vector<char> inIsland(net.nodes(), 0);
  for (const std::vector<int>& island : net.islands)
    for (int node : island) inIsland[node] = 1;
  double largest = 0;
  for (int node = 0; node < net.nodes(); ++node)
    if (!inIsland[node]) largest = std::max(largest, -series.states[1](node) * result.tau);
  if (!(largest > 0))
    report::error(2606, "net {} has islands but no resistive delay on its driven part, so s0 is undefined", net.name);
  result.s0 = 1 / largest;
  result.factorS0 = options.factor.value_or(Factor::LDLT);

  mna::Matrix plainC = system.C / result.tau;
  Expansion aboutS0(system.G, plainC, result.s0 * result.tau, result.factorS0, net.name);
  Series shifted = recurse(aboutS0, system, plainC, options.order);
  unscale(shifted, result.tau, options.order, result.sinks, &SinkMoments::aboutS0, result.admittanceAboutS0,
          net.name);
  return result;
}

}  // namespace wwd::moments
