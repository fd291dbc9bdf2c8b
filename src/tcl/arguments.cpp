#include "tcl/arguments.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <set>

#include "charz/cells.hpp"
#include "liberty/header.hpp"
#include "liberty/kit.hpp"
#include "util/reporter.hpp"

namespace wwd::tcl {

namespace {

std::string placeholder(Kind kind, const std::vector<std::string>& choices) {
  switch (kind) {
    case Kind::Count: return "N";
    case Kind::Number: return "X";
    case Kind::Factor: return "K";
    case Kind::Time: return "TIME";
    case Kind::Capacitance: return "CAP";
    case Kind::File: return "FILE";
    case Kind::Folder: return "DIR";
    case Kind::Path: return "PATH";
    case Kind::Text: return "TEXT";
    case Kind::List: return "LIST";
    case Kind::Points: return "{{SLEW LOAD} ...}";
    case Kind::Kit: return "KIT";
    case Kind::Corner: return "CORNER";
    case Kind::Cells: return "CELLS";
    case Kind::Flag: return "0|1";
    case Kind::Choice: {
      std::string joined;
      for (const std::string& choice : choices) joined += (joined.empty() ? "" : "|") + choice;
      return joined;
    }
  }
  return "VALUE";
}

std::vector<std::string> splitList(Tcl_Interp* interp, const std::string& command, const std::string& option,
                                   const std::string& text) {
  int count = 0;
  const char** items = nullptr;
  if (Tcl_SplitList(interp, text.c_str(), &count, &items) != TCL_OK) {
    Tcl_ResetResult(interp);
    report::error(2121, "{}: {} is not a Tcl list: '{}'", command, option, text);
  }
  std::vector<std::string> result(items, items + count);
  Tcl_Free((char*)items);
  return result;
}

std::string joined(const std::vector<std::string>& words) {
  std::string text;
  for (const std::string& word : words) text += (text.empty() ? "" : ", ") + word;
  return text;
}

void checkCorner(const std::string& command, const std::string& option, const std::string& text,
                 const std::string& kitName) {
  liberty::Kit kit = liberty::openKit(kitName);
  std::vector<std::string> names;
  for (const liberty::KitCorner& corner : kit.corners) {
    if (corner.name == text) return;
    names.push_back(corner.name);
  }
  report::error(2118, "{}: {} names no corner '{}' of kit {}, which has {}", command, option, text, kitName,
                joined(names));
}

void checkCells(Tcl_Interp* interp, const std::string& command, const std::string& option, const std::string& text) {
  std::vector<std::string> cells = splitList(interp, command, option, text);
  if (cells.empty()) report::error(2122, "{}: {} names no cell", command, option);
  std::set<std::string> seen;
  for (const std::string& cell : cells) {
    try {
      charz::cellSpec(cell);
    } catch (const std::exception&) {
      report::error(2120, "{}: {} names cell '{}', which has no characterisation recipe", command, option, cell);
    }
    if (!seen.insert(cell).second) report::error(2123, "{}: {} names cell '{}' twice", command, option, cell);
  }
}

void checkPoints(Tcl_Interp* interp, const std::string& command, const std::string& option, const std::string& text) {
  std::vector<std::string> items = splitList(interp, command, option, text);
  if (items.empty()) report::error(2124, "{}: {} holds no point", command, option);
  for (const std::string& item : items) {
    std::vector<std::string> pair = splitList(interp, command, option, item);
    if (pair.size() != 2) report::error(2125, "{}: {} takes points as {SLEW LOAD}, not '{}'", command, option, item);
    positiveNumber(command, option, pair[0]);
    positiveNumber(command, option, pair[1]);
  }
}

void checkValue(Tcl_Interp* interp, const std::string& command, const std::string& option, Kind kind,
                const std::string& text, const std::vector<std::string>& choices, const std::string& kitName) {
  switch (kind) {
    case Kind::Count: positiveCount(command, option, text); break;
    case Kind::Number: positiveNumber(command, option, text); break;
    case Kind::Factor: factor(command, option, text); break;
    case Kind::Time: quantity(command, option, text, "s"); break;
    case Kind::Capacitance: quantity(command, option, text, "F"); break;
    case Kind::File:
      if (!std::filesystem::is_regular_file(text))
        report::error(2114, "{}: {} names no file '{}'", command, option, text);
      break;
    case Kind::Folder:
      if (!std::filesystem::is_directory(text))
        report::error(2115, "{}: {} names no folder '{}'", command, option, text);
      break;
    case Kind::Path:
    case Kind::Text:
      if (text.empty()) report::error(2126, "{}: {} is empty", command, option);
      break;
    case Kind::List: splitList(interp, command, option, text); break;
    case Kind::Points: checkPoints(interp, command, option, text); break;
    case Kind::Kit:
      if (text != "sky130hd")
        report::error(2119, "{}: {} names kit '{}'; this machine has sky130hd", command, option, text);
      break;
    case Kind::Corner: checkCorner(command, option, text, kitName); break;
    case Kind::Cells: checkCells(interp, command, option, text); break;
    case Kind::Flag:
      if (text != "0" && text != "1") report::error(2116, "{}: {} takes 0 or 1, not '{}'", command, option, text);
      break;
    case Kind::Choice:
      for (const std::string& choice : choices)
        if (text == choice) return;
      report::error(2117, "{}: {} takes one of {}, not '{}'", command, option, joined(choices), text);
  }
}

const OptionSpec* findOption(const CommandSpec& spec, const std::string& name) {
  for (const OptionSpec& option : spec.options)
    if (option.name == name) return &option;
  return nullptr;
}

}  // namespace

// SHARED VALUE CHECKS

int positiveCount(const std::string& command, const std::string& option, const std::string& text) {
  static const std::regex digits("[0-9]+");
  if (!std::regex_match(text, digits))
    report::error(2110, "{}: {} needs a positive whole number, not '{}'", command, option, text);
  errno = 0;
  long value = std::strtol(text.c_str(), nullptr, 10);
  if (errno == ERANGE || value < 1 || value > maxCount)
    report::error(2111, "{}: {} needs a whole number from 1 to {}, not '{}'", command, option, maxCount, text);
  return int(value);
}

double positiveNumber(const std::string& command, const std::string& option, const std::string& text) {
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value) || !(value > 0))
    report::error(2112, "{}: {} needs a positive number, not '{}'", command, option, text);
  return value;
}

double factor(const std::string& command, const std::string& option, const std::string& text) {
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value) || value < 0 || value > 2)
    report::error(2128, "{}: {} needs a number from 0 to 2, not '{}'", command, option, text);
  return value;
}

double quantity(const std::string& command, const std::string& option, const std::string& text,
                const std::string& unit) {
  // a Liberty unit such as 1ns, read as the kit headers are
  try {
    return liberty::unitScale(text, unit);
  } catch (const report::Error&) {
    if (unit == "s") report::error(2113, "{}: {} needs a positive time with its unit, such as 50ps, not '{}'", command, option, text);
    report::error(2127, "{}: {} needs a positive capacitance with its unit, such as 5fF, not '{}'", command, option, text);
  }
}

// PARSING

Arguments parseArguments(Tcl_Interp* interp, const CommandSpec& spec, const std::vector<std::string>& words) {
  Arguments arguments;
  arguments.spec_ = &spec;
  arguments.interp_ = interp;
  for (const std::string& word : words)
    if (word == "-help") {
      arguments.help = true;
      return arguments;
    }

  std::vector<std::string> order;
  for (std::size_t k = 0; k < words.size(); ++k) {
    const std::string& word = words[k];
    const OptionSpec* option = findOption(spec, word);
    bool looksLikeOption = word.size() > 1 && word[0] == '-' && !std::isdigit((unsigned char)word[1]) && word[1] != '.';
    if (!option && looksLikeOption)
      report::error(2100, "{}: unknown option {} ({} -help lists the options)", spec.name, word, spec.name);
    if (!option) {
      arguments.positional_.push_back(word);
      continue;
    }
    if (k + 1 >= words.size() || findOption(spec, words[k + 1]))
      report::error(2101, "{}: {} needs a value", spec.name, word);
    if (arguments.values_.count(word)) report::error(2103, "{}: {} is given twice", spec.name, word);
    arguments.values_[word] = words[++k];
    order.push_back(word);
  }

  for (const OptionSpec& option : spec.options)
    if (option.required && !arguments.values_.count(option.name))
      report::error(2102, "{}: {} is required", spec.name, option.name);
  if (arguments.positional_.size() != spec.positional.size()) {
    if (arguments.positional_.size() > spec.positional.size())
      report::error(2104, "{}: stray argument '{}'", spec.name, arguments.positional_[spec.positional.size()]);
    report::error(2105, "{}: {} is required", spec.name, spec.positional[arguments.positional_.size()].name);
  }

  // in the order given, the kit first, because the corner is checked against it
  std::string kitName = "sky130hd";
  for (const std::string& name : order) {
    const OptionSpec* option = findOption(spec, name);
    if (option->kind != Kind::Kit) continue;
    kitName = arguments.values_[name];
    checkValue(interp, spec.name, name, option->kind, kitName, option->choices, kitName);
  }
  for (const std::string& name : order) {
    const OptionSpec* option = findOption(spec, name);
    if (option->kind != Kind::Kit)
      checkValue(interp, spec.name, name, option->kind, arguments.values_[name], option->choices, kitName);
  }
  for (std::size_t k = 0; k < spec.positional.size(); ++k)
    checkValue(interp, spec.name, spec.positional[k].name, spec.positional[k].kind, arguments.positional_[k], {},
               kitName);
  return arguments;
}

Arguments parseArguments(Tcl_Interp* interp, const CommandSpec& spec, int objc, Tcl_Obj* const objv[]) {
  std::vector<std::string> words;
  for (int k = 1; k < objc; ++k) words.push_back(Tcl_GetString(objv[k]));
  return parseArguments(interp, spec, words);
}

// READING CHECKED VALUES

const std::string& Arguments::command() const {
  return spec_->name;
}

const std::string& Arguments::text(const std::string& option) const {
  auto found = values_.find(option);
  if (found == values_.end()) report::error(2106, "{}: {} was not given", spec_->name, option);
  return found->second;
}

int Arguments::count(const std::string& option) const {
  return positiveCount(spec_->name, option, text(option));
}

double Arguments::number(const std::string& option) const {
  const OptionSpec* spec = findOption(*spec_, option);
  if (spec && spec->kind == Kind::Time) return quantity(spec_->name, option, text(option), "s");
  if (spec && spec->kind == Kind::Capacitance) return quantity(spec_->name, option, text(option), "F");
  if (spec && spec->kind == Kind::Factor) return factor(spec_->name, option, text(option));
  return positiveNumber(spec_->name, option, text(option));
}

bool Arguments::flag(const std::string& option) const {
  return text(option) == "1";
}

std::vector<std::string> Arguments::list(const std::string& option) const {
  return splitList(interp_, spec_->name, option, text(option));
}

std::vector<std::pair<double, double>> Arguments::points(const std::string& option) const {
  std::vector<std::pair<double, double>> result;
  for (const std::string& item : list(option)) {
    std::vector<std::string> pair = splitList(interp_, spec_->name, option, item);
    result.push_back({positiveNumber(spec_->name, option, pair.at(0)), positiveNumber(spec_->name, option, pair.at(1))});
  }
  return result;
}

// USAGE

std::string usageLine(const CommandSpec& spec) {
  std::string line = spec.name;
  for (const OptionSpec& option : spec.options) {
    std::string item = option.name + " " + placeholder(option.kind, option.choices);
    line += option.required ? " " + item : " [" + item + "]";
  }
  for (const PositionalSpec& positional : spec.positional) line += " " + positional.name;
  return line;
}

std::string helpText(const CommandSpec& spec) {
  std::vector<std::pair<std::string, std::string>> rows;
  for (const OptionSpec& option : spec.options) {
    std::string note = option.help;
    if (option.required) note += " (required)";
    if (!option.defaultText.empty()) note += " (default " + option.defaultText + ")";
    rows.push_back({option.name + " " + placeholder(option.kind, option.choices), note});
  }
  for (const PositionalSpec& positional : spec.positional) rows.push_back({positional.name, positional.help});
  std::size_t width = 0;
  for (const auto& row : rows) width = std::max(width, row.first.size());

  std::string text = "usage: " + usageLine(spec) + "\n" + spec.summary + "\n";
  for (const auto& row : rows)
    text += "  " + row.first + std::string(width - row.first.size() + 2, ' ') + row.second + "\n";
  return text;
}

}  // namespace wwd::tcl
