#pragma once

#include <string>
#include <vector>

#include "charz/charz.hpp"
#include "check/result.hpp"

namespace wwd::check {

// The written energies of two dfrtp_4 clock periods agree with their own
// simulation when they differ by at most this share of the simulated energy.
constexpr double cycleEnergyBound = 0.05;

struct CycleTerm {
  std::string what;       // e.g. "CLK rise_power"
  double joules = 0;
};

struct CycleEnergy {
  double slew = 0;
  double load = 0;
  double simulated = 0;   // supply energy less leakage and the load's C V^2
  double written = 0;     // sum of the terms
  std::vector<CycleTerm> terms;
};

// |written - simulated| <= bound |simulated|; non-finite figures fail
bool cycleAgrees(double simulated, double written, double bound);

// Simulates two clock periods of sky130_fd_sc_hd__dfrtp_4 at the entries of
// its CLK to Q power table nearest 0.1 ns and 0.01 pF: CLK rises (Q rises),
// CLK falls, D falls, CLK rises (Q falls), CLK falls, D rises, every edge at
// that slew. The written terms are the Q rise and fall energies of that
// table and the own edge energies of CLK (twice each) and D from the library.
CycleEnergy cycleEnergy(const std::string& libertyPath, const charz::CharzOptions& options);

CheckResult checkCycleEnergy(const std::string& libertyPath, const charz::CharzOptions& options);

}  // namespace wwd::check
