#pragma once

#include <string>

#include "delay/response.hpp"
#include "moments/moments.hpp"
#include "prima/prima.hpp"

namespace wwd::prima {

struct ReportSetup {
  std::string loads;  // origin of the sink loads, as report_moments words it
  bool rising = true;
  std::string levelSource;  // where the thresholds were read
  delay::Levels levels;
  double selectionRamp = 0;  // full swing time of the kSelectionSlew ramp, seconds
  int order = 0;             // given with -order; 0 uses the chosen order
};

// Every PRIMA order of a net with its passivity, moment and timing figures,
// then the order the selection rule chooses, or the order given.
std::string primaReport(const moments::NetMoments& moments, const NetPrima& prima, const ReportSetup& setup);

}  // namespace wwd::prima
