#include "charz/refine.hpp"

#include <algorithm>
#include <cmath>

#include "util/reporter.hpp"

namespace wwd::charz {

std::vector<Probe> refinementPoints(const Grid& grid) {
  std::vector<double> slewMid = logMidpoints(grid.slews);
  std::vector<double> loadMid = logMidpoints(grid.loads);
  std::vector<Probe> probes;
  if (grid.loads.empty()) {
    for (std::size_t i = 0; i < slewMid.size(); ++i) probes.push_back({slewMid[i], 0, int(i), -1});
    return probes;
  }

  for (std::size_t i = 0; i < slewMid.size(); ++i)
    for (double load : grid.loads) probes.push_back({slewMid[i], load, int(i), -1});
  for (double slew : grid.slews)
    for (std::size_t j = 0; j < loadMid.size(); ++j) probes.push_back({slew, loadMid[j], -1, int(j)});
  for (std::size_t i = 0; i < slewMid.size(); ++i)
    for (std::size_t j = 0; j < loadMid.size(); ++j)
      probes.push_back({slewMid[i], loadMid[j], int(i), int(j)});
  return probes;
}

Insertion chooseInsertion(const Grid& grid, const std::vector<liberty::Table>& tables,
                          const std::vector<Probe>& probes,
                          const std::vector<std::vector<double>>& measured, int maxPerIndex,
                          double fraction, double absolute) {
  if (measured.size() != tables.size())
    report::error(1385, "refinement needs one row of measurements per table");

  std::vector<double> slewScore(grid.slews.size(), 0.0);
  std::vector<double> loadScore(grid.loads.size(), 0.0);
  Insertion result;

  for (std::size_t t = 0; t < tables.size(); ++t) {
    if (measured[t].size() != probes.size())
      report::error(1386, "refinement needs one measurement per probe");
    for (std::size_t p = 0; p < probes.size(); ++p) {
      const Probe& probe = probes[p];
      double value = measured[t][p];
      if (!std::isfinite(value)) report::error(1387, "refinement got a non-finite measurement");
      double miss = std::fabs(tables[t].interpolate(probe.slew, probe.load) - value);
      double ratio = miss / (0.5 * arcBound(value, fraction, absolute));
      result.worstRatio = std::max(result.worstRatio, ratio);
      if (probe.slewInterval >= 0)
        slewScore[probe.slewInterval] = std::max(slewScore[probe.slewInterval], ratio);
      if (probe.loadInterval >= 0)
        loadScore[probe.loadInterval] = std::max(loadScore[probe.loadInterval], ratio);
    }
  }

  auto pick = [](const std::vector<double>& score) -> std::optional<std::size_t> {
    auto worst = std::max_element(score.begin(), score.end());
    if (worst == score.end() || *worst <= 1.0) return std::nullopt;
    return std::size_t(worst - score.begin());
  };

  if (grid.slewInsertions < maxPerIndex)
    if (auto i = pick(slewScore)) result.slew = std::sqrt(grid.slews[*i] * grid.slews[*i + 1]);
  if (grid.loadInsertions < maxPerIndex)
    if (auto j = pick(loadScore)) result.load = std::sqrt(grid.loads[*j] * grid.loads[*j + 1]);
  return result;
}

void insert(Grid& grid, const Insertion& insertion) {
  if (insertion.slew) {
    grid.slews.insert(std::upper_bound(grid.slews.begin(), grid.slews.end(), *insertion.slew),
                      *insertion.slew);
    ++grid.slewInsertions;
  }
  if (insertion.load) {
    grid.loads.insert(std::upper_bound(grid.loads.begin(), grid.loads.end(), *insertion.load),
                      *insertion.load);
    ++grid.loadInsertions;
  }
}

Insertion recordedInsertion(const std::vector<InsertionRecord>& records, const std::string& cell,
                            const std::string& arc, int round, const std::string& firstAxis,
                            const std::string& secondAxis) {
  Insertion insertion;
  for (const InsertionRecord& record : records) {
    if (record.cell != cell || record.arc != arc || record.round != round) continue;
    if (record.axis != firstAxis && record.axis != secondAxis)
      report::error(1388, "{} {} round {}: an insertion on the {} axis, where only {} and {} are known", cell, arc,
                    round, record.axis, firstAxis, secondAxis);
    std::optional<double>& slot = record.axis == firstAxis ? insertion.slew : insertion.load;
    if (slot) report::error(1389, "{} {} round {} inserts twice on the {} axis", cell, arc, round, record.axis);
    slot = record.value;
  }
  return insertion;
}

}  // namespace wwd::charz
