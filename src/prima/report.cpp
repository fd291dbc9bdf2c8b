#include "prima/report.hpp"

#include <algorithm>
#include <cmath>

#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::prima {

namespace {

std::string padded(const std::string& text, std::size_t width) {
  return text + std::string(width > text.size() ? width - text.size() : 0, ' ');
}

std::string number(double value, const char* format) {
  return std::isfinite(value) ? util::formatted(value, format) : std::string(value > 0 ? "inf" : "nan");
}

std::string picoseconds(double seconds) { return number(seconds * 1e12, "%.3f"); }

// Below these the figures are rounding, and their digits change with the
// order of operations.
std::string smallFigure(double value) { return value < 1e-12 ? std::string("<1e-12") : number(value, "%.1e"); }

std::string eigenvalueText(double value, double tolerance) {
  return std::abs(value) <= tolerance ? std::string("<tol") : number(value, "%.3e");
}

// sym(Gr) keeps the null directions of the source current and of the common
// node voltage, so on a passive model its smallest eigenvalue is rounding and
// the ratio lands near 0 with either sign.
std::string ratioText(double ratio) { return ratio < 0.5 ? std::string("<0.5") : number(ratio, "%.2g"); }

std::string eigenvalueList(const Eigen::VectorXd& values, double tolerance) {
  std::string text;
  for (Eigen::Index k = 0; k < values.size(); ++k) text += (k ? " " : "") + eigenvalueText(values(k), tolerance);
  return text;
}

std::string heading(const moments::NetMoments& moments, const NetPrima& prima, const ReportSetup& setup) {
  std::string out =
      "Net " + moments.net + ", " + std::to_string(moments.unknowns) + " unknowns, sink loads " + setup.loads + "\n";
  std::string scale = moments.scaled ? "time scale " + util::formatted(prima.tau, "%.9g") + " s"
                                     : "no time scale, the net has no resistance or no capacitance";
  if (moments.singular)
    out += " G is singular, so the Krylov space is taken about s0 = " + util::formatted(prima.s0, "%.9g") +
           " 1/s on the " + moments::factorName(moments.factorS0) +
           " factor of G + s0 C, and the DC solution joins the basis, " + scale + "\n";
  else
    out += " Krylov space about 0 on the " + moments::factorName(moments.factor) + " factor of G, " + scale + "\n";
  out += " Order asked " + std::to_string(prima.asked) + ", reached " + std::to_string(prima.reached) +
         (prima.reached < prima.asked ? " where the Krylov space ended" : "") + ", loss of orthogonality of V " +
         smallFigure(prima.orthogonality) + "\n";

  out += delay::levelsText(setup.levels, setup.rising, setup.levelSource, kSelectionSlew, setup.selectionRamp);
  return out;
}

std::string orderSection(const OrderModel& model, const Candidate& candidate, const NetPrima& prima) {
  const Passivity& passivity = model.passivity;
  std::string out = " Order " + std::to_string(model.order) + ", V of " + std::to_string(model.model.gr.cols()) +
                    " columns, " + (passivity.passive() ? "passive" : "not passive") + "\n";
  out += "  Eigenvalues of sym(Gr) (S): " + eigenvalueList(passivity.eigenvaluesG, passivity.toleranceG) + "\n";
  out += "  Eigenvalues of Cr (S): " + eigenvalueList(passivity.eigenvaluesC, passivity.toleranceC) + "\n";
  out += "  Tolerance " + number(passivity.toleranceG, "%.2e") + " S for Gr and " +
         number(passivity.toleranceC, "%.2e") + " S for Cr, Cr asymmetry " +
         (passivity.asymmetryC == 0 ? std::string("0") : number(passivity.asymmetryC, "%.1e")) + ", worst ratio " +
         ratioText(passivity.ratio) + "\n";

  const MomentCheck& check = model.moments;
  std::string orders;
  for (std::size_t k = 0; k < check.byOrder.size(); ++k)
    orders += (k ? ", m" : "m") + std::to_string(k) + " " + smallFigure(check.byOrder[k]);
  out += "  Moment error normwise " + orders + "; per sink " + smallFigure(check.perSink) + "; admittance " +
         smallFigure(check.admittance) + "\n";

  if (!model.refused.empty()) return out + "  No pole and residue form: " + model.refused + "\n";
  double leastC = model.transfer.leastC;
  out += "  Smallest eigenvalue of W'CW over its largest: " +
         (std::abs(leastC) < 1e-12 ? std::string("<1e-12") : number(leastC, "%.1e")) + "\n";

  std::size_t width = 6;
  for (const std::string& pin : prima.pins) width = std::max(width, pin.size() + 2);
  out += "  " + padded("Sink", width) +
         "D           DC gain   Step delay (ps)  Step slew (ps)  Ramp delay (ps)  Ramp slew (ps)\n";
  bool timed = candidate.refused.empty();
  for (std::size_t sink = 0; sink < prima.pins.size(); ++sink) {
    const delay::PoleResidue& form = model.transfer.sinks[sink];
    std::string direct = std::abs(form.direct) < 1e-12 ? "<1e-12" : number(form.direct, "%.4e");
    out += "  " + padded(prima.pins[sink], width) + padded(direct, 12) + padded(number(form.dcGain(), "%.6f"), 10);
    if (!timed) {
      out += "-\n";
      continue;
    }
    const delay::Timing& step = candidate.step[sink];
    const delay::Timing& ramp = candidate.ramp[sink];
    out += padded(picoseconds(step.delay), 17) + padded(picoseconds(step.slew), 16) +
           padded(picoseconds(ramp.delay), 17) + picoseconds(ramp.slew);
    out += step.nonMonotone || ramp.nonMonotone ? "  non-monotone, the last crossing taken\n" : "\n";
  }
  if (!timed) out += "  No timing: " + candidate.refused + "\n";
  return out;
}

std::string selection(const std::vector<Candidate>& timed, const Choice& choice, const ReportSetup& setup) {
  std::string out = " Order selection on the step and the " + util::formatted(kSelectionSlew * 1e12, "%.6g") +
                    " ps ramp, worst change of a delay or slew to the next passive order over its bound:\n";
  std::vector<const Candidate*> usable;
  for (const Candidate& candidate : timed)
    if (candidate.passive && candidate.refused.empty()) usable.push_back(&candidate);
  for (const Candidate& candidate : timed) {
    out += "  " + padded(std::to_string(candidate.order), 7);
    if (!candidate.passive) {
      out += "not passive, skipped\n";
      continue;
    }
    if (!candidate.refused.empty()) {
      out += "no timing, skipped\n";
      continue;
    }
    std::size_t at = std::find(usable.begin(), usable.end(), &candidate) - usable.begin();
    if (at + 1 < usable.size())
      out += number(choice.changes[at], "%.3f") + " to order " + std::to_string(usable[at + 1]->order) + "\n";
    else
      out += "last passive order\n";
  }

  std::string bound = util::formatted(kConvergenceShare, "%.6g");
  std::string rule;
  if (choice.order == 0)
    rule = "no order, because no passive order could be timed";
  else if (choice.converged)
    rule = "order " + std::to_string(choice.order) + ", converged with its change below " + bound;
  else
    rule = "order " + std::to_string(choice.order) +
           ", the highest passive order, not converged with no change below " + bound;
  if (setup.order == 0)
    return out + (choice.order == 0 ? " No order chosen, because no passive order could be timed, so the net has no "
                                      "PRIMA model\n"
                                    : " Chosen " + rule + "\n");
  bool passive = timed[setup.order - 1].passive;
  return out + " Order " + std::to_string(setup.order) + (passive ? "" : ", not passive,") +
         " used as given by -order, not chosen; the rule chooses " + rule + "\n";
}

}  // namespace

std::string primaReport(const moments::NetMoments& moments, const NetPrima& prima, const ReportSetup& setup) {
  if (prima.net != moments.net || prima.pins.size() != moments.sinks.size())
    report::error(2950, "PRIMA of net {} with {} sinks does not belong to the moments of net {} with {} sinks",
                  prima.net, prima.pins.size(), moments.net, moments.sinks.size());
  for (std::size_t k = 0; k < prima.pins.size(); ++k)
    if (prima.pins[k] != moments.sinks[k].pin)
      report::error(2951, "sink {} of the PRIMA of net {} is {}, not {}", k + 1, prima.net, prima.pins[k],
                    moments.sinks[k].pin);
  bool inTurn = static_cast<int>(prima.orders.size()) == prima.reached;
  for (std::size_t k = 0; inTurn && k < prima.orders.size(); ++k)
    inTurn = prima.orders[k].order == static_cast<int>(k) + 1;
  if (!inTurn)
    report::error(2952, "net {} reached PRIMA order {} but does not hold orders 1 to {} in turn", prima.net,
                  prima.reached, prima.reached);
  for (const OrderModel& model : prima.orders)
    if (model.refused.empty() && model.transfer.sinks.size() != prima.pins.size())
      report::error(2955, "PRIMA order {} of net {} has the pole forms of {} sinks where the net has {}", model.order,
                    prima.net, model.transfer.sinks.size(), prima.pins.size());
  if (!(setup.selectionRamp > 0) || !std::isfinite(setup.selectionRamp))
    report::error(2953, "selection ramp of {} s is not a positive finite time", setup.selectionRamp);
  if (setup.order < 0 || setup.order > prima.reached)
    report::error(2954, "net {} reached PRIMA order {}, so order {} cannot be used", prima.net, prima.reached,
                  setup.order);

  std::vector<Candidate> timed = candidates(prima, setup.levels, setup.selectionRamp);
  Choice choice = choose(timed);

  std::string out = heading(moments, prima, setup);
  for (std::size_t k = 0; k < prima.orders.size(); ++k) out += orderSection(prima.orders[k], timed[k], prima);
  out += selection(timed, choice, setup);
  return out;
}

}  // namespace wwd::prima
