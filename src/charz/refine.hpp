#pragma once

#include <optional>
#include <string>
#include <vector>

#include "charz/report.hpp"
#include "charz/table.hpp"

namespace wwd::charz {

struct Grid {
  std::vector<double> slews;
  std::vector<double> loads;
  int slewInsertions = 0;
  int loadInsertions = 0;
};

// A point where bilinear interpolation is tested. An interval of -1 means the
// point lies on a grid line of that axis.
struct Probe {
  double slew = 0;
  double load = 0;
  int slewInterval = -1;
  int loadInterval = -1;
};

// log-midpoints of every interval, on the grid lines of the other axis and
// at the cell centres; on a grid with no loads (a 1-D table) the slew
// midpoints alone, at load 0
std::vector<Probe> refinementPoints(const Grid& grid);

struct Insertion {
  std::optional<double> slew;
  std::optional<double> load;
  double worstRatio = 0;   // worst miss over half the arc bound, before insertion
  bool any() const { return slew || load; }
};

// Picks at most one new index value per axis: the log-midpoint whose probes
// miss by the largest share of half the arc bound, when that share exceeds 1.
// measured[t][p] is table t simulated at probe p; every table shares the grid.
Insertion chooseInsertion(const Grid& grid, const std::vector<liberty::Table>& tables,
                          const std::vector<Probe>& probes,
                          const std::vector<std::vector<double>>& measured,
                          int maxPerIndex = 4, double fraction = 0.05,
                          double absolute = 2e-12);

void insert(Grid& grid, const Insertion& insertion);

// The insertion that recorded round of one arc or timing check made: a record
// on firstAxis adds a slew, one on secondAxis a load. A record of that round
// on another axis, or two on one axis, is an error.
Insertion recordedInsertion(const std::vector<InsertionRecord>& records, const std::string& cell,
                            const std::string& arc, int round, const std::string& firstAxis,
                            const std::string& secondAxis);

}  // namespace wwd::charz
