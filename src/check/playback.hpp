#pragma once

#include <string>
#include <vector>

#include "liberty/model.hpp"
#include "spice/runner.hpp"

namespace wwd::check {

// A net of the wires cases (NAME.spef and NAME.sp) driven by the driver cell
// into one receiver cell at every sink
struct PlaybackStage {
  std::string name;
  std::string spef;
  std::string netlist;
};

struct PlaybackOptions {
  std::vector<PlaybackStage> stages;
  std::string corner;           // name of the runs and the report
  double vdd = 0;               // volts, as the header sets it
  std::string header;           // device models, temperature and supply of the corner
  std::string driverNetlist;    // .subckt of driverCell
  std::string receiverNetlist;  // .subckt of receiverCell
  std::string driverCell = "sky130_fd_sc_hd__clkbuf_8";
  std::string receiverCell = "sky130_fd_sc_hd__dfrtp_4";
  std::string liberty;               // receiver pin capacitances, and the driver's input slew index
  std::string thresholds;            // Liberty whose header gives the delay and slew thresholds
  std::string deckDir;               // empty: decks/playback of the source tree
  std::string modelDir;              // the played-back subcircuits, passive or not
  std::vector<std::string> leftOut;  // STAGE/WAY/FIGURE (way subckt or pi, figure delay or slew)
  spice::RunnerOptions runner;
};

// The driver input slews of a stage: the smallest, the middle and the largest
// entry of the index of the driver's first delay table
std::vector<double> driverSlews(const std::string& liberty, const std::string& driverCell);

// SETTLING AND WINDOWS

// Each transient holds the input high for hold seconds after its ramp and low
// as long after its fall: six time constant bounds of the net and 2 ns for the
// driver, checked at the end of each half by the settling limit.
constexpr double kHoldBounds = 6;
constexpr double kHoldDriver = 2e-9;
constexpr double kSettled = 0.01;        // of the supply, at the end of each half
constexpr double kStepsPerWindow = 100;  // maximum step is (ramp + bound) / 100

// MEASUREMENTS

// One node of one way at one driver slew, from the run's printed values
struct NodeTiming {
  double riseDelay = 0, riseSlew = 0, fallDelay = 0, fallSlew = 0;  // seconds, slews as Liberty slews
  double high = 0, low = 0;  // volts at the end of the rising and the falling half
};

// the label of node k of a run: driver, then sink1, sink2, ...
std::string nodeLabel(int node);

// Timings of nodes 0 to count - 1 at every slew of a run. A value the run
// lacks is an error, and so is a node that has not settled within kSettled of
// the supply at the end of either half.
std::vector<std::vector<NodeTiming>> readTimings(const spice::RunResult& run, int nodes, int slews, double vdd);

// COMPARISON

enum class Way { Subcircuit, Pi };

// one node, edge, driver slew and figure of one way against the full net
struct PlaybackItem {
  std::string stage;
  Way way = Way::Subcircuit;
  std::string pin;
  bool rising = true;
  double slew = 0;      // driver input slew, seconds
  bool isSlew = false;  // the node's slew, not its delay from the driver input
  double full = 0;      // seconds
  double model = 0;
  bool modelled = true;  // false: no model or no run, a failed item
  bool passive = true;   // false: a model that failed its passivity figure, measured but a failed item
  bool leftOut = false;  // measured and reported, not judged by the rows
  std::string why;       // why not modelled

  double share() const;  // error over max(5%, 2 ps) of the full net's figure, infinite where not modelled
  bool misses() const;   // above 1, not modelled, or not passive
};

// index of the item of that way and kind with the largest share, -1 where
// none; items left out count only with leftOut, and the others only without
int worstItem(const std::vector<PlaybackItem>& items, Way way, bool isSlew, bool leftOut = false);

int failedItems(const std::vector<PlaybackItem>& items, Way way, bool isSlew, bool leftOut = false);

// STAGE/WAY/FIGURE entries of the left-out list, each naming a stage of the
// bench; a garbled entry or an unknown stage is an error
struct LeftOut {
  std::string stage;
  Way way = Way::Pi;
  bool isSlew = false;
};

std::vector<LeftOut> leftOutEntries(const std::vector<std::string>& entries, const std::vector<PlaybackStage>& stages);

// RUN

struct EdgeModel {
  bool rising = true;
  int order = 0;        // 0: no PRIMA model
  bool passive = true;  // false: played back here only, never written to the outputs
  bool converged = true;
  double passivity = 0;  // the model's passivity figure
  int states = 0;
  std::string file;                            // subcircuit played back
  double cNear = 0, resistance = 0, cFar = 0;  // pi model
  std::string piRefused;                       // why there is no pi model
  std::string refused;                         // why there is no PRIMA model
};

struct StageResult {
  std::string name;
  std::string net;
  int sinks = 0;
  double bound = 0;                     // time constant bound of the net, seconds
  std::vector<EdgeModel> edges;         // rise, fall
  std::vector<std::string> failedRuns;  // way and reason
};

struct PlaybackResult {
  std::string corner;
  std::vector<double> slews;
  std::vector<StageResult> stages;
  std::vector<PlaybackItem> items;
  int runs = 0;
  int runsFromCache = 0;
};

PlaybackResult runPlayback(const PlaybackOptions& options);

std::string playbackFigures(const PlaybackResult& result);
std::string playbackReport(const PlaybackResult& result);
std::string playbackTable(const PlaybackResult& result);  // tab-separated, one line per item

}  // namespace wwd::check
