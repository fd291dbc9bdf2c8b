#include "prima/prima.hpp"

#include <Eigen/Eigenvalues>
#include <Eigen/LU>
#include <algorithm>
#include <cmath>
#include <limits>
#include <memory>

#include "util/reporter.hpp"

namespace wwd::prima {

using Matrix = Eigen::MatrixXd;
using Vector = Eigen::VectorXd;
using Complex = std::complex<double>;

namespace {

constexpr double kEpsilon = std::numeric_limits<double>::epsilon();

double largestEntry(const Matrix& matrix) { return matrix.size() ? matrix.cwiseAbs().maxCoeff() : 0.0; }

bool finite(const Matrix& matrix) { return matrix.allFinite(); }

// x'x with every entry formed once, so the result is exactly symmetric
Matrix gram(const Matrix& x) {
  Matrix result = Matrix::Zero(x.cols(), x.cols());
  result.selfadjointView<Eigen::Lower>().rankUpdate(x.transpose());
  return result.selfadjointView<Eigen::Lower>();
}

// rows sqrt(value) (e_from - e_to) V of a branch list
Matrix weightedIncidence(const std::vector<mna::Incidence::Branch>& branches, double scale, const Matrix& v) {
  Matrix x(branches.size(), v.cols());
  for (std::size_t k = 0; k < branches.size(); ++k) {
    const mna::Incidence::Branch& branch = branches[k];
    double weight = std::sqrt(branch.value * scale);
    if (branch.to >= 0)
      x.row(k) = weight * (v.row(branch.from) - v.row(branch.to));
    else
      x.row(k) = weight * v.row(branch.from);
  }
  return x;
}

Vector ascendingEigenvalues(const Matrix& symmetric) {
  if (symmetric.rows() == 0) return Vector();
  Eigen::SelfAdjointEigenSolver<Matrix> solver(symmetric, Eigen::EigenvaluesOnly);
  if (solver.info() != Eigen::Success) report::error(2906, "the eigenvalues of a reduced matrix did not converge");
  return solver.eigenvalues();
}

// largest eigenvalue of a symmetric matrix with non-negative entries, its 2-norm
double nonNegativeNorm(const Matrix& matrix) {
  if (matrix.rows() == 0) return 0;
  Vector values = ascendingEigenvalues((matrix + matrix.transpose()) / 2);
  return values.cwiseAbs().maxCoeff();
}

double excess(double least, double tolerance) {
  if (tolerance > 0) return -least / tolerance + 0.0;
  return least < 0 ? std::numeric_limits<double>::infinity() : 0.0;
}

}  // namespace

// ARNOLDI

Krylov arnoldi(const moments::Expansion& expansion, const mna::Matrix& scaledC, const Vector& start, int order) {
  if (order < 1 || order > 64) report::error(2900, "PRIMA order {} is outside 1 to 64", order);
  double first = start.norm();
  if (!(first > 0) || !std::isfinite(first))
    report::error(2901, "the Krylov start vector has norm {}, not a finite positive number", first);

  std::vector<Vector> columns{start / first};
  while (static_cast<int>(columns.size()) < order) {
    Vector next = -expansion.solve(scaledC * columns.back());
    double before = next.norm();
    if (!std::isfinite(before)) report::error(2902, "Krylov vector {} is not finite", columns.size() + 1);
    if (before == 0) break;

    // modified Gram-Schmidt, twice
    for (int pass = 0; pass < 2; ++pass)
      for (const Vector& column : columns) next -= column.dot(next) * column;
    double after = next.norm();
    if (after < kDeflation * before) break;
    columns.push_back(next / after);
  }

  Krylov krylov;
  krylov.asked = order;
  krylov.reached = static_cast<int>(columns.size());
  krylov.vectors.resize(start.size(), krylov.reached);
  for (int k = 0; k < krylov.reached; ++k) krylov.vectors.col(k) = columns[k];
  krylov.loss =
      largestEntry(krylov.vectors.transpose() * krylov.vectors - Matrix::Identity(krylov.reached, krylov.reached));
  return krylov;
}

Basis basis(const Krylov& krylov, int driverRow, int currentRow, const std::vector<Vector>& extra) {
  const Eigen::Index size = krylov.vectors.rows();
  if (driverRow < 0 || currentRow < 0 || driverRow >= size || currentRow >= size || driverRow == currentRow)
    report::error(2903, "driver row {} and current row {} do not fit a basis of {} rows", driverRow, currentRow, size);
  std::vector<Vector> columns{Vector::Unit(size, driverRow), Vector::Unit(size, currentRow)};

  // Orthogonal to e_d and e_i means zero in their rows; a column that
  // adds no direction is left out.
  auto add = [&](Vector column) {
    if (column.size() != size)
      report::error(2904, "a basis column has {} rows where the basis has {}", column.size(), size);
    column(driverRow) = 0;
    column(currentRow) = 0;
    double before = column.norm();
    if (before == 0) return;
    for (int pass = 0; pass < 2; ++pass)
      for (std::size_t k = 2; k < columns.size(); ++k) column -= columns[k].dot(column) * columns[k];
    double after = column.norm();
    if (after < kDeflation * before) return;
    columns.push_back(column / after);
  };

  Basis result;
  for (const Vector& column : extra) add(column);
  result.columnsAt.assign(krylov.reached + 1, 0);
  for (int order = 1; order <= krylov.reached; ++order) {
    add(krylov.vectors.col(order - 1));
    result.columnsAt[order] = static_cast<int>(columns.size());
  }
  result.v.resize(size, static_cast<Eigen::Index>(columns.size()));
  for (std::size_t k = 0; k < columns.size(); ++k) result.v.col(k) = columns[k];
  return result;
}

// CONGRUENCE

Reduced congruence(const mna::Incidence& branches, const mna::System& system, double tau, const Matrix& v) {
  const int current = system.nodes;
  if (v.rows() != system.nodes + 1 || branches.unknowns != system.nodes + 1)
    report::error(2905, "a basis of {} rows and branches of {} unknowns do not fit a system of {}", v.rows(),
                  branches.unknowns, system.nodes + 1);

  Reduced reduced;
  // symmetric part from the resistors, skew part from the source row and column
  reduced.gr = gram(weightedIncidence(branches.conductances, 1.0, v));
  Vector driverRow = v.row(0).transpose();
  Vector currentRow = v.row(current).transpose();
  reduced.gr += driverRow * currentRow.transpose() - currentRow * driverRow.transpose();

  reduced.cr = gram(weightedIncidence(branches.capacitances, 1.0 / tau, v));
  reduced.br = -currentRow;
  reduced.lr = (system.L.transpose() * v).transpose();
  return reduced;
}

Matrix absoluteCongruence(const mna::Matrix& matrix, const Matrix& v) {
  mna::Matrix absolute = matrix.cwiseAbs();
  Matrix absoluteV = v.cwiseAbs();
  return absoluteV.transpose() * (absolute * absoluteV);
}

// PASSIVITY

Passivity passivity(const Reduced& model, const Matrix& boundG, const Matrix& boundC, int order) {
  const Eigen::Index size = model.gr.rows();
  if (size == 0 || model.gr.cols() != size || model.cr.rows() != size || model.cr.cols() != size)
    report::error(2907, "the reduced G is {} by {} and C {} by {}, not one square size", model.gr.rows(),
                  model.gr.cols(), model.cr.rows(), model.cr.cols());
  if (!finite(model.gr) || !finite(model.cr))
    report::error(2908, "the reduced G or C holds an entry that is not finite");
  if (boundG.rows() != size || boundC.rows() != size)
    report::error(2909, "the tolerance matrices are not {} square", size);

  Passivity result;
  result.eigenvaluesG = ascendingEigenvalues((model.gr + model.gr.transpose()) / 2);
  result.eigenvaluesC = ascendingEigenvalues((model.cr + model.cr.transpose()) / 2);
  result.leastG = result.eigenvaluesG(0);
  result.leastC = result.eigenvaluesC(0);
  result.asymmetryC = largestEntry(model.cr - model.cr.transpose());
  result.toleranceG = order * kEpsilon * nonNegativeNorm(boundG);
  result.toleranceC = order * kEpsilon * nonNegativeNorm(boundC);
  double asymmetry = result.asymmetryC == 0  ? 0.0
                     : result.toleranceC > 0 ? result.asymmetryC / result.toleranceC
                                             : std::numeric_limits<double>::infinity();
  result.ratio =
      std::max({excess(result.leastG, result.toleranceG), excess(result.leastC, result.toleranceC), asymmetry});
  return result;
}

// POLES AND RESIDUES

Transfer transfer(const Reduced& model, double tau) {
  const Eigen::Index size = model.gr.rows();
  const Eigen::Index sinks = model.lr.cols();
  const Eigen::Index internal = size - model.internal;
  if (internal < 0 || model.lr.rows() != size) report::error(2910, "the reduced model has no room for e_d and e_i");

  Transfer result;
  result.sinks.resize(sinks);
  Vector fromDriver = model.lr.row(model.driver).transpose();
  if (internal == 0) {
    result.leastC = 1;
    for (Eigen::Index sink = 0; sink < sinks; ++sink) result.sinks[sink].direct = fromDriver(sink);
    return result;
  }

  Matrix gw = model.gr.block(model.internal, model.internal, internal, internal);
  Matrix cw = model.cr.block(model.internal, model.internal, internal, internal);
  Vector bg = model.gr.block(model.internal, model.driver, internal, 1);
  Vector bc = model.cr.block(model.internal, model.driver, internal, 1);
  Matrix lw = model.lr.block(model.internal, 0, internal, sinks);

  Vector capacitances = ascendingEigenvalues((cw + cw.transpose()) / 2);
  double largest = capacitances.cwiseAbs().maxCoeff();
  result.leastC = largest > 0 ? capacitances(0) / largest : 0.0;

  // H = l_d - lw' (Gw + s Cw)^-1 (bg + s bc); with Gw X = Cw X diag(lambda),
  // each mode gives -alpha gamma to the direct term and -alpha (beta - lambda
  // gamma) / (s + lambda) to the poles.
  Eigen::VectorXcd lambda, beta, gamma;
  Eigen::MatrixXcd alpha;
  if (gw == gw.transpose() && cw == cw.transpose()) {
    Eigen::GeneralizedSelfAdjointEigenSolver<Matrix> solver(gw, cw, Eigen::ComputeEigenvectors | Eigen::Ax_lBx);
    if (solver.info() != Eigen::Success)
      report::error(2911,
                    "W'CW is not positive definite (smallest eigenvalue {} of its largest), so the pencil has "
                    "no pole form",
                    result.leastC);
    const Matrix& x = solver.eigenvectors();
    lambda = solver.eigenvalues().cast<Complex>();
    beta = (x.transpose() * bg).cast<Complex>();
    gamma = (x.transpose() * bc).cast<Complex>();
    alpha = (lw.transpose() * x).cast<Complex>();
  } else {
    Eigen::FullPivLU<Matrix> capacitance(cw);
    if (!capacitance.isInvertible()) report::error(2912, "W'CW is singular, so the pencil has no pole form");
    Eigen::EigenSolver<Matrix> solver(capacitance.solve(gw));
    if (solver.info() != Eigen::Success) report::error(2913, "the poles of the reduced pencil did not converge");
    Eigen::MatrixXcd x = solver.eigenvectors();
    Eigen::FullPivLU<Eigen::MatrixXcd> modes(x);
    if (!modes.isInvertible()) report::error(2914, "the reduced pencil is defective, so it has no pole form");
    lambda = solver.eigenvalues();
    beta = modes.solve(capacitance.solve(bg).cast<Complex>());
    gamma = modes.solve(capacitance.solve(bc).cast<Complex>());
    alpha = lw.transpose().cast<Complex>() * x;
  }

  for (Eigen::Index sink = 0; sink < sinks; ++sink) {
    delay::PoleResidue& form = result.sinks[sink];
    Complex direct = fromDriver(sink);
    for (Eigen::Index mode = 0; mode < internal; ++mode) {
      Complex pole = -lambda(mode);
      Complex residue = -alpha(sink, mode) * (beta(mode) - lambda(mode) * gamma(mode));
      direct -= alpha(sink, mode) * gamma(mode);
      if (pole.imag() == 0) residue = residue.real();
      form.poles.push_back(pole / tau);
      form.residues.push_back(residue / tau);
    }
    form.direct = direct.real();
  }
  return result;
}

// MOMENTS OF THE REDUCED MODEL

ReducedMoments reducedMoments(const Reduced& model, double tau, double scaledS0, int count) {
  Matrix shifted = model.gr + scaledS0 * model.cr;
  Eigen::FullPivLU<Matrix> lu(shifted);
  if (!lu.isInvertible()) report::error(2915, "the reduced G + s0 C is singular, so the model has no moments there");

  ReducedMoments result;
  result.sinks.assign(model.lr.cols(), {});
  Vector x = lu.solve(Vector(model.br));
  double power = 1;
  for (int k = 0; k < count; ++k) {
    if (k > 0) x = -lu.solve(model.cr * x);
    for (Eigen::Index sink = 0; sink < model.lr.cols(); ++sink)
      result.sinks[sink].push_back(model.lr.col(sink).dot(x) * power);
    result.admittance.push_back(model.br.col(0).dot(x) * power);
    power *= tau;
  }
  return result;
}

MomentCheck checkMoments(const ReducedMoments& reduced, const std::vector<std::vector<double>>& full,
                         const std::vector<double>& fullAdmittance, int count) {
  if (reduced.sinks.size() != full.size())
    report::error(2916, "{} reduced sinks against {} of the full net", reduced.sinks.size(), full.size());
  auto relative = [](double error, double scale) {
    if (scale > 0) return error / scale;
    return error == 0 ? 0.0 : std::numeric_limits<double>::infinity();
  };
  auto reach = [&](const std::vector<double>& series, const char* what) {
    if (static_cast<int>(series.size()) < count)
      report::error(2917, "{} {} moments where {} are compared", series.size(), what, count);
  };
  for (std::size_t sink = 0; sink < full.size(); ++sink) {
    reach(full[sink], "full-net");
    reach(reduced.sinks[sink], "reduced");
  }
  reach(fullAdmittance, "full-net admittance");
  reach(reduced.admittance, "reduced admittance");

  MomentCheck check;
  for (int k = 0; k < count; ++k) {
    double largest = 0;
    double error = 0;
    for (std::size_t sink = 0; sink < full.size(); ++sink) {
      double difference = std::abs(reduced.sinks[sink][k] - full[sink][k]);
      if (!std::isfinite(difference)) difference = std::numeric_limits<double>::infinity();
      largest = std::max(largest, std::abs(full[sink][k]));
      error = std::max(error, difference);
      check.perSink = std::max(check.perSink, relative(difference, std::abs(full[sink][k])));
    }
    double normwise = relative(error, largest);
    check.byOrder.push_back(normwise);
    check.normwise = std::max(check.normwise, normwise);
    if (k >= 1) {
      double difference = std::abs(reduced.admittance[k] - fullAdmittance[k]);
      if (!std::isfinite(difference)) difference = std::numeric_limits<double>::infinity();
      check.admittance = std::max(check.admittance, relative(difference, std::abs(fullAdmittance[k])));
    }
  }
  check.normwise = std::max(check.normwise, check.admittance);
  return check;
}

// ONE NET AND EDGE

const OrderModel& NetPrima::at(int order) const {
  for (const OrderModel& model : orders)
    if (model.order == order) return model;
  report::error(2918, "net {} has no PRIMA order {}; {} was reached", net, order, reached);
}

NetPrima reduce(const parasitics::Net& net, const mna::System& system, const std::vector<double>& sinkLoads,
                const moments::NetMoments& moments, int highest, const moments::Expansion* shared) {
  if (highest < 1 || highest > 64)
    report::error(2923, "highest PRIMA order {} of net {} is outside 1 to 64", highest, net.name);
  if (moments.sinks.size() != net.sinks.size() || system.L.cols() != static_cast<int>(net.sinks.size()))
    report::error(2919, "the moments or system of net {} were not made from this net", net.name);

  NetPrima result;
  result.net = net.name;
  result.asked = highest;
  result.tau = moments.tau;
  result.s0 = moments.singular ? moments.s0 : 0.0;
  for (const parasitics::Sink& sink : net.sinks) result.pins.push_back(sink.pin);

  // KRYLOV SPACE
  // G alone serves both edges; G + s0 C differs with the sink loads.
  mna::Matrix scaledC = system.C / result.tau;
  std::unique_ptr<moments::Expansion> own;
  const moments::Expansion* expansion = shared;
  if (moments.singular) {
    own = std::make_unique<moments::Expansion>(system.G, scaledC, result.s0 * result.tau, moments.factorS0, net.name);
    expansion = own.get();
  } else if (expansion && (expansion->size() != system.nodes + 1 || !expansion->factorsAboutZero(system.G))) {
    report::error(2924, "the shared factor is not of the G of net {} about s = 0", net.name);
  } else if (!expansion) {
    own = std::make_unique<moments::Expansion>(system.G, scaledC, 0, moments.factor, net.name);
    expansion = own.get();
  }
  Vector b = Vector(system.B);
  Krylov krylov = arnoldi(*expansion, scaledC, expansion->solve(b), highest);
  result.reached = krylov.reached;

  // The DC solution joins the basis of a G-singular net, so the model keeps a
  // DC gain of 1 though its Krylov space is taken about s0.
  std::vector<Vector> extra;
  if (moments.singular) {
    moments::Expansion balanced(system.balancedG, system.balancedC / result.tau, 0, moments::Factor::SparseLU,
                                net.name);
    extra.push_back(balanced.solve(b));
  }
  Basis space = basis(krylov, 0, system.nodes, extra);
  const Eigen::Index width = space.v.cols();
  result.orthogonality = largestEntry(space.v.transpose() * space.v - Matrix::Identity(width, width));

  // REDUCED SYSTEMS
  // V of order q is the leading columns of V, so each order is a leading block.
  Reduced all = congruence(mna::incidence(net, sinkLoads), system, result.tau, space.v);
  mna::Matrix symmetricG = (system.G + mna::Matrix(system.G.transpose())) / 2;
  Matrix boundG = absoluteCongruence(symmetricG, space.v);
  Matrix boundC = absoluteCongruence(scaledC, space.v);

  std::vector<std::vector<double>> fullMoments;
  for (const moments::SinkMoments& sink : moments.sinks)
    fullMoments.push_back(moments.singular ? sink.aboutS0 : sink.about0);
  const std::vector<double>& fullAdmittance = moments.singular ? moments.admittanceAboutS0 : moments.admittance;

  for (int order = 1; order <= krylov.reached; ++order) {
    const int columns = space.columnsAt[order];
    OrderModel model;
    model.order = order;
    model.model.gr = all.gr.topLeftCorner(columns, columns);
    model.model.cr = all.cr.topLeftCorner(columns, columns);
    model.model.br = all.br.topRows(columns);
    model.model.lr = all.lr.topRows(columns);
    model.passivity =
        passivity(model.model, boundG.topLeftCorner(columns, columns), boundC.topLeftCorner(columns, columns), order);
    ReducedMoments reduced = reducedMoments(model.model, result.tau, result.s0 * result.tau, order);
    model.moments = checkMoments(reduced, fullMoments, fullAdmittance, order);
    try {
      model.transfer = transfer(model.model, result.tau);
    } catch (const report::Error& error) {
      model.refused = error.what();
    }
    result.orders.push_back(std::move(model));
  }
  return result;
}

// ORDER SELECTION

std::vector<Candidate> candidates(const NetPrima& prima, const delay::Levels& levels, double selectionRamp) {
  std::vector<Candidate> list;
  for (const OrderModel& model : prima.orders) {
    Candidate candidate;
    candidate.order = model.order;
    candidate.passive = model.passivity.passive();
    candidate.refused = model.refused;
    if (candidate.refused.empty()) {
      try {
        for (const delay::PoleResidue& sink : model.transfer.sinks) {
          candidate.step.push_back(delay::measure(sink, 0, levels));
          candidate.ramp.push_back(delay::measure(sink, selectionRamp, levels));
        }
      } catch (const report::Error& error) {
        candidate.refused = error.what();
        candidate.step.clear();
        candidate.ramp.clear();
      }
    }
    list.push_back(std::move(candidate));
  }
  return list;
}

Choice choose(const std::vector<Candidate>& candidates) {
  std::vector<const Candidate*> usable;
  for (const Candidate& candidate : candidates) {
    if (!candidate.passive || !candidate.refused.empty()) continue;
    if (!usable.empty() && candidate.order <= usable.back()->order)
      report::error(2920, "candidate orders must rise; {} follows {}", candidate.order, usable.back()->order);
    if (candidate.ramp.size() != candidate.step.size() ||
        (!usable.empty() && candidate.step.size() != usable.back()->step.size()))
      report::error(2921, "candidate order {} has timings of {} and {} sinks where {} are expected", candidate.order,
                    candidate.step.size(), candidate.ramp.size(), usable.empty() ? 0 : usable.back()->step.size());
    for (const std::vector<delay::Timing>* timings : {&candidate.step, &candidate.ramp})
      for (const delay::Timing& timing : *timings)
        if (!std::isfinite(timing.delay) || !std::isfinite(timing.slew))
          report::error(2922, "candidate order {} has a timing that is not finite", candidate.order);
    usable.push_back(&candidate);
  }

  Choice choice;
  if (usable.empty()) return choice;
  auto change = [](double value, double next) { return std::abs(value - next) / delay::bound(next); };
  for (std::size_t k = 0; k + 1 < usable.size(); ++k) {
    const Candidate& low = *usable[k];
    const Candidate& high = *usable[k + 1];
    double worst = 0;
    for (std::size_t sink = 0; sink < low.step.size(); ++sink)
      worst = std::max({worst, change(low.step[sink].delay, high.step[sink].delay),
                        change(low.step[sink].slew, high.step[sink].slew),
                        change(low.ramp[sink].delay, high.ramp[sink].delay),
                        change(low.ramp[sink].slew, high.ramp[sink].slew)});
    choice.changes.push_back(worst);
    if (!choice.converged && worst < kConvergenceShare) {
      choice.order = low.order;
      choice.converged = true;
      choice.change = worst;
    }
  }
  if (!choice.converged) choice.order = usable.back()->order;
  return choice;
}

}  // namespace wwd::prima
