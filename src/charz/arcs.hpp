#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "charz/cells.hpp"
#include "charz/decks.hpp"
#include "charz/measure.hpp"
#include "charz/report.hpp"
#include "liberty/model.hpp"

namespace wwd::charz {

struct CharzOptions;

struct ArcOutcome {
  liberty::TimingArc timing;
  liberty::InternalPower power;      // with the related pin's own edge energy still in
  bool riseEdgeRises = true;         // related pin edge behind rise_power, and behind fall_power
  bool fallEdgeRises = true;
  std::vector<double> slews;         // final slew index
  std::vector<TableResult> results;
  std::vector<InsertionRecord> insertions;
};

// Delay, transition and internal energy tables of one arc on a grid refined
// until bilinear interpolation meets the arc bound, judged at unseen points.
// In a replay the grid takes the recorded insertions and no table is filled.
ArcOutcome characteriseArc(const CellSpec& cell, const ArcSpec& arc, const DeckSetup& setup, DeckRunner& runner,
                           const CharzOptions& options);

// slews of the arcs whose related pin is pin, or the initial grid where none is
std::vector<double> pinEnergySlews(const CellSpec& cell, const std::string& pin,
                                   const std::vector<std::optional<ArcOutcome>>& outcomes,
                                   const CharzOptions& options);

// Delay, transition and internal energy of one arc at single points, each
// taken from the arc's slowest side state; the study of deck settings uses it
struct PointFigures {
  std::string table;
  double slew = 0;
  double load = 0;
  double value = 0;
};
std::vector<PointFigures> measureArcPoints(const CellSpec& cell, const ArcSpec& arc, const DeckSetup& setup,
                                           DeckRunner& runner, const std::vector<std::pair<double, double>>& points);

}  // namespace wwd::charz
