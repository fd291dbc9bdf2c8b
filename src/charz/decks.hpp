#pragma once

#include <functional>
#include <string>
#include <vector>

#include "charz/cells.hpp"
#include "liberty/model.hpp"
#include "spice/runner.hpp"

namespace wwd::charz {

// What every deck of one cell at one corner shares.
struct DeckSetup {
  std::string cell;
  std::string netlist;          // extracted subcircuit
  std::vector<std::string> ports;
  std::string models;           // reduced model include, or a model library with its section
  std::string section;          // empty: models is included whole
  double vdd = 0;
  double temperature = 0;
  std::string loadNode;
  liberty::Header header;
  std::string deckDir;          // decks/charz
  double timeStep = 1e-12;
  double minMaxStep = 5e-12;    // floor of the maximum step
  double settleLoad = 0;        // 0: each point settles for its own load
  double fixedMaxStep = 0;      // 0: max(minMaxStep, R C / 25) with the point's load
  double leakageGmin = 1e-16;   // siemens, leakage decks only
  double capacitanceTail = 50e-12;  // input charge is integrated over the ramp and this tail
  double fixedEdgeSlew = 50e-12;    // Liberty slew of every edge that does not take the table slew
};

enum class BlockKind { Delay, Capacitance, Leakage, PinEnergy };

// One stimulus at one slew, run once per load. Each load has its own
// sequence, timed for the settling of that load.
struct Block {
  BlockKind kind = BlockKind::Delay;
  double slew = 0;              // Liberty slew of the table edges
  std::vector<double> loads;
  std::vector<Sequence> sequences;
};

// Ports of the subcircuit named cell, in order, from its .subckt line.
std::vector<std::string> subcircuitPorts(const std::string& netlist, const std::string& cell);

// Name under which a block prints quantity at load index j.
std::string printedName(const std::string& quantity, std::size_t block, std::size_t load);

// Quantities one point prints: per event the delay and slew tables (delay
// blocks only), qvdd_eN, qvpb_eN, ivdd_eN, ivpb_eN for the energy and ipeak_eN,
// imax_eN, iend_eN for the settling of the supply current; level_N for every check;
// rise_charge and fall_charge for capacitance; ivdd and ivpb for leakage.
std::vector<std::string> pointQuantities(BlockKind kind, const Sequence& sequence);

spice::RunRequest buildDeck(const DeckSetup& setup, const std::string& runName,
                            const std::vector<Block>& blocks);

// wave of one input pin; a pin without one is an error
const PinWave& waveOf(const Sequence& sequence, const std::string& pin);

// text of a template of decks/charz
std::string deckTemplate(const DeckSetup& setup, const std::string& name);

// full ramp of an edge of the given Liberty slew
double rampOf(const DeckSetup& setup, double slew, bool rising);

// Edge spacing of one point: the cell's internal settling time, the longest
// ramp and 6 R C of the load the point settles for, with R the cell's weaker drive
Timing pointTiming(const DeckSetup& setup, const CellSpec& cell, double slew, double load);

// max(minMaxStep, R C / 25) with the point's own load, unless fixed
double pointMaxStep(const DeckSetup& setup, const CellSpec& cell, double load);

// A block whose every load gets its own sequence, timed and stepped for it
Block makeBlock(const DeckSetup& setup, const CellSpec& cell, BlockKind kind, double slew,
                const std::vector<double>& loads, const std::function<Sequence(const Timing&)>& sequence);

// .lib line of a model library section, or .include of a reduced model file
std::string modelLine(const DeckSetup& setup);

}  // namespace wwd::charz
