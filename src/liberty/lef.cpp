#include "liberty/lef.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>

#include "util/reporter.hpp"

namespace wwd::liberty {

namespace {

double length(const std::string& token, const std::string& lefPath, const std::string& cell) {
  char* end = nullptr;
  double value = std::strtod(token.c_str(), &end);
  if (token.empty() || *end != '\0' || !std::isfinite(value) || value <= 0)
    report::error(1720, "{}, MACRO {}: bad SIZE value '{}'", lefPath, cell, token);
  return value;
}

}  // namespace

double cellArea(const std::string& lefPath, const std::string& cell) {
  std::ifstream in(lefPath);
  if (!in) report::error(1721, "cannot open LEF {}", lefPath);

  // LEF is whitespace separated, so the file is read word by word
  std::string word, previous;
  bool inMacro = false;
  for (; in >> word; previous = word) {
    if (!inMacro) {
      inMacro = previous == "MACRO" && word == cell;
      continue;
    }
    if (previous == "END" && word == cell) report::error(1722, "{}, MACRO {} has no SIZE", lefPath, cell);
    if (word == "SIZE") {
      std::string width, by, height, end;
      if (!(in >> width >> by >> height >> end) || by != "BY" || end != ";")
        report::error(1723, "{}, MACRO {}: SIZE is not 'W BY H ;'", lefPath, cell);
      return length(width, lefPath, cell) * length(height, lefPath, cell);
    }
  }
  if (inMacro) report::error(1724, "{}, MACRO {} has no SIZE before the end of the file", lefPath, cell);
  report::error(1725, "no MACRO {} in {}", cell, lefPath);
}

}  // namespace wwd::liberty
