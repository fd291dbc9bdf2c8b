#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "liberty/model.hpp"

namespace wwd::liberty {

struct Attribute {
  std::string name;
  std::string value;
  int line = 0;
};

struct ComplexAttribute {
  std::string name;
  std::vector<std::string> arguments;
  int line = 0;
};

// One Liberty group with its attributes as text. Quotes are removed from every
// value and argument, and a quoted row of numbers stays one element.
struct Group {
  std::string type;                    // library, cell, pin, internal_power, rise_power, ...
  std::vector<std::string> arguments;  // sky130_fd_sc_hd__dfrtp_4
  std::vector<Attribute> attributes;         // name : value;
  std::vector<ComplexAttribute> complex;     // name (a, b, ...);
  std::vector<Group> groups;
  int line = 0;          // line of the group's opening
  std::string source;    // file name for messages
  std::size_t begin = 0; // byte offset of the group name in the source text
  std::size_t end = 0;   // byte offset just past the closing brace, or where a partial read stopped

  // The only child group of that type whose first argument is argument, or of
  // any argument when argument is empty. None or more than one is an error.
  const Group& child(const std::string& type, const std::string& argument = "") const;
  std::vector<const Group*> children(const std::string& type) const;
  std::vector<const Group*> requiredChildren(const std::string& type) const;  // none is an error

  // first argument, the name of a cell or pin; none or an empty one is an error
  const std::string& firstArgument() const;

  // Simple attribute of that name, or null. A repeated one is an error that
  // names the line of the first.
  const Attribute* find(const std::string& name) const;
  const ComplexAttribute* findComplex(const std::string& name) const;

  // value of a simple attribute; missing or repeated is an error
  const std::string& attribute(const std::string& name) const;

  // simple attributes only
  bool has(const std::string& name) const;
};

// Parses a whole Liberty text, which must hold exactly one top-level group.
// Every syntax error names sourceName and the line.
Group parseLiberty(const std::string& text, const std::string& sourceName);

// The library group up to its first cell group, where parsing stops. The
// library, unit and threshold attributes of a kit stand ahead of its cells.
Group parseLibertyHeader(const std::string& text, const std::string& sourceName);

// The library group with its own attributes and groups and the one cell group
// named cell. Other cells are passed over by their braces, comments and
// strings alone, and parsing stops at the end of that cell. A missing cell is
// an error.
Group parseLibertyCell(const std::string& text, const std::string& sourceName, const std::string& cell);

Group readLiberty(const std::string& path);
Group readLibertyHeader(const std::string& path);
Group readLibertyCell(const std::string& path, const std::string& cell);

// A table group (cell_rise, rise_power, ...) in SI units: index_1 is scaled by
// timeScale, index_2 by capacitanceScale and the values by valueScale. A 1-D
// table has an empty index2. index_1 and values are required and a scalar
// table is refused. A 2-D table needs one quoted row per index_1 entry, a 1-D
// table a single row. A constraint table is read with timeScale as its
// capacitanceScale, because both its indexes are transitions.
Table readTable(const Group& table, double timeScale, double capacitanceScale, double valueScale);

}  // namespace wwd::liberty
