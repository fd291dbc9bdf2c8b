#pragma once

#include <string>
#include <vector>

namespace wwd::check {

// verdict lines of a check, each starting ok or FAIL where it judges
struct CheckResult {
  bool passed = false;
  std::vector<std::string> lines;
};

}  // namespace wwd::check
