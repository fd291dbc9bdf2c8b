#pragma once

#include <string>
#include <vector>

#include "awe/awe.hpp"
#include "delay/response.hpp"
#include "moments/moments.hpp"

namespace wwd::awe {

struct ReportSetup {
  std::string loads;  // origin of the sink loads, as report_moments words it
  bool rising = true;
  std::string levelSource;  // where the thresholds were read
  delay::Levels levels;
  double selectionRamp = 0;                  // full swing time of the kSelectionSlew ramp, seconds
  std::string reference;                     // how the ngspice reference was run; empty when none was
  std::vector<SelectionReference> measured;  // per sink, with a reference
};

// Every AWE order of every sink with its poles and residues, the step and
// selection-ramp timings of the candidates, and with a reference the chosen order.
std::string aweReport(const moments::NetMoments& moments, const std::vector<SinkAwe>& fits, const ReportSetup& setup);

}  // namespace wwd::awe
