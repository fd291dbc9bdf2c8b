#pragma once

#include <vector>

#include "charz/cells.hpp"
#include "charz/decks.hpp"
#include "charz/measure.hpp"
#include "liberty/model.hpp"

namespace wwd::charz {

// rise and fall capacitance of every input, charge over swing from its source
std::vector<liberty::Pin> measureInputPins(const CellSpec& cell, const DeckSetup& setup, DeckRunner& runner,
                                          double slew, double load, double maxTransition);

}  // namespace wwd::charz
