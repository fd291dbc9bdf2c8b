#include "liberty/header.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <stdexcept>

namespace wwd::liberty {

namespace {

struct Attribute {
  std::string value;
  int line = 0;
};

const char* const requiredNames[] = {
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "nom_voltage", "nom_temperature", "nom_process"};

bool wanted(const std::string& name) {
  if (name == "slew_derate_from_library") return true;
  return std::find(std::begin(requiredNames), std::end(requiredNames), name) !=
         std::end(requiredNames);
}

std::string trim(const std::string& text) {
  std::size_t first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  std::size_t last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

std::string unquote(const std::string& text) {
  std::string value = trim(text);
  if (value.size() >= 2 && value.front() == '"' && value.back() == '"')
    value = trim(value.substr(1, value.size() - 2));
  return value;
}

double parseNumber(const std::string& text) {
  std::string value = unquote(text);
  char* end = nullptr;
  double number = std::strtod(value.c_str(), &end);
  if (value.empty() || *end != '\0' || !std::isfinite(number))
    throw std::invalid_argument("'" + text + "' is not a number");
  return number;
}

// Removes /* */ comments, which may span lines.
std::string stripComments(const std::string& line, bool& inComment) {
  std::string text;
  std::size_t position = 0;
  while (position < line.size()) {
    if (inComment) {
      std::size_t close = line.find("*/", position);
      if (close == std::string::npos) return text;
      position = close + 2;
      inComment = false;
    } else {
      std::size_t open = line.find("/*", position);
      text += line.substr(position, open == std::string::npos ? std::string::npos : open - position);
      if (open == std::string::npos) return text;
      position = open + 2;
      inComment = true;
    }
  }
  return text;
}

int braceBalance(const std::string& text) {
  int balance = 0;
  bool quoted = false;
  for (char c : text) {
    if (c == '"') quoted = !quoted;
    else if (!quoted && c == '{') ++balance;
    else if (!quoted && c == '}') --balance;
  }
  return balance;
}

// True when text starts with the given word, followed by a space, a tab or stop.
bool startsWithWord(const std::string& text, const std::string& word, char stop) {
  if (text.compare(0, word.size(), word) != 0) return false;
  if (text.size() == word.size()) return true;
  char next = text[word.size()];
  return next == ' ' || next == '\t' || next == stop;
}

// Name of a group opened on this line, such as cell ("x") {, or empty.
std::string groupName(const std::string& text, const std::string& group) {
  std::string line = trim(text);
  if (!startsWithWord(line, group, '(')) return "";
  std::size_t open = line.find('(');
  std::size_t close = line.find(')', open);
  if (open == std::string::npos || close == std::string::npos) return "";
  return unquote(line.substr(open + 1, close - open - 1));
}

// Value of name : value ; on this line. Returns false for any other statement.
bool simpleValue(const std::string& text, const std::string& name, std::string& value,
                 const std::string& where) {
  std::string line = trim(text);
  if (!startsWithWord(line, name, ':')) return false;
  std::string rest = trim(line.substr(name.size()));
  if (rest.empty() || rest.front() != ':') throw std::runtime_error(where + ": cannot parse " + name);
  rest = trim(rest.substr(1));
  if (!rest.empty() && rest.back() == ';') rest.pop_back();
  value = unquote(rest);
  if (value.empty() || value.find('"') != std::string::npos || value.find(';') != std::string::npos)
    throw std::runtime_error(where + ": cannot parse " + name);
  return true;
}

// Streams the file for one attribute of the library group (cell empty) or of one cell group.
std::string groupAttribute(const std::string& libertyPath, const std::string& cell, const std::string& name) {
  std::ifstream in(libertyPath);
  if (!in) throw std::runtime_error("cannot open Liberty file " + libertyPath);

  std::string owner = cell.empty() ? "library group" : "cell " + cell;
  int scope = cell.empty() ? 1 : 2;
  std::string line;
  std::string value;
  int lineNumber = 0;
  int foundLine = 0;
  int depth = 0;
  bool inComment = false;
  bool sawLibrary = false;
  bool inScope = cell.empty();
  bool entered = false;
  bool closed = false;
  while (std::getline(in, line)) {
    ++lineNumber;
    std::string text = stripComments(line, inComment);
    std::string where = libertyPath + ":" + std::to_string(lineNumber);

    if (depth == 0 && !groupName(text, "library").empty()) {
      if (sawLibrary) throw std::runtime_error(where + ": a second library group");
      sawLibrary = true;
    }
    if (depth == 1 && !groupName(text, "cell").empty()) {
      if (cell.empty()) break;
      if (groupName(text, "cell") == cell) inScope = true;
    }
    if (inScope && depth == scope && sawLibrary) {
      std::string candidate;
      if (simpleValue(text, name, candidate, where)) {
        if (foundLine)
          throw std::runtime_error(where + ": " + name + " given a second time, first at line " +
                                   std::to_string(foundLine));
        value = candidate;
        foundLine = lineNumber;
      }
    }

    depth += braceBalance(text);
    if (depth < 0) throw std::runtime_error(where + ": unbalanced '}'");
    if (!cell.empty() && inScope) {
      if (depth >= scope) entered = true;
      else if (entered) {
        closed = true;
        break;
      }
    }
  }
  if (!sawLibrary) throw std::runtime_error(libertyPath + ": no library group");
  if (!inScope) throw std::runtime_error(libertyPath + ": no cell group " + cell);
  if (!cell.empty() && !closed) throw std::runtime_error(libertyPath + ": file ends inside cell " + cell);
  if (!foundLine) throw std::runtime_error(libertyPath + ": " + owner + " has no " + name);
  return value;
}

}  // namespace

double unitScale(const std::string& unit, const std::string& base) {
  static const std::map<std::string, double> prefixes = {
      {"", 1.0}, {"M", 1e6}, {"k", 1e3}, {"m", 1e-3},
      {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};

  std::string text = unquote(unit);
  char* end = nullptr;
  double count = std::strtod(text.c_str(), &end);
  std::string name(end);
  if (end == text.c_str() || !std::isfinite(count) || count <= 0)
    throw std::invalid_argument("unit '" + text + "' has no positive count");
  if (name.size() < base.size() || name.compare(name.size() - base.size(), base.size(), base) != 0)
    throw std::invalid_argument("unknown unit '" + text + "', expected one in " + base);
  auto prefix = prefixes.find(name.substr(0, name.size() - base.size()));
  if (prefix == prefixes.end())
    throw std::invalid_argument("unknown unit '" + text + "', expected one in " + base);
  return count * prefix->second;
}

double capacitanceUnitScale(double value, const std::string& name) {
  std::string lower = name;
  std::transform(lower.begin(), lower.end(), lower.begin(),
                 [](unsigned char c) { return char(std::tolower(c)); });
  if (!std::isfinite(value) || value <= 0)
    throw std::invalid_argument("capacitive_load_unit needs a positive value");
  if (lower == "ff") return value * 1e-15;
  if (lower == "pf") return value * 1e-12;
  throw std::invalid_argument("unknown capacitance unit '" + name + "', expected ff or pf");
}

Header readHeader(const std::string& libertyPath) {
  std::ifstream in(libertyPath);
  if (!in) throw std::runtime_error("cannot open Liberty file " + libertyPath);

  static const std::regex libraryOpen(R"(^\s*library\s*\()");
  static const std::regex cellOpen(R"(^\s*cell\s*\()");
  static const std::regex simple(R"(^\s*([A-Za-z_]\w*)\s*:\s*(.*?)\s*;?\s*$)");
  static const std::regex loadUnit(
      R"re(^\s*capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*"?([A-Za-z]+)"?\s*\)\s*;?\s*$)re");
  static const std::regex leadingName(R"(^\s*([A-Za-z_]\w*))");

  // LIBRARY ATTRIBUTES
  std::map<std::string, Attribute> found;
  std::string line;
  int lineNumber = 0;
  int depth = 0;
  bool inComment = false;
  bool sawLibrary = false;
  while (std::getline(in, line)) {
    ++lineNumber;
    std::string text = stripComments(line, inComment);
    std::string where = libertyPath + ":" + std::to_string(lineNumber);

    if (depth == 0 && std::regex_search(text, libraryOpen)) {
      if (sawLibrary) throw std::runtime_error(where + ": a second library group");
      sawLibrary = true;
    }
    if (depth == 1) {
      if (std::regex_search(text, cellOpen)) break;
      std::smatch match;
      std::string name;
      std::string value;
      if (std::regex_match(text, match, loadUnit)) {
        name = "capacitive_load_unit";
        value = match[1].str() + "," + match[2].str();
      } else if (std::regex_match(text, match, simple)) {
        name = match[1];
        value = match[2];
      } else if (std::regex_search(text, match, leadingName) && wanted(match[1])) {
        throw std::runtime_error(where + ": cannot parse " + match[1].str());
      }
      if (!name.empty() && wanted(name)) {
        if (found.count(name))
          throw std::runtime_error(where + ": " + name + " given a second time, first at line " +
                                   std::to_string(found[name].line));
        found[name] = {value, lineNumber};
      }
    }

    depth += braceBalance(text);
    if (depth < 0) throw std::runtime_error(where + ": unbalanced '}'");
  }
  if (!sawLibrary) throw std::runtime_error(libertyPath + ": no library group");
  for (const char* name : requiredNames)
    if (!found.count(name))
      throw std::runtime_error(libertyPath + ": missing library attribute " + name);

  // VALUES
  Header header;
  header.sourcePath = libertyPath;
  auto at = [&](const std::string& name) {
    return libertyPath + ":" + std::to_string(found.at(name).line) + ": " + name + ": ";
  };
  auto number = [&](const std::string& name) {
    try {
      return parseNumber(found.at(name).value);
    } catch (const std::invalid_argument& error) {
      throw std::runtime_error(at(name) + error.what());
    }
  };
  auto unit = [&](const std::string& name, const std::string& base, std::string& text) {
    text = unquote(found.at(name).value);
    try {
      return unitScale(text, base);
    } catch (const std::invalid_argument& error) {
      throw std::runtime_error(at(name) + error.what());
    }
  };
  auto fraction = [&](const std::string& name) {
    double percent = number(name);
    if (percent < 0 || percent > 100)
      throw std::runtime_error(at(name) + "percentage outside 0 to 100");
    return percent / 100;
  };

  header.timeScale = unit("time_unit", "s", header.timeUnit);
  unit("voltage_unit", "V", header.voltageUnit);
  unit("current_unit", "A", header.currentUnit);
  header.leakagePowerScale = unit("leakage_power_unit", "W", header.leakagePowerUnit);
  unit("pulling_resistance_unit", "ohm", header.pullingResistanceUnit);

  const std::string& load = found.at("capacitive_load_unit").value;
  std::size_t comma = load.find(',');
  try {
    header.capacitanceUnit = load.substr(comma + 1);
    std::transform(header.capacitanceUnit.begin(), header.capacitanceUnit.end(),
                   header.capacitanceUnit.begin(),
                   [](unsigned char c) { return char(std::tolower(c)); });
    header.capacitanceScale =
        capacitanceUnitScale(parseNumber(load.substr(0, comma)), header.capacitanceUnit);
  } catch (const std::invalid_argument& error) {
    throw std::runtime_error(at("capacitive_load_unit") + error.what());
  }

  header.inputThresholdRise = fraction("input_threshold_pct_rise");
  header.inputThresholdFall = fraction("input_threshold_pct_fall");
  header.outputThresholdRise = fraction("output_threshold_pct_rise");
  header.outputThresholdFall = fraction("output_threshold_pct_fall");
  header.slewLowerRise = fraction("slew_lower_threshold_pct_rise");
  header.slewLowerFall = fraction("slew_lower_threshold_pct_fall");
  header.slewUpperRise = fraction("slew_upper_threshold_pct_rise");
  header.slewUpperFall = fraction("slew_upper_threshold_pct_fall");
  if (header.slewUpperRise <= header.slewLowerRise)
    throw std::runtime_error(at("slew_upper_threshold_pct_rise") + "not above the lower threshold");
  if (header.slewUpperFall <= header.slewLowerFall)
    throw std::runtime_error(at("slew_upper_threshold_pct_fall") + "not above the lower threshold");

  if (found.count("slew_derate_from_library")) {
    header.slewDerate = number("slew_derate_from_library");
    if (header.slewDerate <= 0)
      throw std::runtime_error(at("slew_derate_from_library") + "must be positive");
  }
  header.nomVoltage = number("nom_voltage");
  header.nomTemperature = number("nom_temperature");
  header.nomProcess = number("nom_process");
  return header;
}

std::string libraryAttribute(const std::string& libertyPath, const std::string& name) {
  return groupAttribute(libertyPath, "", name);
}

std::string cellAttribute(const std::string& libertyPath, const std::string& cell, const std::string& name) {
  if (cell.empty()) throw std::runtime_error("no cell name for " + name + " in " + libertyPath);
  return groupAttribute(libertyPath, cell, name);
}

}  // namespace wwd::liberty
