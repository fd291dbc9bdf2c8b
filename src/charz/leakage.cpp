#include "charz/leakage.hpp"

#include "util/reporter.hpp"


namespace wwd::charz {

std::vector<liberty::Leakage> measureLeakage(const CellSpec& cell, const DeckSetup& setup, DeckRunner& runner) {
  std::vector<liberty::Leakage> states;
  std::vector<Block> blocks;
  for (const std::string& when : cell.leakageStates)
    blocks.push_back(makeBlock(setup, cell, BlockKind::Leakage, setup.fixedEdgeSlew, {1e-15},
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
      report::error(1430, "{} leakage state {}: supply current is not positive", cell.name, cell.leakageStates[b]);
    states.push_back({cell.leakageStates[b], current * setup.vdd});
  }
  return states;
}

}  // namespace wwd::charz
