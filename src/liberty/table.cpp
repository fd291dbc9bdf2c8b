#include "liberty/table.hpp"

#include <algorithm>

#include "util/reporter.hpp"

namespace wwd::liberty {

Table::Table(std::vector<double> first, std::vector<double> second)
    : index1(std::move(first)), index2(std::move(second)) {
  values.assign(index1.size() * columns(), 0.0);
}

double& Table::at(std::size_t i, std::size_t j) {
  return values.at(i * columns() + j);
}

double Table::at(std::size_t i, std::size_t j) const {
  return values.at(i * columns() + j);
}

namespace {

// interval holding x, the end intervals taking everything beyond the index
std::size_t interval(const std::vector<double>& index, double x) {
  if (index.size() < 2) report::error(1730, "table index has {} points, and interpolation needs two", index.size());
  auto upper = std::upper_bound(index.begin(), index.end(), x);
  std::size_t i = upper == index.begin() ? 0 : std::size_t(upper - index.begin()) - 1;
  return std::min(i, index.size() - 2);
}

}  // namespace

double Table::interpolate(double x, double y) const {
  if (values.size() != index1.size() * columns())
    report::error(1731, "table has {} values for an index of {} by {}", values.size(), index1.size(), columns());
  std::size_t i = interval(index1, x);
  double tx = (x - index1[i]) / (index1[i + 1] - index1[i]);
  if (oneDimensional()) return at(i, 0) + tx * (at(i + 1, 0) - at(i, 0));

  std::size_t j = interval(index2, y);
  double ty = (y - index2[j]) / (index2[j + 1] - index2[j]);
  double low = at(i, j) + ty * (at(i, j + 1) - at(i, j));
  double high = at(i + 1, j) + ty * (at(i + 1, j + 1) - at(i + 1, j));
  return low + tx * (high - low);
}

}  // namespace wwd::liberty
