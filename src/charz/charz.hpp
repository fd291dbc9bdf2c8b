#pragma once

#include <string>
#include <vector>

#include "charz/arcs.hpp"
#include "charz/capacitance.hpp"
#include "charz/cells.hpp"
#include "charz/decks.hpp"
#include "charz/energy.hpp"
#include "charz/leakage.hpp"
#include "charz/measure.hpp"
#include "charz/report.hpp"
#include "liberty/model.hpp"
#include "spice/runner.hpp"

namespace wwd::charz {

struct CharzOptions {
  std::string kit = "sky130hd";
  std::string corner = "tt";
  std::string libraryName;             // empty: wuwiredelay_CORNER
  std::vector<std::string> cells;
  std::string netlistDir = "build/extracted";
  std::string deckDir;                 // empty: the source tree's decks/charz
  std::string modelDir = "build/models";
  bool fullModels = false;             // load the kit's whole model library instead of the reduced include
  bool settleForHeaviestLoad = false;  // every point settles for the cell's heaviest load
  double fixedMaxStep = 0;             // 0: max(5 ps, R C / 25)
  spice::RunnerOptions runner;
  std::size_t initialPoints = 7;
  double minSlew = 10e-12;
  double maxSlew = 1.5e-9;
  double minLoad = 0.5e-15;
  int maxInsertions = 4;               // per index of a delay or timing check table
  std::size_t pointsPerDeck = 0;       // 0: one deck per side state and batch
  double capacitanceSlew = 50e-12;
  double fixedEdgeSlew = 50e-12;       // every edge that does not take the table slew
  double capacitanceLoad = 5e-15;
  std::size_t constraintPoints = 3;  // initial grid per transition axis, log spaced from minSlew to maxSlew
  double constraintLoad = 5e-15;
  int bisectionSteps = 14;
  std::size_t constraintPointsPerDeck = 4;
  // Replay: every deck is filled and keyed but none is run, and the grid
  // takes these insertions instead of choosing its own
  bool replay = false;
  std::vector<InsertionRecord> replayInsertions;
};

struct CharzResult {
  liberty::Library library;
  std::vector<TableResult> tables;
  std::vector<InsertionRecord> insertions;
  std::vector<ConstraintRecord> constraints;
  std::vector<DeckRecord> decks;       // sorted by name
  int runs = 0;
  double cpuSeconds = 0;
  double wallSeconds = 0;
};

// The deck setup of one cell at one corner. The reduced model include must
// exist unless options.fullModels is set.
DeckSetup deckSetup(const CharzOptions& options, const CellSpec& cell);

// Writes the reduced model include of the corner for every device the cells'
// netlists use, and returns its path. The file is rewritten only when its text changes.
std::string prepareModels(const CharzOptions& options);

CharzResult characterise(const CharzOptions& options);

}  // namespace wwd::charz
