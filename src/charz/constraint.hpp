#pragma once

#include <string>
#include <vector>

#include "charz/cells.hpp"
#include "charz/decks.hpp"
#include "charz/report.hpp"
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

// A push-out step runs past the clock edge by its limit times the reference
// delay and this much more; Q forced at 5 ps before that end fails the rule
constexpr double stepWindowMargin = 20e-12;

// The lines that judge one run: measure (sets figure), keep (reference run
// only) and decide (sets ok). The failing bound and the bisection steps run
// to stepStop after the stepWindow lines and measure with stepMeasure: under
// the push-out rule a window that ends once the limit has passed, under the
// other rules the whole run.
struct JudgeLines {
  std::string measure;
  std::string keep;
  std::string decide;
  std::string stepWindow;
  std::string stepStop;
  std::string stepMeasure;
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

// How a timing check table is refined and judged
struct ConstraintPlan {
  std::vector<double> slews;  // initial index on both transitions
  double load = 5e-15;
  int steps = bisectionSteps;
  int maxInsertions = 4;          // per index
  std::size_t pointsPerDeck = 4;  // bisections a deck, so that one table's points run side by side
  std::vector<InsertionRecord> replayInsertions;
};

// Points besides the 30% and 70% positions at which every table is judged:
// the related and constrained transitions at which interpolation across the
// 3 by 3 grid was seen to be optimistic. A pulse width takes their related slews.
const std::vector<ConstraintPoint>& fixedUnseenPoints();

// The unseen points of a grid: the cross product of the 30% and 70% positions
// of every final interval on both transitions, the last included, and the
// fixed points; a pulse width (no constrained index) on its one axis
std::vector<ConstraintPoint> constraintUnseenPoints(const std::vector<double>& related,
                                                    const std::vector<double>& constrained);

struct ConstraintOutcome {
  ConstraintTable measured;  // on the final grid; no values in a replay
  ConstraintRecord record;   // its grid and its verdict at the unseen points
  std::vector<InsertionRecord> insertions;
};

// A timing check table on a grid refined, as the delay tables are, until
// bilinear interpolation meets half the bound max(5%, 2 ps) at the
// log-midpoints, then judged at the unseen points against their own
// bisections. In a replay the grid takes the recorded insertions.
ConstraintOutcome characteriseConstraint(const CellSpec& cell, const ConstraintSpec& spec, const DeckSetup& setup,
                                         DeckRunner& runner, const ConstraintPlan& plan);

}  // namespace wwd::charz
