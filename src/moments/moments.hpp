#pragma once

#include <Eigen/Dense>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "mna/mna.hpp"
#include "parasitics/net.hpp"

namespace wwd::moments {

enum class Factor {
  SparseLU,  // Eigen SparseLU with COLAMD on the whole MNA matrix
  LDLT,      // Eigen SimplicialLDLT with AMD on the node block without the driver node
};

std::string factorName(Factor factor);

// One factorization of G + s0 C in scaled time (C divided by tau), and solves of
// the whole MNA system with it. LDLT takes the driver node as the source: its
// voltage is the last right-hand entry and the rest of the node block is
// symmetric positive definite whenever every node reaches the driver through
// resistors or s0 > 0.
class Expansion {
 public:
  Expansion(const mna::Matrix& g, const mna::Matrix& scaledC, double scaledS0, Factor factor, const std::string& net);
  ~Expansion();
  Expansion(const Expansion&) = delete;
  Expansion& operator=(const Expansion&) = delete;

  Eigen::VectorXd solve(const Eigen::VectorXd& rightSide) const;

  Factor factor() const { return factor_; }
  int size() const { return size_; }
  double shift() const { return shift_; }  // scaled s0
  const mna::Matrix& matrix() const { return matrix_; }

  // true when this is a factor of g itself about s = 0, entry for entry
  bool factorsAboutZero(const mna::Matrix& g) const;

 private:
  struct Solvers;
  Factor factor_;
  int size_ = 0;
  double shift_ = 0;
  mna::Matrix matrix_;  // G + s0 C
  std::unique_ptr<Solvers> solvers_;
};

struct Options {
  int order = 16;                // highest moment, twice the highest AWE order
  std::optional<Factor> factor;  // default LDLT where G is symmetric, else SparseLU
};

struct SinkMoments {
  std::string pin;
  int node = 0;
  bool onMesh = false;          // a resistor loop lies on a path from the driver
  std::vector<double> about0;   // m(k) in s^k, about s = 0
  std::vector<double> aboutS0;  // about s0, only for a G-singular net

  double elmore() const { return -about0.at(1); }
};

struct NetMoments {
  std::string net;
  int unknowns = 0;
  double tau = 1;  // time scale in seconds; 1 where the net has no R or no C
  bool scaled = false;
  Factor factor = Factor::SparseLU;  // of the expansion about 0
  bool sharedFactor = false;         // the expansion about 0 was the caller's factor of G
  bool singular = false;             // about 0 from the charge-balanced G
  double s0 = 0;                     // 1/s, the expansion point of a G-singular net
  Factor factorS0 = Factor::SparseLU;
  std::vector<SinkMoments> sinks;
  std::vector<double> admittance;        // y(k) in S s^k, about 0; y(0) is zero
  std::vector<double> admittanceAboutS0;
};

// Moments of every sink and of the driving-point admittance, up to
// options.order. The sink loads enter C only, so one factor of G about 0 can
// serve both edges of a net: shared must then be of this net's G, unshifted and
// of the factor the call takes, or the call fails. On a G-singular net shared
// is ignored, because its moments about 0 take the charge-balanced G.
NetMoments compute(const parasitics::Net& net, const mna::System& system, const Options& options = {},
                   const Expansion* shared = nullptr);

// one flag per sink: true where a driver-to-sink path crosses a resistor loop,
// so the tree sum of Elmore does not exist there
std::vector<bool> sinksOnMesh(const parasitics::Net& net);

}  // namespace wwd::moments
