#pragma once

#include <cstddef>
#include <vector>

namespace wwd::liberty {

// A Liberty lookup table. index1 is the input slew, index2 the load, and
// values are row-major over index1 then index2. A 1-D table has an empty index2.
struct Table {
  std::vector<double> index1;
  std::vector<double> index2;
  std::vector<double> values;

  Table() = default;
  Table(std::vector<double> first, std::vector<double> second);

  bool oneDimensional() const { return index2.empty(); }
  std::size_t columns() const { return index2.empty() ? 1 : index2.size(); }
  double& at(std::size_t i, std::size_t j);
  double at(std::size_t i, std::size_t j) const;

  // bilinear on linear axes, as a timer reads the table; straight-line
  // extrapolation from the end intervals outside the index
  double interpolate(double x, double y) const;
};

}  // namespace wwd::liberty
