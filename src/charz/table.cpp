#include "charz/table.hpp"

#include <algorithm>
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

double median(std::vector<double> values) {
  if (values.empty()) return 0;
  std::sort(values.begin(), values.end());
  std::size_t mid = values.size() / 2;
  return values.size() % 2 ? values[mid] : 0.5 * (values[mid - 1] + values[mid]);
}

UnseenVerdict judgeUnseen(const liberty::Table& table, const std::vector<std::pair<double, double>>& points,
                          const std::vector<double>& simulated, double fraction, double absolute) {
  if (points.empty()) report::error(1381, "a table judged at no unseen points has no verdict");
  if (points.size() != simulated.size()) report::error(1382, "one simulated value is needed per unseen point");
  UnseenVerdict verdict;
  verdict.points = points.size();
  std::vector<double> errors, percents;
  for (std::size_t k = 0; k < points.size(); ++k) {
    auto [x, y] = points[k];
    double value = simulated[k];
    if (!std::isfinite(value)) report::error(1383, "an unseen point has a non-finite simulated value");
    double error = std::fabs(table.interpolate(x, y) - value);
    double ratio = error / arcBound(value, fraction, absolute);
    errors.push_back(error);
    if (value != 0) percents.push_back(100.0 * error / std::fabs(value));
    if (k == 0 || ratio > verdict.worstRatio) {
      verdict.worstRatio = ratio;
      verdict.worstError = error;
      verdict.worstX = x;
      verdict.worstY = y;
    }
  }
  verdict.medianError = median(errors);
  verdict.medianPercent = median(percents);
  verdict.passed = verdict.worstRatio <= 1.0;
  return verdict;
}

}  // namespace wwd::charz
