#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "awe/awe.hpp"
#include "delay/response.hpp"
#include "liberty/header.hpp"
#include "mna/mna.hpp"
#include "moments/moments.hpp"
#include "parasitics/loads.hpp"
#include "parasitics/net.hpp"
#include "parasitics/spef.hpp"
#include "prima/prima.hpp"

using namespace wwd;
using Clock = std::chrono::steady_clock;

namespace {

struct Failure : std::runtime_error {
  using std::runtime_error::runtime_error;
};

double microseconds(Clock::time_point start, Clock::time_point end) {
  return std::chrono::duration<double, std::micro>(end - start).count();
}

struct EdgeSetup {
  parasitics::Edge edge;
  std::string name;
  delay::Levels levels;
  double ramp = 0;  // full swing of the selection slew
};

struct EdgeResult {
  std::vector<double> loads;
  mna::System system;
  moments::NetMoments moments;
  std::vector<awe::SinkAwe> fits;
  std::vector<std::vector<awe::Candidate>> candidates;  // per sink
};

struct PrimaEdge {
  std::vector<double> loads;
  mna::System system;
  moments::NetMoments moments;
  prima::NetPrima reduced;
  std::vector<prima::Candidate> candidates;
  prima::Choice choice;
};

struct Times {
  double stamp = 0;  // microseconds, both edges
  double moments = 0;
  double fit = 0;  // awe::fitNet, or prima::reduce
  double timing = 0;
  double total = 0;
};

// One factor of G about 0 for both edges, where G is not singular. The sink
// loads change C only.
template <typename Edge>
std::unique_ptr<moments::Expansion> sharedFactor(const parasitics::Net& net, const std::vector<Edge>& results) {
  const mna::System& first = results.front().system;
  if (first.singular()) return nullptr;
  return std::make_unique<moments::Expansion>(first.G, first.C, 0, moments::Factor::LDLT, net.name);
}

template <typename Edge>
void stampEdges(const parasitics::Net& net, const parasitics::PinCapacitances& library,
                const std::vector<EdgeSetup>& edges, std::vector<Edge>& results) {
  results.assign(edges.size(), {});
  for (std::size_t e = 0; e < edges.size(); ++e) {
    results[e].loads = parasitics::sinkLoads(net, edges[e].edge, &library);
    results[e].system = mna::stamp(net, results[e].loads);
  }
}

// One pass from the built net to the delay and slew of every sink on both
// edges, each step over both edges before the next.
Times reduce(const parasitics::Net& net, const parasitics::PinCapacitances& library,
             const std::vector<EdgeSetup>& edges, std::vector<EdgeResult>& results) {
  Times times;
  moments::Options options;
  options.order = 2 * awe::kHighestOrder - 1;

  Clock::time_point start = Clock::now();
  stampEdges(net, library, edges, results);
  Clock::time_point stamped = Clock::now();

  std::unique_ptr<moments::Expansion> shared = sharedFactor(net, results);
  for (EdgeResult& result : results) result.moments = moments::compute(net, result.system, options, shared.get());
  Clock::time_point expanded = Clock::now();

  for (EdgeResult& result : results) result.fits = awe::fitNet(result.moments);
  Clock::time_point fitted = Clock::now();

  for (std::size_t e = 0; e < edges.size(); ++e)
    for (const awe::SinkAwe& sink : results[e].fits)
      results[e].candidates.push_back(awe::candidates(sink, edges[e].levels, edges[e].ramp));
  Clock::time_point timed = Clock::now();

  times.stamp = microseconds(start, stamped);
  times.moments = microseconds(stamped, expanded);
  times.fit = microseconds(expanded, fitted);
  times.timing = microseconds(fitted, timed);
  times.total = microseconds(start, timed);
  return times;
}

// The same pass with PRIMA at q = 8: moments to order 7 for tau and the
// moment figure, the Krylov space on the shared factor, then every order
// timed at the step and the selection ramp and one order chosen.
Times reducePrima(const parasitics::Net& net, const parasitics::PinCapacitances& library,
                  const std::vector<EdgeSetup>& edges, std::vector<PrimaEdge>& results) {
  Times times;
  moments::Options options;
  options.order = prima::kHighestOrder - 1;

  Clock::time_point start = Clock::now();
  stampEdges(net, library, edges, results);
  Clock::time_point stamped = Clock::now();

  std::unique_ptr<moments::Expansion> shared = sharedFactor(net, results);
  for (PrimaEdge& result : results) result.moments = moments::compute(net, result.system, options, shared.get());
  Clock::time_point expanded = Clock::now();

  for (PrimaEdge& result : results)
    result.reduced =
        prima::reduce(net, result.system, result.loads, result.moments, prima::kHighestOrder, shared.get());
  Clock::time_point reduced = Clock::now();

  for (std::size_t e = 0; e < edges.size(); ++e) {
    results[e].candidates = prima::candidates(results[e].reduced, edges[e].levels, edges[e].ramp);
    results[e].choice = prima::choose(results[e].candidates);
  }
  Clock::time_point timed = Clock::now();

  times.stamp = microseconds(start, stamped);
  times.moments = microseconds(stamped, expanded);
  times.fit = microseconds(expanded, reduced);
  times.timing = microseconds(reduced, timed);
  times.total = microseconds(start, timed);
  return times;
}

std::string figure(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

// The step delay and slew of the highest timed candidate order of every sink
// on both edges. A sink without one, or with a figure that is not a positive
// number, has no AWE timing and fails the run.
void printSinks(const parasitics::Net& net, const std::vector<EdgeSetup>& edges,
                const std::vector<EdgeResult>& results) {
  std::vector<int> least(edges.size(), awe::kHighestOrder + 1), greatest(edges.size(), 0);
  std::vector<int> candidates(edges.size(), 0), refused(edges.size(), 0);
  for (std::size_t s = 0; s < net.sinks.size(); ++s) {
    std::string line = "sink " + net.sinks[s].pin;
    for (std::size_t e = 0; e < edges.size(); ++e) {
      const EdgeResult& result = results[e];
      if (result.fits.size() != net.sinks.size() || result.candidates.size() != net.sinks.size())
        throw Failure("the " + edges[e].name + " edge gave " + std::to_string(result.candidates.size()) +
                      " sinks, the net has " + std::to_string(net.sinks.size()));
      if (result.fits[s].pin != net.sinks[s].pin)
        throw Failure("sink " + std::to_string(s) + " is " + result.fits[s].pin + ", not " + net.sinks[s].pin);

      const awe::Candidate* highest = nullptr;
      for (const awe::Candidate& candidate : result.candidates[s]) {
        ++candidates[e];
        if (!candidate.refused.empty())
          ++refused[e];
        else if (!highest || candidate.order > highest->order)
          highest = &candidate;
      }
      if (!highest)
        throw Failure("sink " + net.sinks[s].pin + " has no timed AWE order on the " + edges[e].name + " edge");
      for (double value : {highest->step.delay, highest->step.slew})
        if (!(value > 0) || !std::isfinite(value))
          throw Failure("sink " + net.sinks[s].pin + ", " + edges[e].name + " edge, order " +
                        std::to_string(highest->order) + ": step figure " + figure(value));
      least[e] = std::min(least[e], highest->order);
      greatest[e] = std::max(greatest[e], highest->order);
      line += " " + figure(highest->step.delay) + " " + figure(highest->step.slew);
    }
    std::cout << line << "\n";
  }
  for (std::size_t e = 0; e < edges.size(); ++e)
    std::cout << "note " << edges[e].name << ": " << candidates[e]
              << " candidate orders timed at the step and the ramp, " << refused[e] << " refused, highest timed order "
              << least[e] << " to " << greatest[e] << "\n";
}

// The step delay and slew of the chosen PRIMA order of every sink on both
// edges. An edge without a chosen order, or a figure that is not a positive
// number, fails the run.
void printPrimaSinks(const parasitics::Net& net, const std::vector<EdgeSetup>& edges,
                     const std::vector<PrimaEdge>& results) {
  std::vector<const prima::Candidate*> chosen;
  for (std::size_t e = 0; e < edges.size(); ++e) {
    const PrimaEdge& result = results[e];
    const prima::Candidate* found = nullptr;
    for (const prima::Candidate& candidate : result.candidates)
      if (candidate.order == result.choice.order) found = &candidate;
    if (result.choice.order == 0 || !found)
      throw Failure("no PRIMA order was chosen on the " + edges[e].name + " edge");
    if (found->step.size() != net.sinks.size() || result.reduced.pins.size() != net.sinks.size())
      throw Failure("the " + edges[e].name + " edge gave " + std::to_string(found->step.size()) +
                    " sinks, the net has " + std::to_string(net.sinks.size()));
    chosen.push_back(found);
  }

  for (std::size_t s = 0; s < net.sinks.size(); ++s) {
    std::string line = "sink " + net.sinks[s].pin;
    for (std::size_t e = 0; e < edges.size(); ++e) {
      if (results[e].reduced.pins[s] != net.sinks[s].pin)
        throw Failure("sink " + std::to_string(s) + " is " + results[e].reduced.pins[s] + ", not " + net.sinks[s].pin);
      const delay::Timing& step = chosen[e]->step[s];
      for (double value : {step.delay, step.slew})
        if (!(value > 0) || !std::isfinite(value))
          throw Failure("sink " + net.sinks[s].pin + ", " + edges[e].name + " edge, order " +
                        std::to_string(chosen[e]->order) + ": step figure " + figure(value));
      line += " " + figure(step.delay) + " " + figure(step.slew);
    }
    std::cout << line << "\n";
  }

  for (std::size_t e = 0; e < edges.size(); ++e) {
    const PrimaEdge& result = results[e];
    int passive = 0, refused = 0;
    for (const prima::Candidate& candidate : result.candidates) {
      passive += candidate.passive;
      refused += !candidate.refused.empty();
    }
    char moment[32];
    std::snprintf(moment, sizeof moment, "%.2g", result.reduced.at(result.choice.order).moments.normwise);
    std::cout << "note " << edges[e].name << ": factor of G " << (result.moments.sharedFactor ? "shared" : "own")
              << ", order " << result.reduced.reached << " of " << result.reduced.asked << " reached, " << passive
              << " passive, " << refused << " refused, order " << result.choice.order << " chosen"
              << (result.choice.converged ? "" : " without convergence") << ", moment figure " << moment << "\n";
  }
}

[[noreturn]] void usage() {
  std::cerr << "usage: awe_bench [-method awe|prima] [-liberty FILE] SPEF\n";
  std::exit(2);
}

}  // namespace

int main(int argc, char** argv) {
  std::string liberty = std::string(WWD_SOURCE_DIR) + "/lib/tt/wuwiredelay_tt.lib";
  std::string spefPath;
  std::string method = "awe";
  for (int k = 1; k < argc; ++k) {
    std::string word = argv[k];
    if (word == "-liberty" && k + 1 < argc)
      liberty = argv[++k];
    else if (word == "-method" && k + 1 < argc)
      method = argv[++k];
    else if (word.empty() || word[0] == '-' || !spefPath.empty())
      usage();
    else
      spefPath = word;
  }
  if (spefPath.empty() || (method != "awe" && method != "prima")) usage();
  bool primaMethod = method == "prima";

  try {
    // LIBRARY
    parasitics::PinCapacitances library = parasitics::readPinCapacitances(liberty);
    liberty::Header header = liberty::readHeader(liberty);
    std::vector<EdgeSetup> edges;
    for (bool rising : {true, false})
      edges.push_back({rising ? parasitics::Edge::Rise : parasitics::Edge::Fall, rising ? "rise" : "fall",
                       delay::levels(header, rising),
                       header.rampTime(primaMethod ? prima::kSelectionSlew : awe::kSelectionSlew, rising)});

    // READ
    Clock::time_point start = Clock::now();
    parasitics::Spef spef = parasitics::readSpef(spefPath);
    Clock::time_point read = Clock::now();
    std::vector<parasitics::Net> nets = parasitics::buildNets(spef);
    Clock::time_point built = Clock::now();
    if (nets.size() != 1) throw Failure(spefPath + " holds " + std::to_string(nets.size()) + " nets, not one");
    std::cout << "read_spef_us " << figure(microseconds(start, read)) << "\n";
    std::cout << "build_us " << figure(microseconds(read, built)) << "\n";

    // REDUCTION
    std::vector<EdgeResult> results;
    std::vector<PrimaEdge> primaResults;
    Times times = primaMethod ? reducePrima(nets.front(), library, edges, primaResults)
                              : reduce(nets.front(), library, edges, results);
    std::cout << "stamp_us " << figure(times.stamp) << "\n";
    std::cout << "moments_us " << figure(times.moments) << "\n";
    std::cout << (primaMethod ? "reduce_us " : "fit_us ") << figure(times.fit) << "\n";
    std::cout << "timing_us " << figure(times.timing) << "\n";
    std::cout << method << "_us " << figure(times.total) << "\n";

    if (primaMethod)
      printPrimaSinks(nets.front(), edges, primaResults);
    else
      printSinks(nets.front(), edges, results);
    std::cout << "end\n";
  } catch (const std::exception& error) {
    std::cerr << "awe_bench: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
