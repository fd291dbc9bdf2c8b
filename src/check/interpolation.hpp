#pragma once

#include <set>
#include <string>
#include <vector>

#include "charz/report.hpp"
#include "check/result.hpp"

namespace wwd::check {

// Interpolation error at the unseen points. An arc whose tables all meet their
// bound must stand in the written Liberty with every table. An arc with a
// table past its bound must be left out whole, and each such table listed in
// the pending file under wwd:charz:LIBRARY:CELL/ARC/TABLE. A timing check
// table is judged alone: written when it meets its bound, else left out and
// listed under wwd:charz:LIBRARY:CELL/CHECK/TABLE (CHECK as D_setup_rise). A
// table of the Liberty that the report does not judge fails too, and so does
// a timing check without the pass rule the report names for it. A garbled or missing input is
// an error. The check by paths also fails when the library is not the one whose
// SHA-256 the report records.
CheckResult checkInterpolation(const std::string& reportPath, const std::string& libertyPath,
                               const std::string& pendingPath);
CheckResult checkInterpolation(const charz::Report& report, const std::string& libertyPath,
                               const std::string& pendingPath);

// the keys of the pending file: the first word of every line that is not a comment
std::set<std::string> readPendingKeys(const std::string& path);

// one line: whether the library's SHA-256 is the one the report records
CheckResult checkRecordedLibrary(const charz::Report& report, const std::string& libertyPath);

}  // namespace wwd::check
