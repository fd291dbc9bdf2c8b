#include "parasitics/net.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <numeric>
#include <queue>
#include <sstream>

#include "util/reporter.hpp"

namespace wwd::parasitics {

namespace {

class Partition {
 public:
  explicit Partition(int size) : parent_(size) { std::iota(parent_.begin(), parent_.end(), 0); }

  int find(int item) {
    while (parent_[item] != item) item = parent_[item] = parent_[parent_[item]];
    return item;
  }

  void join(int first, int second) {
    first = find(first);
    second = find(second);
    if (first != second) parent_[std::max(first, second)] = std::min(first, second);
  }

 private:
  std::vector<int> parent_;
};

// dense numbering of the classes of a partition, in order of first member
std::vector<int> classNumbers(Partition& partition, int size, int& classes) {
  std::vector<int> number(size, -1);
  std::vector<int> of(size, -1);
  classes = 0;
  for (int item = 0; item < size; ++item) {
    int root = partition.find(item);
    if (of[root] < 0) of[root] = classes++;
    number[item] = of[root];
  }
  return number;
}

using Pair = std::pair<int, int>;

Pair ordered(int first, int second) { return first < second ? Pair{first, second} : Pair{second, first}; }

template <typename... Parts>
std::string note(const Parts&... parts) {
  std::ostringstream out;
  (out << ... << parts);
  return out.str();
}

}  // namespace

Net buildNet(const Spef& spef, const SpefNet& spefNet, const NetOptions& options) {
  if (!std::isfinite(options.couplingFactor) || options.couplingFactor < 0 || options.couplingFactor > 2)
    report::error(2351, "coupling factor {} is outside 0 to 2", options.couplingFactor);

  Net net;
  net.name = spefNet.name;
  net.source = spef.source;
  net.line = spefNet.line;
  net.couplingFactor = options.couplingFactor;

  // RAW NODES
  std::map<std::string, int> rawIndex;
  std::vector<std::string> rawNames;
  auto raw = [&](const std::string& name) {
    auto found = rawIndex.emplace(name, static_cast<int>(rawNames.size()));
    if (found.second) rawNames.push_back(name);
    return found.first->second;
  };
  for (const ConnectionPin& pin : spefNet.pins) raw(pin.name);
  for (const Resistor& resistor : spefNet.resistors) raw(resistor.from), raw(resistor.to);
  for (const Capacitor& capacitor : spefNet.capacitors) {
    raw(capacitor.node);
    if (capacitor.kind == CapacitorKind::SameNet) raw(capacitor.other);
  }
  const int rawCount = static_cast<int>(rawNames.size());

  net.read.nodes = rawCount;
  net.read.resistors = static_cast<int>(spefNet.resistors.size());
  net.read.capacitors = static_cast<int>(spefNet.capacitors.size());
  for (const Resistor& resistor : spefNet.resistors) net.read.resistance += resistor.ohms;
  for (const Capacitor& capacitor : spefNet.capacitors) {
    if (capacitor.kind == CapacitorKind::Ground) net.read.ground += capacitor.farads;
    if (capacitor.kind == CapacitorKind::Coupling) net.read.coupling += capacitor.farads;
    if (capacitor.kind == CapacitorKind::SameNet) net.read.sameNet += capacitor.farads;
  }

  // MERGE
  Partition merge(rawCount);
  int smallResistors = 0;
  if (spefNet.resistors.empty()) {
    net.lumped = true;
    for (int node = 1; node < rawCount; ++node) merge.join(0, node);
    net.notes.push_back("no resistors: the net is one lumped node with no wire delay");
  } else {
    for (const Resistor& resistor : spefNet.resistors)
      if (resistor.ohms < mergeBelowOhms) {
        merge.join(rawIndex[resistor.from], rawIndex[resistor.to]);
        ++smallResistors;
      }
  }
  int groups = 0;
  std::vector<int> group = classNumbers(merge, rawCount, groups);
  net.mergedNodes = net.lumped ? 0 : rawCount - groups;
  if (smallResistors)
    net.notes.push_back(note(smallResistors, " resistors below 1 mohm joined ", net.mergedNodes, " nodes into others"));

  std::vector<Branch> branches;
  for (const Resistor& resistor : spefNet.resistors) {
    if (resistor.ohms < mergeBelowOhms) continue;
    int from = group[rawIndex[resistor.from]];
    int to = group[rawIndex[resistor.to]];
    if (from != to) branches.push_back({from, to, resistor.ohms});
  }

  // RESISTIVE PARTS
  Partition joined(groups);
  for (const Branch& branch : branches) joined.join(branch.from, branch.to);
  int parts = 0;
  std::vector<int> part = classNumbers(joined, groups, parts);

  const ConnectionPin& driver = spefNet.driver();
  net.driverPin = driver.name;
  net.driverCell = driver.cell;
  const int driverGroup = group[rawIndex[driver.name]];
  const int driverPart = part[driverGroup];

  std::vector<bool> partHasPin(parts, false);
  for (const ConnectionPin& pin : spefNet.pins) {
    int pinPart = part[group[rawIndex[pin.name]]];
    partHasPin[pinPart] = true;
    if (pinPart != driverPart)
      report::fileError(2352, spef.source, pin.line,
                        "pin {} of net {} has no resistive path to the driver pin {}; a pin held by capacitors alone "
                        "would follow the driver and be timed near 0 ps",
                        pin.name, net.name, driver.name);
  }

  // CAPACITORS PER GROUP
  std::vector<double> ground(groups, 0.0);
  std::map<Pair, double> between;
  for (const Capacitor& capacitor : spefNet.capacitors) {
    int node = group[rawIndex[capacitor.node]];
    if (capacitor.kind == CapacitorKind::Ground) {
      ground[node] += capacitor.farads;
    } else if (capacitor.kind == CapacitorKind::Coupling) {
      ground[node] += options.couplingFactor * capacitor.farads;
    } else {
      int other = group[rawIndex[capacitor.other]];
      if (other != node) between[ordered(node, other)] += capacitor.farads;
    }
  }

  // PARTS REACHED THROUGH CAPACITORS
  std::vector<std::vector<int>> partNeighbours(parts);
  for (const auto& [pair, farads] : between) {
    if (farads <= 0) continue;
    int first = part[pair.first];
    int second = part[pair.second];
    if (first != second) {
      partNeighbours[first].push_back(second);
      partNeighbours[second].push_back(first);
    }
  }
  std::vector<bool> reached(parts, false);
  std::queue<int> pending;
  reached[driverPart] = true;
  pending.push(driverPart);
  while (!pending.empty()) {
    int current = pending.front();
    pending.pop();
    for (int next : partNeighbours[current])
      if (!reached[next]) reached[next] = true, pending.push(next);
  }

  std::vector<std::vector<int>> partGroups(parts);
  for (int node = 0; node < groups; ++node) partGroups[part[node]].push_back(node);

  auto firstName = [&](int node) {
    for (int item = 0; item < rawCount; ++item)
      if (group[item] == node) return rawNames[item];
    return std::string();
  };

  std::vector<bool> removed(groups, false);
  for (int candidate = 0; candidate < parts; ++candidate) {
    if (reached[candidate] || partHasPin[candidate]) continue;
    for (int node : partGroups[candidate]) removed[node] = true;
    net.notes.push_back(note("pinless part of ", partGroups[candidate].size(), " nodes at ",
                             firstName(partGroups[candidate].front()), " is joined to the net by nothing, dropped"));
  }
  for (auto entry = between.begin(); entry != between.end();)
    entry = removed[entry->first.first] || removed[entry->first.second] ? between.erase(entry) : std::next(entry);

  // STAR-MESH OF ONE-NODE PARTS
  for (int candidate = 0; candidate < parts; ++candidate) {
    if (!reached[candidate] || partHasPin[candidate] || partGroups[candidate].size() != 1) continue;
    int star = partGroups[candidate].front();

    std::vector<std::pair<int, double>> arms;
    for (auto entry = between.begin(); entry != between.end();) {
      if (entry->first.first == star || entry->first.second == star) {
        int other = entry->first.first == star ? entry->first.second : entry->first.first;
        arms.push_back({other, entry->second});
        entry = between.erase(entry);
      } else {
        ++entry;
      }
    }

    double total = ground[star];
    for (const auto& arm : arms) total += arm.second;
    if (total > 0) {
      for (std::size_t first = 0; first < arms.size(); ++first) {
        ground[arms[first].first] += arms[first].second * ground[star] / total;
        for (std::size_t second = first + 1; second < arms.size(); ++second)
          between[ordered(arms[first].first, arms[second].first)] += arms[first].second * arms[second].second / total;
      }
    }
    removed[star] = true;
    net.notes.push_back(note("one-node pinless part ", firstName(star), " held by ", arms.size(),
                             arms.size() == 1 ? " capacitor" : " capacitors", ", removed by the star-mesh transform"));
  }

  // NODE ORDER: DRIVER PART FROM THE DRIVER, THEN ISLANDS
  std::vector<std::vector<int>> adjacent(groups);
  for (const Branch& branch : branches) {
    adjacent[branch.from].push_back(branch.to);
    adjacent[branch.to].push_back(branch.from);
  }
  std::vector<int> order(groups, -1);
  int count = 0;
  auto walk = [&](int start) {
    std::queue<int> queue;
    order[start] = count++;
    queue.push(start);
    while (!queue.empty()) {
      int current = queue.front();
      queue.pop();
      for (int next : adjacent[current])
        if (order[next] < 0) order[next] = count++, queue.push(next);
    }
  };
  walk(driverGroup);
  for (int candidate = 0; candidate < parts; ++candidate) {
    if (candidate == driverPart || removed[partGroups[candidate].front()]) continue;
    int first = count;
    walk(partGroups[candidate].front());
    std::vector<int> island(count - first);
    std::iota(island.begin(), island.end(), first);
    net.islands.push_back(island);
    net.notes.push_back(note("pinless resistive part of ", island.size(), " nodes at ",
                             firstName(partGroups[candidate].front()),
                             " is held by capacitors alone, so G is singular and its charge balance is used"));
  }

  // NODES, BRANCHES AND CAPACITANCE IN THE NEW ORDER
  net.nodeNames.assign(count, "");
  for (int item = 0; item < rawCount; ++item) {
    int node = order[group[item]];
    if (node < 0) continue;
    std::string& name = net.nodeNames[node];
    name += (name.empty() ? "" : "=") + rawNames[item];
  }
  net.groundCapacitance.assign(count, 0.0);
  for (int node = 0; node < groups; ++node)
    if (order[node] >= 0) net.groundCapacitance[order[node]] = ground[node];
  for (const Branch& branch : branches)
    if (order[branch.from] >= 0) net.resistors.push_back({order[branch.from], order[branch.to], branch.ohms});
  for (const auto& [pair, farads] : between) net.couplings.push_back({order[pair.first], order[pair.second], farads});

  // LOOPS
  std::map<Pair, int> distinct;
  for (const Branch& branch : net.resistors) distinct[ordered(branch.from, branch.to)]++;
  int keptParts = 1 + static_cast<int>(net.islands.size());
  net.mesh = !net.lumped && static_cast<int>(distinct.size()) - count + keptParts > 0;

  // SINKS
  for (const ConnectionPin& pin : spefNet.pins) {
    if (&pin == &driver) continue;
    Sink sink;
    sink.pin = pin.name;
    sink.cell = pin.cell;
    if (!pin.port) sink.terminal = pin.name.substr(pin.name.rfind(spef.delimiter) + 1);
    sink.load = pin.load;
    sink.node = order[group[rawIndex[pin.name]]];
    sink.line = pin.line;
    net.sinks.push_back(sink);
  }
  return net;
}

std::vector<Net> buildNets(const Spef& spef, const NetOptions& options) {
  std::vector<Net> nets;
  for (const SpefNet& net : spef.nets) nets.push_back(buildNet(spef, net, options));
  return nets;
}

}  // namespace wwd::parasitics
