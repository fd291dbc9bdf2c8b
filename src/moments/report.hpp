#pragma once

#include <string>

#include "moments/moments.hpp"

namespace wwd::moments {

// factor, time scale and m(0..order) of every sink and of the admittance
std::string momentsReport(const NetMoments& moments, const std::string& loads, int order);

// Elmore delay of every sink, and whether its tree sum exists
std::string elmoreReport(const NetMoments& moments, const std::string& loads);

}  // namespace wwd::moments
