#include <sys/wait.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "mna/mna.hpp"
#include "moments/moments.hpp"
#include "parasitics/loads.hpp"
#include "parasitics/net.hpp"
#include "parasitics/spef.hpp"
#include "util/reporter.hpp"

using namespace wwd;
using Clock = std::chrono::steady_clock;

namespace {

const int order = 16;
const double elmoreTolerance = 1e-12;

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

moments::NetMoments momentsOf(const parasitics::Net& net, const mna::System& system, moments::Factor factor) {
  moments::Options options;
  options.order = order;
  options.factor = factor;
  moments::NetMoments result = moments::compute(net, system, options);
  if (result.factor != factor || result.singular)
    throw Failure("net " + net.name + " did not take " + moments::factorName(factor) + " about s = 0");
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
  std::vector<double> momentsLuRise, momentsLuFall, momentsLdltRise, momentsLdltFall;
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
                  {"moments LDL', both edges", spread(sums(momentsLdltRise, momentsLdltFall))}};
  return figures;
}

// NGSPICE
struct SpiceFigures {
  std::string deck;
  Spread wall;
  Spread transient;  // ngspice's own transient analysis time
  int points = 0;
  int delays = 0;
};

std::string readText(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Failure("cannot read " + path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string shellQuoted(const std::string& text) {
  std::string result = "'";
  for (char c : text) result += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return result + "'";
}

// The deck reads tree.sp from the working folder, which is the folder of the
// SPEF, so ngspice simulates the very net that was timed above.
SpiceFigures runSpice(const std::string& deck, const std::string& folder, int runs, int sinks) {
  SpiceFigures figures;
  figures.deck = deck;
  std::string log = (std::filesystem::path(folder) / (std::filesystem::path(deck).stem().string() + ".log")).string();
  std::string command = "cd " + shellQuoted(folder) + " && ngspice -b " +
                        shellQuoted(std::filesystem::absolute(deck).string()) + " > " + shellQuoted(log) + " 2>&1";
  std::vector<double> wall, transient;
  for (int run = 0; run < runs; ++run) {
    Clock::time_point start = Clock::now();
    int status = std::system(command.c_str());
    wall.push_back(seconds(start));
    std::string output = readText(log);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
      throw Failure("ngspice on " + deck + " failed, see " + log);

    std::istringstream lines(output);
    std::string line;
    std::regex complaint("error|warning|failed", std::regex::icase);
    while (std::getline(lines, line))
      if (std::regex_search(line, complaint)) throw Failure("ngspice on " + deck + " reported: " + line);

    std::smatch match;
    if (!std::regex_search(output, match, std::regex(R"(Transient analysis time = (\S+))")))
      throw Failure("no transient analysis time in " + log);
    transient.push_back(std::stod(match[1]));
    if (!std::regex_search(output, match, std::regex(R"(Transient timepoints = (\d+))")))
      throw Failure("no transient timepoint count in " + log);
    figures.points = std::stoi(match[1]);

    // every sink must have crossed half the supply
    std::regex delay(R"(^ff(\d+) delay (\S+))", std::regex::multiline);
    figures.delays = 0;
    for (auto found = std::sregex_iterator(output.begin(), output.end(), delay); found != std::sregex_iterator();
         ++found) {
      char* end = nullptr;
      std::string value = (*found)[2];
      double time = std::strtod(value.c_str(), &end);
      if (*end != '\0' || !(time > 0)) throw Failure("delay of ff" + (*found)[1].str() + " is '" + value + "'");
      ++figures.delays;
    }
    if (figures.delays != sinks)
      throw Failure(deck + " measured " + std::to_string(figures.delays) + " delays for " + std::to_string(sinks) +
                    " sinks");
  }
  figures.wall = spread(wall);
  figures.transient = spread(transient);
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
  const std::vector<std::string> steps = {"read SPEF", "factor SparseLU", "factor LDL'", "moments SparseLU, both edges",
                                          "moments LDL', both edges"};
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

void printSpice(const std::vector<SpiceFigures>& runs, const NetFigures& net, int spiceRuns) {
  std::cout << "ngspice on " << net.spef << ", median, min and max of " << spiceRuns << " runs\n";
  std::cout << padded("deck", 24, true) << padded("points", 8) << padded("wall ms", 12) << padded("min", 10)
            << padded("max", 10) << padded("tran ms", 12) << padded("min", 10) << padded("max", 10) << "\n";
  for (const SpiceFigures& run : runs)
    std::cout << padded(std::filesystem::path(run.deck).filename().string(), 24, true)
              << padded(std::to_string(run.points), 8) << padded(fixed(run.wall.median * 1e3, 1), 12)
              << padded(fixed(run.wall.least * 1e3, 1), 10) << padded(fixed(run.wall.greatest * 1e3, 1), 10)
              << padded(fixed(run.transient.median * 1e3, 1), 12) << padded(fixed(run.transient.least * 1e3, 1), 10)
              << padded(fixed(run.transient.greatest * 1e3, 1), 10) << "\n";

  // Whole ngspice runs against the moments of the rise edge, alone and with
  // the reading and stamping that precede them.
  double front = net.time("read SPEF").median + net.time("connectivity pass").median + net.time("stamp, rise").median;
  std::cout << "\nratio of medians, ngspice over moments to order " << order << " of the rise edge\n";
  std::cout << padded("deck", 24, true) << padded("wall/LDL'", 12) << padded("wall/LU", 12) << padded("tran/LDL'", 12)
            << padded("tran/LU", 12) << padded("wall/all", 12) << "\n";
  double ldlt = net.time("moments LDL', rise").median;
  double lu = net.time("moments SparseLU, rise").median;
  for (const SpiceFigures& run : runs)
    std::cout << padded(std::filesystem::path(run.deck).filename().string(), 24, true)
              << padded(fixed(run.wall.median / ldlt, 0), 12) << padded(fixed(run.wall.median / lu, 0), 12)
              << padded(fixed(run.transient.median / ldlt, 0), 12) << padded(fixed(run.transient.median / lu, 0), 12)
              << padded(fixed(run.wall.median / (front + ldlt), 1), 12) << "\n";
  std::cout << "wall/all takes read SPEF, connectivity pass, stamp and LDL' moments of the rise edge\n\n";
}

[[noreturn]] void usage() {
  std::cerr << "usage: moments_bench [-repeats R] [-liberty FILE] [-ngspice DECK]... [-spice-runs N] SPEF...\n";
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
  std::vector<std::string> decks, spefs;
  for (int k = 1; k < argc; ++k) {
    std::string word = argv[k];
    bool valued = word == "-repeats" || word == "-liberty" || word == "-ngspice" || word == "-spice-runs";
    if (valued && k + 1 >= argc) usage();
    if (word == "-repeats")
      repeats = count(argv[++k]);
    else if (word == "-spice-runs")
      spiceRuns = count(argv[++k]);
    else if (word == "-liberty")
      liberty = argv[++k];
    else if (word == "-ngspice")
      decks.push_back(argv[++k]);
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

    if (!decks.empty()) {
      std::string folder = std::filesystem::absolute(spefs.front()).parent_path().string();
      std::vector<SpiceFigures> runs;
      for (const std::string& deck : decks) runs.push_back(runSpice(deck, folder, spiceRuns, nets.front().sinks));
      printSpice(runs, nets.front(), spiceRuns);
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
