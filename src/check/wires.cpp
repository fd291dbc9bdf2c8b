#include "check/wires.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <memory>
#include <sstream>

#include "awe/awe.hpp"
#include "delay/response.hpp"
#include "liberty/header.hpp"
#include "mna/mna.hpp"
#include "moments/moments.hpp"
#include "parasitics/loads.hpp"
#include "parasitics/net.hpp"
#include "parasitics/spef.hpp"
#include "prima/prima.hpp"
#include "spice/netdeck.hpp"
#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::check {

namespace fs = std::filesystem;

double Comparison::share() const {
  return modelled ? std::abs(error()) / delay::bound(reference) : std::numeric_limits<double>::infinity();
}

bool Comparison::misses() const { return !modelled || std::abs(error()) > delay::bound(reference); }

ControlVerdict judgeControl(const std::vector<Comparison>& comparisons) {
  ControlVerdict verdict;
  double worstShare = -1;
  for (std::size_t k = 0; k < comparisons.size(); ++k) {
    const Comparison& item = comparisons[k];
    ++verdict.items;
    if (item.misses()) ++verdict.misses;
    double share = item.share();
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
  std::string folder;
  std::string caseName;
  std::string casePath;  // folder/case
  parasitics::Net net;
  moments::NetMoments rise;
  moments::NetMoments fall;
  std::vector<awe::SinkAwe> riseAwe;
  std::vector<awe::SinkAwe> fallAwe;
  prima::NetPrima risePrima;
  prima::NetPrima fallPrima;
  spice::NetReferenceSetup setup;
};

// the case, net, sink and edge of an AWE or PRIMA record
template <typename Record>
void labelRecord(Record& record, const NetWork& item, const std::string& pin, bool rising, bool onMesh) {
  record.folder = item.folder;
  record.caseName = item.caseName;
  record.net = item.net.name;
  record.pin = pin;
  record.rising = rising;
  record.onMesh = onMesh;
}

std::size_t slewIndex(const std::vector<double>& slews, double slew) {
  for (std::size_t k = 0; k < slews.size(); ++k)
    if (std::abs(slews[k] - slew) <= 1e-6 * std::max(slew, 1e-15)) return k;
  report::error(1966, "slew {} s is not among the reference slews", slew);
}

// Moments of both edges to the 2q - 1 of the highest AWE order, and PRIMA of
// both. The sink loads enter C only, so one factor of G serves all four
// where G needs no s0 or charge balance.
void reduceNet(NetWork& item, const mna::System& riseSystem, const std::vector<double>& riseLoads,
               const mna::System& fallSystem, const std::vector<double>& fallLoads) {
  moments::Options options;
  options.order = 2 * awe::kHighestOrder - 1;
  std::unique_ptr<moments::Expansion> shared;
  if (!item.net.singular())
    shared = std::make_unique<moments::Expansion>(riseSystem.G, riseSystem.C, 0, moments::Factor::LDLT, item.net.name);
  item.rise = moments::compute(item.net, riseSystem, options, shared.get());
  item.fall = moments::compute(item.net, fallSystem, options, shared.get());
  item.riseAwe = awe::fitNet(item.rise);
  item.fallAwe = awe::fitNet(item.fall);
  item.risePrima = prima::reduce(item.net, riseSystem, riseLoads, item.rise, prima::kHighestOrder, shared.get());
  item.fallPrima = prima::reduce(item.net, fallSystem, fallLoads, item.fall, prima::kHighestOrder, shared.get());
}

// one sink and edge of a net's reference
struct Measured {
  const std::vector<double>& delays;
  const std::vector<double>& slews;
};

// the delay and slew items of one model at every judging slew
void judge(const delay::PoleResidue* model, const Comparison& label, const WiresOptions& options,
           const liberty::Header& thresholds, const Measured& measured, std::vector<Comparison>& delays,
           std::vector<Comparison>& slews, std::vector<int>* delayItems, std::vector<int>* slewItems,
           std::string& refused) {
  delay::Levels levels = delay::levels(thresholds, label.rising);
  for (double slew : options.judgingSlews) {
    std::size_t at = slewIndex(options.referenceSlews, slew);
    Comparison delayItem = label;
    delayItem.slew = slew;
    delayItem.reference = measured.delays[at];
    delayItem.modelled = false;
    Comparison slewItem = delayItem;
    slewItem.reference = measured.slews[at];
    slewItem.sinkSlew = true;
    if (model) {
      try {
        delay::Timing timing = delay::measure(*model, thresholds.rampTime(slew, label.rising), levels);
        delayItem.model = timing.delay;
        slewItem.model = timing.slew;
        delayItem.modelled = slewItem.modelled = true;
      } catch (const report::Error& error) {
        refused = error.what();
      }
    }
    if (delayItems) delayItems->push_back(static_cast<int>(delays.size()));
    delays.push_back(delayItem);
    if (slewItems) slewItems->push_back(static_cast<int>(slews.size()));
    slews.push_back(slewItem);
  }
}

}  // namespace

WiresResult runWires(const WiresOptions& options) {
  WiresResult result;
  for (double slew : options.judgingSlews) slewIndex(options.referenceSlews, slew);
  std::size_t step = slewIndex(options.referenceSlews, 0);
  std::size_t selection = slewIndex(options.referenceSlews, awe::kSelectionSlew);

  // LADDER HAND CHECK
  {
    std::vector<parasitics::Net> nets = parasitics::buildNets(parasitics::readSpef(options.ladder));
    if (nets.size() != 1 || nets[0].sinks.empty())
      report::error(1967, "ladder {} must hold one net with sinks", options.ladder);
    const parasitics::Net& ladder = nets[0];
    moments::Options order2;
    order2.order = 2;
    moments::NetMoments moments = moments::compute(
        ladder, mna::stamp(ladder, parasitics::sinkLoads(ladder, parasitics::Edge::Rise, nullptr)), order2);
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
        item.folder = folder.path;
        item.caseName = name;
        item.casePath = (fs::path(folder.path) / name).string();
        mna::System riseSystem = mna::stamp(net, riseLoads);
        mna::System fallSystem = mna::stamp(net, fallLoads);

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
        reduceNet(item, riseSystem, riseLoads, fallSystem, fallLoads);
        work.push_back(std::move(item));
      }
    }
  }

  if (!options.aboveLimitCase.empty() && std::none_of(work.begin(), work.end(), [&](const NetWork& item) {
        return item.casePath == options.aboveLimitCase;
      }))
    report::error(1968, "the above-limit case {} is not a case of the bench's folders", options.aboveLimitCase);

  // REFERENCE RUNS
  std::vector<spice::RunRequest> requests;
  for (const NetWork& item : work) requests.push_back(spice::netReferenceRequest(item.setup));
  spice::Runner runner(options.runner);
  std::vector<spice::RunOutcome> outcomes = runner.runEach(requests);
  result.nets = static_cast<int>(work.size());

  // COMPARISONS
  for (std::size_t k = 0; k < work.size(); ++k) {
    const NetWork& item = work[k];

    // PRIMA figures that need no reference: moments and passivity of every order
    for (bool rising : {true, false}) {
      const prima::NetPrima& reduced = rising ? item.risePrima : item.fallPrima;
      ++result.primaNets;
      for (const prima::OrderModel& model : reduced.orders) {
        std::string where = item.caseName + " " + item.net.name + (rising ? " rise" : " fall") + " order " +
                            std::to_string(model.order);
        if (!(model.moments.normwise <= result.primaMomentError) || result.primaMomentWhere.empty()) {
          result.primaMomentError = model.moments.normwise;
          result.primaMomentWhere = where;
        }
        result.primaSinkMomentError = std::max(result.primaSinkMomentError, model.moments.perSink);
        if (!(model.passivity.ratio <= result.primaPassivityRatio) || result.primaPassivityWhere.empty()) {
          result.primaPassivityRatio = model.passivity.ratio;
          result.primaPassivityWhere = where;
        }
        if (!model.passivity.passive()) {
          NonPassive entry{item.caseName, item.net.name, rising, model.order, model.passivity.ratio, {}, {}};
          const Eigen::VectorXd& g = model.passivity.eigenvaluesG;
          const Eigen::VectorXd& c = model.passivity.eigenvaluesC;
          entry.eigenvaluesG.assign(g.data(), g.data() + g.size());
          entry.eigenvaluesC.assign(c.data(), c.data() + c.size());
          result.nonPassive.push_back(entry);
        }
      }
    }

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

    // PRIMA order of each edge, on the step and the 300 ps ramp of the model alone
    prima::Choice riseChoice, fallChoice;
    std::string riseRefused, fallRefused;
    for (bool rising : {true, false}) {
      const prima::NetPrima& reduced = rising ? item.risePrima : item.fallPrima;
      std::vector<prima::Candidate> candidates = prima::candidates(reduced, delay::levels(thresholds, rising),
                                                                   thresholds.rampTime(prima::kSelectionSlew, rising));
      std::string& refused = rising ? riseRefused : fallRefused;
      for (const prima::Candidate& candidate : candidates)
        if (!candidate.refused.empty())
          refused += "order " + std::to_string(candidate.order) + ": " + candidate.refused + "; ";
      prima::Choice choice = prima::choose(candidates);
      if (choice.order > 0 && !choice.converged) ++result.primaUnconverged;
      (rising ? riseChoice : fallChoice) = choice;
    }

    for (std::size_t sink = 0; sink < item.net.sinks.size(); ++sink) {
      const spice::SinkReference& measured = reference.sinks[sink];
      const std::string& pin = item.net.sinks[sink].pin;
      result.steps.push_back({item.caseName, item.net.name, pin, item.rise.sinks[sink].onMesh,
                              item.rise.sinks[sink].elmore(), measured.riseDelay[step]});
      for (double slew : options.judgingSlews) {
        std::size_t at = slewIndex(options.referenceSlews, slew);
        result.elmore.push_back({item.caseName, item.net.name, pin, true, slew, measured.riseDelay[at],
                                 item.rise.sinks[sink].elmore()});
        result.elmore.push_back({item.caseName, item.net.name, pin, false, slew, measured.fallDelay[at],
                                 item.fall.sinks[sink].elmore()});
      }

      // AWE, rise then fall
      for (bool rising : {true, false}) {
        const awe::SinkAwe& fits = (rising ? item.riseAwe : item.fallAwe)[sink];
        Measured figures{rising ? measured.riseDelay : measured.fallDelay,
                         rising ? measured.riseSlew : measured.fallSlew};
        AweSink record;
        labelRecord(record, item, pin, rising, item.rise.sinks[sink].onMesh);
        record.illConditionedOrder = fits.illConditionedOrder;
        record.candidates = fits.candidates();
        for (const awe::OrderFit& fit : fits.orders) {
          if (fits.illConditionedOrder > 0 && fit.order >= fits.illConditionedOrder) break;
          record.reproduction = std::max(record.reproduction, fit.reproduction);
        }
        if (!(record.reproduction <= result.aweReproduction) || result.aweReproductionSink < 0) {
          result.aweReproduction = record.reproduction;
          result.aweReproductionSink = static_cast<int>(result.aweSinks.size());
        }

        // order selection on the step and the 300 ps ramp
        delay::Levels levels = delay::levels(thresholds, rising);
        awe::SelectionReference chosenOn{figures.delays[step], figures.slews[step], figures.delays[selection],
                                         figures.slews[selection]};
        std::vector<awe::Candidate> candidates =
            awe::candidates(fits, levels, thresholds.rampTime(awe::kSelectionSlew, rising));
        for (const awe::Candidate& candidate : candidates)
          if (!candidate.refused.empty())
            record.refused += "order " + std::to_string(candidate.order) + ": " + candidate.refused + "; ";
        awe::Choice choice = awe::choose(candidates, chosenOn);
        record.order = choice.order;
        record.selectionShare = choice.share;

        Comparison label{item.caseName, item.net.name, pin, rising, 0, 0, 0};
        const delay::PoleResidue* chosen = choice.order > 0 ? &fits.at(choice.order).model : nullptr;
        judge(chosen, label, options, thresholds, figures, result.aweDelays, result.aweSlews, &record.delayItems,
              &record.slewItems, record.refused);
        const awe::OrderFit& first = fits.at(1);
        const delay::PoleResidue* firstModel = first.admissible() ? &first.model : nullptr;
        std::string firstRefused;
        judge(firstModel, label, options, thresholds, figures, result.aweFirstOrder, result.aweFirstOrder,
              &record.firstOrderItems, &record.firstOrderItems, firstRefused);

        // orders at and above the ill-conditioned one, on one mesh
        if (item.casePath == options.aboveLimitCase && fits.illConditionedOrder > 0) {
          for (int order = fits.illConditionedOrder; order <= awe::kHighestOrder; ++order) {
            const awe::OrderFit& fit = fits.at(order);
            AboveLimit above;
            above.pin = pin;
            above.rising = rising;
            above.order = order;
            above.condition = fit.condition;
            above.reproduction = fit.reproduction;
            above.unstable = fit.unstable;
            std::string ignored;
            if (!fit.unstable && !fit.model.poles.empty())
              judge(&fit.model, label, options, thresholds, figures, above.items, above.items, nullptr, nullptr,
                    ignored);
            above.worst = judgeControl(above.items).worst;
            result.aboveLimit.push_back(above);
          }
        }
        result.aweSinks.push_back(record);

        // PRIMA at the order chosen for the net and edge
        const prima::NetPrima& reduced = rising ? item.risePrima : item.fallPrima;
        const prima::Choice& primaChoice = rising ? riseChoice : fallChoice;
        PrimaSink primaRecord;
        labelRecord(primaRecord, item, pin, rising, item.rise.sinks[sink].onMesh);
        primaRecord.reached = reduced.reached;
        for (const prima::OrderModel& model : reduced.orders) {
          if (model.passivity.passive()) primaRecord.passiveOrders.push_back(model.order);
          primaRecord.passivityRatio = std::max(primaRecord.passivityRatio, model.passivity.ratio);
        }
        primaRecord.order = primaChoice.order;
        primaRecord.converged = primaChoice.converged;
        primaRecord.refused = rising ? riseRefused : fallRefused;
        const delay::PoleResidue* primaModel = nullptr;
        if (primaChoice.order > 0) {
          const prima::OrderModel& chosen = reduced.at(primaChoice.order);
          primaRecord.momentError = chosen.moments.normwise;
          primaRecord.sinkMomentError = chosen.moments.perSink;
          primaModel = &chosen.transfer.sinks.at(sink);
        }
        judge(primaModel, label, options, thresholds, figures, result.primaDelays, result.primaSlews,
              &primaRecord.delayItems, &primaRecord.slewItems, primaRecord.refused);
        result.primaSinks.push_back(primaRecord);
      }
    }
  }
  result.elmoreControl = judgeControl(result.elmore);
  result.aweDelay = judgeControl(result.aweDelays);
  result.aweSlew = judgeControl(result.aweSlews);
  result.aweFirstOrderControl = judgeControl(result.aweFirstOrder);
  result.primaDelay = judgeControl(result.primaDelays);
  result.primaSlew = judgeControl(result.primaSlews);
  return result;
}

std::string wiresFigures(const WiresResult& result) {
  std::string out;
  auto figure = [&](const std::string& name, const std::string& value) { out += name + " = " + value + "\n"; };
  auto worst = [&](const std::string& prefix, const ControlVerdict& verdict, const std::vector<Comparison>& items) {
    if (verdict.worst < 0) return;
    const Comparison& item = items[verdict.worst];
    if (!item.modelled) return;
    figure(prefix + "_worst_error_ps", util::formatted(item.error() * 1e12, "%.3f"));
    figure(prefix + "_worst_error_pct", util::formatted(100 * item.error() / item.reference, "%.2f"));
    figure(prefix + "_worst_share", util::formatted(item.share(), "%.4f"));
  };
  figure("ladder_elmore_ps", util::formatted(result.ladderElmore * 1e12, "%.12f"));
  figure("reference_runs", std::to_string(result.nets));
  figure("failed_references", std::to_string(result.failedReferences.size()));
  figure("elmore_control_items", std::to_string(result.elmoreControl.items));
  figure("elmore_control_misses", std::to_string(result.elmoreControl.misses));
  worst("elmore", result.elmoreControl, result.elmore);

  int unmodelled = 0;
  for (const AweSink& sink : result.aweSinks) unmodelled += sink.order == 0;
  figure("awe_sinks", std::to_string(result.aweSinks.size()));
  figure("awe_sinks_without_model", std::to_string(unmodelled));
  figure("awe_delay_items", std::to_string(result.aweDelay.items));
  figure("awe_delay_failed", std::to_string(result.aweDelay.misses));
  worst("awe_delay", result.aweDelay, result.aweDelays);
  figure("awe_slew_items", std::to_string(result.aweSlew.items));
  figure("awe_slew_failed", std::to_string(result.aweSlew.misses));
  worst("awe_slew", result.aweSlew, result.aweSlews);
  figure("awe_moment_error", util::formatted(result.aweReproduction, "%.3e"));
  figure("awe_q1_items", std::to_string(result.aweFirstOrderControl.items));
  figure("awe_q1_misses", std::to_string(result.aweFirstOrderControl.misses));
  worst("awe_q1", result.aweFirstOrderControl, result.aweFirstOrder);

  int primaUnmodelled = 0;
  for (const PrimaSink& sink : result.primaSinks) primaUnmodelled += sink.order == 0;
  figure("prima_nets", std::to_string(result.primaNets));
  figure("prima_sinks", std::to_string(result.primaSinks.size()));
  figure("prima_sinks_without_model", std::to_string(primaUnmodelled));
  figure("prima_unconverged", std::to_string(result.primaUnconverged));
  figure("prima_delay_items", std::to_string(result.primaDelay.items));
  figure("prima_delay_failed", std::to_string(result.primaDelay.misses));
  worst("prima_delay", result.primaDelay, result.primaDelays);
  figure("prima_slew_items", std::to_string(result.primaSlew.items));
  figure("prima_slew_failed", std::to_string(result.primaSlew.misses));
  worst("prima_slew", result.primaSlew, result.primaSlews);
  figure("prima_moment_error", util::formatted(result.primaMomentError, "%.3e"));
  figure("prima_sink_moment_error", util::formatted(result.primaSinkMomentError, "%.3e"));
  figure("prima_passivity_ratio", util::formatted(result.primaPassivityRatio, "%.4g"));
  figure("prima_nonpassive_orders", std::to_string(result.nonPassive.size()));

  // orders at and above the ill-conditioned one: how many have an unstable
  // pole, and the worst error of the stable ones
  if (!result.aboveLimit.empty()) {
    const AboveLimit* above = nullptr;
    int unstable = 0;
    double reproduction = 0;
    for (const AboveLimit& entry : result.aboveLimit) {
      unstable += entry.unstable;
      if (!(entry.reproduction <= reproduction)) reproduction = entry.reproduction;
      if (entry.worst >= 0 && (!above || entry.items[entry.worst].share() > above->items[above->worst].share()))
        above = &entry;
    }
    figure("above_limit_orders", std::to_string(result.aboveLimit.size()));
    figure("above_limit_unstable", std::to_string(unstable));
    figure("above_limit_moment_error", util::formatted(reproduction, "%.3e"));
    if (above) {
      const Comparison& item = above->items[above->worst];
      figure("above_limit_worst_order", std::to_string(above->order));
      figure("above_limit_worst_share", util::formatted(item.share(), "%.4f"));
      figure("above_limit_worst_error_ps", util::formatted(item.error() * 1e12, "%.3f"));
    }
  }
  return out;
}

namespace {

std::string picoseconds(double seconds) { return util::formatted(seconds * 1e12, "%.3f"); }

// worst of some items by share of their bound, as error and share
const Comparison* worstOf(const std::vector<Comparison>& items, const std::vector<int>& indices, bool slews) {
  const Comparison* worst = nullptr;
  for (int index : indices) {
    const Comparison& item = items[index];
    if (item.sinkSlew != slews) continue;
    if (!worst || item.share() > worst->share()) worst = &item;
  }
  return worst;
}

std::string errorText(const Comparison* item) {
  if (!item) return "-\t-";
  if (!item->modelled) return "none\tinf";
  return picoseconds(item->error()) + "\t" + util::formatted(item->share(), "%.3f");
}

std::string orderList(const std::vector<int>& orders) {
  std::string text;
  for (int order : orders) text += (text.empty() ? "" : ",") + std::to_string(order);
  return text.empty() ? "-" : text;
}

}  // namespace

std::string aweTable(const WiresResult& result) {
  std::string out =
      "folder\tcase\tnet\tpin\tedge\tpath\till_conditioned\tcandidates\torder\tdelay_error_ps\tdelay_share\t"
      "slew_error_ps\tslew_share\tq1_delay_error_ps\tq1_delay_share\tq1_slew_error_ps\tq1_slew_share\t"
      "moment_error\n";
  for (const AweSink& sink : result.aweSinks) {
    out += sink.folder + "\t" + sink.caseName + "\t" + sink.net + "\t" + sink.pin + "\t" +
           (sink.rising ? "rise" : "fall") + "\t" + (sink.onMesh ? "mesh" : "tree") + "\t" +
           (sink.illConditionedOrder > 0 ? std::to_string(sink.illConditionedOrder) : "-") + "\t" +
           orderList(sink.candidates) + "\t" + (sink.order > 0 ? std::to_string(sink.order) : "none") + "\t" +
           errorText(worstOf(result.aweDelays, sink.delayItems, false)) + "\t" +
           errorText(worstOf(result.aweSlews, sink.slewItems, true)) + "\t" +
           errorText(worstOf(result.aweFirstOrder, sink.firstOrderItems, false)) + "\t" +
           errorText(worstOf(result.aweFirstOrder, sink.firstOrderItems, true)) + "\t" +
           util::formatted(sink.reproduction, "%.2e") + "\n";
  }
  return out;
}

std::string primaTable(const WiresResult& result) {
  std::string out =
      "folder\tcase\tnet\tpin\tedge\tpath\treached\torder\tconverged\tpassive_orders\tpassivity_ratio\t"
      "moment_error\tsink_moment_error\tdelay_error_ps\tdelay_share\tslew_error_ps\tslew_share\n";
  for (const PrimaSink& sink : result.primaSinks) {
    bool modelled = sink.order > 0;
    out += sink.folder + "\t" + sink.caseName + "\t" + sink.net + "\t" + sink.pin + "\t" +
           (sink.rising ? "rise" : "fall") + "\t" + (sink.onMesh ? "mesh" : "tree") + "\t" +
           std::to_string(sink.reached) + "\t" + (modelled ? std::to_string(sink.order) : "none") + "\t" +
           (modelled ? (sink.converged ? "yes" : "no") : "-") + "\t" + orderList(sink.passiveOrders) + "\t" +
           util::formatted(sink.passivityRatio, "%.4g") + "\t" +
           (modelled ? util::formatted(sink.momentError, "%.2e") : "-") + "\t" +
           (modelled ? util::formatted(sink.sinkMomentError, "%.2e") : "-") + "\t" +
           errorText(worstOf(result.primaDelays, sink.delayItems, false)) + "\t" +
           errorText(worstOf(result.primaSlews, sink.slewItems, true)) + "\n";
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
    } else if (item.share() > found->second->share()) {
      found->second = &item;
    }
  }
  for (const std::string& key : order) {
    const Comparison& item = *worst[key];
    out += key + "\t" + picoseconds(item.model) + "\t" + picoseconds(item.reference) + "\t" +
           util::formatted(item.slew * 1e12, "%.0f") + "\t" + picoseconds(item.error()) + "\t" +
           picoseconds(delay::bound(item.reference)) + "\t" + (item.misses() ? "miss" : "meets") + "\n";
  }

  out +=
      "\nAWE against ngspice: chosen order and q = 1, worst error and its share of the bound over the judging "
      "slews\n";
  out += aweTable(result);
  for (const AweSink& sink : result.aweSinks)
    if (!sink.refused.empty())
      out +=
          "no timing: " + sink.caseName + " " + sink.pin + (sink.rising ? " rise: " : " fall: ") + sink.refused + "\n";

  out +=
      "\nPRIMA against ngspice: order chosen per net and edge, worst error and its share of the bound over "
      "the judging slews\n";
  out += primaTable(result);
  out += "worst moment figure " + util::formatted(result.primaMomentError, "%.3e") + " at " + result.primaMomentWhere +
         "; worst passivity ratio " + util::formatted(result.primaPassivityRatio, "%.4g") + " at " +
         result.primaPassivityWhere + "\n";
  for (const PrimaSink& sink : result.primaSinks)
    if (!sink.refused.empty())
      out += "PRIMA no timing: " + sink.caseName + " " + sink.pin + (sink.rising ? " rise: " : " fall: ") +
             sink.refused + "\n";
  for (const NonPassive& entry : result.nonPassive) {
    out += "not passive, written to no output: " + entry.caseName + " " + entry.net +
           (entry.rising ? " rise" : " fall") + " order " + std::to_string(entry.order) + ", ratio " +
           util::formatted(entry.ratio, "%.4g") + ", eigenvalues of (Gr + Gr')/2";
    for (double value : entry.eigenvaluesG) out += " " + util::formatted(value, "%.3e");
    out += ", of Cr";
    for (double value : entry.eigenvaluesC) out += " " + util::formatted(value, "%.3e");
    out += "\n";
  }

  if (!result.aboveLimit.empty()) {
    out += "\nAWE at and above the ill-conditioned order, worst over the judging slews\n";
    out += "pin\tedge\torder\tcondition\tmoment_error\tdelay_error_ps\tdelay_share\tslew_error_ps\tslew_share\n";
    for (const AboveLimit& above : result.aboveLimit) {
      std::vector<int> all;
      for (std::size_t k = 0; k < above.items.size(); ++k) all.push_back(static_cast<int>(k));
      out += above.pin + "\t" + (above.rising ? "rise" : "fall") + "\t" + std::to_string(above.order) + "\t" +
             util::formatted(above.condition, "%.2e") + "\t" + util::formatted(above.reproduction, "%.2e") + "\t" +
             (above.unstable
                  ? std::string("unstable\t-\tunstable\t-")
                  : errorText(worstOf(above.items, all, false)) + "\t" + errorText(worstOf(above.items, all, true))) +
             "\n";
    }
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
