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
  std::string kitLiberty;  // read for its header only
};

struct Kit {
  std::string name;
  std::string pdkRoot;
  std::string modelLibrary;
  std::string lef;
  std::string cellNetlistDir;
  std::vector<KitCorner> corners;

  const KitCorner& corner(const std::string& name) const;
};

// Paths come from $PDK_ROOT, and every file named here must exist.
Kit openKit(const std::string& name);

}  // namespace wwd::liberty
