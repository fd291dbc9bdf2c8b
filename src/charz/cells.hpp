#pragma once

#include <map>
#include <string>
#include <vector>

namespace wwd::charz {

// One edge of an input source, placed by its 50% crossing. A table edge takes
// the ramp of the slew being characterised; the others take the fixed ramp.
struct PinEdge {
  double time = 0;
  bool high = false;     // level after the edge
  bool tableRamp = false;
  double shift = 0;      // constraint decks: the edge sits at time + shift * offset
};

struct PinWave {
  std::string pin;
  bool initialHigh = false;
  std::vector<PinEdge> edges;
};

// An output transition caused by one edge of the related pin.
struct OutputEvent {
  std::string output;
  int relatedEdge = 0;       // index into the related pin's edges
  bool rising = false;
  std::string delayTable;    // cell_rise, cell_fall
  std::string slewTable;     // rise_transition, fall_transition
  std::string powerTable;    // rise_power, fall_power
  double windowEnd = 0;      // energy window ends here
};

// A pin level the deck prints so that the run can be checked, for example Q
// high before RESET_B falls.
struct LevelCheck {
  std::string pin;
  double time = 0;
  bool high = false;
};

struct Sequence {
  std::string state;             // side state, as a Liberty when expression or a label
  std::string relatedPin;
  std::vector<PinWave> waves;    // every input pin
  std::vector<OutputEvent> events;
  std::vector<LevelCheck> checks;
  double stop = 0;
  double timeStep = 0;           // 0 takes the deck's
  double maxStep = 0;
};

// Edge times depend on the longest ramp of a deck and on the settling time
// of the heaviest load, both in seconds.
struct Timing {
  double longestRamp = 0;
  double fixedRamp = 0;
  double settle = 0;
};

struct ArcSpec {
  std::string name;              // file and report label, e.g. A_X
  std::string relatedPin;
  std::string output;
  std::string timingType;
  std::string timingSense;
  std::vector<std::string> states;
  std::vector<std::string> tables;   // delay and slew tables this arc writes
  Sequence (*sequence)(const std::string& state, const Timing& timing) = nullptr;
};

// An input whose edges can leave the output still: its own rise and fall
// energy is taken in each side state with the output held.
struct PinEnergySpec {
  std::string pin;
  std::vector<std::string> states;   // Liberty when terms, the held output included
  Sequence (*sequence)(const std::string& pin, const std::string& state, const Timing& timing) = nullptr;
};

// TIMING CHECKS

enum class ConstraintRule {
  PushOut,         // the output changes on the related edge, at most 10% later than at a large offset
  Peak,            // the output holds, within 10% of the supply from its rail over the window
  ChangeThenHold   // a pulse width: push-out of the change, then the new level held
};

struct ConstraintTiming {
  double relatedRamp = 0;       // full swing of the related pin's table edges
  double constrainedRamp = 0;   // and of the constrained pin's
  double fixedRamp = 0;
  double settle = 0;            // internal settling, longest ramp and 6 R C of the load
};

// One point of a constraint table. The edges with a shift move with the
// offset, which is bisected between passOffset and failOffset; the level
// checks hold at passOffset.
struct ConstraintSequence {
  Sequence sequence;            // relatedPin, waves, checks, stop
  std::string constrainedPin;
  int referenceEdge = 0;        // related pin edge that the offset is measured to
  int responseEdge = 0;         // related pin edge whose output change is timed
  bool outputBefore = false;    // output level before the reference edge
  double passOffset = 0;
  double failOffset = 0;
  bool floorPasses = false;     // a pulse at failOffset still swings fully, so passing there gives that width
  double windowFrom = 0;        // peak rule: start of the excursion window
};

struct ConstraintSpec {
  std::string name;             // file and report label, e.g. D_setup_rise
  std::string pin;              // constrained pin, or the pulsed pin of a pulse width
  std::string relatedPin;
  std::string timingType;       // setup_rising, hold_rising, recovery_rising, removal_rising, min_pulse_width
  bool rise = true;             // rise_constraint (constrained pin rises, or a high pulse), else fall_constraint
  ConstraintSequence (*sequence)(const ConstraintSpec& spec, const ConstraintTiming& timing) = nullptr;
};

struct CellSpec {
  std::string name;
  std::vector<std::string> ports;        // subcircuit port order
  std::vector<std::string> inputs;
  std::vector<std::string> clocks;
  std::string output;
  std::string function;                  // output function, empty for a flip-flop
  std::string nextState, clockedOn, clear;
  double maxLoad = 0;                    // farads, last load index
  double driveResistance = 0;            // ohms, the weaker edge's; sizes settling windows and steps
  double internalSettle = 1e-9;          // seconds the cell's own nodes need after an edge
  std::vector<ArcSpec> arcs;
  std::vector<PinEnergySpec> pinEnergy;
  std::vector<std::string> leakageStates;
  std::vector<ConstraintSpec> constraints;
};

const CellSpec& cellSpec(const std::string& name);

// sequences for leakage and capacitance, also from the cell's logic
Sequence leakageSequence(const CellSpec& cell, const std::string& when, const Timing& timing);
Sequence capacitanceSequence(const CellSpec& cell, const std::string& pin, const Timing& timing);

}  // namespace wwd::charz
