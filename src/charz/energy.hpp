#pragma once

#include <string>
#include <vector>

#include "charz/cells.hpp"
#include "charz/decks.hpp"
#include "charz/measure.hpp"
#include "liberty/model.hpp"
#include "spice/runner.hpp"

namespace wwd::charz {

// The supply current at the start and at the end of an energy window must lie
// within 1% of its peak in the window, or the window missed part of the edge
void checkEnergyWindow(double peak, double start, double end, const std::string& where);

// the one of the least and the greatest supply current with the larger magnitude
double largerMagnitude(double least, double greatest);

// Supply energy of event e of point j of block b above leakage: the charge
// over the event's window times the supply, less the quiet current before it
// over the window, once the window has passed checkEnergyWindow. The load's
// C V^2 is left to the caller.
double eventEnergy(const DeckSetup& setup, const Block& block, const spice::RunResult& result, std::size_t b,
                   std::size_t j, std::size_t e, const std::string& where);

// Rise and fall energy of one input's own edges with the output held, on the
// given slews as 1-D tables, each entry from the worst side state
liberty::InternalPower measurePinEnergy(const CellSpec& cell, const PinEnergySpec& spec, const DeckSetup& setup,
                                        DeckRunner& runner, const std::vector<double>& slews, double load);

// Takes the related pin's own edge energy out of an output arc's power table,
// row by row; the pin's table must hold every slew of the arc's exactly
void subtractPinEnergy(liberty::Table& arcTable, const liberty::Table& pinTable, const std::string& where);

}  // namespace wwd::charz
