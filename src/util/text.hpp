#pragma once

#include <string>

namespace wwd::util {

// without leading and trailing blanks, tabs and line ends
std::string trim(const std::string& text);

std::string lowerCase(std::string text);

// one value through a printf format such as "%.9g" or "%.3f"
std::string formatted(double value, const char* format);

}  // namespace wwd::util
