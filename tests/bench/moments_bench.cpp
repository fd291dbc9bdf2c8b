#include <sys/resource.h>
#include <sys/wait.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <numeric>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/header.hpp"
#include "mna/mna.hpp"
#include "moments/moments.hpp"
#include "parasitics/loads.hpp"
#include "parasitics/net.hpp"
#include "parasitics/spef.hpp"
#include "spice/netdeck.hpp"
#include "spice/runner.hpp"
#include "util/files.hpp"
#include "util/reporter.hpp"

using namespace wwd;
using Clock = std::chrono::steady_clock;
namespace fs = std::filesystem;

namespace {

const int order = 16;
const double elmoreTolerance = 1e-12;
const std::vector<double> referenceSlews = {0, 300e-12};  // Liberty slews, 0 the step

struct Failure : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Spread {
  double median = 0;  // seconds
  double least = 0;
  double greatest = 0;
};

Spread spread(std::vector<double> samples) {
  if (samples.empty()) throw Failure("no samples to take a median of");
  std::sort(samples.begin(), samples.end());
  std::size_t middle = samples.size() / 2;
  double median = samples.size() % 2 ? samples[middle] : (samples[middle - 1] + samples[middle]) / 2;
  return {median, samples.front(), samples.back()};
}

double seconds(Clock::time_point start) { return std::chrono::duration<double>(Clock::now() - start).count(); }

template <typename Work>
std::vector<double> timed(int repeats, Work work) {
  std::vector<double> samples;
  for (int k = 0; k < repeats; ++k) {
    Clock::time_point start = Clock::now();
    work();
    samples.push_back(seconds(start));
  }
  return samples;
}

std::vector<double> sums(const std::vector<double>& first, const std::vector<double>& second) {
  std::vector<double> total(first.size());
  for (std::size_t k = 0; k < first.size(); ++k) total[k] = first[k] + second[k];
  return total;
}

std::string fixed(double value, int places) {
  std::ostringstream out;
  out.setf(std::ios::fixed);
  out.precision(places);
  out << value;
  return out.str();
}

std::string padded(const std::string& text, std::size_t width, bool left = false) {
  if (text.size() >= width) return text;
  std::string fill(width - text.size(), ' ');
  return left ? text + fill : fill + text;
}

// RESULTS
struct Row {
  std::string step;
  Spread time;
};

struct NetFigures {
  std::string spef;
  int nodes = 0;
  int unknowns = 0;
  int sinks = 0;
  std::vector<Row> rows;
  double worstElmore = 0;  // largest relative difference of the two factors
  double worstLu = 0;      // against the tree sum
  double worstLdlt = 0;
  double leastElmore = 0;  // seconds, rise, LDL'
  double greatestElmore = 0;

  const Spread& time(const std::string& step) const {
    for (const Row& row : rows)
      if (row.step == step) return row.time;
    throw Failure("no timing of step " + step);
  }
};

moments::NetMoments momentsOf(const parasitics::Net& net, const mna::System& system, moments::Factor factor,
                              const moments::Expansion* shared = nullptr) {
  moments::Options options;
  options.order = order;
  options.factor = factor;
  moments::NetMoments result = moments::compute(net, system, options, shared);
  if (result.factor != factor || result.singular || result.sharedFactor != (shared != nullptr))
    throw Failure("net " + net.name + " did not take " + (shared ? "the shared " : "") + moments::factorName(factor) +
                  " about s = 0");
  return result;
}

double worstDifference(const moments::NetMoments& lu, const moments::NetMoments& ldlt) {
  if (lu.sinks.size() != ldlt.sinks.size()) throw Failure("the two factors give different sink counts");
  double worst = 0;
  for (std::size_t k = 0; k < lu.sinks.size(); ++k) {
    double reference = lu.sinks[k].elmore();
    double difference = std::abs(ldlt.sinks[k].elmore() - reference);
    if (!(reference > 0) || !std::isfinite(difference))
      throw Failure("Elmore of sink " + lu.sinks[k].pin + " is not a positive number");
    worst = std::max(worst, difference / reference);
  }
  return worst;
}

// Elmore of every sink as the path sum of resistance times downstream
// capacitance, accumulated in long double to serve as the reference of both
// factors
std::vector<long double> treeSums(const parasitics::Net& net, const mna::System& system) {
  const int n = net.nodes();
  std::vector<std::vector<std::pair<int, double>>> links(n);
  for (const parasitics::Branch& branch : net.resistors) {
    links[branch.from].push_back({branch.to, branch.ohms});
    links[branch.to].push_back({branch.from, branch.ohms});
  }
  std::vector<int> parent(n, -1), visit{0};
  std::vector<double> upstream(n, 0.0);
  std::vector<char> seen(n, 0);
  seen[0] = 1;
  for (std::size_t k = 0; k < visit.size(); ++k)
    for (auto [other, ohms] : links[visit[k]])
      if (!seen[other]) {
        seen[other] = 1;
        parent[other] = visit[k];
        upstream[other] = ohms;
        visit.push_back(other);
      }
  if (static_cast<int>(visit.size()) != n) throw Failure("net " + net.name + " is not connected through resistors");

  std::vector<long double> below(n);
  for (int node = 0; node < n; ++node) below[node] = system.C.coeff(node, node);
  for (auto node = visit.rbegin(); node != visit.rend(); ++node)
    if (parent[*node] >= 0) below[parent[*node]] += below[*node];
  std::vector<long double> delay(n, 0.0L);
  for (int node : visit)
    if (parent[node] >= 0) delay[node] = delay[parent[node]] + upstream[node] * below[node];
  std::vector<long double> sums;
  for (const parasitics::Sink& sink : net.sinks) sums.push_back(delay[sink.node]);
  return sums;
}

double worstAgainst(const moments::NetMoments& result, const std::vector<long double>& sums) {
  double worst = 0;
  for (std::size_t k = 0; k < sums.size(); ++k)
    worst = std::max(worst, static_cast<double>(std::abs((result.sinks[k].elmore() - sums[k]) / sums[k])));
  return worst;
}

NetFigures measure(const std::string& spefPath, const parasitics::PinCapacitances& library, int repeats) {
  NetFigures figures;
  figures.spef = spefPath;

  // READ AND STAMP
  parasitics::Spef spef;
  std::vector<double> read = timed(repeats, [&] { spef = parasitics::readSpef(spefPath); });
  std::vector<parasitics::Net> nets;
  std::vector<double> build = timed(repeats, [&] { nets = parasitics::buildNets(spef); });
  if (nets.size() != 1) throw Failure(spefPath + " holds " + std::to_string(nets.size()) + " nets, not one");
  const parasitics::Net& net = nets.front();
  if (net.mesh || net.singular()) throw Failure("net " + net.name + " is not a plain RC tree");

  mna::System rise, fall;
  std::vector<double> stampRise =
      timed(repeats, [&] { rise = mna::stamp(net, parasitics::sinkLoads(net, parasitics::Edge::Rise, &library)); });
  std::vector<double> stampFall =
      timed(repeats, [&] { fall = mna::stamp(net, parasitics::sinkLoads(net, parasitics::Edge::Fall, &library)); });
  figures.nodes = net.nodes();
  figures.unknowns = rise.nodes + 1;
  figures.sinks = static_cast<int>(net.sinks.size());

  // FACTORS
  // G alone is factored about s = 0, so the loads of the edge do not enter.
  std::vector<double> factorLu =
      timed(repeats, [&] { moments::Expansion expansion(rise.G, rise.C, 0, moments::Factor::SparseLU, net.name); });
  std::vector<double> factorLdlt =
      timed(repeats, [&] { moments::Expansion expansion(rise.G, rise.C, 0, moments::Factor::LDLT, net.name); });

  // SOLVES
  // the recursion of the moments on one factor, with its products by C
  Eigen::VectorXd driven = Eigen::VectorXd(rise.B);
  auto solves = [&](moments::Factor factor) {
    moments::Expansion expansion(rise.G, rise.C, 0, factor, net.name);
    return timed(repeats, [&] {
      Eigen::VectorXd x = expansion.solve(driven);
      for (int k = 1; k <= order; ++k) x = -expansion.solve(rise.C * x);
    });
  };
  std::vector<double> solvesLu = solves(moments::Factor::SparseLU);
  std::vector<double> solvesLdlt = solves(moments::Factor::LDLT);
  std::vector<double> meshMarking = timed(repeats, [&] { moments::sinksOnMesh(net); });

  // MOMENTS
  moments::NetMoments luRise, luFall, ldltRise, ldltFall;
  std::vector<double> momentsLuRise, momentsLuFall, momentsLdltRise, momentsLdltFall, momentsShared;
  for (int k = 0; k < repeats; ++k) {
    Clock::time_point start = Clock::now();
    luRise = momentsOf(net, rise, moments::Factor::SparseLU);
    momentsLuRise.push_back(seconds(start));
    start = Clock::now();
    luFall = momentsOf(net, fall, moments::Factor::SparseLU);
    momentsLuFall.push_back(seconds(start));
    start = Clock::now();
    ldltRise = momentsOf(net, rise, moments::Factor::LDLT);
    momentsLdltRise.push_back(seconds(start));
    start = Clock::now();
    ldltFall = momentsOf(net, fall, moments::Factor::LDLT);
    momentsLdltFall.push_back(seconds(start));

    // one LDL' factor of G for both edges
    start = Clock::now();
    moments::Expansion shared(rise.G, rise.C, 0, moments::Factor::LDLT, net.name);
    momentsOf(net, rise, moments::Factor::LDLT, &shared);
    momentsOf(net, fall, moments::Factor::LDLT, &shared);
    momentsShared.push_back(seconds(start));
  }

  figures.worstElmore = std::max(worstDifference(luRise, ldltRise), worstDifference(luFall, ldltFall));
  std::vector<long double> sumsRise = treeSums(net, rise), sumsFall = treeSums(net, fall);
  figures.worstLu = std::max(worstAgainst(luRise, sumsRise), worstAgainst(luFall, sumsFall));
  figures.worstLdlt = std::max(worstAgainst(ldltRise, sumsRise), worstAgainst(ldltFall, sumsFall));
  figures.leastElmore = figures.greatestElmore = ldltRise.sinks.front().elmore();
  for (const moments::SinkMoments& sink : ldltRise.sinks) {
    figures.leastElmore = std::min(figures.leastElmore, sink.elmore());
    figures.greatestElmore = std::max(figures.greatestElmore, sink.elmore());
  }

  figures.rows = {{"read SPEF", spread(read)},
                  {"connectivity pass", spread(build)},
                  {"stamp, rise", spread(stampRise)},
                  {"stamp, both edges", spread(sums(stampRise, stampFall))},
                  {"factor SparseLU", spread(factorLu)},
                  {"factor LDL'", spread(factorLdlt)},
                  {"solves SparseLU", spread(solvesLu)},
                  {"solves LDL'", spread(solvesLdlt)},
                  {"mesh marking", spread(meshMarking)},
                  {"moments SparseLU, rise", spread(momentsLuRise)},
                  {"moments LDL', rise", spread(momentsLdltRise)},
                  {"moments SparseLU, both edges", spread(sums(momentsLuRise, momentsLuFall))},
                  {"moments LDL', both edges", spread(sums(momentsLdltRise, momentsLdltFall))},
                  {"moments LDL', one factor", spread(momentsShared)}};
  return figures;
}

// NGSPICE
struct SpiceFigures {
  Spread wall;
  Spread cpu;  // user and system time of the ngspice process
  std::vector<spice::SlewWindow> windows;
  double leastStepDelay = 0;  // seconds, rise, slew 0
  double greatestStepDelay = 0;
};

double childSeconds() {
  rusage usage{};
  getrusage(RUSAGE_CHILDREN, &usage);
  return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec) * 1e-6;
}

std::string shellQuoted(const std::string& text) {
  std::string result = "'";
  for (char c : text) result += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return result + "'";
}

// The project's reference deck of the net from tree.sp beside the SPEF, with
// the Liberty loads of the moments on both edges. The run folder is set up as
// spice::Runner does it, but ngspice is started here because the runner's
// cache would answer every run after the first.
SpiceFigures runReference(const std::string& spefPath, const parasitics::Net& net, const std::string& liberty,
                          const std::vector<double>& riseLoads, const std::vector<double>& fallLoads, int runs) {
  fs::path folder = fs::absolute(spefPath).parent_path();
  spice::NetReferenceSetup setup;
  setup.name = "bench_" + folder.filename().string();
  setup.netlist = folder / "tree.sp";
  setup.subcircuit = net.name;
  setup.driverPin = net.driverPin;
  for (const parasitics::Sink& sink : net.sinks) setup.sinkPins.push_back(sink.pin);
  setup.riseLoads = riseLoads;
  setup.fallLoads = fallLoads;
  setup.slews = referenceSlews;
  setup.thresholds = liberty::readHeader(liberty);
  setup.couplingFactor = net.couplingFactor;
  spice::RunRequest request = spice::netReferenceRequest(setup);

  fs::path runFolder = folder / "reference";
  fs::remove_all(runFolder);
  fs::create_directories(runFolder);
  util::writeFileAtomically((runFolder / "deck.sp").string(), request.deck);
  util::writeFileAtomically((runFolder / ".spiceinit").string(), "set num_threads=1\n");
  std::string log = (runFolder / "run.log").string();
  std::string command = "cd " + shellQuoted(runFolder.string()) + " && ngspice -b deck.sp > run.log 2>&1 < /dev/null";

  SpiceFigures figures;
  std::vector<double> wall, cpu;
  for (int run = 0; run < runs; ++run) {
    double cpuBefore = childSeconds();
    Clock::time_point start = Clock::now();
    int status = std::system(command.c_str());
    wall.push_back(seconds(start));
    cpu.push_back(childSeconds() - cpuBefore);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
      throw Failure("ngspice on " + (runFolder / "deck.sp").string() + " failed, see " + log);

    // every figure of every sink and slew, as the project reads them
    spice::NetReference reference =
        spice::parseNetReference(setup, spice::parseOutput(request, util::readFile(log, "ngspice log")));
    if (reference.sinks.size() != net.sinks.size()) throw Failure("the reference run lost sinks");
    figures.leastStepDelay = figures.greatestStepDelay = reference.sinks.front().riseDelay.at(0);
    for (const spice::SinkReference& sink : reference.sinks) {
      figures.leastStepDelay = std::min(figures.leastStepDelay, sink.riseDelay.at(0));
      figures.greatestStepDelay = std::max(figures.greatestStepDelay, sink.riseDelay.at(0));
    }
  }
  figures.wall = spread(wall);
  figures.cpu = spread(cpu);
  // the deck's own windows, for the stop times printed
  spice::NetSubcircuit subcircuit = spice::readNetSubcircuit(setup.netlist, setup.subcircuit, setup.couplingFactor);
  figures.windows = spice::slewWindows(setup, spice::timeConstantBound(setup, subcircuit));
  return figures;
}

// REPORT
std::string scientific(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.2g", value);
  return text;
}

std::string milliseconds(double value) { return fixed(value * 1e3, 3); }

void printNet(const NetFigures& figures) {
  std::cout << figures.spef << ": " << figures.nodes << " nodes, " << figures.unknowns << " unknowns, " << figures.sinks
            << " sinks\n";
  std::cout << padded("step", 30, true) << padded("median ms", 12) << padded("min ms", 12) << padded("max ms", 12)
            << "\n";
  for (const Row& row : figures.rows)
    std::cout << padded(row.step, 30, true) << padded(milliseconds(row.time.median), 12)
              << padded(milliseconds(row.time.least), 12) << padded(milliseconds(row.time.greatest), 12) << "\n";
  std::cout << "Elmore, rise, LDL': " << fixed(figures.leastElmore * 1e12, 3) << " to "
            << fixed(figures.greatestElmore * 1e12, 3) << " ps\n";
  std::cout << "Elmore, both edges, worst relative difference: LDL' against SparseLU "
            << scientific(figures.worstElmore) << " (limit 1e-12), SparseLU against tree sum "
            << scientific(figures.worstLu) << ", LDL' against tree sum " << scientific(figures.worstLdlt) << "\n\n";
}

void printGrowth(const std::vector<NetFigures>& nets) {
  const std::vector<std::string> steps = {"read SPEF",
                                          "factor SparseLU",
                                          "factor LDL'",
                                          "moments SparseLU, both edges",
                                          "moments LDL', both edges",
                                          "moments LDL', one factor"};
  std::cout << "growth with nodes, median us per 1000 nodes\n" << padded("step", 30, true);
  for (const NetFigures& net : nets) std::cout << padded(std::to_string(net.nodes), 12);
  std::cout << "\n";
  for (const std::string& step : steps) {
    std::cout << padded(step, 30, true);
    for (const NetFigures& net : nets)
      std::cout << padded(fixed(net.time(step).median * 1e6 / (net.nodes / 1000.0), 1), 12);
    std::cout << "\n";
  }
  std::cout << "\n";
}

void printSpice(const SpiceFigures& run, const NetFigures& net, int spiceRuns) {
  std::cout << "ngspice, reference deck of decks/ref on " << net.spef << ", rise and fall copies\n";
  std::cout << padded("slew ps", 10) << padded("ramp ps", 10) << padded("stop ns", 10) << padded("max step ps", 14)
            << "\n";
  for (const spice::SlewWindow& window : run.windows)
    std::cout << padded(fixed(window.slew * 1e12, 0), 10) << padded(fixed(window.riseRamp * 1e12, 3), 10)
              << padded(fixed(window.stop * 1e9, 1), 10) << padded(fixed(window.maxStep * 1e12, 1), 14) << "\n";
  std::cout << "50% delay of the step, rise: " << fixed(run.leastStepDelay * 1e12, 3) << " to "
            << fixed(run.greatestStepDelay * 1e12, 3) << " ps\n";
  std::cout << padded("median, min and max of " + std::to_string(spiceRuns) + " runs", 30, true)
            << padded("median ms", 12) << padded("min ms", 12) << padded("max ms", 12) << "\n";
  for (const auto& [name, time] : {std::pair<std::string, Spread>{"ngspice wall", run.wall}, {"ngspice cpu", run.cpu}})
    std::cout << padded(name, 30, true) << padded(fixed(time.median * 1e3, 1), 12)
              << padded(fixed(time.least * 1e3, 1), 12) << padded(fixed(time.greatest * 1e3, 1), 12) << "\n";

  // One ngspice run covers both edges, so it is set against the moments of
  // both edges, alone and with the reading and stamping that precede them.
  double ldlt = net.time("moments LDL', both edges").median;
  double lu = net.time("moments SparseLU, both edges").median;
  double front =
      net.time("read SPEF").median + net.time("connectivity pass").median + net.time("stamp, both edges").median;
  std::cout << "\nratio of medians, ngspice wall over moments to order " << order << " of both edges\n";
  std::cout << padded("over LDL' moments", 30, true) << padded(fixed(run.wall.median / ldlt, 0), 12) << "\n";
  std::cout << padded("over SparseLU moments", 30, true) << padded(fixed(run.wall.median / lu, 0), 12) << "\n";
  std::cout << padded("over read, stamp, LDL' moments", 30, true)
            << padded(fixed(run.wall.median / (front + ldlt), 0), 12) << "\n\n";
}

[[noreturn]] void usage() {
  std::cerr << "usage: moments_bench [-repeats R] [-liberty FILE] [-ngspice] [-spice-runs N] SPEF...\n";
  std::exit(2);
}

int count(const std::string& text) {
  char* end = nullptr;
  long value = std::strtol(text.c_str(), &end, 10);
  if (text.empty() || *end != '\0' || value < 1 || value > 100000) usage();
  return static_cast<int>(value);
}

}  // namespace

int main(int argc, char** argv) {
  int repeats = 21;
  int spiceRuns = 3;
  std::string liberty = std::string(WWD_SOURCE_DIR) + "/lib/tt/wuwiredelay_tt.lib";
  bool reference = false;
  std::vector<std::string> spefs;
  for (int k = 1; k < argc; ++k) {
    std::string word = argv[k];
    bool valued = word == "-repeats" || word == "-liberty" || word == "-spice-runs";
    if (valued && k + 1 >= argc) usage();
    if (word == "-repeats")
      repeats = count(argv[++k]);
    else if (word == "-spice-runs")
      spiceRuns = count(argv[++k]);
    else if (word == "-liberty")
      liberty = argv[++k];
    else if (word == "-ngspice")
      reference = true;
    else if (!word.empty() && word[0] == '-')
      usage();
    else
      spefs.push_back(word);
  }
  if (spefs.empty()) usage();

  try {
    parasitics::PinCapacitances library = parasitics::readPinCapacitances(liberty);
    std::cout << "moments to order " << order << ", median, min and max of " << repeats << " repeats\n\n";

    std::vector<NetFigures> nets;
    std::vector<std::string> disagreeing;
    for (const std::string& spef : spefs) {
      nets.push_back(measure(spef, library, repeats));
      printNet(nets.back());
      if (!(nets.back().worstElmore <= elmoreTolerance)) disagreeing.push_back(spef);
    }
    if (nets.size() > 1) printGrowth(nets);

    if (reference) {
      std::vector<parasitics::Net> read = parasitics::buildNets(parasitics::readSpef(spefs.front()));
      const parasitics::Net& net = read.at(0);
      SpiceFigures run =
          runReference(spefs.front(), net, liberty, parasitics::sinkLoads(net, parasitics::Edge::Rise, &library),
                       parasitics::sinkLoads(net, parasitics::Edge::Fall, &library), spiceRuns);
      printSpice(run, nets.front(), spiceRuns);
    }

    for (const std::string& spef : disagreeing)
      std::cerr << "moments_bench: LDL' and SparseLU differ in Elmore by more than 1e-12 relative on " << spef << "\n";
    if (!disagreeing.empty()) return 1;
  } catch (const std::exception& error) {
    std::cerr << "moments_bench: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
