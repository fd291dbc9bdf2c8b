#pragma once

#include <cstddef>
#include <ostream>
#include <utility>

#include "liberty/model.hpp"

namespace wwd::liberty {

// Grid point of the specify delays
constexpr double specifySlew = 0.1e-9;   // seconds
constexpr double specifyLoad = 0.01e-12; // farads

// (i, j) of the index entries nearest, on a log scale, to specifySlew and
// specifyLoad. j is 0 for a 1-D table, and a tie goes to the lower entry.
std::pair<std::size_t, std::size_t> specifyPoint(const Table& table);

// Behavioural model with a specify block, for combinational cells and cells
// with one ff group. Any other form is an error.
void writeVerilog(const Cell& cell, std::ostream& out);

}  // namespace wwd::liberty
