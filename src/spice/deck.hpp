#pragma once

#include <map>
#include <string>

namespace wwd::spice {

// Replaces every {{key}} of a deck template. A key the template uses but the
// map lacks, or a brace pair left over, is an error naming the template.
std::string fillTemplate(const std::string& text, const std::map<std::string, std::string>& values,
                         const std::string& templateName);

std::string readTemplate(const std::string& path);

}  // namespace wwd::spice
