#include "charz/constraint.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

#include "charz/charz.hpp"
#include "charz/logic.hpp"
#include "charz/refine.hpp"
#include "spice/deck.hpp"
#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::charz {

namespace {

double edgeTime(const PinEdge& edge, double offset) { return edge.time + edge.shift * offset; }

// level of a wave just before time, with the moving edges at offset
bool levelBefore(const PinWave& wave, double time, double offset) {
  bool level = wave.initialHigh;
  double latest = -INFINITY;
  for (const PinEdge& edge : wave.edges) {
    double at = edgeTime(edge, offset);
    if (at < time && at > latest) {
      latest = at;
      level = edge.high;
    }
  }
  return level;
}

// the table slew of an edge: the related pin's or the constrained pin's
double edgeSlew(const ConstraintSequence& sequence, const std::string& pin, const ConstraintPoint& point) {
  if (pin == sequence.sequence.relatedPin) return point.relatedSlew;
  if (pin == sequence.constrainedPin) return point.constrainedSlew;
  report::error(1341, "sequence {} has a table edge on {}, which is neither the related nor the constrained pin",
                sequence.sequence.state, pin);
}

double edgeRamp(const DeckSetup& setup, const ConstraintSequence& sequence, const std::string& pin,
                const PinEdge& edge, const ConstraintPoint& point) {
  return rampOf(setup, edge.tableRamp ? edgeSlew(sequence, pin, point) : setup.fixedEdgeSlew, edge.high);
}

// Every wave must keep its edges apart, inside the run, at both bounds
void checkSpacing(const DeckSetup& setup, const ConstraintSequence& sequence, const ConstraintPoint& point) {
  for (double offset : {sequence.passOffset, sequence.failOffset})
    for (const PinWave& wave : sequence.sequence.waves) {
      double last = 0;
      for (const PinEdge& edge : wave.edges) {
        double ramp = edgeRamp(setup, sequence, wave.pin, edge, point);
        double start = edgeTime(edge, offset) - ramp / 2;
        if (start <= last)
          report::error(1342, "edges of {} overlap in {} at offset {}", wave.pin, sequence.sequence.state,
                        util::formatted(offset, "%.9g"));
        last = start + ramp;
      }
      if (last >= sequence.sequence.stop)
        report::error(1343, "edges of {} run past the stop in {}", wave.pin, sequence.sequence.state);
    }
}

std::string paramName(const std::string& pin, std::size_t edge, char end) {
  return "t_" + util::lowerCase(pin) + "_" + std::to_string(edge) + end;
}

// The time of a PWL corner: a parameter, moved by the offset on a shifted edge
std::string cornerTime(const std::string& pin, std::size_t k, char end, const PinEdge& edge) {
  std::string name = paramName(pin, k, end);
  if (edge.shift == 0) return "{" + name + "}";
  return "{" + name + " + (" + util::formatted(edge.shift, "%.9g") + ") * off_ps * 1e-12}";
}

// edge count, shift and levels of every wave, which the points of one deck share
std::string shape(const Sequence& sequence) {
  std::string text;
  for (const PinWave& wave : sequence.waves) {
    text += wave.pin + (wave.initialHigh ? "1" : "0");
    for (const PinEdge& edge : wave.edges)
      text += (edge.high ? "+" : "-") + util::formatted(edge.shift, "%.9g") + (edge.tableRamp ? "t" : "f");
    text += ";";
  }
  return text;
}

bool activeClockEdge(const CellSpec& cell, const std::string& pin, bool rising) {
  std::string clocked = cell.clockedOn;
  bool inverted = !clocked.empty() && clocked[0] == '!';
  if (inverted) clocked = clocked.substr(1);
  return clocked == pin && rising != inverted;
}

}  // namespace

std::string ruleName(ConstraintRule rule) {
  switch (rule) {
    case ConstraintRule::PushOut:
      return "push-out";
    case ConstraintRule::Peak:
      return "peak";
    case ConstraintRule::ChangeThenHold:
      return "change-then-hold";
  }
  report::error(1344, "unknown constraint rule {}", int(rule));
}

ConstraintRule constraintRule(const CellSpec& cell, const ConstraintSpec& spec, const ConstraintSequence& sequence) {
  if (cell.clockedOn.empty() || cell.nextState.empty())
    report::error(1345, "{} {}: constraint rules need a clocked cell", cell.name, spec.name);
  const Sequence& stimulus = sequence.sequence;
  const PinWave& related = waveOf(stimulus, stimulus.relatedPin);
  bool pulse = spec.timingType == "min_pulse_width";
  const PinEdge& edge = related.edges.at(std::size_t(pulse ? sequence.responseEdge : sequence.referenceEdge));
  double at = edgeTime(edge, sequence.passOffset);

  // levels just after the edge, with the state before it
  std::map<std::string, bool> levels;
  for (const PinWave& wave : stimulus.waves) levels[wave.pin] = levelBefore(wave, at, sequence.passOffset);
  levels[stimulus.relatedPin] = edge.high;
  levels["IQ"] = sequence.outputBefore;
  levels["IQ_N"] = !sequence.outputBefore;

  bool after = sequence.outputBefore;
  if (!cell.clear.empty() && evaluateLogic(cell.clear, levels))
    after = false;
  else if (activeClockEdge(cell, stimulus.relatedPin, edge.high))
    after = evaluateLogic(cell.nextState, levels);
  bool changes = after != sequence.outputBefore;

  if (pulse) {
    if (!changes)
      report::error(1346, "{} {}: the pulse leaves {} unchanged, so its width has no rule", cell.name, spec.name,
                    cell.output);
    return ConstraintRule::ChangeThenHold;
  }
  return changes ? ConstraintRule::PushOut : ConstraintRule::Peak;
}

ConstraintTiming constraintTiming(const DeckSetup& setup, const CellSpec& cell, const ConstraintPoint& point,
                                  double load) {
  ConstraintTiming timing;
  timing.relatedRamp = std::max(rampOf(setup, point.relatedSlew, true), rampOf(setup, point.relatedSlew, false));
  timing.constrainedRamp =
      std::max(rampOf(setup, point.constrainedSlew, true), rampOf(setup, point.constrainedSlew, false));
  timing.fixedRamp = std::max(rampOf(setup, setup.fixedEdgeSlew, true), rampOf(setup, setup.fixedEdgeSlew, false));
  timing.settle = cell.internalSettle + std::max(timing.relatedRamp, timing.constrainedRamp) +
                  6 * cell.driveResistance * load;
  return timing;
}

JudgeLines judgeLines(const DeckSetup& setup, const CellSpec& cell, const ConstraintSpec& spec,
                      const ConstraintSequence& sequence, ConstraintRule rule) {
  const Sequence& stimulus = sequence.sequence;
  if (stimulus.checks.empty() || stimulus.checks.front().high != sequence.outputBefore)
    report::error(1347, "{} {}: the first level check must be the output before", cell.name, spec.name);
  const liberty::Header& header = setup.header;
  double vdd = setup.vdd;
  bool newHigh = !sequence.outputBefore;
  bool heldHigh = sequence.outputBefore;
  bool high = rule == ConstraintRule::Peak ? heldHigh : newHigh;
  const PinEdge& response = waveOf(stimulus, stimulus.relatedPin).edges.at(std::size_t(sequence.responseEdge));

  std::map<std::string, std::string> values = {
      {"output", util::lowerCase(cell.output)},
      {"edge_time", util::formatted(response.time, "%.9g")},
      {"edge_shift", util::formatted(response.shift, "%.9g")},
      {"forced_from", util::formatted(stimulus.stop - 5e-12, "%.9g")},
      {"target", util::formatted(newHigh ? vdd : 0.0, "%.9g")},
      {"v_out", util::formatted((newHigh ? header.outputThresholdRise : header.outputThresholdFall) * vdd, "%.9g")},
      {"out_dir", newHigh ? "rise" : "fall"},
      {"search_from", util::formatted(stimulus.checks.front().time, "%.9g")},
      {"v_band", util::formatted((newHigh ? 1 - excursionLimit : excursionLimit) * vdd, "%.9g")},
      {"limit", util::formatted(1 + pushOutLimit, "%.9g")},
      {"band", util::formatted(excursionLimit * vdd, "%.9g")},
      {"extreme", high ? "min" : "max"},
      {"excursion", high ? util::formatted(vdd, "%.9g") + " - q_extreme" : "q_extreme"},
      {"window_from", util::formatted(sequence.windowFrom, "%.9g")},
      {"window_to", util::formatted(stimulus.stop - 1e-12, "%.9g")}};

  JudgeLines lines;
  std::string stop = util::formatted(stimulus.stop, "%.9g");
  lines.stepStop = stop;
  switch (rule) {
    case ConstraintRule::PushOut: {
      lines.measure = spice::fillTemplate(deckTemplate(setup, "push_out.sp"), values, "push_out.sp");
      lines.decide = spice::fillTemplate(deckTemplate(setup, "push_out_decide.sp"), values, "push_out_decide.sp");
      std::map<std::string, std::string> window = values;
      window["stop"] = stop;
      window["margin"] = util::formatted(stepWindowMargin, "%.9g");
      lines.stepWindow = spice::fillTemplate(deckTemplate(setup, "push_out_window.sp"), window, "push_out_window.sp");
      window["forced_from"] = "short_forced";
      lines.stepMeasure = spice::fillTemplate(deckTemplate(setup, "push_out.sp"), window, "push_out.sp");
      lines.stepStop = "$&short_stop";
      return lines;
    }
    case ConstraintRule::Peak:
      if (!(sequence.windowFrom > 0 && sequence.windowFrom < stimulus.stop))
        report::error(1348, "{} {}: the peak window starts outside the run", cell.name, spec.name);
      lines.measure = spice::fillTemplate(deckTemplate(setup, "peak.sp"), values, "peak.sp");
      lines.decide = spice::fillTemplate(deckTemplate(setup, "peak_decide.sp"), values, "peak_decide.sp");
      break;
    case ConstraintRule::ChangeThenHold:
      lines.measure = spice::fillTemplate(deckTemplate(setup, "push_out.sp"), values, "push_out.sp") +
                      spice::fillTemplate(deckTemplate(setup, "settle.sp"), values, "settle.sp");
      lines.keep = "let reference_band = band";
      lines.decide = spice::fillTemplate(deckTemplate(setup, "settle_decide.sp"), values, "settle_decide.sp");
      break;
  }
  lines.stepMeasure = lines.measure;
  return lines;
}

spice::RunRequest buildConstraintDeck(const DeckSetup& setup, const CellSpec& cell, const ConstraintSpec& spec,
                                      const std::string& runName, const std::vector<ConstraintPoint>& points,
                                      double load, int steps) {
  if (points.empty()) report::error(1349, "constraint deck {} has no points", runName);
  if (steps < 1) report::error(1350, "constraint deck {} needs at least one bisection step", runName);
  const liberty::Header& header = setup.header;
  // the offset is taken between the ramps' midpoints
  for (double threshold : {header.inputThresholdRise, header.inputThresholdFall})
    if (std::fabs(threshold - 0.5) > 1e-9)
      report::error(1351, "constraint decks need 50% input thresholds, the library has {}",
                    util::formatted(threshold, "%.9g"));

  std::string pointTemplate = deckTemplate(setup, "bisection.sp");
  std::string levelTemplate = deckTemplate(setup, "level.sp");
  ConstraintTiming firstTiming = constraintTiming(setup, cell, points.front(), load);
  ConstraintSequence first = spec.sequence(spec, firstTiming);
  ConstraintRule rule = constraintRule(cell, spec, first);

  spice::RunRequest request;
  request.name = runName;
  std::string body;
  for (std::size_t p = 0; p < points.size(); ++p) {
    const ConstraintPoint& point = points[p];
    ConstraintSequence sequence = spec.sequence(spec, constraintTiming(setup, cell, point, load));
    if (shape(sequence.sequence) != shape(first.sequence))
      report::error(1352, "{} {}: the points of one table differ in their edges", cell.name, spec.name);
    if (constraintRule(cell, spec, sequence) != rule)
      report::error(1353, "{} {}: the points of one table differ in their rule", cell.name, spec.name);
    if (!(sequence.passOffset != sequence.failOffset))
      report::error(1354, "{} {}: the bracket is empty", cell.name, spec.name);
    checkSpacing(setup, sequence, point);

    // PWL corners of this point
    std::string alters;
    for (const PinWave& wave : sequence.sequence.waves)
      for (std::size_t k = 0; k < wave.edges.size(); ++k) {
        const PinEdge& edge = wave.edges[k];
        double ramp = edgeRamp(setup, sequence, wave.pin, edge, point);
        alters +=
            "alterparam " + paramName(wave.pin, k, 'a') + " = " + util::formatted(edge.time - ramp / 2, "%.9g") + "\n";
        alters +=
            "alterparam " + paramName(wave.pin, k, 'b') + " = " + util::formatted(edge.time + ramp / 2, "%.9g") + "\n";
      }

    JudgeLines judge = judgeLines(setup, cell, spec, sequence, rule);
    std::string levels;
    for (std::size_t n = 0; n < sequence.sequence.checks.size(); ++n) {
      const LevelCheck& check = sequence.sequence.checks[n];
      std::string quantity = "level_" + std::to_string(n);
      levels += spice::fillTemplate(levelTemplate,
                                    {{"n", std::to_string(n)},
                                     {"pin", util::lowerCase(check.pin)},
                                     {"time", util::formatted(check.time, "%.9g")}},
                                    "level.sp");
      levels += "echo \"" + printedName(quantity, p, 0) + " = $&" + quantity + "\"\n";
      request.expected.push_back(printedName(quantity, p, 0));
    }
    for (const char* quantity : {"value", "reference", "pass_ok", "fail_ok"})
      request.expected.push_back(printedName(quantity, p, 0));

    auto trimmed = [](std::string text) {
      while (!text.empty() && text.back() == '\n') text.pop_back();
      return text;
    };
    char label[160];
    std::snprintf(label, sizeof label, "%s related slew %.6g constrained slew %.6g load %.6g", spec.name.c_str(),
                  point.relatedSlew, point.constrainedSlew, load);
    body += spice::fillTemplate(pointTemplate,
                                {{"point", std::to_string(p)},
                                 {"label", label},
                                 {"alterparams", trimmed(alters)},
                                 {"load", util::formatted(load, "%.9g")},
                                 {"pass_ps", util::formatted(sequence.passOffset * 1e12, "%.9g")},
                                 {"fail_ps", util::formatted(sequence.failOffset * 1e12, "%.9g")},
                                 {"step", util::formatted(setup.timeStep, "%.9g")},
                                 {"stop", util::formatted(sequence.sequence.stop, "%.9g")},
                                 {"max_step", util::formatted(pointMaxStep(setup, cell, load), "%.9g")},
                                 {"measure", trimmed(judge.measure)},
                                 {"step_window", trimmed(judge.stepWindow)},
                                 {"step_stop", judge.stepStop},
                                 {"step_measure", trimmed(judge.stepMeasure)},
                                 {"keep", judge.keep},
                                 {"levels", trimmed(levels)},
                                 {"decide", trimmed(judge.decide)},
                                 {"steps", std::to_string(steps)}},
                                "bisection.sp");
  }

  // PARAMETERS AND SOURCES
  // The deck is first parsed with these values, so they must give rising PWL
  // times: the first point at its passing bound.
  std::string params = ".param off_ps = " + util::formatted(first.passOffset * 1e12, "%.9g") + "\n";
  std::string sources;
  for (const PinWave& wave : first.sequence.waves) {
    double high = setup.vdd;
    double level = wave.initialHigh ? high : 0.0;
    std::string corners = "0 " + util::formatted(level, "%.9g");
    for (std::size_t k = 0; k < wave.edges.size(); ++k) {
      const PinEdge& edge = wave.edges[k];
      double ramp = edgeRamp(setup, first, wave.pin, edge, points.front());
      params += ".param " + paramName(wave.pin, k, 'a') + " = " + util::formatted(edge.time - ramp / 2, "%.9g") + " " +
                paramName(wave.pin, k, 'b') + " = " + util::formatted(edge.time + ramp / 2, "%.9g") + "\n";
      double next = edge.high ? high : 0.0;
      corners += " " + cornerTime(wave.pin, k, 'a', edge) + " " + util::formatted(level, "%.9g") + " " +
                 cornerTime(wave.pin, k, 'b', edge) + " " + util::formatted(next, "%.9g");
      level = next;
    }
    sources += "v" + util::lowerCase(wave.pin) + " " + wave.pin + " 0 pwl(" + corners + ")\n";
  }
  std::string ports;
  for (const std::string& port : setup.ports) ports += (ports.empty() ? "" : " ") + port;

  request.deck = spice::fillTemplate(deckTemplate(setup, "constraint.sp"),
                                     {{"title", setup.cell + " " + runName + " (" + ruleName(rule) + ")"},
                                      {"models", modelLine(setup)},
                                      {"netlist", setup.netlist},
                                      {"temperature", util::formatted(setup.temperature, "%.9g")},
                                      {"vdd", util::formatted(setup.vdd, "%.9g")},
                                      {"params", params},
                                      {"sources", sources},
                                      {"ports", ports},
                                      {"cell", setup.cell},
                                      {"load_node", setup.loadNode},
                                      {"points", body}},
                                     "constraint.sp");
  return request;
}

BisectionOutcome decodeBisection(const DeckSetup& setup, const ConstraintSequence& sequence,
                                 const spice::RunResult& result, std::size_t p, const std::string& where) {
  auto get = [&](const char* quantity) {
    auto found = result.values.find(printedName(quantity, p, 0));
    if (found == result.values.end() || found->second.size() != 1)
      report::error(1355, "{}: run {} printed no single {}", where, result.name, quantity);
    double value = found->second.front();
    if (!std::isfinite(value)) report::error(1356, "{}: {} is not finite", where, quantity);
    return value;
  };
  Block levels;
  levels.sequences = {sequence.sequence};
  levels.loads.push_back(0.0);
  checkLevels(setup, levels, result, p, 0, where);

  double passOk = get("pass_ok");
  double failOk = get("fail_ok");
  double value = get("value") * 1e-12;
  for (double flag : {passOk, failOk})
    if (flag != 0 && flag != 1) report::error(1357, "{}: a pass flag is neither 0 nor 1", where);
  if (passOk != 1)
    report::error(1358, "{}: the passing bound at {} ps fails its own rule", where,
                  formatted("%.1f", sequence.passOffset * 1e12));
  if (failOk == 1 && !sequence.floorPasses)
    report::error(1359, "{}: the failing bound at {} ps passes, so the bracket holds no threshold", where,
                  formatted("%.1f", sequence.failOffset * 1e12));
  // ngspice echoes six significant digits
  double low = std::min(sequence.passOffset, sequence.failOffset);
  double high = std::max(sequence.passOffset, sequence.failOffset);
  double rounding = 1e-5 * std::max(std::fabs(low), std::fabs(high));
  if (value < low - rounding || value > high + rounding)
    report::error(1360, "{}: the bisection ended at {} ps, outside its bracket", where,
                  formatted("%.3f", value * 1e12));

  BisectionOutcome outcome;
  outcome.value = std::clamp(value, low, high);
  outcome.reference = get("reference");
  outcome.atFloor = failOk == 1;
  return outcome;
}

namespace {

using PointKey = std::pair<double, double>;

PointKey keyOf(const ConstraintPoint& point) { return {point.relatedSlew, point.constrainedSlew}; }

// Bisections of one table, simulated when first asked for. The points missing
// at one call go out sorted, pointsPerDeck to a deck, so that a table's
// points run side by side; decks are named in the order they are made.
class ConstraintData {
 public:
  ConstraintData(const CellSpec& cell, const ConstraintSpec& spec, const DeckSetup& setup, DeckRunner& runner,
                 const ConstraintPlan& plan)
      : cell_(cell), spec_(spec), setup_(setup), runner_(runner), plan_(plan) {
    if (plan.pointsPerDeck < 1) report::error(1362, "{} {}: a deck needs at least one point", cell.name, spec.name);
  }

  void ensure(const std::vector<ConstraintPoint>& points) {
    std::set<PointKey> wanted;
    for (const ConstraintPoint& point : points)
      if (!data_.count(keyOf(point))) wanted.insert(keyOf(point));
    if (wanted.empty()) return;

    std::vector<std::vector<ConstraintPoint>> decks;
    for (const auto& [related, constrained] : wanted) {
      if (decks.empty() || decks.back().size() >= plan_.pointsPerDeck) decks.emplace_back();
      decks.back().push_back({related, constrained});
    }
    std::vector<spice::RunRequest> requests;
    for (const std::vector<ConstraintPoint>& deck : decks) {
      char name[160];
      std::snprintf(name, sizeof name, "%s_%s_%d_%03d", cell_.name.c_str(), spec_.name.c_str(), plan_.steps,
                    counter_++);
      requests.push_back(buildConstraintDeck(setup_, cell_, spec_, name, deck, plan_.load, plan_.steps));
      requests.back().label = cell_.name + " " + spec_.name + " bisection";
    }
    std::vector<spice::RunResult> results = runner_.run(requests);

    for (std::size_t d = 0; d < decks.size(); ++d)
      for (std::size_t p = 0; p < decks[d].size(); ++p) {
        const ConstraintPoint& point = decks[d][p];
        if (runner_.replaying()) {
          data_[keyOf(point)] = {};
          continue;
        }
        ConstraintSequence sequence = spec_.sequence(spec_, constraintTiming(setup_, cell_, point, plan_.load));
        char where[256];
        std::snprintf(where, sizeof where, "%s %s related slew %.4g constrained slew %.4g (run %s)", cell_.name.c_str(),
                      spec_.name.c_str(), point.relatedSlew, point.constrainedSlew, results[d].name.c_str());
        data_[keyOf(point)] = decodeBisection(setup_, sequence, results[d], p, where);
      }
  }

  const BisectionOutcome& at(const ConstraintPoint& point) const {
    auto found = data_.find(keyOf(point));
    if (found == data_.end()) report::error(1363, "{} {}: point was not simulated", cell_.name, spec_.name);
    return found->second;
  }

 private:
  const CellSpec& cell_;
  const ConstraintSpec& spec_;
  const DeckSetup& setup_;
  DeckRunner& runner_;
  const ConstraintPlan& plan_;
  std::map<PointKey, BisectionOutcome> data_;
  int counter_ = 0;
};

// a point of a table's axes; a pulse width's constrained slew is its related one
ConstraintPoint pointAt(bool pulse, double related, double constrained) {
  return {related, pulse ? related : constrained};
}

std::vector<ConstraintPoint> gridPoints(const Grid& grid, bool pulse) {
  std::vector<ConstraintPoint> points;
  for (double related : grid.slews) {
    if (pulse) points.push_back(pointAt(pulse, related, 0));
    for (double constrained : grid.loads) points.push_back(pointAt(pulse, related, constrained));
  }
  return points;
}

liberty::Table assemble(const ConstraintData& data, const Grid& grid, bool pulse) {
  liberty::Table table(grid.slews, grid.loads);
  std::vector<ConstraintPoint> points = gridPoints(grid, pulse);
  for (std::size_t p = 0; p < points.size(); ++p)
    table.at(p / table.columns(), p % table.columns()) = data.at(points[p]).value;
  return table;
}

}  // namespace

const std::vector<ConstraintPoint>& fixedUnseenPoints() {
  static const std::vector<ConstraintPoint> points = {{35e-12, 430e-12}, {430e-12, 35e-12}};
  return points;
}

std::vector<ConstraintPoint> constraintUnseenPoints(const std::vector<double>& related,
                                                    const std::vector<double>& constrained) {
  bool pulse = constrained.empty();
  std::vector<ConstraintPoint> points;
  for (double x : unseenPositions(related)) {
    if (pulse) points.push_back(pointAt(pulse, x, 0));
    for (double y : unseenPositions(constrained)) points.push_back(pointAt(pulse, x, y));
  }
  std::set<PointKey> fixed;
  for (const ConstraintPoint& point : fixedUnseenPoints()) {
    ConstraintPoint at = pointAt(pulse, point.relatedSlew, point.constrainedSlew);
    if (fixed.insert(keyOf(at)).second) points.push_back(at);
  }
  return points;
}

ConstraintOutcome characteriseConstraint(const CellSpec& cell, const ConstraintSpec& spec, const DeckSetup& setup,
                                         DeckRunner& runner, const ConstraintPlan& plan) {
  bool pulse = spec.timingType == "min_pulse_width";
  if (plan.slews.size() < 2)
    report::error(1366, "{} {}: a timing check table needs two or more slews", cell.name, spec.name);
  ConstraintData data(cell, spec, setup, runner, plan);
  Grid grid{plan.slews, pulse ? std::vector<double>{} : plan.slews};
  data.ensure(gridPoints(grid, pulse));
  ConstraintOutcome outcome;

  // REFINEMENT
  int round = 1;
  for (;; ++round) {
    std::vector<Probe> probes = refinementPoints(grid);
    std::vector<ConstraintPoint> probePoints;
    for (const Probe& probe : probes) probePoints.push_back(pointAt(pulse, probe.slew, probe.load));
    data.ensure(probePoints);

    Insertion insertion;
    if (runner.replaying()) {
      insertion = recordedInsertion(plan.replayInsertions, cell.name, spec.name, round, "related", "constrained");
    } else {
      std::vector<double> measured;
      for (const ConstraintPoint& point : probePoints) measured.push_back(data.at(point).value);
      insertion = chooseInsertion(grid, {assemble(data, grid, pulse)}, probes, {measured}, plan.maxInsertions);
    }
    if (!insertion.any()) break;
    if (pulse && insertion.load)
      report::error(1367, "{} {}: a pulse width has no constrained axis to insert on", cell.name, spec.name);
    if (insertion.slew) outcome.insertions.push_back({cell.name, spec.name, round, "related", *insertion.slew});
    if (insertion.load) outcome.insertions.push_back({cell.name, spec.name, round, "constrained", *insertion.load});
    insert(grid, insertion);
    data.ensure(gridPoints(grid, pulse));
  }
  if (runner.replaying())
    for (const InsertionRecord& record : plan.replayInsertions)
      if (record.cell == cell.name && record.arc == spec.name && record.round >= round)
        report::error(1368, "{} {}: recorded round {} follows a round without insertions", cell.name, spec.name,
                      record.round);

  // UNSEEN POINTS
  std::vector<ConstraintPoint> unseen = constraintUnseenPoints(grid.slews, grid.loads);
  data.ensure(unseen);

  ConstraintRecord& record = outcome.record;
  record.cell = cell.name;
  record.name = spec.name;
  record.pin = spec.pin;
  record.relatedPin = spec.relatedPin;
  record.timingType = spec.timingType;
  record.table = spec.rise ? "rise_constraint" : "fall_constraint";
  record.steps = plan.steps;
  record.related = grid.slews.size();
  record.constrained = grid.loads.size();
  record.relatedInsertions = grid.slewInsertions;
  record.constrainedInsertions = grid.loadInsertions;
  record.unseenPoints = unseen.size();

  ConstraintTable& table = outcome.measured;
  table.table = liberty::Table(grid.slews, grid.loads);
  table.rule = constraintRule(
      cell, spec, spec.sequence(spec, constraintTiming(setup, cell, gridPoints(grid, pulse).front(), plan.load)));
  record.rule = ruleName(table.rule);
  if (runner.replaying()) return outcome;

  table.table = assemble(data, grid, pulse);
  for (const ConstraintPoint& point : gridPoints(grid, pulse))
    if (data.at(point).atFloor) ++table.floorPoints;
  record.floorPoints = std::size_t(table.floorPoints);

  std::vector<std::pair<double, double>> points;
  std::vector<double> simulated;
  for (const ConstraintPoint& point : unseen) {
    points.push_back({point.relatedSlew, pulse ? 0.0 : point.constrainedSlew});
    simulated.push_back(data.at(point).value);
  }
  UnseenVerdict verdict = judgeUnseen(table.table, points, simulated);
  record.worstError = verdict.worstError;
  record.worstRatio = verdict.worstRatio;
  record.worstRelated = verdict.worstX;
  record.worstConstrained = pulse ? verdict.worstX : verdict.worstY;
  record.medianError = verdict.medianError;
  record.medianPercent = verdict.medianPercent;
  record.passed = verdict.passed;
  return outcome;
}

ConstraintTable measureConstraint(const CellSpec& cell, const ConstraintSpec& spec, const DeckSetup& setup,
                                  DeckRunner& runner, const std::vector<double>& relatedSlews,
                                  const std::vector<double>& constrainedSlews, double load, int steps) {
  bool pulse = spec.timingType == "min_pulse_width";
  if (relatedSlews.empty() || (!pulse && constrainedSlews.empty()))
    report::error(1361, "{} {}: no slews", cell.name, spec.name);
  std::vector<ConstraintPoint> points;
  for (double related : relatedSlews) {
    if (pulse) points.push_back({related, related});
    else
      for (double constrained : constrainedSlews) points.push_back({related, constrained});
  }

  spice::RunRequest request =
      buildConstraintDeck(setup, cell, spec, cell.name + "_" + spec.name + "_" + std::to_string(steps), points,
                          load, steps);
  request.label = cell.name + " " + spec.name + " bisection";
  spice::RunResult result = runner.run({request}).front();

  ConstraintTable table;
  table.table = liberty::Table(relatedSlews, pulse ? std::vector<double>{} : constrainedSlews);
  table.rule = constraintRule(cell, spec, spec.sequence(spec, constraintTiming(setup, cell, points.front(), load)));
  if (runner.replaying()) return table;
  for (std::size_t p = 0; p < points.size(); ++p) {
    ConstraintSequence sequence = spec.sequence(spec, constraintTiming(setup, cell, points[p], load));
    char where[256];
    std::snprintf(where, sizeof where, "%s %s related slew %.4g constrained slew %.4g (run %s)", cell.name.c_str(),
                  spec.name.c_str(), points[p].relatedSlew, points[p].constrainedSlew, result.name.c_str());
    BisectionOutcome outcome = decodeBisection(setup, sequence, result, p, where);
    std::size_t columns = table.table.columns();
    table.table.at(p / columns, p % columns) = outcome.value;
    if (outcome.atFloor) ++table.floorPoints;
  }
  return table;
}

}  // namespace wwd::charz
