#include "liberty/header.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>
#include <optional>

#include "liberty/reader.hpp"
#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::liberty {

namespace {

std::optional<double> numberOf(const std::string& text) {
  std::string value = util::trim(text);
  char* end = nullptr;
  double number = std::strtod(value.c_str(), &end);
  if (value.empty() || *end != '\0' || !std::isfinite(number)) return std::nullopt;
  return number;
}

std::optional<double> unitScaleOf(const std::string& unit, const std::string& base) {
  static const std::map<std::string, double> prefixes = {
      {"", 1.0}, {"M", 1e6}, {"k", 1e3}, {"m", 1e-3},
      {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};

  std::string text = util::trim(unit);
  char* end = nullptr;
  double count = std::strtod(text.c_str(), &end);
  std::string name(end);
  if (end == text.c_str() || !std::isfinite(count) || count <= 0) return std::nullopt;
  if (name.size() < base.size() || name.compare(name.size() - base.size(), base.size(), base) != 0)
    return std::nullopt;
  auto prefix = prefixes.find(name.substr(0, name.size() - base.size()));
  if (prefix == prefixes.end()) return std::nullopt;
  return count * prefix->second;
}

std::optional<double> capacitanceUnitScaleOf(double value, const std::string& name) {
  if (!std::isfinite(value) || value <= 0) return std::nullopt;
  if (util::lowerCase(name) == "ff") return value * 1e-15;
  if (util::lowerCase(name) == "pf") return value * 1e-12;
  return std::nullopt;
}

// The one simple attribute of that name. Written with parentheses instead
// it is an error, as is a repeat or an empty value.
const Attribute& simpleAttribute(const Group& group, const std::string& name) {
  if (const ComplexAttribute* complex = group.findComplex(name))
    report::fileError(1650, group.source, complex->line, "cannot parse {}, which needs the form {} : value;", name,
                      name);
  const Attribute* found = group.find(name);
  if (!found) report::fileError(1651, group.source, group.line, "missing {} attribute {}", group.type, name);
  if (util::trim(found->value).empty())
    report::fileError(1652, group.source, found->line, "cannot parse {}, whose value is empty", name);
  return *found;
}

// LIBRARY ATTRIBUTES
class HeaderReader {
 public:
  explicit HeaderReader(const Group& library) : library_(library) {}

  // capacitive_load_unit (1, pf);
  void readLoadUnit(Header& header) const {
    const std::string name = "capacitive_load_unit";
    if (const Attribute* simple = library_.find(name))
      report::fileError(1659, source(), simple->line, "cannot parse {}, which needs the form {} (count, unit);",
                        name, name);
    const ComplexAttribute* load = library_.findComplex(name);
    if (!load) report::fileError(1660, source(), library_.line, "missing library attribute {}", name);
    if (load->arguments.size() != 2)
      report::fileError(1661, source(), load->line, "cannot parse {}, which has {} arguments for 2", name,
                        load->arguments.size());

    std::optional<double> count = numberOf(load->arguments[0]);
    header.capacitanceUnit = util::lowerCase(util::trim(load->arguments[1]));
    std::optional<double> scale = count ? capacitanceUnitScaleOf(*count, header.capacitanceUnit) : std::nullopt;
    if (!scale)
      report::fileError(1662, source(), load->line, "{} ({}, {}) is not a positive count of ff or pf", name,
                        load->arguments[0], load->arguments[1]);
    header.capacitanceScale = *scale;
  }

  Header read() {
    Header header;
    header.sourcePath = library_.source;
    header.timeScale = unit("time_unit", "s", header.timeUnit);
    unit("voltage_unit", "V", header.voltageUnit);
    unit("current_unit", "A", header.currentUnit);
    header.leakagePowerScale = unit("leakage_power_unit", "W", header.leakagePowerUnit);
    unit("pulling_resistance_unit", "ohm", header.pullingResistanceUnit);
    readLoadUnit(header);

    header.inputThresholdRise = fraction("input_threshold_pct_rise");
    header.inputThresholdFall = fraction("input_threshold_pct_fall");
    header.outputThresholdRise = fraction("output_threshold_pct_rise");
    header.outputThresholdFall = fraction("output_threshold_pct_fall");
    header.slewLowerRise = fraction("slew_lower_threshold_pct_rise");
    header.slewLowerFall = fraction("slew_lower_threshold_pct_fall");
    header.slewUpperRise = fraction("slew_upper_threshold_pct_rise");
    header.slewUpperFall = fraction("slew_upper_threshold_pct_fall");
    if (header.slewUpperRise <= header.slewLowerRise)
      report::fileError(1653, source(), line("slew_upper_threshold_pct_rise"),
                        "slew_upper_threshold_pct_rise is not above slew_lower_threshold_pct_rise");
    if (header.slewUpperFall <= header.slewLowerFall)
      report::fileError(1654, source(), line("slew_upper_threshold_pct_fall"),
                        "slew_upper_threshold_pct_fall is not above slew_lower_threshold_pct_fall");

    // Liberty's default when absent
    if (library_.find("slew_derate_from_library") || library_.findComplex("slew_derate_from_library")) {
      header.slewDerate = number("slew_derate_from_library");
      if (header.slewDerate <= 0)
        report::fileError(1655, source(), line("slew_derate_from_library"),
                          "slew_derate_from_library {} is not positive", header.slewDerate);
    }
    header.nomVoltage = number("nom_voltage");
    header.nomTemperature = number("nom_temperature");
    header.nomProcess = number("nom_process");
    return header;
  }

 private:
  const std::string& source() const { return library_.source; }
  int line(const std::string& name) const { return simpleAttribute(library_, name).line; }

  double number(const std::string& name) const {
    const Attribute& attribute = simpleAttribute(library_, name);
    std::optional<double> value = numberOf(attribute.value);
    if (!value) report::fileError(1656, source(), attribute.line, "{} '{}' is not a number", name, attribute.value);
    return *value;
  }

  double unit(const std::string& name, const std::string& base, std::string& text) const {
    const Attribute& attribute = simpleAttribute(library_, name);
    text = util::trim(attribute.value);
    std::optional<double> scale = unitScaleOf(text, base);
    if (!scale)
      report::fileError(1657, source(), attribute.line, "{} '{}' is not a positive count of a unit in {}", name,
                        text, base);
    return *scale;
  }

  double fraction(const std::string& name) const {
    double percent = number(name);
    if (percent < 0 || percent > 100)
      report::fileError(1658, source(), line(name), "{} {} is outside 0 to 100 percent", name, percent);
    return percent / 100;
  }


  const Group& library_;
};

}  // namespace

double unitScale(const std::string& unit, const std::string& base) {
  std::optional<double> scale = unitScaleOf(unit, base);
  if (!scale) report::error(1663, "unit '{}' is not a positive count of a unit in {}", util::trim(unit), base);
  return *scale;
}

double capacitanceUnitScale(double value, const std::string& name) {
  std::optional<double> scale = capacitanceUnitScaleOf(value, name);
  if (!scale) report::error(1664, "capacitance unit {} {} is not a positive count of ff or pf", value, name);
  return *scale;
}

Header readHeader(const std::string& libertyPath) {
  return HeaderReader(readLibertyHeader(libertyPath)).read();
}

double capacitiveLoadScale(const Group& library) {
  Header header;
  HeaderReader(library).readLoadUnit(header);
  return header.capacitanceScale;
}

std::string libraryAttribute(const std::string& libertyPath, const std::string& name) {
  return util::trim(simpleAttribute(readLibertyHeader(libertyPath), name).value);
}

std::string cellAttribute(const std::string& libertyPath, const std::string& cell, const std::string& name) {
  Group library = readLibertyCell(libertyPath, cell);
  return util::trim(simpleAttribute(library.child("cell", cell), name).value);
}

}  // namespace wwd::liberty
