#include "liberty/model.hpp"

namespace wwd::liberty {

double Header::rampTime(double slew, bool rising) const {
  double swing = rising ? slewUpperRise - slewLowerRise : slewUpperFall - slewLowerFall;
  // Liberty reads the threshold-to-threshold time as the table slew times the
  // derate, so the derate multiplies here
  return slew * slewDerate / swing;
}

const Pin* Cell::pin(const std::string& pinName) const {
  for (const Pin& candidate : pins)
    if (candidate.name == pinName) return &candidate;
  return nullptr;
}

}  // namespace wwd::liberty
