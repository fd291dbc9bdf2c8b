#pragma once

#include <string>
#include <vector>

#include "charz/cells.hpp"
#include "charz/decks.hpp"
#include "charz/table.hpp"
#include "spice/runner.hpp"

namespace wwd::charz {

class DeckRunner;

// Pass rules: the timed output may come at most 10% later than at the large
// offset, and an output that must hold stays within 10% of the supply of its rail
constexpr double pushOutLimit = 0.10;
constexpr double excursionLimit = 0.10;
constexpr int bisectionSteps = 14;

// The rule of one table, from the cell's clear and next_state with the levels
// on the reference edge at the passing offset: the push-out rule where the
// output must change there, the peak rule where it must hold. A pulse width
// is changed and then held, and a pulse that changes nothing is an error.
ConstraintRule constraintRule(const CellSpec& cell, const ConstraintSpec& spec, const ConstraintSequence& sequence);
std::string ruleName(ConstraintRule rule);

struct ConstraintPoint {
  double relatedSlew = 0;
  double constrainedSlew = 0;
};

// Edge spacing of one point
ConstraintTiming constraintTiming(const DeckSetup& setup, const CellSpec& cell, const ConstraintPoint& point,
                                  double load);

// One deck for a whole table: at every point the passing and the failing
// bound, then steps bisections of the offset, all in one ngspice session
spice::RunRequest buildConstraintDeck(const DeckSetup& setup, const CellSpec& cell, const ConstraintSpec& spec,
                                      const std::string& runName, const std::vector<ConstraintPoint>& points,
                                      double load, int steps);

// The lines that judge one run: measure (sets figure), keep (reference run
// only) and decide (sets ok)
struct JudgeLines {
  std::string measure;
  std::string keep;
  std::string decide;
};
JudgeLines judgeLines(const DeckSetup& setup, const CellSpec& cell, const ConstraintSpec& spec,
                      const ConstraintSequence& sequence, ConstraintRule rule);

struct BisectionOutcome {
  double value = 0;        // seconds
  double reference = 0;    // delay (s) or excursion (V) at the passing bound
  bool atFloor = false;    // a pulse width that passed at its narrowest full swing
};

// Reads point p of a constraint run. The passing bound must pass its own rule
// and the failing bound must fail it, unless the sequence allows the floor;
// every level check must hold. Anything else is an error naming where.
BisectionOutcome decodeBisection(const DeckSetup& setup, const ConstraintSequence& sequence,
                                 const spice::RunResult& result, std::size_t p, const std::string& where);

struct ConstraintTable {
  liberty::Table table;             // index1 related slews, index2 constrained slews (empty for a pulse width)
  ConstraintRule rule = ConstraintRule::PushOut;
  int floorPoints = 0;
};

// A whole table, bisected point by point; in a replay the table holds no values
ConstraintTable measureConstraint(const CellSpec& cell, const ConstraintSpec& spec, const DeckSetup& setup,
                                  DeckRunner& runner, const std::vector<double>& relatedSlews,
                                  const std::vector<double>& constrainedSlews, double load, int steps);

}  // namespace wwd::charz
