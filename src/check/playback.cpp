#include "check/playback.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <memory>
#include <sstream>

#include "delay/response.hpp"
#include "liberty/header.hpp"
#include "liberty/reader.hpp"
#include "mna/mna.hpp"
#include "moments/moments.hpp"
#include "moments/pi.hpp"
#include "parasitics/loads.hpp"
#include "parasitics/net.hpp"
#include "parasitics/spef.hpp"
#include "prima/prima.hpp"
#include "prima/realise.hpp"
#include "spice/deck.hpp"
#include "spice/netdeck.hpp"
#include "spice/pi.hpp"
#include "spice/reduced.hpp"
#include "util/files.hpp"
#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::check {

namespace fs = std::filesystem;

namespace {

const double kStart = 50e-12;     // input held low before its first ramp
const double kEndMargin = 1e-12;  // the low level is read this far before the stop

std::string number(double value) { return util::formatted(value, "%.12g"); }

std::string wayName(Way way) { return way == Way::Subcircuit ? "subckt" : "pi"; }

fs::path deckFolder(const PlaybackOptions& options) {
  return options.deckDir.empty() ? fs::path(WWD_SOURCE_DIR) / "decks" / "playback" : fs::path(options.deckDir);
}

// ports of the .subckt line of cell in a netlist, continuation lines joined
std::vector<std::string> cellPorts(const std::string& netlist, const std::string& cell) {
  std::istringstream in(util::readFile(netlist, "cell netlist"));
  std::vector<std::string> words;
  bool reading = false;
  for (std::string line; std::getline(in, line);) {
    std::string text = util::trim(line);
    if (reading) {
      if (text.empty() || text[0] != '+') break;
      text = text.substr(1);
    } else {
      std::istringstream head(text);
      std::string keyword, name;
      head >> keyword >> name;
      if (util::lowerCase(keyword) != ".subckt" || util::lowerCase(name) != util::lowerCase(cell)) continue;
      reading = true;
      text = text.substr(text.find(name) + name.size());
    }
    std::istringstream rest(text);
    for (std::string word; rest >> word;)
      if (word.find('=') == std::string::npos) words.push_back(word);
  }
  if (!reading) report::error(1970, "{} defines no subcircuit {}", netlist, cell);
  return words;
}

// an instance line of a cell with its ports tied by name
std::string instance(const std::string& name, const std::string& cell, const std::vector<std::string>& ports,
                     const std::map<std::string, std::string>& ties, const std::string& netlist) {
  std::string line = name;
  for (const std::string& port : ports) {
    auto tie = ties.find(util::lowerCase(port));
    if (tie == ties.end())
      report::error(1971, "port {} of {} in {} has no tie in the playback stage", port, cell, netlist);
    line += " " + tie->second;
  }
  return line + " " + cell + "\n";
}

std::map<std::string, std::string> supplies() {
  return {{"vgnd", "0"}, {"vnb", "0"}, {"vpwr", "vpwr"}, {"vpb", "vpwr"}};
}

std::string driverLine(const PlaybackOptions& options, const std::vector<std::string>& ports, const std::string& name,
                       const std::string& output) {
  std::map<std::string, std::string> ties = supplies();
  ties["a"] = "in";
  ties["x"] = output;
  return instance(name, options.driverCell, ports, ties, options.driverNetlist);
}

std::string receiverLine(const PlaybackOptions& options, const std::vector<std::string>& ports, const std::string& name,
                         const std::string& clock, const std::string& output) {
  std::map<std::string, std::string> ties = supplies();
  ties["clk"] = clock;
  ties["d"] = "0";
  ties["reset_b"] = "vpwr";
  ties["q"] = output;
  return instance(name, options.receiverCell, ports, ties, options.receiverNetlist);
}

// node names of one way: the rising and the falling copy, or one node for both
struct Node {
  std::string pin;
  std::string rise;
  std::string fall;
  bool sink = true;
};

std::string measures(const std::vector<Node>& nodes, const fs::path& folder, const liberty::Header& header,
                     double vdd) {
  std::string measureTemplate = spice::readTemplate((folder / "node_measure.sp").string());
  std::string text;
  for (std::size_t k = 0; k < nodes.size(); ++k) {
    const Node& node = nodes[k];
    double targetRise = node.sink ? header.inputThresholdRise : header.outputThresholdRise;
    double targetFall = node.sink ? header.inputThresholdFall : header.outputThresholdFall;
    text += spice::fillTemplate(measureTemplate,
                                {{"label", nodeLabel(static_cast<int>(k))},
                                 {"pin", node.pin},
                                 {"rise_node", node.rise},
                                 {"fall_node", node.fall},
                                 {"input_rise", number(header.inputThresholdRise * vdd)},
                                 {"input_fall", number(header.inputThresholdFall * vdd)},
                                 {"target_rise", number(targetRise * vdd)},
                                 {"target_fall", number(targetFall * vdd)},
                                 {"lower_rise", number(header.slewLowerRise * vdd)},
                                 {"upper_rise", number(header.slewUpperRise * vdd)},
                                 {"lower_fall", number(header.slewLowerFall * vdd)},
                                 {"upper_fall", number(header.slewUpperFall * vdd)},
                                 {"derate", number(header.slewDerate)}},
                                "node_measure.sp");
  }
  return text;
}

std::vector<std::string> expectedNames(int nodes) {
  std::vector<std::string> names = {"slew"};
  for (int k = 0; k < nodes; ++k)
    for (const char* figure : {"_rise_delay", "_rise_slew", "_fall_delay", "_fall_slew", "_high", "_low"})
      names.push_back(nodeLabel(k) + figure);
  return names;
}

std::string safeName(std::string name) {
  for (char& c : name)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '-') c = '_';
  return name;
}

// everything one stage needs before its decks
struct StageWork {
  PlaybackStage stage;
  parasitics::Net net;
  spice::NetSubcircuit subcircuit;
  std::string subcircuitName;
  StageResult result;
  std::vector<std::string> modelFiles;  // PRIMA, rise and fall; empty where none
  std::vector<std::string> piFiles;
  std::vector<std::string> modelNames, piNames;
};

// The chosen order, or where no order is passive the order the rule takes
// with passivity set aside, so that a non-passive model is still played back.
EdgeModel reduceEdge(StageWork& work, const mna::System& system, const std::vector<double>& loads,
                     const liberty::Header& thresholds, bool rising, const PlaybackOptions& options,
                     const std::string& loadSource) {
  EdgeModel edge;
  edge.rising = rising;
  moments::Options momentOptions;
  momentOptions.order = 2 * prima::kHighestOrder - 1;
  moments::NetMoments moments = moments::compute(work.net, system, momentOptions);
  prima::NetPrima reduced = prima::reduce(work.net, system, loads, moments, prima::kHighestOrder);
  std::vector<prima::Candidate> candidates =
      prima::candidates(reduced, delay::levels(thresholds, rising), thresholds.rampTime(prima::kSelectionSlew, rising));
  prima::Choice choice = prima::choose(candidates);
  if (choice.order == 0) {
    for (prima::Candidate& candidate : candidates) candidate.passive = true;
    choice = prima::choose(candidates);
    edge.passive = false;
  }
  std::string edgeName = rising ? "rise" : "fall";
  std::string base = safeName(work.stage.name) + "_" + edgeName;

  if (choice.order == 0) {
    edge.refused = "no order of net " + work.net.name + " has a timing";
  } else {
    const prima::OrderModel& model = reduced.at(choice.order);
    edge.order = choice.order;
    edge.converged = choice.converged;
    edge.passivity = model.passivity.ratio;
    edge.passive = model.passivity.passive();
    try {
      spice::StateSpace states = prima::realise(model.model, reduced.tau, work.net.driverPin, reduced.pins);
      edge.states = states.states();
      std::string name = base + "_prima";
      std::vector<std::string> comments = {
          "PRIMA model of net " + work.net.name + " of stage " + work.stage.name + " at order " +
              std::to_string(choice.order) + (edge.passive ? "" : ", NOT PASSIVE, played back here only"),
          "sink loads " + loadSource + ", " + edgeName + " capacitance",
          "passivity figure " + util::formatted(edge.passivity, "%.4g") + " (at most 1)",
          "written by the playback bench of wuwiredelay"};
      edge.file = (fs::path(options.modelDir) / (name + ".sp")).string();
      util::writeFileAtomically(edge.file, spice::reducedSubcircuit(name, states, comments));
      work.modelFiles.push_back(edge.file);
      work.modelNames.push_back(name);
    } catch (const report::Error& error) {
      edge.refused = error.what();
    }
  }
  if (!edge.refused.empty()) {
    work.modelFiles.push_back("");
    work.modelNames.push_back("");
  }

  // PI MODEL
  try {
    moments::PiModel pi = moments::piModel(moments);
    spice::PiValues values =
        moments::piValues(pi, work.net.name, base + "_pi", work.net.driverPin, edgeName, loadSource);
    edge.cNear = pi.cNear;
    edge.resistance = pi.resistance;
    edge.cFar = pi.cFar;
    std::string file = (fs::path(options.modelDir) / (values.subcircuit + ".sp")).string();
    util::writeFileAtomically(file, spice::piSubcircuit(values));
    work.piFiles.push_back(file);
    work.piNames.push_back(values.subcircuit);
  } catch (const report::Error& error) {
    edge.piRefused = error.what();
    work.piFiles.push_back("");
    work.piNames.push_back("");
  }
  return edge;
}

}  // namespace

std::string nodeLabel(int node) { return node == 0 ? "driver" : "sink" + std::to_string(node); }

std::vector<double> driverSlews(const std::string& liberty, const std::string& driverCell) {
  liberty::Group library = liberty::readLibertyCell(liberty, driverCell);
  liberty::Header header = liberty::readHeader(liberty);
  const liberty::Group& cell = library.child("cell", driverCell);
  for (const liberty::Group* pin : cell.children("pin"))
    for (const liberty::Group* timing : pin->children("timing"))
      for (const liberty::Group* table : timing->children("cell_rise")) {
        liberty::Table read = liberty::readTable(*table, header.timeScale, header.capacitanceScale, header.timeScale);
        const std::vector<double>& index = read.index1;
        if (index.size() < 3)
          report::error(1972, "the delay table of {} in {} has {} input slews, fewer than 3", driverCell, liberty,
                        index.size());
        return {index.front(), index[index.size() / 2], index.back()};
      }
  report::error(1973, "{} in {} has no cell_rise table", driverCell, liberty);
}

std::vector<std::vector<NodeTiming>> readTimings(const spice::RunResult& run, int nodes, int slews, double vdd) {
  auto values = [&](const std::string& name) -> const std::vector<double>& {
    auto found = run.values.find(name);
    if (found == run.values.end()) report::error(1974, "run {} printed no {}", run.name, name);
    if (static_cast<int>(found->second.size()) != slews)
      report::error(1975, "run {} printed {} {} times for {} slews", run.name, name, found->second.size(), slews);
    for (double value : found->second)
      if (!std::isfinite(value)) report::error(1976, "run {} printed {} = {}", run.name, name, value);
    return found->second;
  };
  std::vector<std::vector<NodeTiming>> timings(slews, std::vector<NodeTiming>(nodes));
  for (int node = 0; node < nodes; ++node) {
    std::string label = nodeLabel(node);
    const std::vector<double>& riseDelay = values(label + "_rise_delay");
    const std::vector<double>& riseSlew = values(label + "_rise_slew");
    const std::vector<double>& fallDelay = values(label + "_fall_delay");
    const std::vector<double>& fallSlew = values(label + "_fall_slew");
    const std::vector<double>& high = values(label + "_high");
    const std::vector<double>& low = values(label + "_low");
    for (int slew = 0; slew < slews; ++slew) {
      NodeTiming& timing = timings[slew][node];
      timing = {riseDelay[slew], riseSlew[slew], fallDelay[slew], fallSlew[slew], high[slew], low[slew]};
      if (std::abs(timing.high - vdd) > kSettled * vdd || std::abs(timing.low) > kSettled * vdd)
        report::error(1977,
                      "run {}: {} reached {} V at the end of the rising half and {} V at the end of the falling "
                      "half of slew {}, not within {} of the {} V supply",
                      run.name, label, timing.high, timing.low, slew + 1, kSettled, vdd);
    }
  }
  return timings;
}

// COMPARISON

double PlaybackItem::share() const {
  if (!modelled) return std::numeric_limits<double>::infinity();
  return std::abs(model - full) / delay::bound(full);
}

bool PlaybackItem::misses() const { return !passive || share() > 1; }

int worstItem(const std::vector<PlaybackItem>& items, Way way, bool isSlew, bool leftOut) {
  int worst = -1;
  for (std::size_t k = 0; k < items.size(); ++k) {
    const PlaybackItem& item = items[k];
    if (item.way != way || item.isSlew != isSlew || item.leftOut != leftOut) continue;
    if (worst < 0 || item.share() > items[worst].share()) worst = static_cast<int>(k);
  }
  return worst;
}

int failedItems(const std::vector<PlaybackItem>& items, Way way, bool isSlew, bool leftOut) {
  int count = 0;
  for (const PlaybackItem& item : items)
    if (item.way == way && item.isSlew == isSlew && item.leftOut == leftOut && item.misses()) ++count;
  return count;
}

std::vector<LeftOut> leftOutEntries(const std::vector<std::string>& entries, const std::vector<PlaybackStage>& stages) {
  std::vector<LeftOut> result;
  for (const std::string& entry : entries) {
    std::size_t first = entry.find('/');
    std::size_t second = first == std::string::npos ? first : entry.find('/', first + 1);
    if (second == std::string::npos || entry.find('/', second + 1) != std::string::npos)
      report::error(1983, "left-out entry '{}' is not STAGE/WAY/FIGURE", entry);
    LeftOut item;
    item.stage = entry.substr(0, first);
    std::string way = entry.substr(first + 1, second - first - 1);
    std::string figure = entry.substr(second + 1);
    if ((way != "subckt" && way != "pi") || (figure != "delay" && figure != "slew"))
      report::error(1985, "left-out entry '{}' is not STAGE/WAY/FIGURE with WAY subckt or pi and FIGURE delay or slew",
                    entry);
    bool known = false;
    for (const PlaybackStage& stage : stages) known = known || stage.name == item.stage;
    if (!known) report::error(1984, "left-out entry '{}' names no stage of the bench", entry);
    item.way = way == "pi" ? Way::Pi : Way::Subcircuit;
    item.isSlew = figure == "slew";
    result.push_back(item);
  }
  return result;
}

// RUN

PlaybackResult runPlayback(const PlaybackOptions& options) {
  if (options.stages.empty()) report::error(1978, "the playback bench has no stage");
  if (!(options.vdd > 0)) report::error(1979, "supply {} V is not positive", options.vdd);
  for (const std::string& file :
       {options.header, options.driverNetlist, options.receiverNetlist, options.liberty, options.thresholds})
    if (!fs::is_regular_file(file)) report::error(1980, "playback bench: {} is not a file", file);

  std::vector<LeftOut> leftOut = leftOutEntries(options.leftOut, options.stages);
  PlaybackResult result;
  result.corner = options.corner;
  result.slews = driverSlews(options.liberty, options.driverCell);
  liberty::Header thresholds = liberty::readHeader(options.thresholds);
  parasitics::PinCapacitances pins = parasitics::readPinCapacitances(options.liberty);
  std::vector<std::string> driverPorts = cellPorts(options.driverNetlist, options.driverCell);
  std::vector<std::string> receiverPorts = cellPorts(options.receiverNetlist, options.receiverCell);
  fs::path folder = deckFolder(options);
  std::string stageTemplate = spice::readTemplate((folder / "stage.sp").string());
  fs::create_directories(options.modelDir);
  const std::string loadSource = "of " + options.receiverCell + " from " + options.liberty;

  // MODELS
  std::vector<StageWork> works;
  for (const PlaybackStage& stage : options.stages) {
    StageWork work;
    work.stage = stage;
    std::vector<parasitics::Net> nets = parasitics::buildNets(parasitics::readSpef(stage.spef));
    if (nets.size() != 1) report::error(1981, "{} holds {} nets, where a stage takes one", stage.spef, nets.size());
    work.net = nets[0];
    for (const parasitics::Sink& sink : work.net.sinks)
      if (sink.cell != options.receiverCell)
        report::error(1982, "sink {} of {} is a pin of {}, not of the receiver {}", sink.pin, stage.spef, sink.cell,
                      options.receiverCell);
    work.subcircuitName = spice::subcircuitDrivenBy(stage.netlist, work.net.driverPin);
    work.subcircuit = spice::readNetSubcircuit(stage.netlist, work.subcircuitName, work.net.couplingFactor);
    std::vector<double> riseLoads = parasitics::sinkLoads(work.net, parasitics::Edge::Rise, &pins);
    std::vector<double> fallLoads = parasitics::sinkLoads(work.net, parasitics::Edge::Fall, &pins);

    double riseLoad = 0, fallLoad = 0;
    for (double load : riseLoads) riseLoad += load;
    for (double load : fallLoads) fallLoad += load;
    work.result.name = stage.name;
    work.result.net = work.net.name;
    work.result.sinks = static_cast<int>(work.net.sinks.size());
    work.result.bound = work.subcircuit.widestPath(spice::spiceName(work.net.driverPin)) *
                        (work.subcircuit.capacitance + std::max(riseLoad, fallLoad));
    work.result.edges.push_back(
        reduceEdge(work, mna::stamp(work.net, riseLoads), riseLoads, thresholds, true, options, loadSource));
    work.result.edges.push_back(
        reduceEdge(work, mna::stamp(work.net, fallLoads), fallLoads, thresholds, false, options, loadSource));
    works.push_back(std::move(work));
  }

  // DECKS
  std::vector<spice::RunRequest> requests;
  struct Planned {
    std::size_t stage;
    std::string way;  // full, subckt, pi
    int nodes;
  };
  std::vector<Planned> planned;
  for (std::size_t index = 0; index < works.size(); ++index) {
    StageWork& work = works[index];
    std::string ramps, holds, maxSteps, slews;
    for (double slew : result.slews) {
      double ramp = std::max(thresholds.rampTime(slew, true), thresholds.rampTime(slew, false));
      ramps += " " + number(ramp);
      holds += " " + number(kHoldBounds * work.result.bound + kHoldDriver);
      maxSteps += " " + number((ramp + work.result.bound) / kStepsPerWindow);
      slews += " " + number(slew);
    }

    // the pin order of the net's .subckt line gives the instance's nodes
    std::vector<Node> sinkNodes;
    std::vector<std::string> netNodes;
    for (const std::string& pin : work.subcircuit.pins) netNodes.push_back(spice::spiceName(pin));
    std::string driverNode = spice::spiceName(work.net.driverPin);

    auto deck = [&](const std::string& way, const std::string& circuit, const std::string& includes,
                    const std::vector<Node>& nodes) {
      std::string text = spice::fillTemplate(stageTemplate,
                                             {{"stage", work.stage.name},
                                              {"way", way},
                                              {"corner", options.corner},
                                              {"header", fs::absolute(options.header).string()},
                                              {"driver_netlist", fs::absolute(options.driverNetlist).string()},
                                              {"includes", includes},
                                              {"vdd", number(options.vdd)},
                                              {"circuit", circuit},
                                              {"ramps", ramps},
                                              {"holds", holds},
                                              {"max_steps", maxSteps},
                                              {"slews", slews},
                                              {"start", number(kStart)},
                                              {"end_margin", number(kEndMargin)},
                                              {"measures", measures(nodes, folder, thresholds, options.vdd)}},
                                             "stage.sp");
      spice::RunRequest request;
      request.name = "playback_" + safeName(options.corner) + "_" + safeName(work.stage.name) + "_" + way;
      request.deck = text;
      request.expected = expectedNames(static_cast<int>(nodes.size()));
      request.iterations = static_cast<int>(result.slews.size());
      request.label = options.corner + " " + work.stage.name + " " + way;
      requests.push_back(request);
      planned.push_back({index, way, static_cast<int>(nodes.size())});
    };

    // FULL NET
    {
      std::string circuit = driverLine(options, driverPorts, "xdriver", driverNode);
      circuit += "xnet";
      for (const std::string& node : netNodes) circuit += " " + node;
      circuit += " " + work.subcircuitName +
                 (work.subcircuit.couplingParameter ? " k=" + number(work.net.couplingFactor) : std::string()) + "\n";
      std::vector<Node> nodes = {{work.net.driverPin, driverNode, driverNode, false}};
      for (std::size_t sink = 0; sink < work.net.sinks.size(); ++sink) {
        std::string node = spice::spiceName(work.net.sinks[sink].pin);
        circuit += receiverLine(options, receiverPorts, "xreceiver" + std::to_string(sink + 1), node,
                                "q" + std::to_string(sink + 1));
        nodes.push_back({work.net.sinks[sink].pin, node, node, true});
      }
      std::string includes = ".include \"" + fs::absolute(options.receiverNetlist).string() + "\"\n.include \"" +
                             fs::absolute(work.stage.netlist).string() + "\"";
      deck("full", circuit, includes, nodes);
    }

    // REDUCED SUBCIRCUIT AND PI MODEL
    // one driver copy per edge, each with the model of its own sink loads
    for (const std::string& way : {std::string("subckt"), std::string("pi")}) {
      const std::vector<std::string>& files = way == "subckt" ? work.modelFiles : work.piFiles;
      const std::vector<std::string>& names = way == "subckt" ? work.modelNames : work.piNames;
      if (files[0].empty() || files[1].empty()) continue;
      std::string circuit, includes;
      std::vector<Node> nodes = {{work.net.driverPin, "r_" + driverNode, "f_" + driverNode, false}};
      for (int edge = 0; edge < 2; ++edge) {
        std::string prefix = edge == 0 ? "r_" : "f_";
        includes += ".include \"" + fs::absolute(files[edge]).string() + "\"\n";
        circuit += driverLine(options, driverPorts, "xdriver_" + prefix.substr(0, 1), prefix + driverNode);
        circuit += "xmodel_" + prefix.substr(0, 1) + " " + prefix + driverNode;
        if (way == "subckt")
          for (const parasitics::Sink& sink : work.net.sinks) circuit += " " + prefix + spice::spiceName(sink.pin);
        circuit += " " + names[edge] + "\n";
      }
      if (way == "subckt")
        for (const parasitics::Sink& sink : work.net.sinks)
          nodes.push_back({sink.pin, "r_" + spice::spiceName(sink.pin), "f_" + spice::spiceName(sink.pin), true});
      deck(way, circuit, includes, nodes);
    }
  }

  // RUNS
  spice::Runner runner(options.runner);
  std::vector<spice::RunOutcome> outcomes = runner.runEach(requests);
  result.runs = static_cast<int>(outcomes.size());
  std::map<std::pair<std::size_t, std::string>, std::vector<std::vector<NodeTiming>>> timings;
  for (std::size_t k = 0; k < outcomes.size(); ++k) {
    const Planned& plan = planned[k];
    std::string failure = outcomes[k].error;
    if (outcomes[k].result) {
      if (outcomes[k].result->fromCache) ++result.runsFromCache;
      try {
        timings[{plan.stage, plan.way}] =
            readTimings(*outcomes[k].result, plan.nodes, static_cast<int>(result.slews.size()), options.vdd);
      } catch (const report::Error& error) {
        failure = error.what();
      }
    }
    if (!failure.empty()) works[plan.stage].result.failedRuns.push_back(plan.way + ": " + failure);
  }

  // ITEMS
  for (std::size_t index = 0; index < works.size(); ++index) {
    StageWork& work = works[index];
    auto full = timings.find({index, "full"});
    for (Way way : {Way::Subcircuit, Way::Pi}) {
      auto played = timings.find({index, wayName(way)});
      int nodes = way == Way::Subcircuit ? 1 + static_cast<int>(work.net.sinks.size()) : 1;
      int first = way == Way::Subcircuit ? 1 : 0;  // the subcircuit is judged at its sinks, the pi at the driver
      for (int node = first; node < nodes; ++node)
        for (std::size_t slew = 0; slew < result.slews.size(); ++slew)
          for (bool rising : {true, false})
            for (bool isSlew : {false, true}) {
              PlaybackItem item;
              item.stage = work.stage.name;
              item.way = way;
              item.pin = node == 0 ? work.net.driverPin : work.net.sinks[node - 1].pin;
              item.rising = rising;
              item.slew = result.slews[slew];
              item.isSlew = isSlew;
              for (const LeftOut& entry : leftOut)
                item.leftOut =
                    item.leftOut || (entry.stage == item.stage && entry.way == way && entry.isSlew == isSlew);
              const EdgeModel& edge = work.result.edges[rising ? 0 : 1];
              item.modelled = false;
              if (full == timings.end())
                item.why = "the full-net run failed";
              else if (way == Way::Subcircuit && !edge.refused.empty())
                item.why = "no PRIMA model: " + edge.refused;
              else if (way == Way::Pi && !edge.piRefused.empty())
                item.why = "no pi model: " + edge.piRefused;
              else if (played == timings.end())
                item.why = "the " + wayName(way) + " run failed";
              else {
                const NodeTiming& reference = full->second[slew][node];
                const NodeTiming& model = played->second[slew][node];
                item.full = rising ? (isSlew ? reference.riseSlew : reference.riseDelay)
                                   : (isSlew ? reference.fallSlew : reference.fallDelay);
                item.model =
                    rising ? (isSlew ? model.riseSlew : model.riseDelay) : (isSlew ? model.fallSlew : model.fallDelay);
                item.modelled = true;
                item.passive = way == Way::Pi || edge.passive;
                if (!item.passive) item.why = "the model is not passive";
              }
              result.items.push_back(item);
            }
    }
    result.stages.push_back(work.result);
  }
  return result;
}

// REPORTS

namespace {

std::string picoseconds(double seconds) { return util::formatted(seconds * 1e12, "%.2f"); }

std::string shareText(const PlaybackItem& item) {
  return item.modelled ? util::formatted(item.share(), "%.3f") : std::string("none");
}

std::string itemLine(const PlaybackItem& item) {
  return item.stage + " " + item.pin + " " + (item.rising ? "rise" : "fall") + " " + (item.isSlew ? "slew" : "delay") +
         " at input slew " + picoseconds(item.slew) + " ps";
}

}  // namespace

std::string playbackFigures(const PlaybackResult& result) {
  int failedRuns = 0;
  int nonPassive = 0;
  for (const StageResult& stage : result.stages) {
    failedRuns += static_cast<int>(stage.failedRuns.size());
    for (const EdgeModel& edge : stage.edges)
      if (edge.order > 0 && !edge.passive) ++nonPassive;
  }
  std::string text;
  auto line = [&](const std::string& name, const std::string& value) { text += name + " = " + value + "\n"; };
  line("stages", std::to_string(result.stages.size()));
  line("failed_runs", std::to_string(failedRuns));
  line("nonpassive_models", std::to_string(nonPassive));
  for (Way way : {Way::Subcircuit, Way::Pi})
    for (bool isSlew : {false, true}) {
      std::string name = wayName(way) + (isSlew ? "_slew" : "_delay");
      for (bool leftOut : {false, true}) {
        std::string prefix = name + (leftOut ? "_left_out" : "");
        int items = 0;
        for (const PlaybackItem& item : result.items)
          if (item.way == way && item.isSlew == isSlew && item.leftOut == leftOut) ++items;
        if (leftOut && items == 0) continue;
        line(prefix + "_items", std::to_string(items));
        line(prefix + "_failed", std::to_string(failedItems(result.items, way, isSlew, leftOut)));
        int worst = worstItem(result.items, way, isSlew, leftOut);
        if (worst >= 0 && result.items[worst].modelled)
          line(prefix + "_worst_share", util::formatted(result.items[worst].share(), "%.4f"));
      }
    }
  return text;
}

std::string playbackReport(const PlaybackResult& result) {
  std::string text = "Playback bench at corner " + result.corner + "\n";
  text += "driver input slews (ps):";
  for (double slew : result.slews) text += " " + picoseconds(slew);
  text +=
      "\nruns: " + std::to_string(result.runs) + ", " + std::to_string(result.runsFromCache) + " from the cache\n\n";

  for (const StageResult& stage : result.stages) {
    text += "stage " + stage.name + ": net " + stage.net + ", " + std::to_string(stage.sinks) +
            " sinks, time constant bound " + picoseconds(stage.bound) + " ps\n";
    for (const EdgeModel& edge : stage.edges) {
      text += std::string("  ") + (edge.rising ? "rise" : "fall") + ": ";
      if (edge.order > 0)
        text += "PRIMA order " + std::to_string(edge.order) + (edge.converged ? "" : " (not converged)") + ", " +
                std::to_string(edge.states) + " states, passivity figure " + util::formatted(edge.passivity, "%.4g") +
                (edge.passive ? "" : " NOT PASSIVE") + "; ";
      if (!edge.refused.empty()) text += "no PRIMA model (" + edge.refused + "); ";
      if (edge.piRefused.empty())
        text += "pi C_near " + util::formatted(edge.cNear * 1e15, "%.3f") + " fF, R " +
                util::formatted(edge.resistance, "%.3f") + " ohm, C_far " + util::formatted(edge.cFar * 1e15, "%.3f") +
                " fF\n";
      else
        text += "no pi model (" + edge.piRefused + ")\n";
    }
    for (const std::string& failure : stage.failedRuns) text += "  FAILED RUN " + failure + "\n";
  }

  for (Way way : {Way::Subcircuit, Way::Pi}) {
    text += "\n" +
            std::string(way == Way::Subcircuit ? "Reduced subcircuit at the sinks" : "Pi model at the driver output") +
            " against the full net (ps, share of max(5%, 2 ps))\n";
    for (const PlaybackItem& item : result.items) {
      if (item.way != way) continue;
      text += "  " + itemLine(item) + ": full " + picoseconds(item.full) + ", model " +
              (item.modelled ? picoseconds(item.model) : std::string("none")) + ", share " + shareText(item) +
              (item.misses() ? "  MISS" : "") + (item.leftOut ? "  (left out)" : "") +
              (item.why.empty() ? "" : "  (" + item.why + ")") + "\n";
    }
    for (bool isSlew : {false, true})
      for (bool leftOut : {false, true}) {
        int worst = worstItem(result.items, way, isSlew, leftOut);
        if (worst >= 0)
          text += "  worst " + std::string(isSlew ? "slew" : "delay") + (leftOut ? " left out" : "") + ": " +
                  itemLine(result.items[worst]) + ", share " + shareText(result.items[worst]) + "\n";
      }
  }
  return text;
}

std::string playbackTable(const PlaybackResult& result) {
  std::string text = "corner\tstage\tway\tpin\tedge\tfigure\tinput_slew_ps\tfull_ps\tmodel_ps\tshare\tmiss\tleft_out\n";
  for (const PlaybackItem& item : result.items)
    text += result.corner + "\t" + item.stage + "\t" + wayName(item.way) + "\t" + item.pin + "\t" +
            (item.rising ? "rise" : "fall") + "\t" + (item.isSlew ? "slew" : "delay") + "\t" + picoseconds(item.slew) +
            "\t" + (item.modelled ? picoseconds(item.full) : "none") + "\t" +
            (item.modelled ? picoseconds(item.model) : "none") + "\t" + shareText(item) + "\t" +
            (item.misses() ? "yes" : "no") + "\t" + (item.leftOut ? "yes" : "no") + "\n";
  return text;
}

}  // namespace wwd::check
