#pragma once

#include <string>
#include <vector>

#include "charz/report.hpp"

namespace wwd::check {

struct GateResult {
  bool passed = false;
  std::vector<std::string> lines;
};

// The unseen-points gate. An arc whose tables all meet their bound must stand
// in the written Liberty with every table. An arc with a table past its bound
// must be left out whole, and each such table listed in the pending file under
// wwd:charz:LIBRARY:CELL/ARC/TABLE. A table of the Liberty that the report
// does not judge fails too. A garbled or missing input is an error.
GateResult unseenGate(const std::string& reportPath, const std::string& libertyPath,
                      const std::string& pendingPath);
GateResult unseenGate(const charz::Report& report, const std::string& libertyPath, const std::string& pendingPath);

}  // namespace wwd::check
