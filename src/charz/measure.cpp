#include "charz/measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "util/reporter.hpp"

namespace wwd::charz {

std::size_t slowestState(const std::vector<double>& values) {
  if (values.empty()) report::error(1390, "no side state to pick from");
  std::size_t slowest = 0;
  for (std::size_t k = 0; k < values.size(); ++k) {
    if (!std::isfinite(values[k])) report::error(1391, "side state value is not finite");
    if (values[k] > values[slowest]) slowest = k;
  }
  return slowest;
}

void checkLevels(const DeckSetup& setup, const Block& block, const spice::RunResult& result,
                 std::size_t b, std::size_t j, const std::string& where) {
  const Sequence& sequence = block.sequences.at(j);
  for (std::size_t n = 0; n < sequence.checks.size(); ++n) {
    const LevelCheck& check = sequence.checks[n];
    double level = result.values.at(printedName("level_" + std::to_string(n), b, j)).front();
    bool good = check.high ? level > 0.9 * setup.vdd : level < 0.1 * setup.vdd;
    if (!good)
      report::error(1392, "{}: {} is {} V at {} s, expected {}", where, check.pin, formatted("%.3f", level),
                    formatted("%.4g", check.time), check.high ? "high" : "low");
  }
}

std::string formatted(const char* format, double value) {
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

// DECK RUNNER

std::vector<spice::RunResult> DeckRunner::run(const std::vector<spice::RunRequest>& requests) {
  std::vector<spice::RunResult> results;
  if (replay_) {
    for (const spice::RunRequest& request : requests) {
      spice::RunResult result;
      result.name = request.name;
      result.key = runner_.cacheKey(request);
      results.push_back(result);
    }
  } else {
    results = runner_.run(requests);
  }
  std::lock_guard<std::mutex> lock(mutex_);
  for (const spice::RunResult& result : results) decks_.push_back({result.name, result.key});
  return results;
}

std::vector<DeckRecord> DeckRunner::decks() const {
  std::lock_guard<std::mutex> lock(mutex_);
  std::vector<DeckRecord> sorted = decks_;
  std::sort(sorted.begin(), sorted.end(),
            [](const DeckRecord& a, const DeckRecord& b) { return a.name < b.name; });
  return sorted;
}

}  // namespace wwd::charz
