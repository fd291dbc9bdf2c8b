#include "liberty/writer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <vector>

#include "liberty/header.hpp"
#include "util/files.hpp"
#include "util/reporter.hpp"

namespace wwd::liberty {

namespace {

struct Scales {
  double time = 0;
  double capacitance = 0;
  double voltage = 0;
  double leakage = 0;
  double energy = 0;
};

std::string number(double value, const std::string& what) {
  if (!std::isfinite(value)) report::error(1810, "{} is not a finite number", what);
  char text[32];
  std::snprintf(text, sizeof text, "%.7g", value);
  return text;
}

std::string quoted(const std::string& text, const std::string& what) {
  if (text.find('"') != std::string::npos || text.find('\n') != std::string::npos)
    report::error(1811, "{} holds a quote or a line break: {}", what, text);
  return "\"" + text + "\"";
}

std::string pad(int level) { return std::string(4 * level, ' '); }

enum class Kind { delay, power, constraint };

// TEMPLATES
std::string templateName(Kind kind, const Table& table) {
  std::string name = kind == Kind::delay ? "delay_" : kind == Kind::power ? "power_" : "constraint_";
  name += std::to_string(table.index1.size());
  if (!table.oneDimensional()) name += "x" + std::to_string(table.index2.size());
  return name;
}

void checkTable(const Table& table, const std::string& what) {
  if (table.index1.empty()) report::error(1812, "{} has an empty index_1", what);
  if (table.values.size() != table.index1.size() * table.columns())
    report::error(1813, "{} has {} values for its index", what, table.values.size());
  for (const std::vector<double>* index : {&table.index1, &table.index2})
    for (std::size_t k = 1; k < index->size(); ++k)
      if (!((*index)[k] > (*index)[k - 1]))
        report::error(1814, "{} has an index that does not rise", what);
}

class Writer {
 public:
  Writer(const Library& library, std::ostream& out) : library_(library), out_(out) {
    const Header& header = library.header;
    scales_.time = header.timeScale;
    scales_.capacitance = header.capacitanceScale;
    scales_.voltage = unitScale(header.voltageUnit, "V");
    scales_.leakage = header.leakagePowerScale;
    scales_.energy = scales_.capacitance * scales_.voltage * scales_.voltage;
    for (double scale : {scales_.time, scales_.capacitance, scales_.leakage})
      if (!(scale > 0) || !std::isfinite(scale))
        report::error(1815, "library {} has a unit scale that is not positive", library.name);
  }

  void write() {
    if (library_.name.empty()) report::error(1816, "library has no name");
    if (library_.corner.name.empty()) report::error(1817, "library {} has no corner", library_.name);
    if (!(library_.corner.voltage > 0)) report::error(1818, "corner {} has no supply voltage", library_.corner.name);
    if (library_.corner.conditions.empty())
      report::error(1819, "corner {} has no operating_conditions name", library_.corner.name);
    if (!(library_.defaultMaxTransition > 0))
      report::error(1820, "library {} has no default_max_transition", library_.name);
    collectTemplates();

    for (const std::string& comment : library_.comments) {
      if (comment.find("*/") != std::string::npos)
        report::error(1821, "library comment holds '*/': {}", comment);
      out_ << "/* " << comment << " */\n";
    }
    out_ << "library (" << quoted(library_.name, "library name") << ") {\n";
    writeHeader();
    for (const Cell& cell : library_.cells) writeCell(cell);
    out_ << "}\n";
  }

 private:
  void attribute(int level, const std::string& name, const std::string& value) {
    out_ << pad(level) << name << " : " << value << ";\n";
  }

  void collectTemplates() {
    auto add = [&](Kind kind, const Table& table, const std::string& what) {
      checkTable(table, what);
      std::string name = templateName(kind, table);
      if (!templates_.count(name)) {
        templates_[name] = {kind, &table};
        templateOrder_.push_back(name);
      }
    };
    for (const Cell& cell : library_.cells)
      for (const Pin& pin : cell.pins) {
        std::string where = cell.name + " pin " + pin.name;
        for (const TimingArc& arc : pin.timing)
          for (const auto* table : {&arc.cellRise, &arc.riseTransition, &arc.cellFall, &arc.fallTransition})
            if (*table) add(Kind::delay, **table, where + " timing from " + arc.relatedPin);
        for (const ConstraintArc& check : pin.constraints)
          for (const auto* table : {&check.riseConstraint, &check.fallConstraint})
            if (*table) add(Kind::constraint, **table, where + " " + check.timingType + " from " + check.relatedPin);
        for (const InternalPower& power : pin.power)
          for (const auto* table : {&power.risePower, &power.fallPower})
            if (*table) add(Kind::power, **table, where + " internal_power");
      }
  }

  void writeHeader() {
    const Header& header = library_.header;
    const Corner& corner = library_.corner;
    std::string voltage = number(corner.voltage / scales_.voltage, "corner voltage");
    std::string temperature = number(corner.temperature, "corner temperature");
    auto percent = [&](double fraction) { return number(100 * fraction, "threshold"); };

    out_ << pad(1) << "technology (\"cmos\");\n";
    attribute(1, "delay_model", "\"table_lookup\"");

    // UNITS
    attribute(1, "time_unit", quoted(header.timeUnit, "time_unit"));
    attribute(1, "voltage_unit", quoted(header.voltageUnit, "voltage_unit"));
    attribute(1, "current_unit", quoted(header.currentUnit, "current_unit"));
    attribute(1, "leakage_power_unit", quoted(header.leakagePowerUnit, "leakage_power_unit"));
    attribute(1, "pulling_resistance_unit", quoted(header.pullingResistanceUnit, "pulling_resistance_unit"));
    double loadCount = scales_.capacitance / capacitanceUnitScale(1, header.capacitanceUnit);
    out_ << pad(1) << "capacitive_load_unit (" << number(loadCount, "capacitive_load_unit") << ", "
         << quoted(header.capacitanceUnit, "capacitive_load_unit") << ");\n";

    // THRESHOLDS
    attribute(1, "input_threshold_pct_rise", percent(header.inputThresholdRise));
    attribute(1, "input_threshold_pct_fall", percent(header.inputThresholdFall));
    attribute(1, "output_threshold_pct_rise", percent(header.outputThresholdRise));
    attribute(1, "output_threshold_pct_fall", percent(header.outputThresholdFall));
    attribute(1, "slew_lower_threshold_pct_rise", percent(header.slewLowerRise));
    attribute(1, "slew_lower_threshold_pct_fall", percent(header.slewLowerFall));
    attribute(1, "slew_upper_threshold_pct_rise", percent(header.slewUpperRise));
    attribute(1, "slew_upper_threshold_pct_fall", percent(header.slewUpperFall));
    attribute(1, "slew_derate_from_library", number(header.slewDerate, "slew_derate_from_library"));
    attribute(1, "default_max_transition",
              number(library_.defaultMaxTransition / scales_.time, "default_max_transition"));

    // OPERATING POINT
    // Process 1 is the nominal factor. The corner's process shows in its name only.
    attribute(1, "nom_process", "1");
    attribute(1, "nom_voltage", voltage);
    attribute(1, "nom_temperature", temperature);
    out_ << pad(1) << "operating_conditions (" << quoted(corner.conditions, "operating_conditions") << ") {\n";
    attribute(2, "process", "1");
    attribute(2, "voltage", voltage);
    attribute(2, "temperature", temperature);
    out_ << pad(1) << "}\n";
    attribute(1, "default_operating_conditions", quoted(corner.conditions, "operating_conditions"));
    out_ << pad(1) << "voltage_map (\"VPWR\", " << voltage << ");\n"
         << pad(1) << "voltage_map (\"VGND\", 0);\n"
         << pad(1) << "voltage_map (\"VPB\", " << voltage << ");\n"
         << pad(1) << "voltage_map (\"VNB\", 0);\n";

    for (const std::string& name : templateOrder_) writeTemplate(name);
  }

  void writeTemplate(const std::string& name) {
    auto [kind, table] = templates_.at(name);
    bool twoAxes = !table->oneDimensional();
    out_ << pad(1) << (kind == Kind::power ? "power_lut_template" : "lu_table_template") << " (\""
         << name << "\") {\n";
    if (kind == Kind::delay) {
      attribute(2, "variable_1", "\"input_net_transition\"");
      if (twoAxes) attribute(2, "variable_2", "\"total_output_net_capacitance\"");
    } else if (kind == Kind::power) {
      attribute(2, "variable_1", "\"input_transition_time\"");
      if (twoAxes) attribute(2, "variable_2", "\"total_output_net_capacitance\"");
    } else {
      attribute(2, "variable_1", "\"related_pin_transition\"");
      if (twoAxes) attribute(2, "variable_2", "\"constrained_pin_transition\"");
    }
    writeIndex(2, "index_1", table->index1, scales_.time);
    if (twoAxes) writeIndex(2, "index_2", table->index2, secondScale(kind));
    out_ << pad(1) << "}\n";
  }

  void writeIndex(int level, const std::string& name, const std::vector<double>& index, double scale) {
    out_ << pad(level) << name << "(\"";
    for (std::size_t k = 0; k < index.size(); ++k)
      out_ << (k ? ", " : "") << number(index[k] / scale, name);
    out_ << "\");\n";
  }

  // a constraint's second axis is the constrained pin's transition, the others' the load
  double secondScale(Kind kind) const { return kind == Kind::constraint ? scales_.time : scales_.capacitance; }

  void writeTable(int level, const std::string& group, Kind kind, const Table& table, double valueScale) {
    out_ << pad(level) << group << " (\"" << templateName(kind, table) << "\") {\n";
    writeIndex(level + 1, "index_1", table.index1, scales_.time);
    if (!table.oneDimensional()) writeIndex(level + 1, "index_2", table.index2, secondScale(kind));

    // one quoted row per index_1 entry, or a single row for a 1-D table
    std::size_t rows = table.oneDimensional() ? 1 : table.index1.size();
    std::size_t columns = table.values.size() / rows;
    out_ << pad(level + 1) << "values(";
    for (std::size_t row = 0; row < rows; ++row) {
      if (row) out_ << ", \\\n" << pad(level + 2);
      out_ << "\"";
      for (std::size_t column = 0; column < columns; ++column)
        out_ << (column ? ", " : "") << number(table.values[row * columns + column] / valueScale, group);
      out_ << "\"";
    }
    out_ << ");\n" << pad(level) << "}\n";
  }

  void writeCell(const Cell& cell) {
    if (cell.name.empty()) report::error(1822, "library {} has a cell without a name", library_.name);
    if (!(cell.area > 0)) report::error(1823, "cell {} has no area", cell.name);
    if (cell.footprint.empty()) report::error(1824, "cell {} has no cell_footprint", cell.name);
    out_ << "\n" << pad(1) << "cell (" << quoted(cell.name, "cell name") << ") {\n";
    attribute(2, "area", number(cell.area, cell.name + " area"));
    attribute(2, "cell_footprint", quoted(cell.footprint, "cell_footprint"));

    // LEAKAGE
    if (!cell.leakage.empty()) {
      double sum = 0;
      for (const Leakage& state : cell.leakage) sum += state.watts;
      attribute(2, "cell_leakage_power",
                number(sum / double(cell.leakage.size()) / scales_.leakage, cell.name + " leakage"));
    }
    for (const Leakage& state : cell.leakage) {
      out_ << pad(2) << "leakage_power () {\n";
      if (!state.when.empty()) attribute(3, "when", quoted(state.when, cell.name + " leakage when"));
      attribute(3, "value", number(state.watts / scales_.leakage, cell.name + " leakage"));
      out_ << pad(2) << "}\n";
    }

    // SUPPLY PINS
    const char* const supplies[][2] = {
        {"VPWR", "primary_power"}, {"VGND", "primary_ground"}, {"VPB", "nwell"}, {"VNB", "pwell"}};
    for (const auto& supply : supplies) {
      out_ << pad(2) << "pg_pin (\"" << supply[0] << "\") {\n";
      attribute(3, "pg_type", std::string("\"") + supply[1] + "\"");
      attribute(3, "voltage_name", std::string("\"") + supply[0] + "\"");
      out_ << pad(2) << "}\n";
    }

    if (cell.flipFlop) {
      const FlipFlop& ff = *cell.flipFlop;
      if (ff.clockedOn.empty() || ff.nextState.empty())
        report::error(1825, "cell {} has an ff group without clocked_on or next_state", cell.name);
      out_ << pad(2) << "ff (" << quoted(ff.state, "ff state") << ","
           << quoted(ff.stateInverted, "ff state") << ") {\n";
      attribute(3, "clocked_on", quoted(ff.clockedOn, "clocked_on"));
      attribute(3, "next_state", quoted(ff.nextState, "next_state"));
      if (!ff.clear.empty()) attribute(3, "clear", quoted(ff.clear, "clear"));
      if (!ff.preset.empty()) attribute(3, "preset", quoted(ff.preset, "preset"));
      out_ << pad(2) << "}\n";
    }

    for (const Pin& pin : cell.pins) writePin(cell, pin);
    out_ << pad(1) << "}\n";
  }

  void writePin(const Cell& cell, const Pin& pin) {
    std::string where = cell.name + " pin " + pin.name;
    bool output = pin.direction == "output";
    if (!output && pin.direction != "input")
      report::error(1826, "{} has direction '{}'", where, pin.direction);

    out_ << pad(2) << "pin (" << quoted(pin.name, "pin name") << ") {\n";
    attribute(3, "direction", quoted(pin.direction, "direction"));
    if (pin.clock) attribute(3, "clock", "\"true\"");
    if (!output && !(pin.riseCapacitance > 0 && pin.fallCapacitance > 0))
      report::error(1827, "{} has no input capacitance", where);
    if (pin.riseCapacitance != 0 || pin.fallCapacitance != 0) {
      double larger = std::max(pin.riseCapacitance, pin.fallCapacitance);
      attribute(3, "capacitance", number(larger / scales_.capacitance, where));
      attribute(3, "rise_capacitance", number(pin.riseCapacitance / scales_.capacitance, where));
      attribute(3, "fall_capacitance", number(pin.fallCapacitance / scales_.capacitance, where));
    }
    attribute(3, "related_power_pin", "\"VPWR\"");
    attribute(3, "related_ground_pin", "\"VGND\"");
    if (!pin.function.empty()) attribute(3, "function", quoted(pin.function, where + " function"));
    if (output) {
      if (!(pin.maxCapacitance > 0)) report::error(1828, "{} has no max_capacitance", where);
      attribute(3, "max_capacitance", number(pin.maxCapacitance / scales_.capacitance, where));
    }
    if (!(pin.maxTransition > 0)) report::error(1829, "{} has no max_transition", where);
    attribute(3, "max_transition", number(pin.maxTransition / scales_.time, where));

    // TIMING
    if (!output && !pin.timing.empty()) report::error(1830, "{} is an input with delay arcs", where);
    if (output && !pin.constraints.empty()) report::error(1831, "{} is an output with timing checks", where);
    for (const ConstraintArc& check : pin.constraints) writeConstraint(cell, where, check);
    for (const TimingArc& arc : pin.timing) {
      if (!cell.pin(arc.relatedPin))
        report::error(1832, "{} has an arc from unknown pin '{}'", where, arc.relatedPin);
      if (!arc.cellRise && !arc.cellFall && !arc.riseTransition && !arc.fallTransition)
        report::error(1833, "{} has an arc from {} without tables", where, arc.relatedPin);
      out_ << pad(3) << "timing () {\n";
      attribute(4, "related_pin", quoted(arc.relatedPin, where));
      if (!arc.timingSense.empty()) attribute(4, "timing_sense", quoted(arc.timingSense, where));
      if (!arc.timingType.empty()) attribute(4, "timing_type", quoted(arc.timingType, where));
      if (!arc.when.empty()) attribute(4, "when", quoted(arc.when, where));
      if (arc.cellRise) writeTable(4, "cell_rise", Kind::delay, *arc.cellRise, scales_.time);
      if (arc.riseTransition) writeTable(4, "rise_transition", Kind::delay, *arc.riseTransition, scales_.time);
      if (arc.cellFall) writeTable(4, "cell_fall", Kind::delay, *arc.cellFall, scales_.time);
      if (arc.fallTransition) writeTable(4, "fall_transition", Kind::delay, *arc.fallTransition, scales_.time);
      out_ << pad(3) << "}\n";
    }

    // INTERNAL POWER
    for (const InternalPower& power : pin.power) {
      if (!power.relatedPin.empty() && !cell.pin(power.relatedPin))
        report::error(1834, "{} has internal power from unknown pin '{}'", where, power.relatedPin);
      if (!power.risePower && !power.fallPower)
        report::error(1835, "{} has an internal_power group without tables", where);
      out_ << pad(3) << "internal_power () {\n";
      if (!power.relatedPin.empty()) attribute(4, "related_pin", quoted(power.relatedPin, where));
      if (!power.when.empty()) attribute(4, "when", quoted(power.when, where));
      if (power.risePower) writeTable(4, "rise_power", Kind::power, *power.risePower, scales_.energy);
      if (power.fallPower) writeTable(4, "fall_power", Kind::power, *power.fallPower, scales_.energy);
      out_ << pad(3) << "}\n";
    }
    out_ << pad(2) << "}\n";
  }

  void writeConstraint(const Cell& cell, const std::string& where, const ConstraintArc& check) {
    static const std::vector<std::string> twoAxes = {"setup_rising",     "setup_falling",   "hold_rising",
                                                     "hold_falling",     "recovery_rising", "recovery_falling",
                                                     "removal_rising",   "removal_falling"};
    std::string what = where + " " + check.timingType + " from " + check.relatedPin;
    bool pulse = check.timingType == "min_pulse_width";
    if (!pulse && std::find(twoAxes.begin(), twoAxes.end(), check.timingType) == twoAxes.end())
      report::error(1836, "{}: timing type not supported", what);
    if (!cell.pin(check.relatedPin)) report::error(1837, "{}: unknown related pin", what);
    if (!check.riseConstraint && !check.fallConstraint) report::error(1838, "{} has no tables", what);
    for (const auto* table : {&check.riseConstraint, &check.fallConstraint})
      if (*table && (*table)->oneDimensional() != pulse)
        report::error(1839, "{} has a {} table", what, pulse ? "2-D" : "1-D");

    out_ << pad(3) << "timing () {\n";
    attribute(4, "related_pin", quoted(check.relatedPin, where));
    attribute(4, "timing_type", quoted(check.timingType, where));
    if (check.riseConstraint) writeTable(4, "rise_constraint", Kind::constraint, *check.riseConstraint, scales_.time);
    if (check.fallConstraint) writeTable(4, "fall_constraint", Kind::constraint, *check.fallConstraint, scales_.time);
    out_ << pad(3) << "}\n";
  }

  const Library& library_;
  std::ostream& out_;
  Scales scales_;
  std::map<std::string, std::pair<Kind, const Table*>> templates_;
  std::vector<std::string> templateOrder_;
};

}  // namespace

void writeLiberty(const Library& library, std::ostream& out) {
  Writer(library, out).write();
}

void writeLiberty(const Library& library, const std::string& path) {
  std::ostringstream text;
  writeLiberty(library, text);
  util::writeFileAtomically(path, text.str());
}

}  // namespace wwd::liberty
