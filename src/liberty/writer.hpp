#pragma once

#include <ostream>
#include <string>

#include "liberty/model.hpp"

namespace wwd::liberty {

// Values are converted from SI to the units of library.header on writing.
// Every pin needs a max_transition and every cell a footprint, and the corner
// needs the kit's operating_conditions name.
void writeLiberty(const Library& library, std::ostream& out);

// Writes to a temporary name beside path and renames it, so that a reader
// never sees a partly written library.
void writeLiberty(const Library& library, const std::string& path);

}  // namespace wwd::liberty
