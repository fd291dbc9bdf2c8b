#pragma once

#include <string>

#include "liberty/model.hpp"
#include "liberty/reader.hpp"

namespace wwd::liberty {

// Reads the library-level attributes ahead of the first cell group, which is
// where parsing stops. Every unit, threshold and nom_ attribute is required,
// slew_derate_from_library defaults to 1.
Header readHeader(const std::string& libertyPath);

// Unquoted value of one simple attribute of the library group, ahead of the
// first cell. A missing, repeated or unparsed attribute is an error.
std::string libraryAttribute(const std::string& libertyPath, const std::string& name);

// Unquoted value of one simple attribute of a cell group. Other cells are
// passed over unparsed, and parsing stops at the end of that cell.
std::string cellAttribute(const std::string& libertyPath, const std::string& cell, const std::string& name);

// SI value of one library unit such as "1ns", "10ps" or "1kohm". base is the
// SI symbol without prefix: s, V, A, W or ohm.
double unitScale(const std::string& unit, const std::string& base);

// farads per unit of capacitive_load_unit (value, name), name ff or pf
double capacitanceUnitScale(double value, const std::string& name);

// farads per unit of the capacitive_load_unit of a parsed library group
double capacitiveLoadScale(const Group& library);

}  // namespace wwd::liberty
