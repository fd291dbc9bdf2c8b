#include "awe/report.hpp"

#include <cmath>

#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::awe {

namespace {

using Complex = std::complex<double>;

std::string padded(const std::string& text, std::size_t width) {
  return text + std::string(width > text.size() ? width - text.size() : 0, ' ');
}

std::string number(double value, const char* format) {
  return std::isfinite(value) ? util::formatted(value, format) : std::string(value > 0 ? "inf" : "nan");
}

std::string complexText(const Complex& value) {
  std::string text = util::formatted(value.real(), "%.4e");
  if (value.imag() != 0)
    text += (value.imag() < 0 ? " - " : " + ") + util::formatted(std::abs(value.imag()), "%.4e") + "j";
  return text;
}

// Below these the figures are rounding, and their digits change with the
// order of operations.
std::string reproductionText(double value) { return value < 1e-12 ? std::string("<1e-12") : number(value, "%.1e"); }

std::string conditionText(double value) { return value > 1e12 ? std::string(">1e12") : number(value, "%.2e"); }

// every outcome that holds, where outcome() names only the first
std::string outcomes(const OrderFit& fit) {
  std::string text;
  for (auto [holds, name] : {std::pair{fit.illConditioned, "ill-conditioned"}, std::pair{fit.unstable, "unstable"},
                             std::pair{fit.mismatch, "mismatch"}})
    if (holds) text += (text.empty() ? "" : ", ") + std::string(name);
  return text.empty() ? "admissible" : text;
}

std::string picoseconds(double seconds) { return util::formatted(seconds * 1e12, "%.3f"); }

std::string orderList(const std::vector<int>& orders) {
  std::string text;
  for (int order : orders) text += (text.empty() ? "" : ", ") + std::to_string(order);
  return text.empty() ? "none" : text;
}

std::string heading(const moments::NetMoments& moments, const ReportSetup& setup) {
  std::string out =
      "Net " + moments.net + ", " + std::to_string(moments.unknowns) + " unknowns, sink loads " + setup.loads + "\n";
  std::string scale = moments.scaled ? "time scale " + util::formatted(moments.tau, "%.9g") + " s"
                                     : "no time scale, the net has no resistance or no capacitance";
  if (moments.singular)
    out += " G is singular, so every order is fitted to the moments about s0 = " + util::formatted(moments.s0, "%.9g") +
           " 1/s and its poles are shifted back to s = 0, " + scale + "\n";
  else
    out += " Orders 1 to " + std::to_string(kHighestOrder) + " fitted to the moments about 0, " + scale + "\n";

  out += delay::levelsText(setup.levels, setup.rising, setup.levelSource, kSelectionSlew, setup.selectionRamp);
  if (setup.reference.empty())
    out += " No order is chosen, because no reference netlist was given (-netlist).\n";
  else
    out += " Reference: " + setup.reference + "\n";
  return out;
}

std::string orderTable(const SinkAwe& sink) {
  std::string out = "  Order  Outcome                            Condition  Reproduction  DC gain\n";
  for (const OrderFit& fit : sink.orders) {
    bool modelled = !fit.model.poles.empty() || fit.model.direct != 0;
    out += "  " + padded(std::to_string(fit.order), 7) + padded(outcomes(fit), 35) +
           padded(conditionText(fit.condition), 11) + padded(reproductionText(fit.reproduction), 14) +
           (modelled ? number(fit.model.dcGain(), "%.6f") : "-") + "\n";
  }
  out += "  First ill-conditioned order: " +
         (sink.illConditionedOrder > 0 ? std::to_string(sink.illConditionedOrder) : std::string("none")) +
         ", candidates: " + orderList(sink.candidates()) + "\n";
  return out;
}

std::string poleTable(const SinkAwe& sink) {
  std::string out = "  Order  Pole (1/s)                 Time constant (ps)  Residue (1/s)\n";
  for (const OrderFit& fit : sink.orders) {
    const delay::PoleResidue& model = fit.model;
    std::string order = "  " + padded(std::to_string(fit.order), 7);
    if (model.poles.empty() && model.direct == 0) out += order + "no model\n";
    for (std::size_t k = 0; k < model.poles.size(); ++k) {
      const Complex& pole = model.poles[k];
      std::string constant = pole.real() < 0 ? number(-1e12 / pole.real(), "%.3f") : "-";
      out += (k == 0 ? order : std::string(9, ' ')) + padded(complexText(pole), 27) + padded(constant, 20) +
             (pole.imag() == 0 ? util::formatted(model.residues[k].real(), "%.4e") : complexText(model.residues[k])) +
             "\n";
    }
    if (model.direct != 0)
      out += (model.poles.empty() ? order : std::string(9, ' ')) + "direct term " + number(model.direct, "%.4e") + "\n";
  }
  return out;
}

std::string timingTable(const SinkAwe& sink, const ReportSetup& setup, const SelectionReference* measured) {
  std::vector<Candidate> timed = candidates(sink, setup.levels, setup.selectionRamp);
  if (timed.empty()) return "  No candidate order, so no AWE model\n";

  Choice choice;
  if (measured) choice = choose(timed, *measured);
  std::string out = "  Order    Step delay (ps)  Step slew (ps)  Ramp delay (ps)  Ramp slew (ps)" +
                    std::string(measured ? "  Share" : "") + "\n";
  for (std::size_t k = 0; k < timed.size(); ++k) {
    const Candidate& candidate = timed[k];
    out += "  " + padded(std::to_string(candidate.order), 9);
    if (!candidate.refused.empty()) {
      out += "no timing: " + candidate.refused + "\n";
      continue;
    }
    out += padded(picoseconds(candidate.step.delay), 17) + padded(picoseconds(candidate.step.slew), 16) +
           padded(picoseconds(candidate.ramp.delay), 17);
    std::string rampSlew = picoseconds(candidate.ramp.slew);
    if (measured)
      out += padded(rampSlew, 16) + util::formatted(choice.shares[k], "%.3f");
    else
      out += rampSlew;
    bool nonMonotone = candidate.step.nonMonotone || candidate.ramp.nonMonotone;
    out += nonMonotone ? "  non-monotone, the last crossing taken\n" : "\n";
  }
  if (!measured) return out;

  out += "  " + padded("ngspice", 9) + padded(picoseconds(measured->stepDelay), 17) +
         padded(picoseconds(measured->stepSlew), 16) + padded(picoseconds(measured->rampDelay), 17) +
         picoseconds(measured->rampSlew) + "\n";
  if (choice.order > 0)
    out += "  Chosen order " + std::to_string(choice.order) + ", worst share of the bound " +
           util::formatted(choice.share, "%.3f") + "\n";
  else
    out += "  No order chosen, because no candidate could be timed\n";
  return out;
}

}  // namespace

std::string aweReport(const moments::NetMoments& moments, const std::vector<SinkAwe>& fits, const ReportSetup& setup) {
  if (fits.size() != moments.sinks.size())
    report::error(2750, "net {} has {} sinks but {} AWE fits", moments.net, moments.sinks.size(), fits.size());
  for (std::size_t k = 0; k < fits.size(); ++k)
    if (fits[k].pin != moments.sinks[k].pin)
      report::error(2751, "AWE fit {} of net {} is of sink {}, not {}", k + 1, moments.net, fits[k].pin,
                    moments.sinks[k].pin);
  if (!setup.reference.empty() && setup.measured.size() != fits.size())
    report::error(2752, "net {} has {} sinks but {} reference figures", moments.net, fits.size(),
                  setup.measured.size());
  if (!(setup.selectionRamp > 0) || !std::isfinite(setup.selectionRamp))
    report::error(2753, "selection ramp of {} s is not a positive finite time", setup.selectionRamp);

  std::string out = heading(moments, setup);
  for (std::size_t k = 0; k < fits.size(); ++k) {
    const SinkAwe& sink = fits[k];
    out += " Sink " + sink.pin + (moments.sinks[k].onMesh ? " (mesh)" : " (tree)") + "\n";
    out += orderTable(sink);
    out += poleTable(sink);
    out += timingTable(sink, setup, setup.reference.empty() ? nullptr : &setup.measured[k]);
  }
  return out;
}

}  // namespace wwd::awe
