#include "liberty/lef.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <stdexcept>

namespace wwd::liberty {

namespace {

double length(const std::string& token, const std::string& where) {
  char* end = nullptr;
  double value = std::strtod(token.c_str(), &end);
  if (token.empty() || *end != '\0' || !std::isfinite(value) || value <= 0)
    throw std::runtime_error(where + ": bad SIZE value '" + token + "'");
  return value;
}

}  // namespace

double cellArea(const std::string& lefPath, const std::string& cell) {
  std::ifstream in(lefPath);
  if (!in) throw std::runtime_error("cannot open LEF " + lefPath);

  // LEF is whitespace separated, so the file is read word by word
  std::string word, previous;
  bool inMacro = false;
  for (; in >> word; previous = word) {
    if (!inMacro) {
      inMacro = previous == "MACRO" && word == cell;
      continue;
    }
    std::string where = lefPath + ", MACRO " + cell;
    if (previous == "END" && word == cell) throw std::runtime_error(where + " has no SIZE");
    if (word == "SIZE") {
      std::string width, by, height, end;
      if (!(in >> width >> by >> height >> end) || by != "BY" || end != ";")
        throw std::runtime_error(where + ": SIZE is not 'W BY H ;'");
      return length(width, where) * length(height, where);
    }
  }
  if (inMacro) throw std::runtime_error(lefPath + ", MACRO " + cell + " has no SIZE");
  throw std::runtime_error("no MACRO " + cell + " in " + lefPath);
}

}  // namespace wwd::liberty
