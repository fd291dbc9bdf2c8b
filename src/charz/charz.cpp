#include "charz/charz.hpp"

#include <chrono>
#include <exception>
#include <filesystem>
#include <future>
#include <map>
#include <optional>
#include <set>

#include "charz/constraint.hpp"
#include "charz/table.hpp"
#include "liberty/header.hpp"
#include "liberty/kit.hpp"
#include "liberty/lef.hpp"
#include "spice/models.hpp"
#include "util/reporter.hpp"

namespace wwd::charz {

// SETUP

std::string prepareModels(const CharzOptions& options) {
  liberty::Kit kit = liberty::openKit(options.kit);
  const liberty::KitCorner& corner = kit.corner(options.corner);
  std::set<std::string> devices;
  for (const std::string& name : options.cells) {
    std::string netlist = options.netlistDir + "/" + cellSpec(name).name + ".spice";
    if (!std::filesystem::exists(netlist))
      report::error(1460, "no extracted netlist {}; make it with signoff extract signoff/wuwiredelay.toml {}", netlist,
                    name);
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
    report::error(1461, "no extracted netlist {}; make it with signoff extract signoff/wuwiredelay.toml {}",
                  setup.netlist, cell.name);
  setup.ports = subcircuitPorts(setup.netlist, cell.name);
  if (options.fullModels) {
    setup.models = kit.modelLibrary;
    setup.section = corner.section;
  } else {
    setup.models = std::filesystem::absolute(options.modelDir + "/" + corner.name + ".spice").string();
    if (!std::filesystem::exists(setup.models))
      report::error(1462, "no reduced model include {} for corner {}", setup.models, corner.name);
    // a device the include lacks would only show as an ngspice error deep in a run
    std::set<std::string> defined = spice::definedSubcircuits(setup.models);
    for (const std::string& device : spice::netlistDevices(setup.netlist))
      if (!defined.count(device))
        report::error(1463, "cell {} uses device {}, which {} does not define", cell.name, device, setup.models);
  }
  setup.vdd = corner.vdd;
  setup.temperature = corner.temperature;
  setup.loadNode = cell.output;
  setup.header = liberty::readHeader(corner.kitLiberty);
  setup.deckDir = options.deckDir.empty() ? std::string(WWD_SOURCE_DIR) + "/decks/charz" : options.deckDir;
  setup.settleLoad = options.settleForHeaviestLoad ? cell.maxLoad : 0;
  setup.fixedMaxStep = options.fixedMaxStep;
  setup.fixedEdgeSlew = options.fixedEdgeSlew;
  return setup;
}

// CHARACTERISATION

CharzResult characterise(const CharzOptions& options) {
  auto started = std::chrono::steady_clock::now();
  liberty::Kit kit = liberty::openKit(options.kit);
  const liberty::KitCorner& corner = kit.corner(options.corner);
  if (options.cells.empty()) report::error(1464, "no cells to characterise");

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
    std::vector<std::future<ConstraintOutcome>> constraints;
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
    ConstraintPlan plan;
    plan.slews = logSpaced(options.minSlew, options.maxSlew, options.constraintPoints);
    plan.load = options.constraintLoad;
    plan.steps = options.bisectionSteps;
    plan.maxInsertions = options.maxInsertions;
    plan.pointsPerDeck = options.constraintPointsPerDeck;
    plan.replayInsertions = options.replayInsertions;
    for (const ConstraintSpec& spec : cell.constraints)
      item.constraints.push_back(std::async(std::launch::async, [&cell, &spec, &setup, &decks, plan] {
        return characteriseConstraint(cell, spec, setup, decks, plan);
      }));
  }

  // every task is waited for before the first error is raised
  std::exception_ptr firstError;
  auto collect = [&firstError](auto& future) {
    using Value = decltype(future.get());
    try {
      return std::optional<Value>(future.get());
    } catch (...) {
      if (!firstError) firstError = std::current_exception();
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
      std::optional<ConstraintOutcome> measured = collect(item.constraints[k]);
      if (!measured) continue;
      result.constraints.push_back(measured->record);
      result.insertions.insert(result.insertions.end(), measured->insertions.begin(), measured->insertions.end());
      // a table past its bound at the unseen points is left out
      if (options.replay || !measured->record.passed) continue;
      liberty::Pin* pin = nullptr;
      for (liberty::Pin& candidate : model.pins)
        if (candidate.name == spec.pin) pin = &candidate;
      if (!pin) report::error(1465, "{} has no input pin {} for {}", cell.name, spec.pin, spec.name);
      liberty::ConstraintArc* arc = nullptr;
      for (liberty::ConstraintArc& candidate : pin->constraints)
        if (candidate.relatedPin == spec.relatedPin && candidate.timingType == spec.timingType) arc = &candidate;
      if (!arc) arc = &pin->constraints.emplace_back(liberty::ConstraintArc{spec.relatedPin, spec.timingType, {}, {}});
      std::optional<liberty::Table>& slot = spec.rise ? arc->riseConstraint : arc->fallConstraint;
      if (slot) report::error(1466, "{} {} fills a table twice", cell.name, spec.name);
      slot = measured->measured.table;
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
  if (firstError) std::rethrow_exception(firstError);

  result.decks = decks.decks();
  result.runs = runner.runsStarted();
  result.cpuSeconds = runner.cpuSeconds();
  result.wallSeconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  return result;
}

}  // namespace wwd::charz
