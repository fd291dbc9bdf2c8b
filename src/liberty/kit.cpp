#include "liberty/kit.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>

#include "liberty/header.hpp"
#include "util/files.hpp"
#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::liberty {

namespace {

void requirePath(const std::string& path, const std::string& what) {
  if (!std::filesystem::exists(path)) report::error(1700, "{} not found: {}", what, path);
}

std::string cornerNames(const std::vector<KitCorner>& corners) {
  std::string names;
  for (const KitCorner& corner : corners) names += (names.empty() ? "" : ", ") + corner.name;
  return names;
}

bool identifierCharacter(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$';
}

// the text with comments blanked out, so that offsets stay those of the file
std::string withoutComments(std::string text) {
  for (std::size_t k = 0; k + 1 < text.size(); ++k) {
    if (text[k] == '"') {
      for (++k; k < text.size() && text[k] != '"' && text[k] != '\n'; ++k)
        if (text[k] == '\\') ++k;
    } else if (text[k] == '/' && text[k + 1] == '/') {
      for (; k < text.size() && text[k] != '\n'; ++k) text[k] = ' ';
    } else if (text[k] == '/' && text[k + 1] == '*') {
      std::size_t end = text.find("*/", k + 2);
      end = end == std::string::npos ? text.size() : end + 2;
      for (; k < end; ++k)
        if (text[k] != '\n') text[k] = ' ';
      --k;
    }
  }
  return text;
}

}  // namespace

const KitCorner& Kit::corner(const std::string& cornerName) const {
  for (const KitCorner& candidate : corners)
    if (candidate.name == cornerName) return candidate;
  report::error(1701, "unknown corner '{}' in kit {}, which has {}", cornerName, name, cornerNames(corners));
}

Kit openKit(const std::string& name) {
  if (name != "sky130hd") report::error(1702, "unknown kit '{}', this machine has sky130hd", name);

  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) report::error(1703, "PDK_ROOT is not set, and kit sky130hd needs it");

  Kit kit;
  kit.name = name;
  kit.pdkRoot = root;
  requirePath(kit.pdkRoot + "/sky130A", "kit folder");

  // KIT PATHS
  std::string library = kit.pdkRoot + "/sky130A/libs.ref/sky130_fd_sc_hd";
  kit.modelLibrary = kit.pdkRoot + "/sky130A/libs.tech/combined/sky130.lib.spice";
  kit.lef = library + "/lef/sky130_fd_sc_hd.lef";
  kit.verilog = library + "/verilog/sky130_fd_sc_hd.v";
  requirePath(kit.modelLibrary, "model library");
  requirePath(kit.lef, "LEF");
  requirePath(kit.verilog, "kit Verilog");

  // CORNERS
  // The operating_conditions names are read from each kit Liberty below.
  std::string lib = library + "/lib/";
  kit.corners = {
      {"tt", "tt", "tt", 1.80, 25, lib + "sky130_fd_sc_hd__tt_025C_1v80.lib", ""},
      {"ss", "ss", "ss", 1.60, 100, lib + "sky130_fd_sc_hd__ss_100C_1v60.lib", ""},
      {"ff", "ff", "ff", 1.95, -40, lib + "sky130_fd_sc_hd__ff_n40C_1v95.lib", ""},
  };
  for (KitCorner& corner : kit.corners) {
    requirePath(corner.kitLiberty, "kit Liberty of corner " + corner.name);
    corner.conditions = libraryAttribute(corner.kitLiberty, "default_operating_conditions");
  }
  return kit;
}

std::vector<std::string> kitVerilogPorts(const Kit& kit, const std::string& cell) {
  if (cell.empty()) report::error(1704, "no cell name given for the ports of kit Verilog {}", kit.verilog);
  std::error_code failure;
  if (!std::filesystem::is_regular_file(kit.verilog, failure))
    report::error(1709, "kit Verilog not found: {}", kit.verilog);
  const std::string text = withoutComments(util::readFile(kit.verilog, "kit Verilog"));

  // first module header of that name
  const std::string keyword = "module";
  for (std::size_t at = text.find(keyword); at != std::string::npos; at = text.find(keyword, at + 1)) {
    if (at > 0 && identifierCharacter(text[at - 1])) continue;
    std::size_t k = at + keyword.size();
    if (k >= text.size() || !std::isspace(static_cast<unsigned char>(text[k]))) continue;
    while (k < text.size() && std::isspace(static_cast<unsigned char>(text[k]))) ++k;
    std::size_t nameEnd = k;
    while (nameEnd < text.size() && identifierCharacter(text[nameEnd])) ++nameEnd;
    if (text.compare(k, nameEnd - k, cell) != 0) continue;

    int line = 1 + int(std::count(text.begin(), text.begin() + long(at), '\n'));
    std::size_t open = text.find_first_not_of(" \t\r\n", nameEnd);
    if (open == std::string::npos || text[open] != '(')
      report::fileError(1705, kit.verilog, line, "module {} has no port list", cell);
    std::size_t close = text.find(')', open);
    if (close == std::string::npos)
      report::fileError(1706, kit.verilog, line, "port list is not closed in module {}", cell);

    std::vector<std::string> ports;
    for (std::size_t start = open + 1; start <= close;) {
      std::size_t end = std::min(text.find(',', start), close);
      std::string port = util::trim(text.substr(start, end - start));
      bool plain = !port.empty() && !std::isdigit(static_cast<unsigned char>(port[0])) && port[0] != '$';
      for (char c : port) plain = plain && identifierCharacter(c);
      if (!plain)
        report::fileError(1707, kit.verilog, line, "port list entry '{}' is not a plain name in module {}", port, cell);
      ports.push_back(port);
      start = end + 1;
    }
    return ports;
  }
  report::error(1708, "kit Verilog {} has no module {}", kit.verilog, cell);
}

std::string kitFootprint(const std::string& kitLiberty, const std::string& cell) {
  return cellAttribute(kitLiberty, cell, "cell_footprint");
}

}  // namespace wwd::liberty
