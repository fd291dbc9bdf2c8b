#include "charz/cells.hpp"

#include <algorithm>

#include "util/reporter.hpp"

namespace wwd::charz {

namespace {

constexpr double ns = 1e-9;

// A side input moves this long before a measured edge, so that the quiet
// current taken just before the edge is the cell's leakage. D falling 0.7 ns
// before CLK left dfrtp_4 drawing 1.8 uA there, against 26 nA settled, and
// RESET_B rising 0.5 ns before it made the rise energy grow with the window.
constexpr double quietGap = 2.0 * ns;

PinWave wave(const std::string& pin, bool initialHigh, std::vector<PinEdge> edges = {}) {
  return PinWave{pin, initialHigh, std::move(edges)};
}

bool levelIn(const std::string& when, const std::string& pin);

// CLKBUF_8
Sequence bufferArc(const std::string& state, const Timing& timing) {
  double ramp = timing.longestRamp;
  double rise = 0.4 * ns + timing.fixedRamp + ramp;
  double fall = rise + ramp + timing.settle;

  Sequence sequence;
  sequence.state = state;
  sequence.relatedPin = "A";
  sequence.waves = {wave("A", false, {{rise, true, true}, {fall, false, true}})};
  sequence.events = {
      {"X", 0, true, "cell_rise", "rise_transition", "rise_power", fall - ramp / 2},
      {"X", 1, false, "cell_fall", "fall_transition", "fall_power", 0}};
  sequence.stop = fall + ramp / 2 + timing.settle;
  sequence.events[1].windowEnd = sequence.stop;
  sequence.checks = {{"X", rise - ramp / 2 - 0.05 * ns, false},
                     {"X", fall - ramp / 2, true},
                     {"X", sequence.stop - 0.01 * ns, false}};
  return sequence;
}

// DFRTP_4, CLK to Q: Q rises on the first clock edge and falls on the second
Sequence flopClockArc(const std::string& state, const Timing& timing) {
  double ramp = timing.longestRamp;
  double fixed = timing.fixedRamp;
  double release = 0.2 * ns + fixed;
  double firstRise = release + fixed / 2 + quietGap + ramp / 2;
  double firstFall = firstRise + ramp + timing.settle;
  double dataFall = firstFall + ramp / 2 + 0.3 * ns;
  double secondRise = dataFall + fixed / 2 + quietGap + ramp / 2;

  Sequence sequence;
  sequence.state = state;
  sequence.relatedPin = "CLK";
  sequence.waves = {
      wave("CLK", false, {{firstRise, true, true}, {firstFall, false, true}, {secondRise, true, true}}),
      wave("D", true, {{dataFall, false, false}}),
      wave("RESET_B", false, {{release, true, false}})};
  sequence.stop = secondRise + ramp / 2 + timing.settle;
  sequence.events = {
      {"Q", 0, true, "cell_rise", "rise_transition", "rise_power", firstFall - ramp / 2},
      {"Q", 2, false, "cell_fall", "fall_transition", "fall_power", sequence.stop}};
  sequence.checks = {{"Q", firstRise - ramp / 2 - 0.05 * ns, false},
                     {"Q", firstFall - ramp / 2, true},
                     {"Q", sequence.stop - 0.01 * ns, false}};
  return sequence;
}

// DFRTP_4, RESET_B to Q: Q is set high by clocking D = 1, the side state is
// applied, then RESET_B falls with the table's ramp
Sequence flopClearArc(const std::string& state, const Timing& timing) {
  bool clockHigh = state.rfind("CLK", 0) == 0;
  bool dataHigh = state.find("&D") != std::string::npos;
  double ramp = timing.longestRamp;
  double fixed = timing.fixedRamp;
  double release = 0.2 * ns + fixed;
  double clockRise = release + 0.5 * ns;
  // Q must finish rising into the heaviest load before the side state moves
  double sideChange = clockRise + timing.settle;
  double resetFall = sideChange + 0.3 * ns + fixed / 2 + quietGap + ramp / 2;

  std::vector<PinEdge> clock = {{clockRise, true, false}};
  if (!clockHigh) clock.push_back({sideChange, false, false});
  std::vector<PinEdge> data;
  if (!dataHigh) data.push_back({sideChange + 0.3 * ns, false, false});

  Sequence sequence;
  sequence.state = state;
  sequence.relatedPin = "RESET_B";
  sequence.waves = {wave("CLK", false, clock), wave("D", true, data),
                    wave("RESET_B", false, {{release, true, false}, {resetFall, false, true}})};
  sequence.stop = resetFall + ramp / 2 + timing.settle;
  sequence.events = {{"Q", 1, false, "cell_fall", "fall_transition", "fall_power", sequence.stop}};
  sequence.checks = {{"Q", resetFall - ramp / 2 - 0.05 * ns, true}, {"Q", sequence.stop - 0.01 * ns, false}};
  return sequence;
}

// DFRTP_4, energy of one input's own edges with Q held. Q is loaded first,
// the side pins are set, then the pin rises and falls with the table's ramp.
Sequence flopPinEnergy(const std::string& pin, const std::string& state, const Timing& timing) {
  auto level = [&](const std::string& name) { return name == pin ? false : levelIn(state, name); };
  bool q = levelIn(state, "Q");
  bool reset = pin == "RESET_B" || level("RESET_B");
  if (pin == "RESET_B" && q) report::error(1300, "RESET_B edges cannot hold Q high");
  if (q && !reset) report::error(1301, "state {} cannot hold Q high in reset", state);
  double ramp = timing.longestRamp;
  double fixed = timing.fixedRamp;
  double clockSide = 1.4 * ns;
  double dataSide = 1.8 * ns;

  std::vector<PinEdge> resetEdges, clockEdges, dataEdges;
  bool dataStart = q || level("D");
  if (reset && pin != "RESET_B") resetEdges.push_back({0.2 * ns + fixed, true, false});
  if (q) clockEdges = {{0.6 * ns, true, false}, {1.0 * ns, false, false}};
  if (pin != "CLK" && level("CLK")) clockEdges.push_back({clockSide, true, false});
  if (pin != "D" && dataStart && !level("D")) dataEdges.push_back({dataSide, false, false});
  if (pin == "D" && dataStart) dataEdges.push_back({dataSide, false, false});

  double rise = dataSide + fixed / 2 + quietGap + ramp / 2;
  double fall = rise + ramp + timing.settle;
  std::vector<PinEdge>& own = pin == "CLK" ? clockEdges : pin == "D" ? dataEdges : resetEdges;
  int riseEdge = int(own.size());
  own.push_back({rise, true, true});
  own.push_back({fall, false, true});

  Sequence sequence;
  sequence.state = state;
  sequence.relatedPin = pin;
  sequence.waves = {wave("CLK", false, clockEdges), wave("D", dataStart, dataEdges),
                    wave("RESET_B", false, resetEdges)};
  sequence.stop = fall + ramp / 2 + timing.settle;
  sequence.events = {{"Q", riseEdge, true, "", "", "rise_power", fall - ramp / 2},
                     {"Q", riseEdge + 1, false, "", "", "fall_power", sequence.stop}};
  sequence.checks = {{"Q", rise - ramp / 2 - 0.05 * ns, q}, {"Q", fall - ramp / 2, q},
                     {"Q", sequence.stop - 0.01 * ns, q}};
  return sequence;
}

// DFRTP_4 TIMING CHECKS
// The constrained edge moves with the offset between the two 50% crossings.
// The passing bound leaves 1 ns between the two ramps and the failing bound
// puts the constrained ramp wholly on the wrong side of the related one.
constexpr double bracketGap = 1.0 * ns;
constexpr double wrongSideGap = 0.5 * ns;
constexpr double setupMargin = 0.5 * ns;

double resetRelease(const ConstraintTiming& timing) { return 0.2 * ns + timing.fixedRamp; }

// Q is loaded with 1 by a clock pulse at 0.6 and 1.0 ns with D high
std::vector<PinEdge> loadingPulse() { return {{0.6 * ns, true, false}, {1.0 * ns, false, false}}; }

// D setup (shift -1) or hold (shift +1) to the CLK rise. Setup wants Q at the
// opposite of the new D; hold wants Q at the new D, with D at the old level
// on the edge, so Q changes to the old level.
ConstraintSequence flopDataCheck(const ConstraintSpec& spec, const ConstraintTiming& timing) {
  bool setup = spec.timingType == "setup_rising";
  if (!setup && spec.timingType != "hold_rising") report::error(1302, "no D recipe for {}", spec.timingType);
  double rc = timing.constrainedRamp;
  double rr = timing.relatedRamp;
  double fixed = timing.fixedRamp;
  bool qBefore = setup ? !spec.rise : spec.rise;
  bool dInitial = qBefore;

  ConstraintSequence result;
  result.passOffset = rc / 2 + rr / 2 + bracketGap;
  result.failOffset = -(rc / 2 + rr / 2 + (setup ? wrongSideGap : bracketGap));

  std::vector<PinEdge> clock, data;
  double ready = resetRelease(timing);
  if (qBefore) {
    clock = loadingPulse();
    ready = 1.0 * ns;
  }
  // hold: D goes to the old level first, the opposite of the loaded Q
  if (!setup) {
    data.push_back({1.4 * ns, !spec.rise, false});
    ready = 1.4 * ns;
  }
  double earliest = ready + fixed / 2 + setupMargin;
  double clockTime = setup ? earliest + result.passOffset + rc / 2 : earliest - result.failOffset + rc / 2;
  data.push_back({clockTime, spec.rise, true, setup ? -1.0 : 1.0});
  clock.push_back({clockTime, true, true});
  double latest = setup ? clockTime - result.failOffset + rc / 2 : clockTime + result.passOffset + rc / 2;

  Sequence& sequence = result.sequence;
  sequence.state = spec.name;
  sequence.relatedPin = "CLK";
  sequence.waves = {wave("CLK", false, clock), wave("D", dInitial, data),
                    wave("RESET_B", false, {{resetRelease(timing), true, false}})};
  sequence.stop = std::max(clockTime + rr / 2, latest) + timing.settle;
  result.constrainedPin = "D";
  result.referenceEdge = result.responseEdge = int(clock.size()) - 1;
  result.outputBefore = qBefore;
  sequence.checks = {{"Q", clockTime - rr / 2 - 0.05 * ns, qBefore}, {"Q", sequence.stop - 0.01 * ns, !qBefore}};
  return result;
}

// RESET_B release before (recovery, shift -1) or after (removal, shift +1)
// the CLK rise, with D high and Q cleared
ConstraintSequence flopReleaseCheck(const ConstraintSpec& spec, const ConstraintTiming& timing) {
  bool recovery = spec.timingType == "recovery_rising";
  if (!recovery && spec.timingType != "removal_rising")
    report::error(1303, "no RESET_B recipe for {}", spec.timingType);
  if (!spec.rise) report::error(1304, "RESET_B release checks are rise constraints");
  double rc = timing.constrainedRamp;
  double rr = timing.relatedRamp;

  ConstraintSequence result;
  result.passOffset = rc / 2 + rr / 2 + bracketGap;
  result.failOffset = -(rc / 2 + rr / 2 + wrongSideGap);
  double earliest = 0.5 * ns;
  double clockTime = recovery ? earliest + result.passOffset + rc / 2 : earliest - result.failOffset + rc / 2;
  double latest = recovery ? clockTime - result.failOffset + rc / 2 : clockTime + result.passOffset + rc / 2;

  Sequence& sequence = result.sequence;
  sequence.state = spec.name;
  sequence.relatedPin = "CLK";
  sequence.waves = {wave("CLK", false, {{clockTime, true, true}}), wave("D", true),
                    wave("RESET_B", false, {{clockTime, true, true, recovery ? -1.0 : 1.0}})};
  sequence.stop = std::max(clockTime + rr / 2, latest) + timing.settle;
  result.constrainedPin = "RESET_B";
  result.referenceEdge = result.responseEdge = 0;
  result.outputBefore = false;
  result.windowFrom = 0.3 * ns;
  sequence.checks = {{"Q", clockTime - rr / 2 - 0.05 * ns, false},
                     {"Q", sequence.stop - 0.01 * ns, recovery}};
  return result;
}

// Pulse widths, 50% to 50%, from the full ramp of the table slew plus 1 ps
// (the narrowest pulse that still reaches both rails) to that plus 1.5 ns.
// CLK high: Q takes D = 1 on the opening edge. CLK low: the master takes
// D = 1 while CLK is low and Q changes on the closing edge. RESET_B low:
// Q falls from 1 on the opening edge and stays low.
ConstraintSequence flopPulseCheck(const ConstraintSpec& spec, const ConstraintTiming& timing) {
  if (spec.timingType != "min_pulse_width") report::error(1305, "no pulse recipe for {}", spec.timingType);
  double rr = timing.relatedRamp;
  double fixed = timing.fixedRamp;
  ConstraintSequence result;
  result.failOffset = rr + 1e-12;
  result.passOffset = rr + 1.5 * ns;
  result.floorPasses = true;

  std::vector<PinEdge> clock, data, reset = {{resetRelease(timing), true, false}};
  bool dStart = true;
  double ready = resetRelease(timing);
  bool qBefore = false;
  std::vector<PinEdge>* pulsed = nullptr;
  if (spec.pin == "CLK" && spec.rise) {
    pulsed = &clock;
  } else if (spec.pin == "CLK") {
    clock.push_back({0.6 * ns, true, false});
    dStart = false;
    data.push_back({1.0 * ns, true, false});
    ready = 1.0 * ns;
    pulsed = &clock;
  } else if (spec.pin == "RESET_B" && !spec.rise) {
    clock = loadingPulse();
    ready = 1.0 * ns;
    qBefore = true;
    pulsed = &reset;
  } else {
    report::error(1306, "no pulse recipe for {} {}", spec.pin, spec.rise ? "high" : "low");
  }
  double opening = ready + fixed / 2 + 1.0 * ns + rr / 2;
  pulsed->push_back({opening, spec.rise, true});
  pulsed->push_back({opening, !spec.rise, true, 1.0});

  Sequence& sequence = result.sequence;
  sequence.state = spec.name;
  sequence.relatedPin = spec.pin;
  sequence.waves = {wave("CLK", false, clock), wave("D", dStart, data), wave("RESET_B", false, reset)};
  sequence.stop = opening + result.passOffset + rr / 2 + timing.settle;
  result.constrainedPin = spec.pin;
  result.referenceEdge = int(pulsed->size()) - 2;
  result.responseEdge = spec.pin == "CLK" && !spec.rise ? result.referenceEdge + 1 : result.referenceEdge;
  result.outputBefore = qBefore;
  sequence.checks = {{"Q", opening - rr / 2 - 0.05 * ns, qBefore}, {"Q", sequence.stop - 0.01 * ns, !qBefore}};
  return result;
}

std::vector<CellSpec> makeCells() {
  CellSpec buffer;
  buffer.name = "sky130_fd_sc_hd__clkbuf_8";
  buffer.inputs = {"A"};
  buffer.output = "X";
  buffer.function = "A";
  buffer.maxLoad = 0.5e-12;
  buffer.driveResistance = 1000;
  buffer.arcs = {{"A_X", "A", "X", "combinational", "positive_unate", {"default"},
                  {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}, bufferArc}};
  buffer.leakageStates = {"!A", "A"};

  CellSpec flop;
  flop.name = "sky130_fd_sc_hd__dfrtp_4";
  flop.inputs = {"CLK", "D", "RESET_B"};
  flop.clocks = {"CLK"};
  flop.output = "Q";
  flop.nextState = "D";
  flop.clockedOn = "CLK";
  flop.clear = "!RESET_B";
  flop.maxLoad = 0.5e-12;
  flop.driveResistance = 2000;
  // the supply current of dfrtp_4 still stood at 1.6% of its peak 1 ns after a light-load Q fall
  flop.internalSettle = 2e-9;
  flop.arcs = {
      {"CLK_Q", "CLK", "Q", "rising_edge", "non_unate", {"RESET_B"},
       {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}, flopClockArc},
      {"RESET_B_Q", "RESET_B", "Q", "clear", "positive_unate",
       {"CLK&D", "CLK&!D", "!CLK&D", "!CLK&!D"}, {"cell_fall", "fall_transition"}, flopClearArc}};
  // CLK and D edges are taken out of reset. In reset with D high each CLK
  // edge drives the master's 1 against the cleared slave and costs about
  // twice as much, which a single table without a when condition cannot carry.
  flop.pinEnergy = {
      {"CLK", {"RESET_B&!D&!Q", "RESET_B&D&Q"}, flopPinEnergy},
      {"D", {"RESET_B&!CLK&!Q", "RESET_B&!CLK&Q", "RESET_B&CLK&!Q", "RESET_B&CLK&Q"}, flopPinEnergy},
      {"RESET_B", {"!CLK&!D&!Q", "!CLK&D&!Q", "CLK&!D&!Q", "CLK&D&!Q"}, flopPinEnergy}};
  flop.constraints = {{"D_setup_rise", "D", "CLK", "setup_rising", true, flopDataCheck},
                      {"D_setup_fall", "D", "CLK", "setup_rising", false, flopDataCheck},
                      {"D_hold_rise", "D", "CLK", "hold_rising", true, flopDataCheck},
                      {"D_hold_fall", "D", "CLK", "hold_rising", false, flopDataCheck},
                      {"RESET_B_recovery", "RESET_B", "CLK", "recovery_rising", true, flopReleaseCheck},
                      {"RESET_B_removal", "RESET_B", "CLK", "removal_rising", true, flopReleaseCheck},
                      {"CLK_pulse_high", "CLK", "CLK", "min_pulse_width", true, flopPulseCheck},
                      {"CLK_pulse_low", "CLK", "CLK", "min_pulse_width", false, flopPulseCheck},
                      {"RESET_B_pulse_low", "RESET_B", "RESET_B", "min_pulse_width", false, flopPulseCheck}};
  flop.leakageStates = {"!RESET_B&!CLK&!D&!Q", "!RESET_B&!CLK&D&!Q", "!RESET_B&CLK&!D&!Q",
                        "!RESET_B&CLK&D&!Q",   "RESET_B&!CLK&!D&!Q", "RESET_B&!CLK&D&!Q",
                        "RESET_B&CLK&!D&!Q",   "RESET_B&CLK&D&!Q",   "RESET_B&!CLK&!D&Q",
                        "RESET_B&!CLK&D&Q",    "RESET_B&CLK&!D&Q",   "RESET_B&CLK&D&Q"};
  return {buffer, flop};
}

const std::vector<CellSpec>& cells() {
  static const std::vector<CellSpec> all = makeCells();
  return all;
}

// level of a pin in a Liberty when term list such as RESET_B&!CLK&D&Q
bool levelIn(const std::string& when, const std::string& pin) {
  std::size_t start = 0;
  while (start <= when.size()) {
    std::size_t end = when.find('&', start);
    std::string term = when.substr(start, end == std::string::npos ? std::string::npos : end - start);
    if (term == pin) return true;
    if (term == "!" + pin) return false;
    if (end == std::string::npos) break;
    start = end + 1;
  }
  report::error(1307, "state {} does not set {}", when, pin);
}

}  // namespace

const CellSpec& cellSpec(const std::string& name) {
  for (const CellSpec& cell : cells())
    if (cell.name == name) return cell;
  std::string known;
  for (const CellSpec& cell : cells()) known += " " + cell.name;
  report::error(1308, "no characterisation recipe for cell {}; known:{}", name, known);
}

Sequence leakageSequence(const CellSpec& cell, const std::string& when, const Timing& timing) {
  double fixed = timing.fixedRamp;
  Sequence sequence;
  sequence.state = when;
  // Floating internal nodes of dfrtp_4 take tens of us to settle; the supply
  // current at 1 us was still 60% above its value at 100 us. The long steps
  // this needs are why leakage decks integrate with gear.
  sequence.stop = 100000 * ns;
  sequence.timeStep = 0.1 * ns;
  sequence.maxStep = 1000 * ns;

  if (cell.clockedOn.empty()) {
    bool high = levelIn(when, cell.inputs.front());
    std::vector<PinEdge> edges;
    if (high) edges.push_back({0.2 * ns + fixed, true, false});
    sequence.waves = {wave(cell.inputs.front(), false, edges)};
    sequence.checks = {{cell.output, 2.5 * ns, high}};
    return sequence;
  }

  // flop: reset first, then clock D = 1 in when Q must end high
  bool reset = levelIn(when, "RESET_B");
  bool clock = levelIn(when, "CLK");
  bool data = levelIn(when, "D");
  bool q = levelIn(when, "Q");
  if (q && !reset) report::error(1309, "state {} cannot hold Q high in reset", when);

  std::vector<PinEdge> resetEdges, clockEdges, dataEdges;
  if (reset) resetEdges.push_back({0.2 * ns + fixed, true, false});
  if (q) {
    clockEdges.push_back({0.6 * ns, true, false});
    if (!clock) clockEdges.push_back({1.0 * ns, false, false});
    if (!data) dataEdges.push_back({1.4 * ns, false, false});
    sequence.waves = {wave("CLK", false, clockEdges), wave("D", true, dataEdges),
                      wave("RESET_B", false, resetEdges)};
  } else {
    if (clock) clockEdges.push_back({1.0 * ns, true, false});
    if (data) dataEdges.push_back({1.4 * ns, true, false});
    sequence.waves = {wave("CLK", false, clockEdges), wave("D", false, dataEdges),
                      wave("RESET_B", false, resetEdges)};
  }
  sequence.checks = {{"Q", 2.5 * ns, q}};
  return sequence;
}

Sequence capacitanceSequence(const CellSpec& cell, const std::string& pin, const Timing& timing) {
  double ramp = timing.longestRamp;
  double rise = 0.8 * ns + timing.fixedRamp;
  double fall = rise + ramp + 1.5 * ns;

  Sequence sequence;
  sequence.state = pin;
  sequence.relatedPin = pin;
  sequence.stop = fall + ramp / 2 + 1.0 * ns;
  for (const std::string& input : cell.inputs) {
    if (input == pin) {
      sequence.waves.push_back(wave(pin, false, {{rise, true, true}, {fall, false, true}}));
    } else if (input == "RESET_B") {
      // out of reset early; D and CLK stay low so Q holds 0
      sequence.waves.push_back(wave(input, false, {{0.2 * ns + timing.fixedRamp, true, false}}));
    } else {
      sequence.waves.push_back(wave(input, false));
    }
  }
  return sequence;
}

}  // namespace wwd::charz
