#pragma once

#include <Eigen/Dense>
#include <string>
#include <vector>

#include "delay/response.hpp"
#include "mna/mna.hpp"
#include "moments/moments.hpp"
#include "parasitics/net.hpp"

namespace wwd::prima {

constexpr int kHighestOrder = 8;
constexpr double kDeflation = 1e-12;        // of a new vector's norm before orthogonalisation
constexpr double kMomentLimit = 1e-9;       // normwise, per order
constexpr double kSelectionSlew = 300e-12;  // the one ramp of order selection, beside the step
constexpr double kConvergenceShare = 0.25;  // of the bound, between one candidate order and the next

// ARNOLDI

// Orthonormal basis of the Krylov space K_q(A, r) with A = -solve(C .) and
// r = solve(B), each new vector orthogonalised twice by modified Gram-Schmidt.
struct Krylov {
  int asked = 0;
  int reached = 0;          // columns kept; below asked where the space was exhausted
  Eigen::MatrixXd vectors;  // unknowns by reached
  double loss = 0;          // largest entry of Q'Q - I
};

Krylov arnoldi(const moments::Expansion& expansion, const mna::Matrix& scaledC, const Eigen::VectorXd& start,
               int order);

// V = orth[e_d, e_i, extra, K]: the driver node and the source current first,
// then the DC solution of a G-singular net, then the Krylov columns that add a
// direction. columnsAt[q] is the width of V for order q.
struct Basis {
  Eigen::MatrixXd v;
  std::vector<int> columnsAt;  // index 0 unused
};

Basis basis(const Krylov& krylov, int driverRow, int currentRow, const std::vector<Eigen::VectorXd>& extra);

// CONGRUENCE

// The reduced system of one order, time scaled by tau (Cr holds C / tau).
struct Reduced {
  Eigen::MatrixXd gr, cr, br, lr;
  int driver = 0;    // column of e_d in V; e_i follows it
  int internal = 2;  // first column of W, the part orthogonal to e_d and e_i
};

// Gr = V'GV with its symmetric part as the Gram matrix (AV)' diag(g) (AV),
// Cr = (C^1/2 V)'(C^1/2 V), Br = V'B, Lr = V'L
Reduced congruence(const mna::Incidence& branches, const mna::System& system, double tau, const Eigen::MatrixXd& v);

// PASSIVITY

struct Passivity {
  double leastG = 0;      // smallest eigenvalue of (Gr + Gr') / 2
  double leastC = 0;      // smallest eigenvalue of (Cr + Cr') / 2
  double asymmetryC = 0;  // largest entry of |Cr - Cr'|
  double toleranceG = 0;  // q eps || |V|'|G + G'|/2 |V| ||
  double toleranceC = 0;  // q eps || |V|'|C||V| ||
  Eigen::VectorXd eigenvaluesG, eigenvaluesC;
  double ratio = 0;  // worst of -leastG / toleranceG, -leastC / toleranceC, asymmetryC / toleranceC

  bool passive() const { return ratio <= 1; }
};

// |V|' |M| |V|, whose 2-norm times q eps is the tolerance of the passivity check
Eigen::MatrixXd absoluteCongruence(const mna::Matrix& matrix, const Eigen::MatrixXd& v);

// The eigenvalues come from the very Gr and Cr of the model. boundG and boundC
// are |V|'|G + G'|/2 |V| and |V|'|C||V| of the same V.
Passivity passivity(const Reduced& model, const Eigen::MatrixXd& boundG, const Eigen::MatrixXd& boundC, int order);

// POLES AND RESIDUES

// Each sink transfer from the driver voltage, from the internal pencil
// (W'GW, W'CW) of the reduced model, in seconds.
struct Transfer {
  std::vector<delay::PoleResidue> sinks;
  double leastC = 0;  // smallest eigenvalue of W'CW over its largest, 1 where W is empty
};

Transfer transfer(const Reduced& model, double tau);

// MOMENTS OF THE REDUCED MODEL

// m(k) per sink and y(k) of the reduced model about scaledS0, unscaled to s^k
struct ReducedMoments {
  std::vector<std::vector<double>> sinks;  // [sink][k]
  std::vector<double> admittance;
};

ReducedMoments reducedMoments(const Reduced& model, double tau, double scaledS0, int count);

// A1: per order k below q the largest error over the sinks relative to the
// largest moment of that order over the sinks, and the admittance from y1
struct MomentCheck {
  double normwise = 0;  // worst over orders, the gated figure
  double perSink = 0;   // worst relative error of one sink's own moment, printed only
  double admittance = 0;
  std::vector<double> byOrder;  // normwise per k
};

MomentCheck checkMoments(const ReducedMoments& reduced, const std::vector<std::vector<double>>& full,
                         const std::vector<double>& fullAdmittance, int count);

// ONE NET AND EDGE

struct OrderModel {
  int order = 0;
  Reduced model;
  Passivity passivity;
  MomentCheck moments;
  Transfer transfer;
  std::string refused;  // why no pole and residue form came out; empty when it did
};

struct NetPrima {
  std::string net;
  int asked = 0;
  int reached = 0;
  double tau = 1;
  double s0 = 0;             // 1/s, nonzero on a G-singular net
  double orthogonality = 0;  // loss of orthogonality of V
  std::vector<std::string> pins;
  std::vector<OrderModel> orders;  // q = 1 up to reached

  const OrderModel& at(int order) const;
};

// One edge of a net from its stamped system and moments, with a factor of G
// shared between the edges where G needs no s0 (null: factor here). A shared
// factor of any other matrix is an error; on a G-singular net it is not used.
NetPrima reduce(const parasitics::Net& net, const mna::System& system, const std::vector<double>& sinkLoads,
                const moments::NetMoments& moments, int highest = kHighestOrder,
                const moments::Expansion* shared = nullptr);

// ORDER SELECTION

struct Candidate {
  int order = 0;
  bool passive = false;
  std::vector<delay::Timing> step;  // per sink
  std::vector<delay::Timing> ramp;
  std::string refused;  // why the order has no timing; empty when timed
};

struct Choice {
  int order = 0;                // 0: no passive order, so no PRIMA model
  bool converged = false;       // false: no candidate met the rule and the highest one was taken
  double change = 0;            // worst change to the next candidate over its bound, at the chosen order
  std::vector<double> changes;  // per pair of consecutive candidates that are passive and timed
};

// step and ramp timings of every order, passive or not
std::vector<Candidate> candidates(const NetPrima& prima, const delay::Levels& levels, double selectionRamp);

// The lowest candidate whose step and ramp delay and slew change by less than
// a quarter of the bound to the next candidate, at every sink. Orders that
// are not passive or have no timing are skipped; where none meets the rule the
// highest is taken.
Choice choose(const std::vector<Candidate>& candidates);

}  // namespace wwd::prima
