#pragma once

#include <string>
#include <vector>

#include "spice/runner.hpp"

namespace wwd::check {

// One folder of generated nets: NAME.spef and its independent NAME.sp for every
// row of cases.tsv whose expect column is ok (or that has no such column).
struct CaseFolder {
  std::string path;
  bool judged = true;         // in the gated rows; else only in the Elmore histogram
  bool libertyLoads = true;   // sink loads from the Liberty; else the cases' own *L
};

struct WiresOptions {
  std::vector<CaseFolder> folders;
  std::string liberty;     // pin capacitances of the sinks
  std::string thresholds;  // Liberty whose header gives the delay and slew thresholds
  std::string ladder;      // SPEF of the three-node ladder, read for the hand check
  std::vector<double> judgingSlews = {10e-12, 60e-12, 150e-12, 600e-12, 1200e-12};
  std::vector<double> referenceSlews = {0, 10e-12, 60e-12, 150e-12, 300e-12, 600e-12, 1200e-12};
  std::string deckDir;  // empty: decks/ref of the source tree
  spice::RunnerOptions runner;
};

// the judging rule of the reduced models: worst of max(5%, 2 ps)
double delayBound(double reference);

// one sink, edge and judging slew
struct Comparison {
  std::string caseName;
  std::string net;
  std::string pin;
  bool rising = true;
  double slew = 0;       // Liberty slew at the driver pin, seconds
  double reference = 0;  // ngspice 50% delay, seconds
  double model = 0;

  double error() const { return model - reference; }
  bool misses() const;
};

// A control model must miss the rule on at least one item, or the bench
// cannot tell models apart.
struct ControlVerdict {
  int items = 0;
  int misses = 0;
  int worst = -1;  // index of the comparison with the largest error over its bound
  bool discriminates() const { return misses > 0; }
};

ControlVerdict judgeControl(const std::vector<Comparison>& comparisons);

// Elmore against the 50% delay of the step response, for the histogram
struct StepPoint {
  std::string caseName;
  std::string net;
  std::string pin;
  bool onMesh = false;
  double elmore = 0;
  double stepDelay = 0;
};

struct WiresResult {
  double ladderElmore = 0;  // seconds, at the far node of the ladder
  int nets = 0;             // reference runs asked for
  std::vector<std::string> failedReferences;  // one message per rejected run
  std::vector<Comparison> elmore;             // Elmore as the 50% delay, judged nets only
  ControlVerdict elmoreControl;
  std::vector<StepPoint> steps;  // rising transitions, every net
};

WiresResult runWires(const WiresOptions& options);

// figures for signoff as name = value lines
std::string wiresFigures(const WiresResult& result);

// per sink and edge: the worst Elmore error over the judging slews
std::string wiresReport(const WiresResult& result);

// tab-separated step points with a header line
std::string stepTable(const WiresResult& result);

}  // namespace wwd::check
