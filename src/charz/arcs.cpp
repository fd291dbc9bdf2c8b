#include "charz/arcs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <optional>
#include <set>
#include <tuple>

#include "charz/charz.hpp"
#include "charz/energy.hpp"
#include "charz/refine.hpp"
#include "charz/table.hpp"
#include "util/reporter.hpp"

namespace wwd::charz {

namespace {

struct Point {
  double slew = 0;
  double load = 0;
};

using Values = std::map<std::string, double>;

// Simulated points of one arc, every side state, merged to the worst state per table.
class ArcData {
 public:
  ArcData(const CellSpec& cell, const ArcSpec& arc, const DeckSetup& setup, DeckRunner& runner,
          std::size_t pointsPerDeck)
      : cell_(cell), arc_(arc), setup_(setup), runner_(runner), pointsPerDeck_(pointsPerDeck) {
    Sequence sample = arc.sequence(arc.states.front(), pointTiming(setup, cell, 10e-12, 1e-15));
    for (const OutputEvent& event : sample.events) {
      tables_.insert(event.delayTable);
      tables_.insert(event.slewTable);
      tables_.insert(event.powerTable);
      for (const PinWave& wave : sample.waves)
        if (wave.pin == sample.relatedPin) powerEdgeRises_[event.powerTable] = wave.edges.at(event.relatedEdge).high;
    }
  }

  // whether the related pin's edge that causes the events of a power table rises
  bool powerEdgeRises(const std::string& table) const {
    auto found = powerEdgeRises_.find(table);
    if (found == powerEdgeRises_.end()) report::error(1400, "arc {} has no table {}", arc_.name, table);
    return found->second;
  }

  void ensure(const std::vector<Point>& points) {
    std::map<std::pair<std::size_t, double>, std::vector<double>> missing;
    for (std::size_t s = 0; s < arc_.states.size(); ++s)
      for (const Point& point : points)
        if (!data_.count({s, point.slew, point.load})) {
          auto& loads = missing[{s, point.slew}];
          if (std::find(loads.begin(), loads.end(), point.load) == loads.end()) loads.push_back(point.load);
        }
    if (missing.empty()) return;

    // one deck per side state, split further only past pointsPerDeck
    std::vector<std::vector<std::pair<std::size_t, Block>>> decks;
    std::size_t inDeck = 0;
    std::size_t lastState = arc_.states.size();
    for (auto& [key, loads] : missing) {
      std::sort(loads.begin(), loads.end());
      const std::string& state = arc_.states[key.first];
      Block block = makeBlock(setup_, cell_, BlockKind::Delay, key.second, loads,
                              [&](const Timing& timing) { return arc_.sequence(state, timing); });
      bool full = pointsPerDeck_ > 0 && inDeck >= pointsPerDeck_;
      if (decks.empty() || key.first != lastState || full) {
        decks.emplace_back();
        inDeck = 0;
        lastState = key.first;
      }
      decks.back().push_back({key.first, block});
      inDeck += loads.size();
    }

    std::vector<spice::RunRequest> requests;
    for (const auto& deck : decks) {
      std::vector<Block> blocks;
      for (const auto& entry : deck) blocks.push_back(entry.second);
      char name[160];
      std::snprintf(name, sizeof name, "%s_%s_%03d", cell_.name.c_str(), arc_.name.c_str(), counter_++);
      requests.push_back(buildDeck(setup_, name, blocks));
      requests.back().label = cell_.name + " " + arc_.name + " " + arc_.states[deck.front().first];
    }
    std::vector<spice::RunResult> results = runner_.run(requests);

    for (std::size_t d = 0; d < decks.size(); ++d)
      for (std::size_t b = 0; b < decks[d].size(); ++b) {
        const auto& [state, block] = decks[d][b];
        for (std::size_t j = 0; j < block.loads.size(); ++j)
          data_[{state, block.slew, block.loads[j]}] =
              runner_.replaying() ? Values{} : decode(block, results[d], b, j, state);
      }
  }

  // Each table takes its own worst side state. Taking the transition of the
  // slowest-delay state instead makes the table jump wherever two states'
  // delays cross (dfrtp_4 RESET_B with CLK high and low at slow RESET_B
  // edges), and no index can follow that.
  double value(const std::string& table, const Point& point) const {
    if (!tables_.count(table)) report::error(1401, "arc {} has no table {}", arc_.name, table);
    std::vector<double> values;
    for (std::size_t s = 0; s < arc_.states.size(); ++s) values.push_back(at(s, point).at(table));
    return values[slowestState(values)];
  }

 private:
  const Values& at(std::size_t state, const Point& point) const {
    auto found = data_.find({state, point.slew, point.load});
    if (found == data_.end()) report::error(1402, "point was not simulated");
    return found->second;
  }

  Values decode(const Block& block, const spice::RunResult& result, std::size_t b, std::size_t j,
                std::size_t state) const {
    char where[256];
    std::snprintf(where, sizeof where, "%s %s state %s slew %.4g load %.4g (run %s)", cell_.name.c_str(),
                  arc_.name.c_str(), arc_.states[state].c_str(), block.slew, block.loads[j],
                  result.name.c_str());
    checkLevels(setup_, block, result, b, j, where);

    auto get = [&](const std::string& quantity, std::size_t e) {
      return result.values.at(printedName(quantity + "_e" + std::to_string(e), b, j)).front();
    };
    const Sequence& sequence = block.sequences.at(j);
    Values values;
    double vdd = setup_.vdd;
    for (std::size_t e = 0; e < sequence.events.size(); ++e) {
      const OutputEvent& event = sequence.events[e];
      double energy = eventEnergy(setup_, block, result, b, j, e, where);
      if (event.rising) energy -= block.loads[j] * vdd * vdd;

      values[event.delayTable] = get("delay", e);
      values[event.slewTable] = get("slew", e) / setup_.header.slewDerate;
      values[event.powerTable] = energy;
    }
    return values;
  }

  const CellSpec& cell_;
  const ArcSpec& arc_;
  const DeckSetup& setup_;
  DeckRunner& runner_;
  std::size_t pointsPerDeck_;
  std::set<std::string> tables_;
  std::map<std::string, bool> powerEdgeRises_;
  std::map<std::tuple<std::size_t, double, double>, Values> data_;
  int counter_ = 0;
};

std::vector<Point> cross(const std::vector<double>& slews, const std::vector<double>& loads) {
  std::vector<Point> points;
  for (double slew : slews)
    for (double load : loads) points.push_back({slew, load});
  return points;
}

liberty::Table assemble(const ArcData& data, const std::string& table, const Grid& grid) {
  liberty::Table result(grid.slews, grid.loads);
  for (std::size_t i = 0; i < grid.slews.size(); ++i)
    for (std::size_t j = 0; j < grid.loads.size(); ++j)
      result.at(i, j) = data.value(table, {grid.slews[i], grid.loads[j]});
  return result;
}

}  // namespace

ArcOutcome characteriseArc(const CellSpec& cell, const ArcSpec& arc, const DeckSetup& setup, DeckRunner& runner,
                           const CharzOptions& options) {
  ArcData data(cell, arc, setup, runner, options.pointsPerDeck);
  Grid grid{logSpaced(options.minSlew, options.maxSlew, options.initialPoints),
            logSpaced(options.minLoad, cell.maxLoad, options.initialPoints)};
  data.ensure(cross(grid.slews, grid.loads));
  ArcOutcome outcome;

  // REFINEMENT
  int round = 1;
  for (;; ++round) {
    std::vector<Probe> probes = refinementPoints(grid);
    std::vector<Point> probePoints;
    for (const Probe& probe : probes) probePoints.push_back({probe.slew, probe.load});
    data.ensure(probePoints);

    Insertion insertion;
    if (runner.replaying()) {
      insertion = recordedInsertion(options.replayInsertions, cell.name, arc.name, round, "slew", "load");
    } else {
      std::vector<liberty::Table> tables;
      std::vector<std::vector<double>> measured;
      for (const std::string& table : arc.tables) {
        tables.push_back(assemble(data, table, grid));
        std::vector<double> row;
        for (const Point& point : probePoints) row.push_back(data.value(table, point));
        measured.push_back(row);
      }
      insertion = chooseInsertion(grid, tables, probes, measured, options.maxInsertions);
    }
    if (!insertion.any()) break;
    if (insertion.slew) outcome.insertions.push_back({cell.name, arc.name, round, "slew", *insertion.slew});
    if (insertion.load) outcome.insertions.push_back({cell.name, arc.name, round, "load", *insertion.load});
    insert(grid, insertion);
    data.ensure(cross(grid.slews, grid.loads));
  }
  if (runner.replaying())
    for (const InsertionRecord& record : options.replayInsertions)
      if (record.cell == cell.name && record.arc == arc.name && record.round >= round)
        report::error(1404, "{} {}: recorded round {} follows a round without insertions", cell.name, arc.name,
                      record.round);

  // UNSEEN POINTS
  std::vector<Point> unseen = cross(unseenPositions(grid.slews), unseenPositions(grid.loads));
  data.ensure(unseen);
  outcome.slews = grid.slews;
  if (runner.replaying()) return outcome;

  outcome.timing.relatedPin = arc.relatedPin;
  outcome.timing.timingType = arc.timingType;
  outcome.timing.timingSense = arc.timingSense;
  outcome.power.relatedPin = arc.relatedPin;

  for (const std::string& name : arc.tables) {
    liberty::Table table = assemble(data, name, grid);
    TableResult result;
    result.cell = cell.name;
    result.arc = arc.name;
    result.table = name;
    result.slews = grid.slews.size();
    result.loads = grid.loads.size();
    result.slewInsertions = grid.slewInsertions;
    result.loadInsertions = grid.loadInsertions;
    std::vector<std::pair<double, double>> points;
    std::vector<double> simulated;
    for (const Point& point : unseen) {
      points.push_back({point.slew, point.load});
      simulated.push_back(data.value(name, point));
    }
    UnseenVerdict verdict = judgeUnseen(table, points, simulated);
    result.unseenPoints = verdict.points;
    result.worstRatio = verdict.worstRatio;
    result.worstError = verdict.worstError;
    result.worstSlew = verdict.worstX;
    result.worstLoad = verdict.worstY;
    result.medianError = verdict.medianError;
    result.medianPercent = verdict.medianPercent;
    result.passed = verdict.passed;
    outcome.results.push_back(result);

    if (name == "cell_rise") outcome.timing.cellRise = table;
    if (name == "cell_fall") outcome.timing.cellFall = table;
    if (name == "rise_transition") outcome.timing.riseTransition = table;
    if (name == "fall_transition") outcome.timing.fallTransition = table;
  }

  // A timer warns on a timing group with a table missing, so an arc with any
  // table past its bound is left out whole, and its energy with it.
  for (const TableResult& result : outcome.results)
    if (!result.passed) outcome.timing = liberty::TimingArc{};
  if (!outcome.timing.cellRise && !outcome.timing.cellFall) return outcome;

  // INTERNAL ENERGY on the final grid
  bool rises = std::find(arc.tables.begin(), arc.tables.end(), "cell_rise") != arc.tables.end();
  bool falls = std::find(arc.tables.begin(), arc.tables.end(), "cell_fall") != arc.tables.end();
  if (rises) {
    outcome.power.risePower = assemble(data, "rise_power", grid);
    outcome.riseEdgeRises = data.powerEdgeRises("rise_power");
  }
  if (falls) {
    outcome.power.fallPower = assemble(data, "fall_power", grid);
    outcome.fallEdgeRises = data.powerEdgeRises("fall_power");
  }
  return outcome;
}

// slews of the arcs whose related pin is pin, or the initial grid where none is
std::vector<double> pinEnergySlews(const CellSpec& cell, const std::string& pin,
                                   const std::vector<std::optional<ArcOutcome>>& outcomes,
                                   const CharzOptions& options) {
  std::set<double> slews;
  for (std::size_t a = 0; a < cell.arcs.size(); ++a)
    if (cell.arcs[a].relatedPin == pin && outcomes.at(a)) slews.insert(outcomes[a]->slews.begin(), outcomes[a]->slews.end());
  if (slews.empty()) return logSpaced(options.minSlew, options.maxSlew, options.initialPoints);
  return {slews.begin(), slews.end()};
}

std::vector<PointFigures> measureArcPoints(const CellSpec& cell, const ArcSpec& arc, const DeckSetup& setup,
                                           DeckRunner& runner, const std::vector<std::pair<double, double>>& points) {
  ArcData data(cell, arc, setup, runner, 0);
  std::vector<Point> wanted;
  for (const auto& [slew, load] : points) wanted.push_back({slew, load});
  data.ensure(wanted);

  std::vector<std::string> tables = arc.tables;
  if (std::find(tables.begin(), tables.end(), "cell_rise") != tables.end()) tables.push_back("rise_power");
  if (std::find(tables.begin(), tables.end(), "cell_fall") != tables.end()) tables.push_back("fall_power");
  std::vector<PointFigures> figures;
  if (runner.replaying()) return figures;
  for (const Point& point : wanted)
    for (const std::string& table : tables) figures.push_back({table, point.slew, point.load, data.value(table, point)});
  return figures;
}

}  // namespace wwd::charz
