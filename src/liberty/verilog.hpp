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

// Behavioural model with a specify block in whole picoseconds, for
// combinational cells and cells with one ff group. Ports follow cell.ports,
// and the supplies in it (VPWR VGND VPB VNB) go last under USE_POWER_PINS.
// Any other form is an error.
void writeVerilog(const Cell& cell, std::ostream& out);

}  // namespace wwd::liberty
