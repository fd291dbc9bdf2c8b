#include "liberty/kit.hpp"

#include <cstdlib>
#include <filesystem>
#include <stdexcept>

namespace wwd::liberty {

namespace {

void requirePath(const std::string& path, const std::string& what) {
  if (!std::filesystem::exists(path))
    throw std::runtime_error(what + " not found: " + path);
}

std::string cornerNames(const std::vector<KitCorner>& corners) {
  std::string names;
  for (const KitCorner& corner : corners) names += (names.empty() ? "" : ", ") + corner.name;
  return names;
}

}  // namespace

const KitCorner& Kit::corner(const std::string& cornerName) const {
  for (const KitCorner& candidate : corners)
    if (candidate.name == cornerName) return candidate;
  throw std::runtime_error("unknown corner '" + cornerName + "' in kit " + name +
                           "; it has " + cornerNames(corners));
}

Kit openKit(const std::string& name) {
  if (name != "sky130hd")
    throw std::runtime_error("unknown kit '" + name + "'; this machine has sky130hd");

  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set; kit sky130hd needs it");

  Kit kit;
  kit.name = name;
  kit.pdkRoot = root;
  requirePath(kit.pdkRoot + "/sky130A", "kit folder");

  // KIT PATHS
  std::string library = kit.pdkRoot + "/sky130A/libs.ref/sky130_fd_sc_hd";
  kit.modelLibrary = kit.pdkRoot + "/sky130A/libs.tech/combined/sky130.lib.spice";
  kit.lef = library + "/lef/sky130_fd_sc_hd.lef";
  kit.cellNetlistDir = library + "/spice";
  requirePath(kit.modelLibrary, "model library");
  requirePath(kit.lef, "LEF");
  requirePath(kit.cellNetlistDir, "cell netlist folder");

  // CORNERS
  std::string lib = library + "/lib/";
  kit.corners = {
      {"tt", "tt", "tt", 1.80, 25, lib + "sky130_fd_sc_hd__tt_025C_1v80.lib"},
      {"ss", "ss", "ss", 1.60, 100, lib + "sky130_fd_sc_hd__ss_100C_1v60.lib"},
      {"ff", "ff", "ff", 1.95, -40, lib + "sky130_fd_sc_hd__ff_n40C_1v95.lib"},
  };
  for (const KitCorner& corner : kit.corners)
    requirePath(corner.kitLiberty, "kit Liberty of corner " + corner.name);
  return kit;
}

}  // namespace wwd::liberty
