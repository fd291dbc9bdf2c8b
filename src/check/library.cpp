#include "check/library.hpp"

#include <set>
#include <stdexcept>

#include "liberty/reader.hpp"
#include "spice/cache.hpp"
#include "util/files.hpp"

namespace wwd::check {

std::map<std::string, std::string> libertyCells(const std::string& path) {
  std::string text = util::readFile(path, "Liberty file");
  liberty::Group library = liberty::parseLiberty(text, path);
  std::map<std::string, std::string> cells;
  for (const liberty::Group* cell : library.requiredChildren("cell")) {
    // a cell given twice fails the lookup
    const liberty::Group& only = library.child("cell", cell->firstArgument());
    cells[cell->firstArgument()] = text.substr(only.begin, only.end - only.begin);
  }
  return cells;
}

CheckResult checkLibrary(const LibraryFiles& files, charz::CharzOptions options) {
  charz::Report report = charz::readReport(files.report);
  CheckResult result;
  result.passed = true;
  auto fail = [&result](const std::string& line) {
    result.passed = false;
    result.lines.push_back("FAIL " + line);
  };

  // HASH
  CheckResult hash = checkRecordedLibrary(report, files.liberty);
  result.passed = hash.passed;
  result.lines = hash.lines;

  // VERDICTS
  CheckResult verdicts = checkInterpolation(report, files.liberty, files.pending);
  for (const std::string& line : verdicts.lines) result.lines.push_back(line);
  if (!verdicts.passed) fail("interpolation verdicts of " + files.liberty);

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
