#include "check/library.hpp"

#include <regex>
#include <set>
#include <stdexcept>

#include "spice/cache.hpp"
#include "util/files.hpp"

namespace wwd::check {

namespace {

using util::readFile;

}  // namespace

std::map<std::string, std::string> libertyCells(const std::string& path) {
  std::string text = readFile(path);
  static const std::regex opening(R"re(\bcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{)re");
  std::map<std::string, std::string> cells;
  for (auto match = std::sregex_iterator(text.begin(), text.end(), opening); match != std::sregex_iterator();
       ++match) {
    std::size_t start = std::size_t(match->position(0));
    std::size_t position = start + std::size_t(match->length(0));
    int depth = 1;
    for (; position < text.size() && depth > 0; ++position) {
      if (text[position] == '{') ++depth;
      if (text[position] == '}') --depth;
    }
    if (depth != 0) throw std::runtime_error(path + ": cell " + (*match)[1].str() + " is not closed");
    if (!cells.emplace((*match)[1].str(), text.substr(start, position - start)).second)
      throw std::runtime_error(path + ": cell " + (*match)[1].str() + " is written twice");
  }
  if (cells.empty()) throw std::runtime_error(path + ": no cell");
  return cells;
}

GateResult checkLibrary(const LibraryFiles& files, charz::CharzOptions options) {
  charz::Report report = charz::readReport(files.report);
  GateResult result;
  result.passed = true;
  auto fail = [&result](const std::string& line) {
    result.passed = false;
    result.lines.push_back("FAIL " + line);
  };

  // HASH
  std::string hash = spice::sha256Hex(util::readFile(files.liberty, "Liberty file"));
  if (hash != report.libertySha256)
    fail(files.liberty + " has SHA-256 " + hash + ", its report records " + report.libertySha256);
  else
    result.lines.push_back("ok SHA-256 of " + files.liberty + " matches its report");

  // VERDICTS
  GateResult verdicts = unseenGate(report, files.liberty, files.pending);
  for (const std::string& line : verdicts.lines) result.lines.push_back(line);
  if (!verdicts.passed) fail("unseen-point verdicts of " + files.liberty);

  // DECKS FILLED AGAIN
  options.corner = report.corner;
  options.cells = report.cells;
  options.replay = true;
  options.replayInsertions = report.insertions;
  charz::CharzResult replayed = charz::characterise(options);
  std::map<std::string, std::string> recorded, filled;
  for (const charz::DeckRecord& deck : report.decks) recorded[deck.name] = deck.key;
  for (const charz::DeckRecord& deck : replayed.decks) filled[deck.name] = deck.key;
  int differing = 0;
  for (const auto& [name, key] : recorded) {
    auto found = filled.find(name);
    if (found == filled.end()) {
      fail("deck " + name + " of the report is not made by the current decks");
      ++differing;
    } else if (found->second != key) {
      fail("deck " + name + " now has key " + found->second + ", the report records " + key);
      ++differing;
    }
  }
  for (const auto& [name, key] : filled)
    if (!recorded.count(name)) {
      fail("deck " + name + " is made by the current decks but missing from the report");
      ++differing;
    }
  if (differing == 0)
    result.lines.push_back("ok " + std::to_string(recorded.size()) + " decks filled again with their recorded keys");

  // SAMPLE CELLS
  if (!files.sample.empty()) {
    std::map<std::string, std::string> sample = libertyCells(files.sample);
    std::map<std::string, std::string> full = libertyCells(files.liberty);
    for (const auto& [name, text] : sample) {
      auto found = full.find(name);
      if (found == full.end())
        fail("sample cell " + name + " is not in " + files.liberty);
      else if (found->second != text)
        fail("sample cell " + name + " differs from its entry in " + files.liberty);
      else
        result.lines.push_back("ok sample cell " + name + " equals its entry in " + files.liberty);
    }
  }
  return result;
}

}  // namespace wwd::check
