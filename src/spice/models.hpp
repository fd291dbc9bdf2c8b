#pragma once

#include <set>
#include <string>

namespace wwd::spice {

// Subcircuit names, in lower case, that the X lines inside the .subckt blocks of a netlist
// instantiate (sky130_fd_pr__nfet_01v8, for example). Subcircuits the netlist defines itself
// are left out. A missing file or a .subckt without its .ends is an error.
std::set<std::string> netlistDevices(const std::string& netlistPath);

// Subcircuit names, in lower case, that a SPICE file defines. A .subckt
// without its .ends is an error.
std::set<std::string> definedSubcircuits(const std::string& path);

// One section of a model library, with every .include and .lib FILE SECTION followed and
// flattened. The text holds every .param, .option and .func statement, the .subckt blocks of
// the devices and of every subcircuit a kept block instantiates, and the top-level .model
// cards a kept block names, in their original order. Comments, unused blocks and unused
// .model cards are left out. A device the section lacks, a missing file or section and an
// unterminated .subckt or section are errors naming what failed.
std::string reducedModels(const std::string& modelLibrary, const std::string& section,
                          const std::set<std::string>& devices);

// Writes reducedModels() under a generated-file banner, through a temporary name and a rename
void writeReducedModels(const std::string& modelLibrary, const std::string& section,
                        const std::set<std::string>& devices, const std::string& output);

}  // namespace wwd::spice
