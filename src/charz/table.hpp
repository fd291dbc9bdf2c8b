#pragma once

#include <cstddef>
#include <vector>

namespace wwd::charz {

// A Liberty lookup table. index1 is the input slew, index2 the load, and
// values are row-major over index1 then index2. A 1-D table has an empty index2.
struct Table2D {
  std::vector<double> index1;
  std::vector<double> index2;
  std::vector<double> values;

  Table2D() = default;
  Table2D(std::vector<double> first, std::vector<double> second);

  bool oneDimensional() const { return index2.empty(); }
  std::size_t columns() const { return index2.empty() ? 1 : index2.size(); }
  double& at(std::size_t i, std::size_t j);
  double at(std::size_t i, std::size_t j) const;

  // bilinear on linear axes, as a timer reads the table; straight-line
  // extrapolation from the end intervals outside the index
  double interpolate(double x, double y) const;
};

// worst of max(pct of value, absolute)
double arcBound(double value, double fraction = 0.05, double absolute = 2e-12);

std::vector<double> logSpaced(double first, double last, std::size_t count);
std::vector<double> logMidpoints(const std::vector<double>& index);

// 30% and 70% of each interval, the last one included
std::vector<double> unseenPositions(const std::vector<double>& index);

}  // namespace wwd::charz
