#pragma once

#include <string>
#include <vector>

#include "charz/cells.hpp"
#include "charz/decks.hpp"
#include "liberty/model.hpp"
#include "spice/runner.hpp"

namespace wwd::charz {

struct CharzOptions {
  std::string kit = "sky130hd";
  std::string corner = "tt";
  std::vector<std::string> cells;
  std::string netlistDir = "build/extracted";
  std::string deckDir;                 // empty: the source tree's decks/charz
  spice::RunnerOptions runner;
  std::size_t initialPoints = 7;
  double minSlew = 10e-12;
  double maxSlew = 1.5e-9;
  double minLoad = 0.5e-15;
  int maxInsertions = 4;
  std::size_t pointsPerDeck = 0;       // 0: one deck per side state and batch
  double capacitanceSlew = 50e-12;
  double capacitanceLoad = 5e-15;
};

struct TableResult {
  std::string cell;
  std::string arc;
  std::string table;
  std::size_t slews = 0;
  std::size_t loads = 0;
  int slewInsertions = 0;
  int loadInsertions = 0;
  std::size_t unseenPoints = 0;
  double worstError = 0;      // seconds
  double worstRatio = 0;      // worst error over its bound
  double worstSlew = 0;
  double worstLoad = 0;
  double medianError = 0;     // seconds
  double medianPercent = 0;
  bool passed = false;
};

struct CharzResult {
  liberty::Library library;
  std::vector<TableResult> tables;
  int runs = 0;
  double cpuSeconds = 0;
  double wallSeconds = 0;
};

// index of the largest value: the side state a delay, transition or energy
// table takes at one point
std::size_t slowestState(const std::vector<double>& values);

// rise and fall capacitance of every input, charge over swing from its source
std::vector<liberty::Pin> measureInputPins(const CellSpec& cell, const DeckSetup& setup, spice::Runner& runner,
                                          double slew, double load, double maxTransition);

// supply power of every leakage state
std::vector<liberty::Leakage> measureLeakage(const CellSpec& cell, const DeckSetup& setup, spice::Runner& runner);

CharzResult characterise(const CharzOptions& options);

// plain-text table report, one line per table
void writeReport(const CharzResult& result, const std::string& path);

}  // namespace wwd::charz
