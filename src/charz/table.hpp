#pragma once

#include <cstddef>
#include <utility>
#include <vector>

#include "liberty/table.hpp"

namespace wwd::charz {

// worst of max(pct of value, absolute)
double arcBound(double value, double fraction = 0.05, double absolute = 2e-12);

std::vector<double> logSpaced(double first, double last, std::size_t count);
std::vector<double> logMidpoints(const std::vector<double>& index);

// 30% and 70% of each interval, the last one included
std::vector<double> unseenPositions(const std::vector<double>& index);

// A table against its own simulations at points the fit never saw. The ratio
// of a point is its interpolation error over max(fraction of the simulated
// value, absolute); the worst is the largest ratio, the first of equals.
struct UnseenVerdict {
  std::size_t points = 0;
  double worstError = 0;  // seconds
  double worstRatio = 0;
  double worstX = 0;  // index_1 and index_2 of the worst point
  double worstY = 0;
  double medianError = 0;    // seconds
  double medianPercent = 0;  // over the points with a non-zero simulated value
  bool passed = false;       // worst ratio at most 1
};
UnseenVerdict judgeUnseen(const liberty::Table& table, const std::vector<std::pair<double, double>>& points,
                          const std::vector<double>& simulated, double fraction = 0.05, double absolute = 2e-12);

double median(std::vector<double> values);

}  // namespace wwd::charz
