#pragma once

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
  std::string models;           // model library and its section
  std::string section;
  double vdd = 0;
  double temperature = 0;
  std::string loadNode;
  liberty::Header header;
  std::string deckDir;          // decks/charz
  double timeStep = 1e-12;
  double maxStep = 5e-12;
};

enum class BlockKind { Delay, Capacitance, Leakage };

// One transient sequence run once per load.
struct Block {
  BlockKind kind = BlockKind::Delay;
  Sequence sequence;
  double slew = 0;              // Liberty slew of the table edges
  std::vector<double> loads;
};

// Ports of the subcircuit named cell, in order, from its .subckt line.
std::vector<std::string> subcircuitPorts(const std::string& netlist, const std::string& cell);

// Name under which a block prints quantity at load index j.
std::string printedName(const std::string& quantity, std::size_t block, std::size_t load);

// Quantities each block prints: per event the delay and slew tables, and
// qvdd_eN, qvpb_eN, ivdd_eN, ivpb_eN for the energy; level_N for every check;
// rise_charge and fall_charge for capacitance; ivdd and ivpb for leakage.
std::vector<std::string> blockQuantities(const Block& block);

spice::RunRequest buildDeck(const DeckSetup& setup, const std::string& runName,
                            const std::vector<Block>& blocks);

// full ramp of an edge of the given Liberty slew
double rampOf(const DeckSetup& setup, double slew, bool rising);

}  // namespace wwd::charz
