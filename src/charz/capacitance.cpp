#include "charz/capacitance.hpp"

#include <algorithm>

#include "util/reporter.hpp"

namespace wwd::charz {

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
      report::error(1420, "{} pin {}: input charge has the wrong sign", cell.name, cell.inputs[b]);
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

}  // namespace wwd::charz
