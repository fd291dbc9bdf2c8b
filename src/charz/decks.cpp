#include "charz/decks.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

#include "spice/deck.hpp"
#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::charz {

namespace {

double edgeRamp(const DeckSetup& setup, double slew, const PinEdge& edge) {
  return edge.tableRamp ? rampOf(setup, slew, edge.high) : rampOf(setup, setup.fixedEdgeSlew, edge.high);
}

std::string pwl(const DeckSetup& setup, double slew, const Sequence& sequence, const PinWave& wave) {
  double high = setup.vdd;
  double level = wave.initialHigh ? high : 0.0;
  std::string points = "0 " + util::formatted(level, "%.6g");
  double last = 0;
  for (const PinEdge& edge : wave.edges) {
    double ramp = edgeRamp(setup, slew, edge);
    double start = edge.time - ramp / 2;
    if (start <= last)
      report::error(1321, "edges of {} overlap in state {}", wave.pin, sequence.state);
    double next = edge.high ? high : 0.0;
    points += " " + util::formatted(start, "%.6g") + " " + util::formatted(level, "%.6g") + " " +
              util::formatted(edge.time + ramp / 2, "%.6g") + " " + util::formatted(next, "%.6g");
    level = next;
    last = edge.time + ramp / 2;
  }
  return points;
}


// delay and slew lines (delay blocks only) and energy lines of every event
std::string eventMeasures(const DeckSetup& setup, double slew, const Sequence& sequence, bool timed,
                          const std::string& delayTemplate, const std::string& energyTemplate) {
  const PinWave& related = waveOf(sequence, sequence.relatedPin);
  const liberty::Header& header = setup.header;
  std::string text;
  for (std::size_t e = 0; e < sequence.events.size(); ++e) {
    const OutputEvent& event = sequence.events[e];
    const PinEdge& edge = related.edges.at(event.relatedEdge);
    double start = edge.time - edgeRamp(setup, slew, edge) / 2;
    double first = event.rising ? header.slewLowerRise : header.slewUpperFall;
    double second = event.rising ? header.slewUpperRise : header.slewLowerFall;
    std::map<std::string, std::string> values = {
        {"e", std::to_string(e)},
        {"related", util::lowerCase(sequence.relatedPin)},
        {"output", util::lowerCase(event.output)},
        {"v_in",
         util::formatted((edge.high ? header.inputThresholdRise : header.inputThresholdFall) * setup.vdd, "%.6g")},
        {"v_out",
         util::formatted((event.rising ? header.outputThresholdRise : header.outputThresholdFall) * setup.vdd, "%.6g")},
        {"in_dir", edge.high ? "rise" : "fall"},
        {"out_dir", event.rising ? "rise" : "fall"},
        {"v_first", util::formatted(first * setup.vdd, "%.6g")},
        {"v_second", util::formatted(second * setup.vdd, "%.6g")},
        {"start", util::formatted(start, "%.6g")},
        {"end", util::formatted(event.windowEnd, "%.6g")},
        // find at the very stop time of a transient is out of its interval
        {"settled_at", util::formatted(event.windowEnd - 1e-12, "%.6g")},
        {"quiet_from", util::formatted(start - 0.25e-9, "%.6g")},
        {"quiet_to", util::formatted(start - 0.05e-9, "%.6g")}};
    if (timed) text += spice::fillTemplate(delayTemplate, values, "delay.sp");
    text += spice::fillTemplate(energyTemplate, values, "energy.sp");
  }
  return text;
}

std::string capacitanceMeasures(const DeckSetup& setup, double slew, const Sequence& sequence,
                                const std::string& linesTemplate) {
  const PinWave& wave = waveOf(sequence, sequence.relatedPin);
  if (wave.edges.size() != 2 || !wave.edges[0].high || wave.edges[1].high)
    report::error(1322, "capacitance needs one rise and one fall of {}", wave.pin);
  // Charge integrated up to the next edge would make rise and fall equal by
  // charge conservation, so each edge takes its ramp and a fixed tail only
  double riseRamp = edgeRamp(setup, slew, wave.edges[0]);
  double fallRamp = edgeRamp(setup, slew, wave.edges[1]);
  double riseTo = wave.edges[0].time + riseRamp / 2 + setup.capacitanceTail;
  double fallTo = wave.edges[1].time + fallRamp / 2 + setup.capacitanceTail;
  if (riseTo >= wave.edges[1].time - fallRamp / 2 - 20e-12 || fallTo >= sequence.stop)
    report::error(1323, "capacitance window of {} runs into the next edge or the stop", wave.pin);
  return spice::fillTemplate(linesTemplate,
                             {{"pin", util::lowerCase(wave.pin)},
                              {"rise_from", util::formatted(wave.edges[0].time - riseRamp / 2 - 20e-12, "%.6g")},
                              {"rise_to", util::formatted(riseTo, "%.6g")},
                              {"fall_from", util::formatted(wave.edges[1].time - fallRamp / 2 - 20e-12, "%.6g")},
                              {"fall_to", util::formatted(fallTo, "%.6g")}},
                             "capacitance.sp");
}

}  // namespace

const PinWave& waveOf(const Sequence& sequence, const std::string& pin) {
  for (const PinWave& wave : sequence.waves)
    if (wave.pin == pin) return wave;
  report::error(1320, "sequence {} has no wave for {}", sequence.state, pin);
}

std::string deckTemplate(const DeckSetup& setup, const std::string& name) {
  return spice::readTemplate(setup.deckDir + "/" + name);
}

double rampOf(const DeckSetup& setup, double slew, bool rising) {
  return setup.header.rampTime(slew, rising);
}

std::vector<std::string> subcircuitPorts(const std::string& netlist, const std::string& cell) {
  std::ifstream in(netlist);
  if (!in) report::error(1324, "cannot read netlist {}", netlist);
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    if (util::lowerCase(keyword) != ".subckt" || name != cell) continue;
    std::vector<std::string> ports;
    for (std::string port; words >> port;) {
      if (port.find('=') != std::string::npos) break;
      ports.push_back(port);
    }
    return ports;
  }
  report::error(1325, "netlist {} has no subcircuit {}", netlist, cell);
}

std::string printedName(const std::string& quantity, std::size_t block, std::size_t load) {
  return quantity + "_b" + std::to_string(block) + "_" + std::to_string(load);
}

std::vector<std::string> pointQuantities(BlockKind kind, const Sequence& sequence) {
  std::vector<std::string> names;
  switch (kind) {
    case BlockKind::Delay:
      for (std::size_t e = 0; e < sequence.events.size(); ++e)
        for (const char* quantity : {"delay", "slew", "qvdd", "qvpb", "ivdd", "ivpb", "ipeak", "imax", "iend"})
          names.push_back(std::string(quantity) + "_e" + std::to_string(e));
      break;
    case BlockKind::PinEnergy:
      for (std::size_t e = 0; e < sequence.events.size(); ++e)
        for (const char* quantity : {"qvdd", "qvpb", "ivdd", "ivpb", "ipeak", "imax", "iend"})
          names.push_back(std::string(quantity) + "_e" + std::to_string(e));
      break;
    case BlockKind::Capacitance:
      names = {"rise_charge", "fall_charge"};
      break;
    case BlockKind::Leakage:
      names = {"ivdd", "ivpb"};
      break;
  }
  for (std::size_t n = 0; n < sequence.checks.size(); ++n) names.push_back("level_" + std::to_string(n));
  return names;
}

Timing pointTiming(const DeckSetup& setup, const CellSpec& cell, double slew, double load) {
  Timing timing;
  timing.longestRamp = std::max(rampOf(setup, slew, true), rampOf(setup, slew, false));
  timing.fixedRamp = std::max(rampOf(setup, setup.fixedEdgeSlew, true), rampOf(setup, setup.fixedEdgeSlew, false));
  double settleLoad = setup.settleLoad > 0 ? setup.settleLoad : load;
  timing.settle = cell.internalSettle + timing.longestRamp + 6 * cell.driveResistance * settleLoad;
  return timing;
}

double pointMaxStep(const DeckSetup& setup, const CellSpec& cell, double load) {
  if (setup.fixedMaxStep > 0) return setup.fixedMaxStep;
  return std::max(setup.minMaxStep, cell.driveResistance * load / 25);
}

Block makeBlock(const DeckSetup& setup, const CellSpec& cell, BlockKind kind, double slew,
                const std::vector<double>& loads, const std::function<Sequence(const Timing&)>& sequence) {
  Block block;
  block.kind = kind;
  block.slew = slew;
  block.loads = loads;
  for (double load : loads) {
    Sequence point = sequence(pointTiming(setup, cell, slew, load));
    if (point.maxStep <= 0) point.maxStep = pointMaxStep(setup, cell, load);
    block.sequences.push_back(point);
  }
  return block;
}

std::string modelLine(const DeckSetup& setup) {
  if (setup.section.empty()) return ".include \"" + setup.models + "\"";
  return ".lib \"" + setup.models + "\" " + setup.section;
}

spice::RunRequest buildDeck(const DeckSetup& setup, const std::string& runName,
                            const std::vector<Block>& blocks) {
  if (blocks.empty()) report::error(1326, "deck {} has no blocks", runName);
  std::string blockTemplate = deckTemplate(setup, "block.sp");
  std::string levelTemplate = deckTemplate(setup, "level.sp");
  std::map<BlockKind, std::string> measureTemplates = {
      {BlockKind::Delay, deckTemplate(setup, "delay.sp")},
      {BlockKind::PinEnergy, deckTemplate(setup, "energy.sp")},
      {BlockKind::Capacitance, deckTemplate(setup, "capacitance.sp")},
      {BlockKind::Leakage, deckTemplate(setup, "leakage.sp")}};

  spice::RunRequest request;
  request.name = runName;

  // SOURCES
  std::string sources;
  for (const PinWave& wave : blocks.front().sequences.at(0).waves)
    sources += "v" + wave.pin + " " + wave.pin + " 0 pwl(0 0)\n";

  // The trapezoidal rule rings on the long steps of held leakage states.
  // ngspice's default gmin of 1e-12 S across every reverse-biased junction
  // would add 1.8 pA each at 1.8 V, more than the cell's own leakage.
  bool leakage = blocks.front().kind == BlockKind::Leakage;
  for (const Block& block : blocks)
    if ((block.kind == BlockKind::Leakage) != leakage)
      report::error(1327, "deck {} mixes leakage with other blocks", runName);

  std::string body;
  for (std::size_t b = 0; b < blocks.size(); ++b) {
    const Block& block = blocks[b];
    if (block.loads.empty()) report::error(1328, "block without loads in {}", runName);
    if (block.sequences.size() != block.loads.size())
      report::error(1329, "block {} of {} has {} sequences for {} loads", b, runName, block.sequences.size(),
                    block.loads.size());

    for (std::size_t j = 0; j < block.loads.size(); ++j) {
      const Sequence& sequence = block.sequences[j];
      std::string alters;
      for (const PinWave& wave : sequence.waves)
        alters +=
            "alter @v" + util::lowerCase(wave.pin) + "[pwl] = [ " + pwl(setup, block.slew, sequence, wave) + " ]\n";

      std::string measures;
      if (block.kind == BlockKind::Delay || block.kind == BlockKind::PinEnergy)
        measures = eventMeasures(setup, block.slew, sequence, block.kind == BlockKind::Delay,
                                 measureTemplates[BlockKind::Delay], measureTemplates[BlockKind::PinEnergy]);
      else if (block.kind == BlockKind::Capacitance)
        measures = capacitanceMeasures(setup, block.slew, sequence, measureTemplates[block.kind]);
      else
        measures = spice::fillTemplate(
            measureTemplates[block.kind],
            {{"from", util::formatted(0.9 * sequence.stop, "%.6g")}, {"to", util::formatted(sequence.stop, "%.6g")}},
            "leakage.sp");
      for (std::size_t n = 0; n < sequence.checks.size(); ++n) {
        const LevelCheck& check = sequence.checks[n];
        measures += spice::fillTemplate(levelTemplate,
                                        {{"n", std::to_string(n)},
                                         {"pin", util::lowerCase(check.pin)},
                                         {"time", util::formatted(check.time, "%.6g")}},
                                        "level.sp");
      }

      std::string echoes;
      for (const std::string& quantity : pointQuantities(block.kind, sequence)) {
        std::string printed = printedName(quantity, b, j);
        echoes += "echo \"" + printed + " = $&" + quantity + "\"\n";
        request.expected.push_back(printed);
      }
      if (!alters.empty() && alters.back() == '\n') alters.pop_back();
      if (!measures.empty() && measures.back() == '\n') measures.pop_back();
      if (!echoes.empty() && echoes.back() == '\n') echoes.pop_back();

      body += spice::fillTemplate(
          blockTemplate,
          {{"block", std::to_string(b)},
           {"point", std::to_string(j)},
           {"label", sequence.state + " slew " + util::formatted(block.slew, "%.6g") + " load " +
                         util::formatted(block.loads[j], "%.6g")},
           {"alters", alters},
           {"load", util::formatted(block.loads[j], "%.6g")},
           {"step", util::formatted(sequence.timeStep > 0 ? sequence.timeStep : setup.timeStep, "%.6g")},
           {"stop", util::formatted(sequence.stop, "%.6g")},
           {"max_step", util::formatted(sequence.maxStep, "%.6g")},
           {"measures", measures},
           {"echoes", echoes}},
          "block.sp");
    }
  }

  std::string ports;
  for (const std::string& port : setup.ports) ports += (ports.empty() ? "" : " ") + port;

  request.deck =
      spice::fillTemplate(deckTemplate(setup, "cell.sp"),
                          {{"title", setup.cell + " " + runName},
                           {"models", modelLine(setup)},
                           {"netlist", setup.netlist},
                           {"temperature", util::formatted(setup.temperature, "%.6g")},
                           {"vdd", util::formatted(setup.vdd, "%.6g")},
                           {"options", leakage ? "method=gear gmin=" + util::formatted(setup.leakageGmin, "%.6g") : ""},
                           {"sources", sources},
                           {"ports", ports},
                           {"cell", setup.cell},
                           {"load_node", setup.loadNode},
                           {"blocks", body}},
                          "cell.sp");
  return request;
}

}  // namespace wwd::charz
