#pragma once

#include <string>
#include <vector>

#include "charz/charz.hpp"
#include "check/result.hpp"

namespace wwd::check {

struct BisectionAgreement {
  std::string cell;
  std::string name;           // e.g. D_setup_rise
  double relatedSlew = 0;
  double constrainedSlew = 0;
  double written = 0;         // seconds, from the library
  double second = 0;          // seconds, from the second bisection
  double bound = 0;
  bool passed = false;
  bool leftOut = false;  // not in the library, and listed as left out in the pending file
};

// Two bisections of one bracket that keep their passing side end within the
// step of the coarser one of each other: |P - F| (2^-steps + 2^-secondSteps),
// plus the six significant digits that ngspice echoes.
double bisectionBound(double passOffset, double failOffset, int steps, int secondSteps);

// |written - second| <= bound; non-finite figures fail
bool bisectionsAgree(double written, double second, double bound);

// Every timing check table of the cells in options.cells, read from the
// library at the entry nearest 0.1 ns on both transitions, against a second
// bisection of secondSteps steps at that point. A table missing from the
// library is an error unless the pending file lists it as left out
// (wwd:charz:LIBRARY:CELL/CHECK/TABLE); such a table is returned as left out.
std::vector<BisectionAgreement> secondBisection(const std::string& libertyPath, const std::string& pendingPath,
                                                const charz::CharzOptions& options, int secondSteps);

// fails when any table disagrees or no table was bisected
CheckResult checkSecondBisection(const std::string& libertyPath, const std::string& pendingPath,
                                 const charz::CharzOptions& options, int secondSteps);

}  // namespace wwd::check
