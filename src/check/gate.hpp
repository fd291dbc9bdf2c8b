#pragma once

#include <string>
#include <vector>

namespace wwd::check {

struct GateResult {
  bool passed = false;
  std::vector<std::string> lines;
};

// The unseen-points gate. Every table of the characterisation report must
// either meet its bound and stand in the written Liberty, or miss it, be left
// out of the Liberty and be listed in the pending file under
// wwd:charz:LIBRARY:CELL/ARC/TABLE. A table of the Liberty that the report
// does not judge fails too. A garbled or missing input is an error.
GateResult unseenGate(const std::string& reportPath, const std::string& libertyPath,
                      const std::string& pendingPath);

}  // namespace wwd::check
