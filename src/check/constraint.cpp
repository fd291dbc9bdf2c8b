#include "check/constraint.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <future>
#include <set>

#include "charz/constraint.hpp"
#include "check/interpolation.hpp"
#include "liberty/header.hpp"
#include "liberty/reader.hpp"
#include "liberty/verilog.hpp"
#include "util/reporter.hpp"

namespace wwd::check {

namespace {

// the timing group of spec on its pin, or none; a second one is an error
const liberty::Group* findCheckGroup(const liberty::Group& pin, const charz::ConstraintSpec& spec) {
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
  return found;
}

// The table of spec, or none where it is missing and the pending file lists it
// as left out; missing and not listed is an error
const liberty::Group* checkTable(const liberty::Group& pin, const charz::ConstraintSpec& spec, bool listed) {
  const char* kind = spec.rise ? "rise_constraint" : "fall_constraint";
  const liberty::Group* timing = findCheckGroup(pin, spec);
  if (!timing && listed) return nullptr;
  if (!timing)
    report::fileError(1901, pin.source, pin.line, "pin {} has no {} from {}", spec.pin, spec.timingType,
                      spec.relatedPin);
  if (timing->children(kind).empty() && listed) return nullptr;
  return &timing->child(kind);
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

std::vector<BisectionAgreement> secondBisection(const std::string& libertyPath, const std::string& pendingPath,
                                                const charz::CharzOptions& options, int secondSteps) {
  if (options.cells.empty()) report::error(1902, "second bisection: no cells");
  liberty::Header header = liberty::readHeader(libertyPath);
  liberty::Group library = liberty::readLiberty(libertyPath);
  std::set<std::string> listed = readPendingKeys(pendingPath);
  std::vector<BisectionAgreement> leftOut;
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
      // WRITTEN, or left out and listed
      const char* kind = spec.rise ? "rise_constraint" : "fall_constraint";
      std::string key = "wwd:charz:" + library.firstArgument() + ":" + cell.name + "/" + spec.name + "/" + kind;
      const liberty::Group* written = checkTable(group.child("pin", spec.pin), spec, listed.count(key) > 0);
      if (!written) {
        leftOut.push_back({cell.name, spec.name, 0, 0, 0, 0, 0, false, true});
        continue;
      }
      const liberty::Group& values = *written;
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
  agreements.insert(agreements.end(), leftOut.begin(), leftOut.end());
  return agreements;
}

CheckResult checkSecondBisection(const std::string& libertyPath, const std::string& pendingPath,
                                 const charz::CharzOptions& options, int secondSteps) {
  std::vector<BisectionAgreement> agreements = secondBisection(libertyPath, pendingPath, options, secondSteps);
  CheckResult result;
  std::size_t bisected = 0;
  for (const BisectionAgreement& agreement : agreements) bisected += agreement.leftOut ? 0 : 1;
  result.passed = bisected > 0;
  char line[256];
  std::snprintf(line, sizeof line, "timing checks of %s against a second bisection of %d steps:", libertyPath.c_str(),
                secondSteps);
  result.lines.push_back(line);
  for (const BisectionAgreement& agreement : agreements) {
    if (agreement.leftOut) {
      result.lines.push_back("  " + agreement.cell + " " + agreement.name + ": left out of the library and listed in " +
                             pendingPath + ", not bisected");
      continue;
    }
    std::snprintf(line, sizeof line, "  %s %-18s at %.4g and %.4g ns: written %9.3f ps, second %9.3f ps, bound %.3f ps: %s",
                  agreement.cell.c_str(), agreement.name.c_str(), agreement.relatedSlew * 1e9,
                  agreement.constrainedSlew * 1e9, agreement.written * 1e12, agreement.second * 1e12,
                  agreement.bound * 1e12, agreement.passed ? "ok" : "FAIL");
    result.lines.push_back(line);
    if (!agreement.passed) result.passed = false;
  }
  if (bisected == 0) result.lines.push_back("  no timing check bisected: FAIL");
  return result;
}

}  // namespace wwd::check
