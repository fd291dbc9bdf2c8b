#include "charz/charz.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <future>
#include <optional>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>

#include "charz/cells.hpp"
#include "charz/decks.hpp"
#include "charz/refine.hpp"
#include "charz/table.hpp"
#include "liberty/header.hpp"
#include "liberty/kit.hpp"
#include "liberty/lef.hpp"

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

namespace {

struct Point {
  double slew = 0;
  double load = 0;
};

using Values = std::map<std::string, double>;

Timing blockTiming(const DeckSetup& setup, const CellSpec& cell, double slew, double maxLoad) {
  Timing timing;
  timing.longestRamp = std::max(rampOf(setup, slew, true), rampOf(setup, slew, false));
  timing.fixedRamp = std::max(rampOf(setup, 50e-12, true), rampOf(setup, 50e-12, false));
  timing.settle = 1e-9 + timing.longestRamp + 6 * cell.driveResistance * maxLoad;
  return timing;
}

void checkLevels(const DeckSetup& setup, const Block& block, const spice::RunResult& result,
                 std::size_t b, std::size_t j, const std::string& where) {
  for (std::size_t n = 0; n < block.sequence.checks.size(); ++n) {
    const LevelCheck& check = block.sequence.checks[n];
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

// Simulated points of one arc, every side state, merged to the worst state per table.
class ArcData {
 public:
  ArcData(const CellSpec& cell, const ArcSpec& arc, const DeckSetup& setup, spice::Runner& runner,
          const CharzOptions& options)
      : cell_(cell), arc_(arc), setup_(setup), runner_(runner), options_(options) {
    Sequence sample = arc.sequence(arc.states.front(), blockTiming(setup, cell, options.minSlew, options.minLoad));
    for (const OutputEvent& event : sample.events) {
      tables_.insert(event.delayTable);
      tables_.insert(event.slewTable);
      tables_.insert(event.powerTable);
    }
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
      Block block;
      block.kind = BlockKind::Delay;
      block.slew = key.second;
      block.loads = loads;
      block.sequence = arc_.sequence(arc_.states[key.first],
                                     blockTiming(setup_, cell_, key.second, loads.back()));
      bool full = options_.pointsPerDeck > 0 && inDeck >= options_.pointsPerDeck;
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
    }
    std::vector<spice::RunResult> results = runner_.run(requests);

    for (std::size_t d = 0; d < decks.size(); ++d)
      for (std::size_t b = 0; b < decks[d].size(); ++b) {
        const auto& [state, block] = decks[d][b];
        for (std::size_t j = 0; j < block.loads.size(); ++j)
          data_[{state, block.slew, block.loads[j]}] = decode(block, results[d], b, j, state);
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
    const PinWave* related = nullptr;
    for (const PinWave& wave : block.sequence.waves)
      if (wave.pin == block.sequence.relatedPin) related = &wave;

    Values values;
    double vdd = setup_.vdd;
    for (std::size_t e = 0; e < block.sequence.events.size(); ++e) {
      const OutputEvent& event = block.sequence.events[e];
      const PinEdge& edge = related->edges.at(event.relatedEdge);
      double start = edge.time - rampOf(setup_, block.slew, edge.high) / 2;
      double window = event.windowEnd - start;
      double supplyCharge = -(get("qvdd", e) + get("qvpb", e));
      double quietCurrent = -(get("ivdd", e) + get("ivpb", e));
      double energy = vdd * supplyCharge - vdd * quietCurrent * window;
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
  spice::Runner& runner_;
  const CharzOptions& options_;
  std::set<std::string> tables_;
  std::map<std::tuple<std::size_t, double, double>, Values> data_;
  int counter_ = 0;
};

std::vector<Point> cross(const std::vector<double>& slews, const std::vector<double>& loads) {
  std::vector<Point> points;
  for (double slew : slews)
    for (double load : loads) points.push_back({slew, load});
  return points;
}

Table2D assemble(const ArcData& data, const std::string& table, const Grid& grid) {
  Table2D result(grid.slews, grid.loads);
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
  liberty::InternalPower power;
  std::vector<TableResult> results;
};

ArcOutcome characteriseArc(const CellSpec& cell, const ArcSpec& arc, const DeckSetup& setup,
                           spice::Runner& runner, const CharzOptions& options) {
  ArcData data(cell, arc, setup, runner, options);
  Grid grid{logSpaced(options.minSlew, options.maxSlew, options.initialPoints),
            logSpaced(options.minLoad, cell.maxLoad, options.initialPoints)};
  data.ensure(cross(grid.slews, grid.loads));

  // REFINEMENT
  for (;;) {
    std::vector<Probe> probes = refinementPoints(grid);
    std::vector<Point> probePoints;
    for (const Probe& probe : probes) probePoints.push_back({probe.slew, probe.load});
    data.ensure(probePoints);

    std::vector<Table2D> tables;
    std::vector<std::vector<double>> measured;
    for (const std::string& table : arc.tables) {
      tables.push_back(assemble(data, table, grid));
      std::vector<double> row;
      for (const Point& point : probePoints) row.push_back(data.value(table, point));
      measured.push_back(row);
    }
    Insertion insertion = chooseInsertion(grid, tables, probes, measured, options.maxInsertions);
    if (!insertion.any()) break;
    insert(grid, insertion);
    data.ensure(cross(grid.slews, grid.loads));
  }

  // UNSEEN POINTS
  std::vector<Point> unseen = cross(unseenPositions(grid.slews), unseenPositions(grid.loads));
  data.ensure(unseen);

  ArcOutcome outcome;
  outcome.timing.relatedPin = arc.relatedPin;
  outcome.timing.timingType = arc.timingType;
  outcome.timing.timingSense = arc.timingSense;
  outcome.power.relatedPin = arc.relatedPin;

  for (const std::string& name : arc.tables) {
    Table2D table = assemble(data, name, grid);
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

  // a timer warns on a timing group with a table missing, so an arc with any
  // table past its bound is left out whole
  for (const TableResult& result : outcome.results)
    if (!result.passed) outcome.timing = liberty::TimingArc{};

  // INTERNAL ENERGY on the final grid
  bool rises = std::find(arc.tables.begin(), arc.tables.end(), "cell_rise") != arc.tables.end();
  bool falls = std::find(arc.tables.begin(), arc.tables.end(), "cell_fall") != arc.tables.end();
  if (rises) outcome.power.risePower = assemble(data, "rise_power", grid);
  if (falls) outcome.power.fallPower = assemble(data, "fall_power", grid);
  return outcome;
}

}  // namespace

std::vector<liberty::Pin> measureInputPins(const CellSpec& cell, const DeckSetup& setup, spice::Runner& runner,
                                          double slew, double load, double maxTransition) {
  std::vector<liberty::Pin> pins;
  std::vector<Block> blocks;
  for (const std::string& pin : cell.inputs) {
    Block block;
    block.kind = BlockKind::Capacitance;
    block.slew = slew;
    block.loads = {load};
    block.sequence = capacitanceSequence(cell, pin, blockTiming(setup, cell, block.slew, block.loads.front()));
    blocks.push_back(block);
  }
  spice::RunResult result = runner.run({buildDeck(setup, cell.name + "_capacitance", blocks)}).front();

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

std::vector<liberty::Leakage> measureLeakage(const CellSpec& cell, const DeckSetup& setup, spice::Runner& runner) {
  std::vector<liberty::Leakage> states;
  std::vector<Block> blocks;
  Timing timing = blockTiming(setup, cell, 50e-12, 1e-15);
  for (const std::string& when : cell.leakageStates) {
    Block block;
    block.kind = BlockKind::Leakage;
    block.slew = 50e-12;
    block.loads = {1e-15};
    block.sequence = leakageSequence(cell, when, timing);
    blocks.push_back(block);
  }
  spice::RunResult result = runner.run({buildDeck(setup, cell.name + "_leakage", blocks)}).front();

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

CharzResult characterise(const CharzOptions& options) {
  auto started = std::chrono::steady_clock::now();
  liberty::Kit kit = liberty::openKit(options.kit);
  const liberty::KitCorner& corner = kit.corner(options.corner);
  if (options.cells.empty()) throw std::invalid_argument("no cells to characterise");

  CharzResult result;
  liberty::Library& library = result.library;
  library.name = "wuwiredelay_" + corner.name;
  library.header = liberty::readHeader(corner.kitLiberty);
  library.corner = {corner.name, corner.process, corner.vdd, corner.temperature};

  spice::Runner runner(options.runner);
  std::string deckDir = options.deckDir.empty() ? std::string(WWD_SOURCE_DIR) + "/decks/charz" : options.deckDir;

  // every cell's pin, leakage and arc decks go to the runner at once
  struct CellWork {
    const CellSpec* cell;
    DeckSetup setup;
    std::future<std::vector<liberty::Pin>> pins;
    std::future<std::vector<liberty::Leakage>> leakage;
    std::vector<std::future<ArcOutcome>> arcs;
  };
  std::vector<CellWork> work;
  work.reserve(options.cells.size());
  for (const std::string& name : options.cells) {
    const CellSpec& cell = cellSpec(name);
    DeckSetup setup;
    setup.cell = cell.name;
    setup.netlist = std::filesystem::absolute(options.netlistDir + "/" + cell.name + ".spice").string();
    if (!std::filesystem::exists(setup.netlist))
      throw std::runtime_error("no extracted netlist " + setup.netlist +
                               "; make it with signoff extract signoff/wuwiredelay.toml " + cell.name);
    setup.ports = subcircuitPorts(setup.netlist, cell.name);
    setup.models = kit.modelLibrary;
    setup.section = corner.section;
    setup.vdd = corner.vdd;
    setup.temperature = corner.temperature;
    setup.loadNode = cell.output;
    setup.header = library.header;
    setup.deckDir = deckDir;
    work.push_back({&cell, setup, {}, {}, {}});
  }
  for (CellWork& item : work) {
    const CellSpec& cell = *item.cell;
    const DeckSetup& setup = item.setup;
    item.pins = std::async(std::launch::async, [&] {
      return measureInputPins(cell, setup, runner, options.capacitanceSlew, options.capacitanceLoad,
                              options.maxSlew);
    });
    item.leakage = std::async(std::launch::async, [&] { return measureLeakage(cell, setup, runner); });
    for (const ArcSpec& arc : cell.arcs)
      item.arcs.push_back(std::async(std::launch::async, [&cell, &arc, &setup, &runner, &options] {
        return characteriseArc(cell, arc, setup, runner, options);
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
  for (CellWork& item : work) {
    const CellSpec& cell = *item.cell;
    liberty::Cell model;
    model.name = cell.name;
    model.area = liberty::cellArea(kit.lef, cell.name);
    if (auto pins = collect(item.pins)) model.pins = *pins;
    if (auto states = collect(item.leakage)) model.leakage = *states;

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
    for (auto& future : item.arcs) {
      auto outcome = collect(future);
      if (!outcome) continue;
      result.tables.insert(result.tables.end(), outcome->results.begin(), outcome->results.end());
      const liberty::TimingArc& timing = outcome->timing;
      if (timing.cellRise || timing.cellFall || timing.riseTransition || timing.fallTransition)
        output.timing.push_back(timing);
      output.power.push_back(outcome->power);
    }
    model.pins.push_back(output);
    library.cells.push_back(model);
  }
  if (!firstError.empty()) throw std::runtime_error(firstError);

  result.runs = runner.runsStarted();
  result.cpuSeconds = runner.cpuSeconds();
  result.wallSeconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  return result;
}

void writeReport(const CharzResult& result, const std::string& path) {
  std::filesystem::create_directories(std::filesystem::path(path).parent_path());
  std::string temporary = path + ".tmp";
  {
    std::ofstream out(temporary);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "# library " << result.library.name << " runs " << result.runs << " cpu_s " << result.cpuSeconds
        << " wall_s " << result.wallSeconds << "\n";
    out << "# cell arc table slews loads slew_insertions load_insertions unseen worst_ps worst_ratio "
           "worst_slew_ns worst_load_pf median_ps median_pct verdict\n";
    for (const TableResult& table : result.tables) {
      char line[512];
      std::snprintf(line, sizeof line, "%s %s %s %zu %zu %d %d %zu %.3f %.3f %.4g %.4g %.3f %.2f %s\n",
                    table.cell.c_str(), table.arc.c_str(), table.table.c_str(), table.slews, table.loads,
                    table.slewInsertions, table.loadInsertions, table.unseenPoints, table.worstError * 1e12,
                    table.worstRatio, table.worstSlew * 1e9, table.worstLoad * 1e12,
                    table.medianError * 1e12, table.medianPercent, table.passed ? "pass" : "miss");
      out << line;
    }
  }
  std::filesystem::rename(temporary, path);
}

}  // namespace wwd::charz
