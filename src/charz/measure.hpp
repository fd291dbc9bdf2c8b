#pragma once

#include <mutex>
#include <string>
#include <vector>

#include "charz/decks.hpp"
#include "charz/report.hpp"
#include "spice/runner.hpp"

namespace wwd::charz {

// Sends decks to the runner, or in a replay only keys them, and keeps the
// cache key of every deck.
class DeckRunner {
 public:
  explicit DeckRunner(spice::Runner& runner, bool replay = false) : runner_(runner), replay_(replay) {}

  // in a replay the results hold no values
  std::vector<spice::RunResult> run(const std::vector<spice::RunRequest>& requests);
  bool replaying() const { return replay_; }
  std::vector<DeckRecord> decks() const;

 private:
  spice::Runner& runner_;
  bool replay_;
  mutable std::mutex mutex_;
  std::vector<DeckRecord> decks_;
};

// Every level check of point j of block b; a level on the wrong side of 10% or
// 90% of the supply is an error naming where
void checkLevels(const DeckSetup& setup, const Block& block, const spice::RunResult& result, std::size_t b,
                 std::size_t j, const std::string& where);

// index of the largest value: the side state a delay, transition or energy
// table takes at one point
std::size_t slowestState(const std::vector<double>& values);

// one number as printf writes it with format
std::string formatted(const char* format, double value);

}  // namespace wwd::charz
