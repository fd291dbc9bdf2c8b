#pragma once

#include <string>

namespace wwd::liberty {

// um^2, from SIZE W BY H of the cell's MACRO
double cellArea(const std::string& lefPath, const std::string& cell);

}  // namespace wwd::liberty
