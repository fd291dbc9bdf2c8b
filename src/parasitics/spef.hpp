#pragma once

#include <optional>
#include <string>
#include <vector>

namespace wwd::parasitics {

enum class Direction { Input, Output, Bidirectional };

// one *P or *I entry of a *CONN section, names after the name map
struct ConnectionPin {
  std::string name;   // u1:CLK, or a port name
  bool port = false;  // *P
  Direction direction = Direction::Input;
  std::string cell;            // *D, empty when absent
  std::optional<double> load;  // *L in farads
  int line = 0;

  // an instance output or an input port drives the net
  bool drives() const;
};

enum class CapacitorKind {
  Ground,    // one node of this net
  Coupling,  // second node on another net
  SameNet    // both nodes on this net
};

struct Capacitor {
  std::string node;   // always a node of this net
  std::string other;  // the second node, empty for ground
  CapacitorKind kind = CapacitorKind::Ground;
  double farads = 0;
  int line = 0;
};

struct Resistor {
  std::string from;
  std::string to;
  double ohms = 0;
  int line = 0;
};

struct SpefNet {
  std::string name;
  double totalCapacitance = 0;  // as written on the *D_NET line, farads
  int line = 0;
  std::vector<ConnectionPin> pins;
  std::vector<Capacitor> capacitors;
  std::vector<Resistor> resistors;

  const ConnectionPin& driver() const;
};

struct Spef {
  std::string source;  // file name for messages
  std::string design;
  char divider = '/';
  char delimiter = ':';
  double timeUnit = 0;         // seconds per unit
  double capacitanceUnit = 0;  // farads per unit
  double resistanceUnit = 0;   // ohms per unit
  double inductanceUnit = 0;   // henries per unit
  std::vector<std::string> ports;
  std::vector<SpefNet> nets;

  const SpefNet* find(const std::string& net) const;
};

// Values are converted to ohms and farads on reading. Every reading error
// names the source and the line.
Spef parseSpef(const std::string& text, const std::string& sourceName);
Spef readSpef(const std::string& path);

}  // namespace wwd::parasitics
