#include "charz/table.hpp"

#include <cmath>

#include "util/reporter.hpp"

namespace wwd::charz {

double arcBound(double value, double fraction, double absolute) {
  return std::max(fraction * std::fabs(value), absolute);
}

std::vector<double> logSpaced(double first, double last, std::size_t count) {
  if (count < 2 || first <= 0 || last <= first)
    report::error(1380, "log spacing needs two or more points on a rising positive range");
  std::vector<double> index(count);
  double ratio = std::log(last / first) / double(count - 1);
  for (std::size_t k = 0; k < count; ++k) index[k] = first * std::exp(ratio * double(k));
  index.back() = last;
  return index;
}

std::vector<double> logMidpoints(const std::vector<double>& index) {
  std::vector<double> points;
  for (std::size_t k = 0; k + 1 < index.size(); ++k)
    points.push_back(std::sqrt(index[k] * index[k + 1]));
  return points;
}

std::vector<double> unseenPositions(const std::vector<double>& index) {
  std::vector<double> points;
  for (std::size_t k = 0; k + 1 < index.size(); ++k) {
    double width = index[k + 1] - index[k];
    points.push_back(index[k] + 0.3 * width);
    points.push_back(index[k] + 0.7 * width);
  }
  return points;
}

}  // namespace wwd::charz
