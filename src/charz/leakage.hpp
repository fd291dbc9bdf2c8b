#pragma once

#include <vector>

#include "charz/cells.hpp"
#include "charz/decks.hpp"
#include "charz/measure.hpp"
#include "liberty/model.hpp"

namespace wwd::charz {

// supply power of every leakage state
std::vector<liberty::Leakage> measureLeakage(const CellSpec& cell, const DeckSetup& setup, DeckRunner& runner);

}  // namespace wwd::charz
