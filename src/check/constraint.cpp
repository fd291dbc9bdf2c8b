#include "check/constraint.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <future>

#include "charz/constraint.hpp"
#include "liberty/header.hpp"
#include "liberty/reader.hpp"
#include "liberty/verilog.hpp"
#include "util/reporter.hpp"

namespace wwd::check {

namespace {

const liberty::Group& checkGroup(const liberty::Group& pin, const charz::ConstraintSpec& spec) {
  const liberty::Group* found = nullptr;
  for (const liberty::Group* timing : pin.children("timing")) {
    if (!timing->has("related_pin") || !timing->has("timing_type")) continue;
    if (timing->attribute("related_pin") != spec.relatedPin || timing->attribute("timing_type") != spec.timingType)
      continue;
    if (found)
      report::fileError(1900, timing->source, timing->line, "pin {} has a second {} group from {}", spec.pin,
                        spec.timingType, spec.relatedPin);
    found = timing;
  }
  if (!found)
    report::fileError(1901, pin.source, pin.line, "pin {} has no {} from {}", spec.pin, spec.timingType,
                      spec.relatedPin);
  return *found;
}

}  // namespace

double bisectionBound(double passOffset, double failOffset, int steps, int secondSteps) {
  double span = std::fabs(passOffset - failOffset);
  double echoed = 1e-5 * std::max(std::fabs(passOffset), std::fabs(failOffset));
  return span * (std::ldexp(1.0, -steps) + std::ldexp(1.0, -secondSteps)) + 2 * echoed;
}

bool bisectionsAgree(double written, double second, double bound) {
  if (!std::isfinite(written) || !std::isfinite(second) || !std::isfinite(bound)) return false;
  return std::fabs(written - second) <= bound;
}

std::vector<BisectionAgreement> secondBisection(const std::string& libertyPath, const charz::CharzOptions& options,
                                                int secondSteps) {
  if (options.cells.empty()) report::error(1902, "second bisection: no cells");
  liberty::Header header = liberty::readHeader(libertyPath);
  liberty::Group library = liberty::readLiberty(libertyPath);
  if (!options.fullModels) charz::prepareModels(options);
  spice::Runner runner(options.runner);
  charz::DeckRunner decks(runner);

  struct Pending {
    BisectionAgreement agreement;
    const charz::CellSpec* cell;
    const charz::ConstraintSpec* spec;
    const charz::DeckSetup* setup;
    std::future<charz::ConstraintTable> table;
  };
  std::vector<charz::DeckSetup> setups;
  setups.reserve(options.cells.size());  // setups are referenced while they are filled
  std::vector<Pending> pending;
  for (const std::string& name : options.cells) {
    const charz::CellSpec& cell = charz::cellSpec(name);
    setups.push_back(charz::deckSetup(options, cell));
    const charz::DeckSetup& setup = setups.back();
    const liberty::Group& group = library.child("cell", cell.name);
    for (const charz::ConstraintSpec& spec : cell.constraints) {
      // WRITTEN
      const liberty::Group& timing = checkGroup(group.child("pin", spec.pin), spec);
      const char* kind = spec.rise ? "rise_constraint" : "fall_constraint";
      const liberty::Group& values = timing.child(kind);
      liberty::Table table = liberty::readTable(values, header.timeScale, header.timeScale, header.timeScale);
      bool pulse = spec.timingType == "min_pulse_width";
      if (table.oneDimensional() != pulse)
        report::fileError(1903, values.source, values.line, "{} {} {} is not {}", cell.name, spec.name, kind,
                          pulse ? "1-D" : "2-D");
      auto [i, j] = liberty::checkPoint(table);

      Pending item{{}, &cell, &spec, &setup, {}};
      item.agreement.cell = cell.name;
      item.agreement.name = spec.name;
      item.agreement.relatedSlew = table.index1[i];
      item.agreement.constrainedSlew = pulse ? table.index1[i] : table.index2[j];
      item.agreement.written = table.at(i, j);
      std::vector<double> related = {item.agreement.relatedSlew};
      std::vector<double> constrained = {item.agreement.constrainedSlew};
      item.table = std::async(std::launch::async, [&cell, &spec, &setup, &decks, &options, related, constrained,
                                                   secondSteps] {
        return charz::measureConstraint(cell, spec, setup, decks, related, constrained, options.constraintLoad,
                                        secondSteps);
      });
      pending.push_back(std::move(item));
    }
  }

  // SECOND BISECTION
  // every run is waited for, then the first error is raised again as it was
  std::vector<BisectionAgreement> agreements;
  std::exception_ptr firstError;
  for (Pending& item : pending) {
    try {
      charz::ConstraintTable table = item.table.get();
      BisectionAgreement& agreement = item.agreement;
      agreement.second = table.table.values.at(0);
      charz::ConstraintSequence sequence = item.spec->sequence(
          *item.spec, charz::constraintTiming(*item.setup, *item.cell, {agreement.relatedSlew, agreement.constrainedSlew},
                                              options.constraintLoad));
      agreement.bound = bisectionBound(sequence.passOffset, sequence.failOffset, options.bisectionSteps, secondSteps);
      agreement.passed = bisectionsAgree(agreement.written, agreement.second, agreement.bound);
      agreements.push_back(agreement);
    } catch (...) {
      if (!firstError) firstError = std::current_exception();
    }
  }
  if (firstError) std::rethrow_exception(firstError);
  return agreements;
}

CheckResult checkSecondBisection(const std::string& libertyPath, const charz::CharzOptions& options,
                                int secondSteps) {
  std::vector<BisectionAgreement> agreements = secondBisection(libertyPath, options, secondSteps);
  CheckResult result;
  result.passed = !agreements.empty();
  char line[256];
  std::snprintf(line, sizeof line, "timing checks of %s against a second bisection of %d steps:", libertyPath.c_str(),
                secondSteps);
  result.lines.push_back(line);
  for (const BisectionAgreement& agreement : agreements) {
    std::snprintf(line, sizeof line, "  %s %-18s at %.4g and %.4g ns: written %9.3f ps, second %9.3f ps, bound %.3f ps: %s",
                  agreement.cell.c_str(), agreement.name.c_str(), agreement.relatedSlew * 1e9,
                  agreement.constrainedSlew * 1e9, agreement.written * 1e12, agreement.second * 1e12,
                  agreement.bound * 1e12, agreement.passed ? "ok" : "FAIL");
    result.lines.push_back(line);
    if (!agreement.passed) result.passed = false;
  }
  if (agreements.empty()) result.lines.push_back("  no timing check found: FAIL");
  return result;
}

}  // namespace wwd::check
