#pragma once

#include <string>
#include <vector>

#include "spice/runner.hpp"

namespace wwd::check {

// One folder of generated nets: NAME.spef and its independent NAME.sp for every
// row of cases.tsv whose expect column is ok (or that has no such column).
struct CaseFolder {
  std::string path;
  bool libertyLoads = true;  // sink loads from the Liberty; else the cases' own *L
};

struct WiresOptions {
  std::vector<CaseFolder> folders;
  std::string liberty;     // pin capacitances of the sinks
  std::string thresholds;  // Liberty whose header gives the delay and slew thresholds
  std::string ladder;      // SPEF of the three-node ladder, read for the hand check
  std::vector<double> judgingSlews = {10e-12, 60e-12, 150e-12, 600e-12, 1200e-12};
  std::vector<double> referenceSlews = {0, 10e-12, 60e-12, 150e-12, 300e-12, 600e-12, 1200e-12};
  std::string deckDir;  // empty: decks/ref of the source tree
  std::string aboveLimitCase;  // FOLDER/CASE of a mesh also timed by AWE at and above its ill-conditioned order
  spice::RunnerOptions runner;
};

// one sink, edge, judging slew and figure
struct Comparison {
  std::string caseName;
  std::string net;
  std::string pin;
  bool rising = true;
  double slew = 0;       // Liberty slew at the driver pin, seconds
  double reference = 0;  // ngspice 50% delay (or sink slew), seconds
  double model = 0;
  bool sinkSlew = false;  // the sink's slew, not its delay
  bool modelled = true;   // false: the model gave no figure, a failed item

  double error() const { return model - reference; }
  double share() const;  // error over its bound, infinite where not modelled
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

// AWE of one sink and edge
struct AweSink {
  std::string folder;  // of the case, as given
  std::string caseName;
  std::string net;
  std::string pin;
  bool rising = true;
  bool onMesh = false;
  int illConditionedOrder = 0;  // 0: none up to the highest order
  std::vector<int> candidates;
  int order = 0;  // chosen on the step and the 300 ps ramp; 0: no model
  double selectionShare = 0;
  std::string refused;                                      // why a candidate or the chosen order gave no timing
  double reproduction = 0;                                  // worst over the orders below the ill-conditioned one
  std::vector<int> delayItems, slewItems, firstOrderItems;  // into aweDelays, aweSlews and aweFirstOrder
};

// AWE at an order at or above the ill-conditioned one, on the above-limit case
struct AboveLimit {
  std::string pin;
  bool rising = true;
  int order = 0;
  double condition = 0;
  double reproduction = 0;
  bool unstable = false;
  int worst = -1;  // into items
  std::vector<Comparison> items;
};

// PRIMA of one sink and edge; the order is chosen per net and edge
struct PrimaSink {
  std::string folder;
  std::string caseName;
  std::string net;
  std::string pin;
  bool rising = true;
  bool onMesh = false;
  int reached = 0;  // Krylov order reached of the 8 asked
  std::vector<int> passiveOrders;
  double passivityRatio = 0;  // worst over the orders of the net and edge
  int order = 0;              // chosen on the step and the 300 ps ramp; 0: no passive order, so no model
  bool converged = false;
  double momentError = 0;      // normwise, of the chosen order
  double sinkMomentError = 0;  // per sink, of the chosen order
  std::string refused;
  std::vector<int> delayItems, slewItems;  // into primaDelays and primaSlews
};

// an order of a net and edge that is not passive, with its eigenvalues
struct NonPassive {
  std::string caseName;
  std::string net;
  bool rising = true;
  int order = 0;
  double ratio = 0;
  std::vector<double> eigenvaluesG, eigenvaluesC;
};

struct WiresResult {
  double ladderElmore = 0;  // seconds, at the far node of the ladder
  int nets = 0;             // reference runs asked for
  std::vector<std::string> failedReferences;  // one message per rejected run
  std::vector<Comparison> elmore;             // Elmore as the 50% delay
  ControlVerdict elmoreControl;
  std::vector<StepPoint> steps;  // rising transitions

  std::vector<AweSink> aweSinks;
  std::vector<Comparison> aweDelays;  // the chosen order
  std::vector<Comparison> aweSlews;
  std::vector<Comparison> aweFirstOrder;  // q = 1, delay and slew
  ControlVerdict aweDelay, aweSlew, aweFirstOrderControl;
  double aweReproduction = 0;  // worst relative moment error while the Hankel condition is at most 1e8
  int aweReproductionSink = -1;
  std::vector<AboveLimit> aboveLimit;

  std::vector<PrimaSink> primaSinks;
  std::vector<Comparison> primaDelays;  // the chosen order
  std::vector<Comparison> primaSlews;
  ControlVerdict primaDelay, primaSlew;
  int primaNets = 0;            // nets and edges reduced
  int primaUnconverged = 0;     // nets and edges where no candidate met the rule and the highest was taken
  double primaMomentError = 0;  // worst normwise figure over every order of every net and edge
  double primaSinkMomentError = 0;
  std::string primaMomentWhere;    // case, net, edge and order of the worst
  double primaPassivityRatio = 0;  // worst over every order of every net and edge
  std::string primaPassivityWhere;
  std::vector<NonPassive> nonPassive;
};

WiresResult runWires(const WiresOptions& options);

// figures for signoff as name = value lines
std::string wiresFigures(const WiresResult& result);

// per sink and edge: the worst Elmore error over the judging slews, and the
// AWE orders with their worst errors
std::string wiresReport(const WiresResult& result);

// tab-separated AWE table, one line per sink and edge
std::string aweTable(const WiresResult& result);

// tab-separated PRIMA table, one line per sink and edge
std::string primaTable(const WiresResult& result);

// tab-separated step points with a header line
std::string stepTable(const WiresResult& result);

}  // namespace wwd::check
