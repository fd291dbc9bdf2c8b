#pragma once

#include <string>
#include <vector>

namespace wwd::liberty {

struct KitCorner {
  std::string name;        // tt
  std::string process;     // tt
  std::string section;     // section of the model library
  double vdd = 0;          // volts
  double temperature = 0;  // degrees C
  std::string kitLiberty;  // read for its header and footprints
  std::string conditions;  // operating_conditions name, as the kit's
};

struct Kit {
  std::string name;
  std::string pdkRoot;
  std::string modelLibrary;
  std::string lef;
  std::string verilog;
  std::vector<KitCorner> corners;

  const KitCorner& corner(const std::string& name) const;
};

// Paths come from $PDK_ROOT, and every file named here must exist.
Kit openKit(const std::string& name);

// Ports of the first module named cell in the kit's Verilog, in order, power
// pins included. A missing file or module, or a header that is not a plain
// list of names, is an error.
std::vector<std::string> kitVerilogPorts(const Kit& kit, const std::string& cell);

// cell_footprint of one cell group of a kit Liberty
std::string kitFootprint(const std::string& kitLiberty, const std::string& cell);

}  // namespace wwd::liberty
