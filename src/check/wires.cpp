#include "check/wires.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include "liberty/header.hpp"
#include "mna/mna.hpp"
#include "moments/moments.hpp"
#include "parasitics/loads.hpp"
#include "parasitics/net.hpp"
#include "parasitics/spef.hpp"
#include "spice/netdeck.hpp"
#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::check {

namespace fs = std::filesystem;

double delayBound(double reference) { return std::max(0.05 * std::abs(reference), 2e-12); }

bool Comparison::misses() const { return std::abs(error()) > delayBound(reference); }

ControlVerdict judgeControl(const std::vector<Comparison>& comparisons) {
  ControlVerdict verdict;
  double worstShare = -1;
  for (std::size_t k = 0; k < comparisons.size(); ++k) {
    const Comparison& item = comparisons[k];
    ++verdict.items;
    if (item.misses()) ++verdict.misses;
    double share = std::abs(item.error()) / delayBound(item.reference);
    if (share > worstShare) {
      worstShare = share;
      verdict.worst = static_cast<int>(k);
    }
  }
  return verdict;
}

namespace {

// case names of a folder's cases.tsv, in order, each once
std::vector<std::string> caseNames(const std::string& folder) {
  std::string path = (fs::path(folder) / "cases.tsv").string();
  std::ifstream in(path);
  if (!in) report::error(1960, "no case index {}", path);
  std::vector<std::string> names;
  std::vector<std::string> columns;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> fields;
    std::stringstream split(line);
    std::string field;
    while (std::getline(split, field, '\t')) fields.push_back(field);
    if (columns.empty()) {
      columns = fields;
      if (std::find(columns.begin(), columns.end(), "case") == columns.end())
        report::fileError(1961, path, number, "the header has no case column");
      continue;
    }
    if (fields.size() != columns.size())
      report::fileError(1962, path, number, "{} fields where the header has {}", fields.size(), columns.size());
    std::map<std::string, std::string> row;
    for (std::size_t k = 0; k < columns.size(); ++k) row[columns[k]] = fields[k];
    if (row.count("expect") && row["expect"] != "ok") continue;
    if (std::find(names.begin(), names.end(), row["case"]) == names.end()) names.push_back(row["case"]);
  }
  if (names.empty()) report::error(1963, "case index {} names no case", path);
  return names;
}

struct NetWork {
  std::string caseName;
  bool judged = true;
  parasitics::Net net;
  moments::NetMoments rise;
  moments::NetMoments fall;
  spice::NetReferenceSetup setup;
};

moments::NetMoments elmoreOf(const parasitics::Net& net, const std::vector<double>& loads) {
  moments::Options options;
  options.order = 2;
  return moments::compute(net, mna::stamp(net, loads), options);
}

std::size_t slewIndex(const std::vector<double>& slews, double slew) {
  for (std::size_t k = 0; k < slews.size(); ++k)
    if (std::abs(slews[k] - slew) <= 1e-6 * std::max(slew, 1e-15)) return k;
  report::error(1966, "slew {} s is not among the reference slews", slew);
}

}  // namespace

WiresResult runWires(const WiresOptions& options) {
  WiresResult result;
  for (double slew : options.judgingSlews) slewIndex(options.referenceSlews, slew);
  std::size_t step = slewIndex(options.referenceSlews, 0);

  // LADDER HAND CHECK
  {
    std::vector<parasitics::Net> nets = parasitics::buildNets(parasitics::readSpef(options.ladder));
    if (nets.size() != 1 || nets[0].sinks.empty())
      report::error(1967, "ladder {} must hold one net with sinks", options.ladder);
    const parasitics::Net& ladder = nets[0];
    moments::NetMoments moments = elmoreOf(ladder, parasitics::sinkLoads(ladder, parasitics::Edge::Rise, nullptr));
    // the far node, whose Elmore is the largest in size whatever its sign
    for (const moments::SinkMoments& sink : moments.sinks)
      if (std::abs(sink.elmore()) > std::abs(result.ladderElmore)) result.ladderElmore = sink.elmore();
  }

  // NETS AND THEIR DECKS
  parasitics::PinCapacitances pins = parasitics::readPinCapacitances(options.liberty);
  liberty::Header thresholds = liberty::readHeader(options.thresholds);
  std::vector<NetWork> work;
  for (const CaseFolder& folder : options.folders) {
    for (const std::string& name : caseNames(folder.path)) {
      std::string spef = (fs::path(folder.path) / (name + ".spef")).string();
      std::string netlist = (fs::path(folder.path) / (name + ".sp")).string();
      for (parasitics::Net& net : parasitics::buildNets(parasitics::readSpef(spef))) {
        const parasitics::PinCapacitances* library = folder.libertyLoads ? &pins : nullptr;
        std::vector<double> riseLoads = parasitics::sinkLoads(net, parasitics::Edge::Rise, library);
        std::vector<double> fallLoads = parasitics::sinkLoads(net, parasitics::Edge::Fall, library);
        NetWork item;
        item.caseName = name;
        item.judged = folder.judged;
        item.rise = elmoreOf(net, riseLoads);
        item.fall = elmoreOf(net, fallLoads);

        spice::NetReferenceSetup& setup = item.setup;
        setup.name = "wires_" + name + "_" + std::to_string(work.size());
        setup.netlist = netlist;
        setup.subcircuit = spice::subcircuitDrivenBy(netlist, net.driverPin);
        setup.driverPin = net.driverPin;
        for (const parasitics::Sink& sink : net.sinks) setup.sinkPins.push_back(sink.pin);
        // the netlists of cases with *L already hold their loads
        setup.riseLoads = folder.libertyLoads ? riseLoads : std::vector<double>(riseLoads.size(), 0.0);
        setup.fallLoads = folder.libertyLoads ? fallLoads : std::vector<double>(fallLoads.size(), 0.0);
        setup.slews = options.referenceSlews;
        setup.thresholds = thresholds;
        setup.couplingFactor = net.couplingFactor;
        setup.deckDir = options.deckDir;
        item.net = std::move(net);
        work.push_back(std::move(item));
      }
    }
  }

  // REFERENCE RUNS
  std::vector<spice::RunRequest> requests;
  for (const NetWork& item : work) requests.push_back(spice::netReferenceRequest(item.setup));
  spice::Runner runner(options.runner);
  std::vector<spice::RunOutcome> outcomes = runner.runEach(requests);
  result.nets = static_cast<int>(work.size());

  // COMPARISONS
  for (std::size_t k = 0; k < work.size(); ++k) {
    const NetWork& item = work[k];
    if (!outcomes[k].result) {
      result.failedReferences.push_back(item.caseName + " " + item.net.name + ": " + outcomes[k].error);
      continue;
    }
    spice::NetReference reference;
    try {
      reference = spice::parseNetReference(item.setup, *outcomes[k].result);
    } catch (const std::exception& error) {
      result.failedReferences.push_back(item.caseName + " " + item.net.name + ": " + error.what());
      continue;
    }

    for (std::size_t sink = 0; sink < item.net.sinks.size(); ++sink) {
      const spice::SinkReference& measured = reference.sinks[sink];
      const std::string& pin = item.net.sinks[sink].pin;
      result.steps.push_back({item.caseName, item.net.name, pin, item.rise.sinks[sink].onMesh,
                              item.rise.sinks[sink].elmore(), measured.riseDelay[step]});
      if (!item.judged) continue;
      for (double slew : options.judgingSlews) {
        std::size_t at = slewIndex(options.referenceSlews, slew);
        result.elmore.push_back({item.caseName, item.net.name, pin, true, slew, measured.riseDelay[at],
                                 item.rise.sinks[sink].elmore()});
        result.elmore.push_back({item.caseName, item.net.name, pin, false, slew, measured.fallDelay[at],
                                 item.fall.sinks[sink].elmore()});
      }
    }
  }
  result.elmoreControl = judgeControl(result.elmore);
  return result;
}

std::string wiresFigures(const WiresResult& result) {
  std::string out;
  auto figure = [&](const std::string& name, const std::string& value) { out += name + " = " + value + "\n"; };
  figure("ladder_elmore_ps", util::formatted(result.ladderElmore * 1e12, "%.12f"));
  figure("reference_runs", std::to_string(result.nets));
  figure("failed_references", std::to_string(result.failedReferences.size()));
  figure("elmore_control_items", std::to_string(result.elmoreControl.items));
  figure("elmore_control_misses", std::to_string(result.elmoreControl.misses));
  if (result.elmoreControl.worst >= 0) {
    const Comparison& worst = result.elmore[result.elmoreControl.worst];
    figure("elmore_worst_error_ps", util::formatted(worst.error() * 1e12, "%.3f"));
    figure("elmore_worst_error_pct", util::formatted(100 * worst.error() / worst.reference, "%.2f"));
  }
  return out;
}

std::string wiresReport(const WiresResult& result) {
  std::string out = "Elmore as the 50% delay against ngspice, worst over the judging slews per sink and edge\n";
  out += "case\tnet\tpin\tedge\telmore_ps\treference_ps\tslew_ps\terror_ps\tbound_ps\tverdict\n";
  std::map<std::string, const Comparison*> worst;
  std::vector<std::string> order;
  for (const Comparison& item : result.elmore) {
    std::string key = item.caseName + "\t" + item.net + "\t" + item.pin + "\t" + (item.rising ? "rise" : "fall");
    auto found = worst.find(key);
    if (found == worst.end()) {
      order.push_back(key);
      worst[key] = &item;
    } else if (std::abs(item.error()) / delayBound(item.reference) >
               std::abs(found->second->error()) / delayBound(found->second->reference)) {
      found->second = &item;
    }
  }
  for (const std::string& key : order) {
    const Comparison& item = *worst[key];
    out += key + "\t" + util::formatted(item.model * 1e12, "%.3f") + "\t" +
           util::formatted(item.reference * 1e12, "%.3f") + "\t" + util::formatted(item.slew * 1e12, "%.0f") + "\t" +
           util::formatted(item.error() * 1e12, "%.3f") + "\t" +
           util::formatted(delayBound(item.reference) * 1e12, "%.3f") + "\t" + (item.misses() ? "miss" : "meets") +
           "\n";
  }
  for (const std::string& failure : result.failedReferences) out += "failed reference: " + failure + "\n";
  return out;
}

std::string stepTable(const WiresResult& result) {
  std::string out = "case\tnet\tpin\tpath\telmore_ps\tstep_delay_ps\terror_pct\n";
  for (const StepPoint& point : result.steps) {
    // a sink of a lumped net has no reference delay to divide by
    bool delayed = point.stepDelay > 0;
    out += point.caseName + "\t" + point.net + "\t" + point.pin + "\t" +
           (!delayed       ? "none"
            : point.onMesh ? "mesh"
                           : "tree") +
           "\t" + util::formatted(point.elmore * 1e12 + 0.0, "%.4f") + "\t" +
           util::formatted(point.stepDelay * 1e12, "%.4f") + "\t" +
           (delayed ? util::formatted(100 * (point.elmore - point.stepDelay) / point.stepDelay, "%.3f") : "-") + "\n";
  }
  return out;
}

}  // namespace wwd::check
