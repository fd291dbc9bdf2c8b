#pragma once

#include <optional>
#include <string>
#include <vector>

#include "liberty/table.hpp"

namespace wwd::liberty {

// Units, thresholds and operating point taken from a kit Liberty header.
// Thresholds are fractions of the supply (0.5, not 50).
struct Header {
  std::string sourcePath;
  std::string timeUnit = "1ns";
  double timeScale = 1e-9;            // seconds per time unit
  std::string capacitanceUnit = "pf";
  double capacitanceScale = 1e-12;    // farads per capacitive_load_unit
  std::string voltageUnit = "1V";
  std::string currentUnit = "1mA";
  std::string leakagePowerUnit = "1nW";
  double leakagePowerScale = 1e-9;    // watts per leakage unit
  std::string pullingResistanceUnit = "1kohm";
  double inputThresholdRise = 0.5;
  double inputThresholdFall = 0.5;
  double outputThresholdRise = 0.5;
  double outputThresholdFall = 0.5;
  double slewLowerRise = 0.2;
  double slewLowerFall = 0.2;
  double slewUpperRise = 0.8;
  double slewUpperFall = 0.8;
  double slewDerate = 1.0;
  double nomVoltage = 0;
  double nomTemperature = 0;
  double nomProcess = 1;

  // full swing time of a straight ramp whose Liberty slew is slew
  double rampTime(double slew, bool rising) const;
};

// Tables hold SI values: seconds, farads, joules. index2 is empty for 1-D tables.

struct TimingArc {
  std::string relatedPin;
  std::string timingType;   // combinational, rising_edge, clear, ...
  std::string timingSense;  // positive_unate, negative_unate, non_unate
  std::string when;         // empty for none
  std::optional<Table> cellRise, cellFall, riseTransition, fallTransition;
};

// A timing check on an input: setup_rising, hold_rising, recovery_rising,
// removal_rising or min_pulse_width. index1 is the related pin's transition
// and index2 the constrained pin's; a pulse width table is 1-D. For a pulse
// width, rise_constraint is the high pulse and fall_constraint the low one.
struct ConstraintArc {
  std::string relatedPin;
  std::string timingType;
  std::optional<Table> riseConstraint, fallConstraint;
};

struct InternalPower {
  std::string relatedPin;   // empty for an input pin's own power
  std::string when;
  std::optional<Table> risePower, fallPower;
};

struct Pin {
  std::string name;
  std::string direction;    // input, output
  bool clock = false;
  double riseCapacitance = 0;  // farads
  double fallCapacitance = 0;
  std::string function;        // outputs
  double maxCapacitance = 0;   // outputs, farads
  double maxTransition = 0;    // seconds
  std::vector<TimingArc> timing;
  std::vector<ConstraintArc> constraints;  // inputs
  std::vector<InternalPower> power;
};

struct Leakage {
  std::string when;
  double watts = 0;
};

struct FlipFlop {
  std::string state = "IQ";
  std::string stateInverted = "IQ_N";
  std::string nextState;
  std::string clockedOn;
  std::string clear;
  std::string preset;
};

struct Cell {
  std::string name;
  double area = 0;           // um^2
  std::string footprint;
  std::vector<Leakage> leakage;
  std::optional<FlipFlop> flipFlop;
  std::vector<Pin> pins;
  std::vector<std::string> ports;  // kit's port order, power pins included

  const Pin* pin(const std::string& name) const;
};

struct Corner {
  std::string name;     // tt
  std::string process;  // tt
  double voltage = 0;
  double temperature = 0;
  std::string conditions;  // operating_conditions name, as the kit's
};

struct Library {
  std::string name;
  Header header;
  Corner corner;
  double defaultMaxTransition = 0;  // seconds
  std::vector<std::string> comments;  // written at the top, for example the generator line
  std::vector<Cell> cells;
};

}  // namespace wwd::liberty
