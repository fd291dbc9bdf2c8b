#include "awe/awe.hpp"

#include <Eigen/Dense>
#include <cmath>
#include <limits>

#include "util/reporter.hpp"

namespace wwd::awe {

using Complex = std::complex<double>;

// at most kHighestOrder square, so that a fit allocates nothing
constexpr int kSize = kHighestOrder;
using Matrix = Eigen::Matrix<double, Eigen::Dynamic, Eigen::Dynamic, 0, kSize, kSize>;
using Vector = Eigen::Matrix<double, Eigen::Dynamic, 1, 0, kSize, 1>;
using ComplexMatrix = Eigen::Matrix<Complex, Eigen::Dynamic, Eigen::Dynamic, 0, kSize, kSize>;
using ComplexVector = Eigen::Matrix<Complex, Eigen::Dynamic, 1, 0, kSize, 1>;

std::string OrderFit::outcome() const {
  if (illConditioned) return "ill-conditioned";
  if (unstable) return "unstable";
  if (mismatch) return "mismatch";
  return "admissible";
}

std::vector<int> SinkAwe::candidates() const {
  std::vector<int> orders;
  for (const OrderFit& fit : this->orders) {
    if (illConditionedOrder > 0 && fit.order >= illConditionedOrder) break;
    if (fit.admissible()) orders.push_back(fit.order);
  }
  return orders;
}

const OrderFit& SinkAwe::at(int order) const {
  for (const OrderFit& fit : orders)
    if (fit.order == order) return fit;
  report::error(2702, "sink {} has no AWE fit of order {}", pin, order);
}

namespace {

// Diagonal similarity by powers of 2 until every row and its column have
// about equal norms (Parlett and Reinsch). The coefficients of a denominator
// whose time constants span decades differ by as many decades, and without it
// the eigenvalues of the companion lose the small roots.
void balance(Matrix& matrix) {
  const int size = static_cast<int>(matrix.rows());
  bool changed = true;
  for (int sweep = 0; changed && sweep < 100; ++sweep) {
    changed = false;
    for (int i = 0; i < size; ++i) {
      double column = 0;
      double row = 0;
      for (int j = 0; j < size; ++j) {
        if (j == i) continue;
        column += std::abs(matrix(j, i));
        row += std::abs(matrix(i, j));
      }
      if (column == 0 || row == 0) continue;
      // the power of 2 that brings column f^2 nearest to row
      double factor = 1;
      double sum = column + row;
      double scaledColumn = column;
      while (scaledColumn < row / 2) {
        factor *= 2;
        scaledColumn *= 4;
      }
      while (scaledColumn > row * 2) {
        factor /= 2;
        scaledColumn /= 4;
      }
      if (column * factor + row / factor < 0.95 * sum) {
        changed = true;
        matrix.col(i) *= factor;
        matrix.row(i) /= factor;
      }
    }
  }
}

}  // namespace

OrderFit fitOrder(const std::vector<double>& fit, const std::vector<double>& check, int order, double tau,
                  double scaledS0) {
  if (order < 1 || order > kHighestOrder) report::error(2703, "AWE order {} is outside 1 to {}", order, kHighestOrder);
  const std::size_t count = 2 * static_cast<std::size_t>(order);
  if (fit.size() < count || check.size() < count)
    report::error(2700, "AWE order {} needs {} moments, given {} to fit and {} to check", order, count, fit.size(),
                  check.size());
  for (std::size_t k = 0; k < count; ++k)
    if (!std::isfinite(fit[k]) || !std::isfinite(check[k])) report::error(2704, "moment {} is not finite", k);

  OrderFit result;
  result.order = order;
  const double infinity = std::numeric_limits<double>::infinity();

  // HANKEL SYSTEM
  // M(i,j) = m(i+j), M b = -m(q..2q-1), taken with a unit diagonal
  Matrix hankel(order, order);
  Vector right(order);
  Vector scale(order);
  bool zeroDiagonal = false;
  for (int i = 0; i < order; ++i) {
    for (int j = 0; j < order; ++j) hankel(i, j) = fit[i + j];
    right(i) = -fit[order + i];
    double diagonal = std::abs(fit[2 * i]);
    zeroDiagonal = zeroDiagonal || diagonal == 0;
    scale(i) = diagonal > 0 ? 1 / std::sqrt(diagonal) : 1;
  }
  // The scaled Hankel matrix is symmetric, so its singular values are the
  // sizes of its eigenvalues.
  Matrix scaled = scale.asDiagonal() * hankel * scale.asDiagonal();
  Eigen::SelfAdjointEigenSolver<Matrix> spectrum(scaled, Eigen::EigenvaluesOnly);
  Vector sizes = spectrum.eigenvalues().cwiseAbs();
  double smallest = sizes.minCoeff();
  result.condition = zeroDiagonal || spectrum.info() != Eigen::Success || !(smallest > 0)
                         ? infinity
                         : sizes.maxCoeff() / smallest;
  result.illConditioned = !(result.condition <= kConditionLimit);
  if (!std::isfinite(result.condition)) {
    // no denominator exists, so neither does a model
    result.mismatch = true;
    result.reproduction = infinity;
    return result;
  }
  Vector denominator = scale.asDiagonal() * scaled.colPivHouseholderQr().solve(scale.asDiagonal() * right);

  // RECIPROCAL POLES
  // roots of x^q + b(q-1) x^(q-1) + ... + b(0), from its companion matrix
  Matrix companion = Matrix::Zero(order, order);
  for (int i = 1; i < order; ++i) companion(i, i - 1) = 1;
  for (int i = 0; i < order; ++i) companion(i, order - 1) = -denominator(i);
  balance(companion);
  Eigen::EigenSolver<Matrix> eigen(companion, false);
  if (eigen.info() != Eigen::Success) {
    result.mismatch = true;
    result.reproduction = infinity;
    return result;
  }
  ComplexVector roots = eigen.eigenvalues();

  // RESIDUES
  // H = sum c(i) / (1 - sigma x(i)), with sum c(i) x(i)^j = m(j) for j < q
  ComplexMatrix vandermonde(order, order);
  ComplexVector first(order);
  for (int i = 0; i < order; ++i) {
    Complex power = 1;
    for (int j = 0; j < order; ++j, power *= roots(i)) vandermonde(j, i) = power;
  }
  for (int j = 0; j < order; ++j) first(j) = fit[j];
  ComplexVector weights = vandermonde.fullPivLu().solve(first);

  // MOMENT REPRODUCTION
  double worst = 0;
  ComplexVector terms = weights;
  for (std::size_t j = 0; j < count; ++j) {
    Complex given = terms.sum();
    terms = terms.cwiseProduct(roots);
    double difference = std::abs(given - check[j]);
    double error = check[j] != 0 ? difference / std::abs(check[j]) : difference;
    worst = std::isfinite(error) ? std::max(worst, error) : infinity;
  }
  result.reproduction = worst;
  result.mismatch = !(worst <= kReproductionLimit);

  // POLES AND RESIDUES IN SECONDS
  // c / (1 - (s~ - s~0) x) = c' / (1 - s~ x'), with x' = x / (1 + s~0 x) and
  // c' = c / (1 + s~0 x); a root x' of 0 is a direct term.
  delay::PoleResidue& model = result.model;
  for (int i = 0; i < order; ++i) {
    Complex shift = 1.0 + scaledS0 * roots(i);
    if (std::abs(shift) == 0) {
      result.unstable = true;  // a pole at s = 0
      continue;
    }
    Complex root = roots(i) / shift;
    Complex weight = weights(i) / shift;
    if (std::abs(root) == 0) {
      model.direct += weight.real();
      continue;
    }
    Complex pole = 1.0 / (root * tau);
    model.poles.push_back(pole);
    model.residues.push_back(-weight * pole);
    if (!(pole.real() < 0)) result.unstable = true;
  }
  return result;
}

SinkAwe fitSink(const moments::NetMoments& net, std::size_t sink, int highest) {
  if (highest < 1 || highest > kHighestOrder)
    report::error(2705, "highest AWE order {} is outside 1 to {}", highest, kHighestOrder);
  if (sink >= net.sinks.size()) report::error(2706, "net {} has no sink {}", net.net, sink);
  const moments::SinkMoments& moments = net.sinks[sink];
  SinkAwe result;
  result.pin = moments.pin;
  result.aboutS0 = net.singular;
  const std::vector<double>& series = net.singular ? moments.aboutS0 : moments.about0;
  const std::size_t needed = 2 * static_cast<std::size_t>(highest);
  if (series.size() < needed)
    report::error(2701, "AWE of order {} on net {} needs moments to order {}, computed to {}", highest, net.net,
                  needed - 1, static_cast<int>(series.size()) - 1);

  // scaled moments, m(k) / tau^k
  std::vector<double> scaled;
  double power = 1;
  for (std::size_t k = 0; k < needed; ++k) {
    scaled.push_back(series[k] / power);
    power *= net.tau;
  }
  double scaledS0 = net.singular ? net.s0 * net.tau : 0;
  for (int order = 1; order <= highest; ++order) {
    result.orders.push_back(fitOrder(scaled, scaled, order, net.tau, scaledS0));
    if (result.illConditionedOrder == 0 && result.orders.back().illConditioned) result.illConditionedOrder = order;
  }
  return result;
}

std::vector<SinkAwe> fitNet(const moments::NetMoments& net, int highest) {
  std::vector<SinkAwe> sinks;
  for (std::size_t k = 0; k < net.sinks.size(); ++k) sinks.push_back(fitSink(net, k, highest));
  return sinks;
}

std::vector<Candidate> candidates(const SinkAwe& sink, const delay::Levels& levels, double selectionRamp) {
  std::vector<Candidate> result;
  for (int order : sink.candidates()) {
    Candidate candidate;
    candidate.order = order;
    try {
      candidate.step = delay::measure(sink.at(order).model, 0, levels);
      candidate.ramp = delay::measure(sink.at(order).model, selectionRamp, levels);
    } catch (const report::Error& error) {
      candidate.refused = error.what();
    }
    result.push_back(candidate);
  }
  return result;
}

Choice choose(const std::vector<Candidate>& candidates, const SelectionReference& reference) {
  for (double value : {reference.stepDelay, reference.stepSlew, reference.rampDelay, reference.rampSlew})
    if (!std::isfinite(value)) report::error(2710, "a reference value of order selection is not a finite number");
  if (!(reference.stepSlew > 0) || !(reference.rampSlew > 0))
    report::error(2711, "a reference slew of order selection is not positive ({} s and {} s)", reference.stepSlew,
                  reference.rampSlew);

  Choice choice;
  double best = std::numeric_limits<double>::infinity();
  for (const Candidate& candidate : candidates) {
    double share = std::numeric_limits<double>::infinity();
    if (candidate.refused.empty()) {
      auto part = [](double model, double measured) { return std::abs(model - measured) / delay::bound(measured); };
      share =
          std::max({part(candidate.step.delay, reference.stepDelay), part(candidate.step.slew, reference.stepSlew),
                    part(candidate.ramp.delay, reference.rampDelay), part(candidate.ramp.slew, reference.rampSlew)});
    }
    choice.shares.push_back(share);
    if (!std::isfinite(share)) continue;
    if (share < best || (share == best && candidate.order < choice.order)) {
      best = share;
      choice.order = candidate.order;
      choice.share = share;
    }
  }
  return choice;
}

}  // namespace wwd::awe
