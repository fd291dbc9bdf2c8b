#pragma once

#include <cstddef>
#include <vector>

#include "liberty/table.hpp"

namespace wwd::charz {

// worst of max(pct of value, absolute)
double arcBound(double value, double fraction = 0.05, double absolute = 2e-12);

std::vector<double> logSpaced(double first, double last, std::size_t count);
std::vector<double> logMidpoints(const std::vector<double>& index);

// 30% and 70% of each interval, the last one included
std::vector<double> unseenPositions(const std::vector<double>& index);

}  // namespace wwd::charz
