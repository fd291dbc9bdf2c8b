#pragma once

#include <string>
#include <vector>

#include "delay/response.hpp"
#include "moments/moments.hpp"

namespace wwd::awe {

constexpr int kHighestOrder = 8;
constexpr double kConditionLimit = 1e8;     // of the diagonally scaled Hankel matrix
constexpr double kReproductionLimit = 1e-9;  // relative, per moment
constexpr double kSelectionSlew = 300e-12;  // the one ramp of order selection, beside the step

// one Pade form of one sink
struct OrderFit {
  int order = 0;
  double condition = 0;         // 2-norm condition of the diagonally scaled Hankel matrix
  double reproduction = 0;      // worst relative error of m(0..2q-1) given back by the poles and residues
  bool illConditioned = false;  // condition above kConditionLimit
  bool unstable = false;        // a pole with a non-negative real part
  bool mismatch = false;        // reproduction above kReproductionLimit
  delay::PoleResidue model;     // in seconds, about s = 0

  bool admissible() const { return !illConditioned && !unstable && !mismatch; }
  std::string outcome() const;  // the first of ill-conditioned, unstable, mismatch, admissible that holds
};

struct SinkAwe {
  std::string pin;
  bool aboutS0 = false;          // fitted to the moments about s0 and shifted back
  std::vector<OrderFit> orders;  // q = 1 up to the highest order tried
  int illConditionedOrder = 0;   // the first ill-conditioned order, 0 where none is

  // admissible orders below the ill-conditioned one, lowest first
  std::vector<int> candidates() const;
  const OrderFit& at(int order) const;
};

// Order q from scaled moments (time in units of tau) about scaledS0 = s0 tau.
// The denominator and residues come from fit, and the reproduction is held to
// check, which is the same vector in use and a planted copy in tests.
OrderFit fitOrder(const std::vector<double>& fit, const std::vector<double>& check, int order, double tau,
                  double scaledS0);

// orders 1 to highest of one sink; the net's moments must reach order 2 highest - 1
SinkAwe fitSink(const moments::NetMoments& net, std::size_t sink, int highest = kHighestOrder);
std::vector<SinkAwe> fitNet(const moments::NetMoments& net, int highest = kHighestOrder);

// ORDER SELECTION

// ngspice figures of one sink and edge at the step and at kSelectionSlew
struct SelectionReference {
  double stepDelay = 0;
  double stepSlew = 0;
  double rampDelay = 0;
  double rampSlew = 0;
};

struct Candidate {
  int order = 0;
  delay::Timing step;
  delay::Timing ramp;
  std::string refused;  // why the response code could not time this order; empty when timed
};

struct Choice {
  int order = 0;              // 0: no candidate, so no AWE model
  double share = 0;           // worst error over its bound of the chosen order
  std::vector<double> shares;  // per candidate, in the order given
};

// step and kSelectionSlew timings of every candidate order of a sink
std::vector<Candidate> candidates(const SinkAwe& sink, const delay::Levels& levels, double selectionRamp);

// The order whose worst delay or slew error over its bound, at the step and
// the ramp, is least; the lower order on a tie. A reference value that is not
// a finite number, or a slew that is not positive, is an error.
Choice choose(const std::vector<Candidate>& candidates, const SelectionReference& reference);

}  // namespace wwd::awe
