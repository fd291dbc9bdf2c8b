#include "charz/energy.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "util/reporter.hpp"

namespace wwd::charz {

// the supply current's peak in an energy window, drawn or given back
double largerMagnitude(double least, double greatest) {
  if (!std::isfinite(least) || !std::isfinite(greatest)) report::error(1440, "supply current peak is not finite");
  return std::fabs(least) >= std::fabs(greatest) ? least : greatest;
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
  if (!related) report::error(1441, "{}: no wave for the related pin {}", where, sequence.relatedPin);
  const PinEdge& edge = related->edges.at(event.relatedEdge);

  checkEnergyWindow(largerMagnitude(get("ipeak"), get("imax")), get("ivdd"), get("iend"),
                    where + ", " + event.powerTable);
  double start = edge.time - rampOf(setup, block.slew, edge.high) / 2;
  double window = event.windowEnd - start;
  double supplyCharge = -(get("qvdd") + get("qvpb"));
  double quietCurrent = -(get("ivdd") + get("ivpb"));
  return setup.vdd * supplyCharge - setup.vdd * quietCurrent * window;
}

// ENERGY WINDOW

void checkEnergyWindow(double peak, double start, double end, const std::string& where) {
  constexpr double settledShare = 0.01;
  if (!std::isfinite(peak) || peak == 0)
    report::error(1442, "{}: no supply current peak in the energy window", where);
  for (const auto& [what, current] : {std::pair<const char*, double>{"start", start}, {"end", end}})
    if (!(std::fabs(current) <= settledShare * std::fabs(peak)))
      report::error(1443, "{}: supply current at the {} of the energy window is {} A, {}% of its peak {} A", where,
                    what, formatted("%.3g", std::fabs(current)),
                    formatted("%.2f", 100 * std::fabs(current) / std::fabs(peak)), formatted("%.3g", std::fabs(peak)));
}

// PIN ENERGY

liberty::InternalPower measurePinEnergy(const CellSpec& cell, const PinEnergySpec& spec, const DeckSetup& setup,
                                        DeckRunner& runner, const std::vector<double>& slews, double load) {
  if (spec.states.empty() || slews.empty())
    report::error(1444, "{} pin {}: no states or slews for its own energy", cell.name, spec.pin);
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
      report::error(1445, "{} pin {}: a state lacks its rise or fall edge", cell.name, spec.pin);
    power.risePower->at(k, 0) = rise[slowestState(rise)];
    power.fallPower->at(k, 0) = fall[slowestState(fall)];
  }
  return power;
}

void subtractPinEnergy(liberty::Table& arcTable, const liberty::Table& pinTable, const std::string& where) {
  if (!pinTable.oneDimensional() || pinTable.values.size() != pinTable.index1.size())
    report::error(1446, "{}: the pin's own energy is not a 1-D table", where);
  for (std::size_t i = 0; i < arcTable.index1.size(); ++i) {
    auto found = std::find(pinTable.index1.begin(), pinTable.index1.end(), arcTable.index1[i]);
    if (found == pinTable.index1.end())
      report::error(1447, "{}: the pin's own energy has no entry at slew {}", where,
                    formatted("%.6g", arcTable.index1[i]));
    double own = pinTable.values[std::size_t(found - pinTable.index1.begin())];
    for (std::size_t j = 0; j < arcTable.columns(); ++j) arcTable.at(i, j) -= own;
  }
}

}  // namespace wwd::charz
