#include "charz/charz.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <future>
#include <map>
#include <optional>
#include <sstream>
#include <set>
#include <stdexcept>
#include <tuple>

#include "charz/cells.hpp"
#include "charz/constraint.hpp"
#include "charz/decks.hpp"
#include "charz/refine.hpp"
#include "charz/table.hpp"
#include "liberty/header.hpp"
#include "liberty/kit.hpp"
#include "liberty/lef.hpp"
#include "spice/cache.hpp"
#include "spice/models.hpp"

namespace wwd::charz {

std::size_t slowestState(const std::vector<double>& values) {
  if (values.empty()) throw std::invalid_argument("no side state to pick from");
  std::size_t slowest = 0;
  for (std::size_t k = 0; k < values.size(); ++k) {
    if (!std::isfinite(values[k])) throw std::invalid_argument("side state value is not finite");
    if (values[k] > values[slowest]) slowest = k;
  }
  return slowest;
}

// the supply current's peak in an energy window, drawn or given back
double largerMagnitude(double least, double greatest) {
  if (!std::isfinite(least) || !std::isfinite(greatest)) throw std::runtime_error("supply current peak is not finite");
  return std::fabs(least) >= std::fabs(greatest) ? least : greatest;
}

void checkLevels(const DeckSetup& setup, const Block& block, const spice::RunResult& result,
                 std::size_t b, std::size_t j, const std::string& where) {
  const Sequence& sequence = block.sequences.at(j);
  for (std::size_t n = 0; n < sequence.checks.size(); ++n) {
    const LevelCheck& check = sequence.checks[n];
    double level = result.values.at(printedName("level_" + std::to_string(n), b, j)).front();
    bool good = check.high ? level > 0.9 * setup.vdd : level < 0.1 * setup.vdd;
    if (!good) {
      char text[256];
      std::snprintf(text, sizeof text, "%s: %s is %.3f V at %.4g s, expected %s", where.c_str(),
                    check.pin.c_str(), level, check.time, check.high ? "high" : "low");
      throw std::runtime_error(text);
    }
  }
}

double eventEnergy(const DeckSetup& setup, const Block& block, const spice::RunResult& result, std::size_t b,
                   std::size_t j, std::size_t e, const std::string& where) {
  auto get = [&](const std::string& quantity) {
    return result.values.at(printedName(quantity + "_e" + std::to_string(e), b, j)).front();
  };
  const Sequence& sequence = block.sequences.at(j);
  const OutputEvent& event = sequence.events.at(e);
  const PinWave* related = nullptr;
  for (const PinWave& wave : sequence.waves)
    if (wave.pin == sequence.relatedPin) related = &wave;
  if (!related) throw std::logic_error(where + ": no wave for the related pin " + sequence.relatedPin);
  const PinEdge& edge = related->edges.at(event.relatedEdge);

  checkEnergyWindow(largerMagnitude(get("ipeak"), get("imax")), get("ivdd"), get("iend"),
                    where + ", " + event.powerTable);
  double start = edge.time - rampOf(setup, block.slew, edge.high) / 2;
  double window = event.windowEnd - start;
  double supplyCharge = -(get("qvdd") + get("qvpb"));
  double quietCurrent = -(get("ivdd") + get("ivpb"));
  return setup.vdd * supplyCharge - setup.vdd * quietCurrent * window;
}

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
    if (found == powerEdgeRises_.end()) throw std::invalid_argument("arc " + arc_.name + " has no table " + table);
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
  // delays cross (dfrtp_4 RESET_B with CLK high and low: delays within 1 ps,
  // transitions 66 ps against 95 ps), and no index can follow that.
  double value(const std::string& table, const Point& point) const {
    if (!tables_.count(table)) throw std::invalid_argument("arc " + arc_.name + " has no table " + table);
    std::vector<double> values;
    for (std::size_t s = 0; s < arc_.states.size(); ++s) values.push_back(at(s, point).at(table));
    return values[slowestState(values)];
  }

 private:
  const Values& at(std::size_t state, const Point& point) const {
    auto found = data_.find({state, point.slew, point.load});
    if (found == data_.end()) throw std::logic_error("point was not simulated");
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

double median(std::vector<double> values) {
  if (values.empty()) return 0;
  std::sort(values.begin(), values.end());
  std::size_t mid = values.size() / 2;
  return values.size() % 2 ? values[mid] : 0.5 * (values[mid - 1] + values[mid]);
}

struct ArcOutcome {
  liberty::TimingArc timing;
  liberty::InternalPower power;      // with the related pin's own edge energy still in
  bool riseEdgeRises = true;         // related pin edge behind rise_power, and behind fall_power
  bool fallEdgeRises = true;
  std::vector<double> slews;         // final slew index
  std::vector<TableResult> results;
  std::vector<InsertionRecord> insertions;
};

// the insertion that a recorded round made
Insertion recordedInsertion(const std::vector<InsertionRecord>& records, const CellSpec& cell, const ArcSpec& arc,
                            int round) {
  Insertion insertion;
  for (const InsertionRecord& record : records) {
    if (record.cell != cell.name || record.arc != arc.name || record.round != round) continue;
    std::optional<double>& slot = record.axis == "slew" ? insertion.slew : insertion.load;
    if (slot) throw std::runtime_error(cell.name + " " + arc.name + " round " + std::to_string(round) +
                                       " inserts twice on the " + record.axis + " axis");
    slot = record.value;
  }
  return insertion;
}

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
      insertion = recordedInsertion(options.replayInsertions, cell, arc, round);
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
        throw std::runtime_error(cell.name + " " + arc.name + ": recorded round " + std::to_string(record.round) +
                                 " follows a round without insertions");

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
    result.unseenPoints = unseen.size();
    std::vector<double> errors, percents;
    for (const Point& point : unseen) {
      double simulated = data.value(name, point);
      double error = std::fabs(table.interpolate(point.slew, point.load) - simulated);
      double ratio = error / arcBound(simulated);
      errors.push_back(error);
      percents.push_back(100.0 * error / std::fabs(simulated));
      if (ratio > result.worstRatio) {
        result.worstRatio = ratio;
        result.worstError = error;
        result.worstSlew = point.slew;
        result.worstLoad = point.load;
      }
    }
    result.medianError = median(errors);
    result.medianPercent = median(percents);
    result.passed = result.worstRatio <= 1.0;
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

}  // namespace

// ENERGY WINDOW

void checkEnergyWindow(double peak, double start, double end, const std::string& where) {
  constexpr double settledShare = 0.01;
  if (!std::isfinite(peak) || peak == 0) throw std::runtime_error(where + ": no supply current peak in the energy window");
  for (const auto& [what, current] : {std::pair<const char*, double>{"start", start}, {"end", end}})
    if (!(std::fabs(current) <= settledShare * std::fabs(peak))) {
      char text[256];
      std::snprintf(text, sizeof text, ": supply current at the %s of the energy window is %.3g A, %.2f%% of its peak %.3g A",
                    what, std::fabs(current), 100 * std::fabs(current) / std::fabs(peak), std::fabs(peak));
      throw std::runtime_error(where + text);
    }
}

// DECK RUNNER

std::vector<spice::RunResult> DeckRunner::run(const std::vector<spice::RunRequest>& requests) {
  std::vector<spice::RunResult> results;
  if (replay_) {
    for (const spice::RunRequest& request : requests) {
      spice::RunResult result;
      result.name = request.name;
      result.key = runner_.cacheKey(request);
      results.push_back(result);
    }
  } else {
    results = runner_.run(requests);
  }
  std::lock_guard<std::mutex> lock(mutex_);
  for (const spice::RunResult& result : results) decks_.push_back({result.name, result.key});
  return results;
}

std::vector<DeckRecord> DeckRunner::decks() const {
  std::lock_guard<std::mutex> lock(mutex_);
  std::vector<DeckRecord> sorted = decks_;
  std::sort(sorted.begin(), sorted.end(),
            [](const DeckRecord& a, const DeckRecord& b) { return a.name < b.name; });
  return sorted;
}

// MEASUREMENTS

std::vector<liberty::Pin> measureInputPins(const CellSpec& cell, const DeckSetup& setup, DeckRunner& runner,
                                          double slew, double load, double maxTransition) {
  std::vector<liberty::Pin> pins;
  std::vector<Block> blocks;
  for (const std::string& pin : cell.inputs)
    blocks.push_back(makeBlock(setup, cell, BlockKind::Capacitance, slew, {load},
                               [&](const Timing& timing) { return capacitanceSequence(cell, pin, timing); }));
  spice::RunRequest request = buildDeck(setup, cell.name + "_capacitance", blocks);
  request.label = cell.name + " pin capacitance";
  spice::RunResult result = runner.run({request}).front();
  if (runner.replaying()) return pins;

  for (std::size_t b = 0; b < blocks.size(); ++b) {
    checkLevels(setup, blocks[b], result, b, 0, cell.name + " capacitance");
    double rise = -result.values.at(printedName("rise_charge", b, 0)).front() / setup.vdd;
    double fall = result.values.at(printedName("fall_charge", b, 0)).front() / setup.vdd;
    if (rise <= 0 || fall <= 0)
      throw std::runtime_error(cell.name + " pin " + cell.inputs[b] + ": input charge has the wrong sign");
    liberty::Pin pin;
    pin.name = cell.inputs[b];
    pin.direction = "input";
    pin.clock = std::find(cell.clocks.begin(), cell.clocks.end(), pin.name) != cell.clocks.end();
    pin.riseCapacitance = rise;
    pin.fallCapacitance = fall;
    pin.maxTransition = maxTransition;
    pins.push_back(pin);
  }
  return pins;
}

liberty::InternalPower measurePinEnergy(const CellSpec& cell, const PinEnergySpec& spec, const DeckSetup& setup,
                                        DeckRunner& runner, const std::vector<double>& slews, double load) {
  if (spec.states.empty() || slews.empty())
    throw std::invalid_argument(cell.name + " pin " + spec.pin + ": no states or slews for its own energy");
  std::vector<Block> blocks;
  for (const std::string& state : spec.states)
    for (double slew : slews)
      blocks.push_back(makeBlock(setup, cell, BlockKind::PinEnergy, slew, {load}, [&](const Timing& timing) {
        return spec.sequence(spec.pin, state, timing);
      }));
  spice::RunRequest request = buildDeck(setup, cell.name + "_" + spec.pin + "_energy", blocks);
  request.label = cell.name + " " + spec.pin + " own energy";
  spice::RunResult result = runner.run({request}).front();

  liberty::InternalPower power;
  if (runner.replaying()) return power;
  power.risePower = liberty::Table(slews, {});
  power.fallPower = liberty::Table(slews, {});
  for (std::size_t k = 0; k < slews.size(); ++k) {
    std::vector<double> rise, fall;
    for (std::size_t s = 0; s < spec.states.size(); ++s) {
      std::size_t b = s * slews.size() + k;
      const Sequence& sequence = blocks[b].sequences.front();
      char where[256];
      std::snprintf(where, sizeof where, "%s pin %s own energy, state %s slew %.4g (run %s)", cell.name.c_str(),
                    spec.pin.c_str(), spec.states[s].c_str(), slews[k], result.name.c_str());
      checkLevels(setup, blocks[b], result, b, 0, where);
      const PinWave* wave = nullptr;
      for (const PinWave& candidate : sequence.waves)
        if (candidate.pin == spec.pin) wave = &candidate;
      for (std::size_t e = 0; e < sequence.events.size(); ++e) {
        bool rising = wave->edges.at(sequence.events[e].relatedEdge).high;
        (rising ? rise : fall).push_back(eventEnergy(setup, blocks[b], result, b, 0, e, where));
      }
    }
    if (rise.size() != spec.states.size() || fall.size() != spec.states.size())
      throw std::logic_error(cell.name + " pin " + spec.pin + ": a state lacks its rise or fall edge");
    power.risePower->at(k, 0) = rise[slowestState(rise)];
    power.fallPower->at(k, 0) = fall[slowestState(fall)];
  }
  return power;
}

void subtractPinEnergy(liberty::Table& arcTable, const liberty::Table& pinTable, const std::string& where) {
  if (!pinTable.oneDimensional() || pinTable.values.size() != pinTable.index1.size())
    throw std::invalid_argument(where + ": the pin's own energy is not a 1-D table");
  for (std::size_t i = 0; i < arcTable.index1.size(); ++i) {
    auto found = std::find(pinTable.index1.begin(), pinTable.index1.end(), arcTable.index1[i]);
    if (found == pinTable.index1.end()) {
      char text[64];
      std::snprintf(text, sizeof text, "%.6g", arcTable.index1[i]);
      throw std::invalid_argument(where + ": the pin's own energy has no entry at slew " + text);
    }
    double own = pinTable.values[std::size_t(found - pinTable.index1.begin())];
    for (std::size_t j = 0; j < arcTable.columns(); ++j) arcTable.at(i, j) -= own;
  }
}

std::vector<liberty::Leakage> measureLeakage(const CellSpec& cell, const DeckSetup& setup, DeckRunner& runner) {
  std::vector<liberty::Leakage> states;
  std::vector<Block> blocks;
  for (const std::string& when : cell.leakageStates)
    blocks.push_back(makeBlock(setup, cell, BlockKind::Leakage, 50e-12, {1e-15},
                               [&](const Timing& timing) { return leakageSequence(cell, when, timing); }));
  spice::RunRequest request = buildDeck(setup, cell.name + "_leakage", blocks);
  request.label = cell.name + " leakage";
  spice::RunResult result = runner.run({request}).front();
  if (runner.replaying()) return states;

  for (std::size_t b = 0; b < blocks.size(); ++b) {
    checkLevels(setup, blocks[b], result, b, 0, cell.name + " leakage " + cell.leakageStates[b]);
    double current = -(result.values.at(printedName("ivdd", b, 0)).front() +
                       result.values.at(printedName("ivpb", b, 0)).front());
    if (current <= 0)
      throw std::runtime_error(cell.name + " leakage state " + cell.leakageStates[b] +
                               ": supply current is not positive");
    states.push_back({cell.leakageStates[b], current * setup.vdd});
  }
  return states;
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

// SETUP

std::string prepareModels(const CharzOptions& options) {
  liberty::Kit kit = liberty::openKit(options.kit);
  const liberty::KitCorner& corner = kit.corner(options.corner);
  std::set<std::string> devices;
  for (const std::string& name : options.cells) {
    std::string netlist = options.netlistDir + "/" + cellSpec(name).name + ".spice";
    if (!std::filesystem::exists(netlist))
      throw std::runtime_error("no extracted netlist " + netlist +
                               "; make it with signoff extract signoff/wuwiredelay.toml " + name);
    for (const std::string& device : spice::netlistDevices(netlist)) devices.insert(device);
  }
  std::string path = std::filesystem::absolute(options.modelDir + "/" + corner.name + ".spice").string();
  spice::writeReducedModels(kit.modelLibrary, corner.section, devices, path);
  return path;
}

DeckSetup deckSetup(const CharzOptions& options, const CellSpec& cell) {
  liberty::Kit kit = liberty::openKit(options.kit);
  const liberty::KitCorner& corner = kit.corner(options.corner);
  DeckSetup setup;
  setup.cell = cell.name;
  setup.netlist = std::filesystem::absolute(options.netlistDir + "/" + cell.name + ".spice").string();
  if (!std::filesystem::exists(setup.netlist))
    throw std::runtime_error("no extracted netlist " + setup.netlist +
                             "; make it with signoff extract signoff/wuwiredelay.toml " + cell.name);
  setup.ports = subcircuitPorts(setup.netlist, cell.name);
  if (options.fullModels) {
    setup.models = kit.modelLibrary;
    setup.section = corner.section;
  } else {
    setup.models = std::filesystem::absolute(options.modelDir + "/" + corner.name + ".spice").string();
    if (!std::filesystem::exists(setup.models))
      throw std::runtime_error("no reduced model include " + setup.models + " for corner " + corner.name);
    // a device the include lacks would only show as an ngspice error deep in a run
    std::set<std::string> defined = spice::definedSubcircuits(setup.models);
    for (const std::string& device : spice::netlistDevices(setup.netlist))
      if (!defined.count(device))
        throw std::runtime_error("cell " + cell.name + " uses device " + device + ", which " + setup.models +
                                 " does not define");
  }
  setup.vdd = corner.vdd;
  setup.temperature = corner.temperature;
  setup.loadNode = cell.output;
  setup.header = liberty::readHeader(corner.kitLiberty);
  setup.deckDir = options.deckDir.empty() ? std::string(WWD_SOURCE_DIR) + "/decks/charz" : options.deckDir;
  setup.settleLoad = options.settleForHeaviestLoad ? cell.maxLoad : 0;
  setup.fixedMaxStep = options.fixedMaxStep;
  return setup;
}

// CHARACTERISATION

CharzResult characterise(const CharzOptions& options) {
  auto started = std::chrono::steady_clock::now();
  liberty::Kit kit = liberty::openKit(options.kit);
  const liberty::KitCorner& corner = kit.corner(options.corner);
  if (options.cells.empty()) throw std::invalid_argument("no cells to characterise");

  CharzResult result;
  liberty::Library& library = result.library;
  library.name = options.libraryName.empty() ? "wuwiredelay_" + corner.name : options.libraryName;
  library.header = liberty::readHeader(corner.kitLiberty);
  library.corner.name = corner.name;
  library.corner.process = corner.process;
  library.corner.voltage = corner.vdd;
  library.corner.temperature = corner.temperature;
  library.corner.conditions = corner.conditions;
  // the characterised slew range, which no input may exceed
  library.defaultMaxTransition = options.maxSlew;

  spice::Runner runner(options.runner);
  DeckRunner decks(runner, options.replay);
  if (!options.fullModels) prepareModels(options);

  // every cell's pin, leakage and arc decks go to the runner at once
  struct CellWork {
    const CellSpec* cell;
    DeckSetup setup;
    std::future<std::vector<liberty::Pin>> pins;
    std::future<std::vector<liberty::Leakage>> leakage;
    std::vector<std::future<ArcOutcome>> arcs;
    std::vector<std::future<ConstraintTable>> constraints;
  };
  std::vector<CellWork> work;
  work.reserve(options.cells.size());
  for (const std::string& name : options.cells) {
    const CellSpec& cell = cellSpec(name);
    work.push_back({&cell, deckSetup(options, cell), {}, {}, {}, {}});
  }
  for (CellWork& item : work) {
    const CellSpec& cell = *item.cell;
    const DeckSetup& setup = item.setup;
    item.pins = std::async(std::launch::async, [&] {
      return measureInputPins(cell, setup, decks, options.capacitanceSlew, options.capacitanceLoad,
                              options.maxSlew);
    });
    item.leakage = std::async(std::launch::async, [&] { return measureLeakage(cell, setup, decks); });
    for (const ArcSpec& arc : cell.arcs)
      item.arcs.push_back(std::async(std::launch::async, [&cell, &arc, &setup, &decks, &options] {
        return characteriseArc(cell, arc, setup, decks, options);
      }));
    std::vector<double> slews = logSpaced(options.minSlew, options.maxSlew, options.constraintPoints);
    for (const ConstraintSpec& spec : cell.constraints)
      item.constraints.push_back(std::async(std::launch::async, [&cell, &spec, &setup, &decks, &options, slews] {
        return measureConstraint(cell, spec, setup, decks, slews, slews, options.constraintLoad,
                                 options.bisectionSteps);
      }));
  }

  // every task is waited for before the first error is raised
  std::string firstError;
  auto collect = [&firstError](auto& future) {
    using Value = decltype(future.get());
    try {
      return std::optional<Value>(future.get());
    } catch (const std::exception& error) {
      if (firstError.empty()) firstError = error.what();
      return std::optional<Value>();
    }
  };

  // an input's own edge energy is taken on the slews of the arcs it starts,
  // so it starts once those arcs have their final grids
  std::vector<std::vector<std::optional<ArcOutcome>>> outcomes(work.size());
  std::vector<std::vector<std::future<liberty::InternalPower>>> energies(work.size());
  for (std::size_t c = 0; c < work.size(); ++c) {
    for (auto& future : work[c].arcs) outcomes[c].push_back(collect(future));
    const CellSpec& cell = *work[c].cell;
    const DeckSetup& setup = work[c].setup;
    for (const PinEnergySpec& spec : cell.pinEnergy) {
      std::vector<double> slews = pinEnergySlews(cell, spec.pin, outcomes[c], options);
      energies[c].push_back(std::async(std::launch::async, [&cell, &spec, &setup, &decks, &options, slews] {
        return measurePinEnergy(cell, spec, setup, decks, slews, options.capacitanceLoad);
      }));
    }
  }

  for (std::size_t c = 0; c < work.size(); ++c) {
    CellWork& item = work[c];
    const CellSpec& cell = *item.cell;
    liberty::Cell model;
    model.name = cell.name;
    model.area = liberty::cellArea(kit.lef, cell.name);
    model.footprint = liberty::kitFootprint(corner.kitLiberty, cell.name);
    model.ports = liberty::kitVerilogPorts(kit, cell.name);
    if (auto pins = collect(item.pins)) model.pins = *pins;
    if (auto states = collect(item.leakage)) model.leakage = *states;
    std::map<std::string, liberty::InternalPower> own;
    for (std::size_t k = 0; k < cell.pinEnergy.size(); ++k)
      if (auto power = collect(energies[c][k])) own[cell.pinEnergy[k].pin] = *power;
    for (liberty::Pin& pin : model.pins)
      if (own.count(pin.name)) pin.power.push_back(own[pin.name]);

    // TIMING CHECKS, one timing group per pin, related pin and type
    for (std::size_t k = 0; k < cell.constraints.size(); ++k) {
      const ConstraintSpec& spec = cell.constraints[k];
      std::optional<ConstraintTable> measured = collect(item.constraints[k]);
      if (!measured) continue;
      std::string table = spec.rise ? "rise_constraint" : "fall_constraint";
      result.constraints.push_back({cell.name, spec.name, spec.pin, spec.relatedPin, spec.timingType, table,
                                    ruleName(measured->rule), options.bisectionSteps, measured->table.values.size(),
                                    std::size_t(measured->floorPoints)});
      if (options.replay) continue;
      liberty::Pin* pin = nullptr;
      for (liberty::Pin& candidate : model.pins)
        if (candidate.name == spec.pin) pin = &candidate;
      if (!pin) throw std::logic_error(cell.name + " has no input pin " + spec.pin + " for " + spec.name);
      liberty::ConstraintArc* arc = nullptr;
      for (liberty::ConstraintArc& candidate : pin->constraints)
        if (candidate.relatedPin == spec.relatedPin && candidate.timingType == spec.timingType) arc = &candidate;
      if (!arc) arc = &pin->constraints.emplace_back(liberty::ConstraintArc{spec.relatedPin, spec.timingType, {}, {}});
      std::optional<liberty::Table>& slot = spec.rise ? arc->riseConstraint : arc->fallConstraint;
      if (slot) throw std::logic_error(cell.name + " " + spec.name + " fills a table twice");
      slot = measured->table;
    }

    liberty::Pin output;
    output.name = cell.output;
    output.direction = "output";
    output.function = cell.function.empty() ? "IQ" : cell.function;
    output.maxCapacitance = cell.maxLoad;
    output.maxTransition = options.maxSlew;
    if (!cell.clockedOn.empty()) {
      liberty::FlipFlop flop;
      flop.nextState = cell.nextState;
      flop.clockedOn = cell.clockedOn;
      flop.clear = cell.clear;
      model.flipFlop = flop;
    }
    for (std::optional<ArcOutcome>& outcome : outcomes[c]) {
      if (!outcome) continue;
      result.tables.insert(result.tables.end(), outcome->results.begin(), outcome->results.end());
      result.insertions.insert(result.insertions.end(), outcome->insertions.begin(), outcome->insertions.end());
      const liberty::TimingArc& timing = outcome->timing;
      if (timing.cellRise || timing.cellFall || timing.riseTransition || timing.fallTransition)
        output.timing.push_back(timing);
      liberty::InternalPower& power = outcome->power;
      if (!power.risePower && !power.fallPower) continue;

      // the timer adds the related pin's own edge energy on every edge, so the
      // arc keeps only what the output transition adds to it
      auto found = own.find(power.relatedPin);
      if (found != own.end()) {
        std::string where = cell.name + " " + power.relatedPin + " to " + cell.output;
        const liberty::InternalPower& edge = found->second;
        if (power.risePower)
          subtractPinEnergy(*power.risePower, outcome->riseEdgeRises ? *edge.risePower : *edge.fallPower,
                            where + " rise_power");
        if (power.fallPower)
          subtractPinEnergy(*power.fallPower, outcome->fallEdgeRises ? *edge.risePower : *edge.fallPower,
                            where + " fall_power");
      }
      output.power.push_back(power);
    }
    model.pins.push_back(output);
    library.cells.push_back(model);
  }
  if (!firstError.empty()) throw std::runtime_error(firstError);

  result.decks = decks.decks();
  result.runs = runner.runsStarted();
  result.cpuSeconds = runner.cpuSeconds();
  result.wallSeconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  return result;
}

Report makeReport(const CharzResult& result, const CharzOptions& options, const std::string& libertyPath,
                  const std::string& command, const std::string& commit) {
  std::ifstream in(libertyPath, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + libertyPath + " to hash it");
  std::ostringstream text;
  text << in.rdbuf();

  Report report;
  report.library = result.library.name;
  report.corner = options.corner;
  report.cells = options.cells;
  report.command = command;
  report.commit = commit;
  report.libertySha256 = spice::sha256Hex(text.str());
  report.runs = result.runs;
  report.cpuSeconds = result.cpuSeconds;
  report.wallSeconds = result.wallSeconds;
  report.tables = result.tables;
  report.insertions = result.insertions;
  report.constraints = result.constraints;
  report.decks = result.decks;
  return report;
}

}  // namespace wwd::charz
