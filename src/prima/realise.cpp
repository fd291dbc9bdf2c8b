#include "prima/realise.hpp"

#include <Eigen/Eigenvalues>
#include <Eigen/LU>
#include <Eigen/SVD>
#include <cmath>
#include <complex>

#include "spice/pi.hpp"
#include "util/reporter.hpp"

namespace wwd::prima {

using Matrix = Eigen::MatrixXd;
using Vector = Eigen::VectorXd;
using RowVector = Eigen::RowVectorXd;

namespace {

constexpr double kStructure = 1e-12;  // of the largest entry, for entries that must be zero

struct Modes {
  std::vector<spice::StateSpace::Block> blocks;
  Matrix t;        // columns: real eigenvectors, or the real and imaginary parts of a pair
  Matrix inverse;  // of t
  Matrix lambda;   // block diagonal, t^-1 A t
};

Matrix blockMatrix(const std::vector<spice::StateSpace::Block>& blocks, Eigen::Index size) {
  Matrix lambda = Matrix::Zero(size, size);
  Eigen::Index at = 0;
  for (const spice::StateSpace::Block& block : blocks) {
    lambda(at, at) = block.alpha;
    if (block.size == 2) {
      lambda(at, at + 1) = block.beta;
      lambda(at + 1, at) = -block.beta;
      lambda(at + 1, at + 1) = block.alpha;
    }
    at += block.size;
  }
  return lambda;
}

// A = -Cw^-1 Gw brought to real blocks
Modes modesOf(const Matrix& gw, const Matrix& cw) {
  Modes modes;
  const Eigen::Index size = gw.rows();
  if (gw == gw.transpose() && cw == cw.transpose()) {
    Eigen::GeneralizedSelfAdjointEigenSolver<Matrix> solver(gw, cw, Eigen::ComputeEigenvectors | Eigen::Ax_lBx);
    if (solver.info() != Eigen::Success)
      report::error(2929, "W'CW is not positive definite, so the symmetric pencil has no real modes");
    modes.t = solver.eigenvectors();
    modes.inverse = modes.t.transpose() * cw;
    for (Eigen::Index k = 0; k < size; ++k) modes.blocks.push_back({1, -solver.eigenvalues()(k), 0});
  } else {
    Eigen::FullPivLU<Matrix> capacitance(cw);
    if (!capacitance.isInvertible()) report::error(2930, "W'CW is singular, so the pencil has no modes");
    Eigen::EigenSolver<Matrix> solver(-capacitance.solve(gw));
    if (solver.info() != Eigen::Success) report::error(2931, "the modes of the reduced pencil did not converge");
    Eigen::VectorXcd values = solver.eigenvalues();
    Eigen::MatrixXcd vectors = solver.eigenvectors();
    modes.t.resize(size, size);
    Eigen::Index column = 0;
    for (Eigen::Index k = 0; k < size; ++k) {
      if (values(k).imag() == 0) {
        modes.t.col(column++) = vectors.col(k).real();
        modes.blocks.push_back({1, values(k).real(), 0});
      } else if (values(k).imag() > 0) {
        modes.t.col(column++) = vectors.col(k).real();
        modes.t.col(column++) = vectors.col(k).imag();
        modes.blocks.push_back({2, values(k).real(), values(k).imag()});
      }
    }
    if (column != size)
      report::error(2932, "{} of {} modes of the reduced pencil pair up as real blocks", column, size);
    Vector spread = Eigen::JacobiSVD<Matrix>(modes.t).singularValues();
    double condition = spread(size - 1) > 0 ? spread(0) / spread(size - 1) : INFINITY;
    if (!(condition <= kModeCondition))
      report::error(2933,
                    "the mode matrix of the reduced pencil has condition {} above {}, so its modes are nearly "
                    "dependent",
                    condition, kModeCondition);
    modes.inverse = modes.t.fullPivLu().inverse();
  }
  modes.lambda = blockMatrix(modes.blocks, size);
  return modes;
}

}  // namespace

spice::StateSpace realise(const Reduced& model, double tau, const std::string& driverPin,
                          const std::vector<std::string>& sinkPins) {
  const Eigen::Index size = model.gr.rows();
  const Eigen::Index sinks = model.lr.cols();
  const Eigen::Index first = model.internal;
  const Eigen::Index internal = size - first;
  const Eigen::Index driver = model.driver;
  const Eigen::Index current = model.driver + 1;
  if (size < 2 || first != driver + 2 || internal < 0 || model.gr.cols() != size || model.cr.rows() != size ||
      model.cr.cols() != size || model.br.rows() != size || model.lr.rows() != size)
    report::error(2925, "the reduced model of {} unknowns has G {} by {}, C {} by {}, B {} rows and L {} rows", size,
                  model.gr.rows(), model.gr.cols(), model.cr.rows(), model.cr.cols(), model.br.rows(), model.lr.rows());
  if (!model.gr.allFinite() || !model.cr.allFinite() || !model.br.allFinite() || !model.lr.allFinite())
    report::error(2926, "the reduced model holds an entry that is not finite");
  if (!(tau > 0) || !std::isfinite(tau)) report::error(2935, "the time scale {} is not a positive finite number", tau);
  if (static_cast<Eigen::Index>(sinkPins.size()) != sinks)
    report::error(2927, "{} sink pins for a reduced model of {} sinks", sinkPins.size(), sinks);

  // The realisation takes the driver voltage as its input, which holds when
  // the internal rows see neither the source current nor the source.
  double largestG = model.gr.cwiseAbs().maxCoeff();
  double largestC = model.cr.cwiseAbs().maxCoeff();
  if (internal > 0) {
    double sourceG = model.gr.block(first, current, internal, 1).cwiseAbs().maxCoeff();
    double sourceC = model.cr.block(first, current, internal, 1).cwiseAbs().maxCoeff();
    double sourceB = model.br.block(first, 0, internal, model.br.cols()).cwiseAbs().maxCoeff();
    if (sourceG > kStructure * largestG || sourceC > kStructure * largestC || sourceB > 0)
      report::error(2928,
                    "the internal rows of the reduced model hold the source current ({} in G, {} in C) or the "
                    "source ({}), so the driver voltage cannot be its input",
                    sourceG, sourceC, sourceB);
  }

  spice::StateSpace result;
  result.driverPort = spice::spiceName(driverPin);
  for (const std::string& pin : sinkPins) result.sinkPorts.push_back(spice::spiceName(pin));
  const double cdd = model.cr(driver, driver) * tau;
  const double gdd = model.gr(driver, driver);
  RowVector direct = model.lr.row(driver);
  if (internal == 0) {
    result.portCapacitance = cdd;
    result.portConductance = gdd;
    result.sinks.assign(sinks, {});
    for (Eigen::Index sink = 0; sink < sinks; ++sink) result.direct.push_back(direct(sink));
    return result;
  }

  // INTERNAL PENCIL
  Matrix gw = model.gr.block(first, first, internal, internal);
  Matrix cw = model.cr.block(first, first, internal, internal) * tau;
  Vector gd = model.gr.block(first, driver, internal, 1);
  Vector cd = model.cr.block(first, driver, internal, 1) * tau;
  RowVector rg = model.gr.block(driver, first, 1, internal);
  RowVector rc = model.cr.block(driver, first, 1, internal) * tau;
  Matrix lw = model.lr.block(first, 0, internal, sinks);

  // z' = A z - Cw^-1 (gd u + cd u'); with z = T w and x = w + bc u the u'
  // term leaves the states: x' = Lambda x + b u.
  Modes modes = modesOf(gw, cw);
  Eigen::FullPivLU<Matrix> capacitance(cw);
  Vector bc = modes.inverse * capacitance.solve(cd);
  Vector bg = modes.inverse * capacitance.solve(gd);
  Vector b = -(modes.lambda * bc + bg);
  RowVector rgt = rg * modes.t;
  RowVector rct = rc * modes.t;

  result.portCapacitance = cdd - rct.dot(bc);
  RowVector port = rgt + rct * modes.lambda;
  result.portConductance = gdd - rgt.dot(bc) + rct.dot(b);
  Matrix outputs = lw.transpose() * modes.t;  // sinks by states
  Vector directs = direct.transpose() - outputs * bc;

  // SCALING
  // A block's final value for a unit step is -Lambda^-1 b, whose norm is
  // |b| / |pole| for one state and for a pair alike.
  result.sinks.assign(sinks, {});
  Eigen::Index at = 0;
  for (const spice::StateSpace::Block& block : modes.blocks) {
    double modulus = std::hypot(block.alpha, block.beta);
    double drive = b.segment(at, block.size).norm();
    if (drive > 0 && modulus == 0)
      report::error(2934, "the reduced model has a driven pole at s = 0, so a state has no final value");
    if (drive > 0) {
      double scale = drive / modulus;
      result.blocks.push_back(block);
      for (int k = 0; k < block.size; ++k) {
        result.input.push_back(b(at + k) / scale);
        result.port.push_back(port(at + k) * scale);
        for (Eigen::Index sink = 0; sink < sinks; ++sink) result.sinks[sink].push_back(outputs(sink, at + k) * scale);
      }
    }
    at += block.size;
  }
  for (Eigen::Index sink = 0; sink < sinks; ++sink) result.direct.push_back(directs(sink));
  return result;
}

}  // namespace wwd::prima
