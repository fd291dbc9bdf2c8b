#include "check/cycle.hpp"

#include <cmath>
#include <cstdio>

#include "charz/decks.hpp"
#include "liberty/header.hpp"
#include "liberty/reader.hpp"
#include "liberty/verilog.hpp"
#include "util/reporter.hpp"

namespace wwd::check {

namespace {

const std::string flopName = "sky130_fd_sc_hd__dfrtp_4";

const liberty::Group& powerGroup(const liberty::Group& pin, const std::string& relatedPin) {
  const liberty::Group* found = nullptr;
  for (const liberty::Group* power : pin.children("internal_power")) {
    std::string related = power->has("related_pin") ? power->attribute("related_pin") : "";
    if (related != relatedPin) continue;
    if (found)
      report::fileError(1920, power->source, power->line, "pin {} has a second internal_power group from '{}'",
                        pin.arguments.at(0), relatedPin);
    found = power;
  }
  if (!found)
    report::fileError(1921, pin.source, pin.line, "pin {} has no internal_power {}", pin.arguments.at(0),
                      relatedPin.empty() ? std::string("of its own") : "from " + relatedPin);
  return *found;
}

charz::Sequence cycleSequence(const charz::Timing& timing) {
  constexpr double ns = 1e-9;
  double ramp = timing.longestRamp;
  double fixed = timing.fixedRamp;
  double step = ramp + timing.settle;
  double release = 0.2 * ns + fixed;
  double clockRise = release + fixed / 2 + 2.0 * ns + ramp / 2;
  double clockFall = clockRise + step;
  double dataFall = clockFall + step;
  double secondRise = dataFall + step;
  double secondFall = secondRise + step;
  double dataRise = secondFall + step;

  charz::Sequence sequence;
  sequence.state = "two clock periods";
  sequence.relatedPin = "CLK";
  sequence.waves = {
      {"CLK", false, {{clockRise, true, true}, {clockFall, false, true}, {secondRise, true, true}, {secondFall, false, true}}},
      {"D", true, {{dataFall, false, true}, {dataRise, true, true}}},
      {"RESET_B", false, {{release, true, false}}}};
  sequence.stop = dataRise + ramp / 2 + timing.settle;
  sequence.events = {{"Q", 0, true, "", "", "cycle", sequence.stop}};
  sequence.checks = {{"Q", clockRise - ramp / 2 - 0.05 * ns, false},
                     {"Q", clockFall - ramp / 2, true},
                     {"Q", secondRise - ramp / 2, true},
                     {"Q", secondFall - ramp / 2, false},
                     {"Q", sequence.stop - 0.01 * ns, false}};
  return sequence;
}

}  // namespace

bool cycleAgrees(double simulated, double written, double bound) {
  if (!std::isfinite(simulated) || !std::isfinite(written) || simulated == 0) return false;
  return std::fabs(written - simulated) <= bound * std::fabs(simulated);
}

CycleEnergy cycleEnergy(const std::string& libertyPath, const charz::CharzOptions& options) {
  // WRITTEN ENERGIES
  liberty::Header header = liberty::readHeader(libertyPath);
  double energyScale = header.capacitanceScale * std::pow(liberty::unitScale(header.voltageUnit, "V"), 2);
  liberty::Group library = liberty::readLiberty(libertyPath);
  const liberty::Group& cell = library.child("cell", flopName);
  const liberty::Group& arcPower = powerGroup(cell.child("pin", "Q"), "CLK");
  const liberty::Group& riseGroup = arcPower.child("rise_power");
  liberty::Table rise = liberty::readTable(riseGroup, header.timeScale, header.capacitanceScale, energyScale);
  liberty::Table fall = liberty::readTable(arcPower.child("fall_power"), header.timeScale, header.capacitanceScale,
                                           energyScale);
  if (rise.oneDimensional())
    report::fileError(1922, riseGroup.source, riseGroup.line, "Q rise_power from CLK is not a 2-D table");
  auto [i, j] = liberty::specifyPoint(rise);

  CycleEnergy result;
  result.slew = rise.index1.at(i);
  result.load = rise.index2.at(j);
  result.terms.push_back({"Q rise_power from CLK", rise.interpolate(result.slew, result.load)});
  result.terms.push_back({"Q fall_power from CLK", fall.interpolate(result.slew, result.load)});
  for (const auto& [pin, edges] : std::vector<std::pair<std::string, int>>{{"CLK", 2}, {"D", 1}}) {
    const liberty::Group& own = powerGroup(cell.child("pin", pin), "");
    for (const char* table : {"rise_power", "fall_power"}) {
      const liberty::Group& group = own.child(table);
      liberty::Table values = liberty::readTable(group, header.timeScale, header.capacitanceScale, energyScale);
      if (!values.oneDimensional()) report::fileError(1923, group.source, group.line, "{} {} is not 1-D", pin, table);
      for (int k = 0; k < edges; ++k) result.terms.push_back({pin + " " + table, values.interpolate(result.slew, 0)});
    }
  }
  for (const CycleTerm& term : result.terms) result.written += term.joules;

  // SIMULATED
  const charz::CellSpec& flop = charz::cellSpec(flopName);
  if (!options.fullModels) charz::prepareModels(options);
  charz::DeckSetup setup = charz::deckSetup(options, flop);
  spice::Runner runner(options.runner);
  charz::DeckRunner decks(runner);
  charz::Block block = charz::makeBlock(setup, flop, charz::BlockKind::PinEnergy, result.slew, {result.load},
                                        cycleSequence);
  spice::RunRequest request = charz::buildDeck(setup, flopName + "_cycle_energy", {block});
  request.label = flopName + " two clock periods";
  spice::RunResult run = decks.run({request}).front();

  charz::checkLevels(setup, block, run, 0, 0, "cycle energy run");
  double vdd = setup.vdd;
  result.simulated = charz::eventEnergy(setup, block, run, 0, 0, 0, "cycle energy run") - result.load * vdd * vdd;
  return result;
}

CheckResult checkCycleEnergy(const std::string& libertyPath, const charz::CharzOptions& options) {
  CycleEnergy energy = cycleEnergy(libertyPath, options);
  CheckResult result;
  char line[200];
  std::snprintf(line, sizeof line, "two clock periods of %s at %.4g ns and %.4g pF, %s:", flopName.c_str(),
                energy.slew * 1e9, energy.load * 1e12, libertyPath.c_str());
  result.lines.push_back(line);
  for (const CycleTerm& term : energy.terms) {
    std::snprintf(line, sizeof line, "  %-24s %10.3f fJ", term.what.c_str(), term.joules * 1e15);
    result.lines.push_back(line);
  }
  double share = energy.simulated != 0 ? (energy.written - energy.simulated) / std::fabs(energy.simulated) : NAN;
  std::snprintf(line, sizeof line, "  written sum %.3f fJ, simulated %.3f fJ (less leakage and C V^2): %+.2f%%, bound %.0f%%",
                energy.written * 1e15, energy.simulated * 1e15, 100 * share, 100 * cycleEnergyBound);
  result.lines.push_back(line);
  result.passed = cycleAgrees(energy.simulated, energy.written, cycleEnergyBound);
  return result;
}

}  // namespace wwd::check
