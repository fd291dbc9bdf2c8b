#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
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
  mna::System system;
  moments::NetMoments moments;
  std::vector<awe::SinkAwe> fits;
  std::vector<std::vector<awe::Candidate>> candidates;  // per sink
};

struct Times {
  double stamp = 0;  // microseconds, both edges
  double moments = 0;
  double fit = 0;
  double timing = 0;
  double total = 0;
};

// One pass from the built net to the delay and slew of every sink on both
// edges, each step over both edges before the next.
Times reduce(const parasitics::Net& net, const parasitics::PinCapacitances& library,
             const std::vector<EdgeSetup>& edges, std::vector<EdgeResult>& results) {
  Times times;
  results.assign(edges.size(), {});
  moments::Options options;
  options.order = 2 * awe::kHighestOrder - 1;

  Clock::time_point start = Clock::now();
  for (std::size_t e = 0; e < edges.size(); ++e)
    results[e].system = mna::stamp(net, parasitics::sinkLoads(net, edges[e].edge, &library));
  Clock::time_point stamped = Clock::now();

  for (EdgeResult& result : results) result.moments = moments::compute(net, result.system, options);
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

[[noreturn]] void usage() {
  std::cerr << "usage: awe_bench [-liberty FILE] SPEF\n";
  std::exit(2);
}

}  // namespace

int main(int argc, char** argv) {
  std::string liberty = std::string(WWD_SOURCE_DIR) + "/lib/tt/wuwiredelay_tt.lib";
  std::string spefPath;
  for (int k = 1; k < argc; ++k) {
    std::string word = argv[k];
    if (word == "-liberty" && k + 1 < argc)
      liberty = argv[++k];
    else if (word.empty() || word[0] == '-' || !spefPath.empty())
      usage();
    else
      spefPath = word;
  }
  if (spefPath.empty()) usage();

  try {
    // LIBRARY
    parasitics::PinCapacitances library = parasitics::readPinCapacitances(liberty);
    liberty::Header header = liberty::readHeader(liberty);
    std::vector<EdgeSetup> edges;
    for (bool rising : {true, false})
      edges.push_back({rising ? parasitics::Edge::Rise : parasitics::Edge::Fall, rising ? "rise" : "fall",
                       delay::levels(header, rising), header.rampTime(awe::kSelectionSlew, rising)});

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
    Times times = reduce(nets.front(), library, edges, results);
    std::cout << "stamp_us " << figure(times.stamp) << "\n";
    std::cout << "moments_us " << figure(times.moments) << "\n";
    std::cout << "fit_us " << figure(times.fit) << "\n";
    std::cout << "timing_us " << figure(times.timing) << "\n";
    std::cout << "awe_us " << figure(times.total) << "\n";

    printSinks(nets.front(), edges, results);
    std::cout << "end\n";
  } catch (const std::exception& error) {
    std::cerr << "awe_bench: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
