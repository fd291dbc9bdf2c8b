#include "spice/deck.hpp"

#include <algorithm>
#include <filesystem>

#include "util/files.hpp"
#include "util/reporter.hpp"

namespace wwd::spice {

namespace {

int lineOf(const std::string& text, std::size_t position) {
  return 1 + int(std::count(text.begin(), text.begin() + std::min(position, text.size()), '\n'));
}

}  // namespace

std::string fillTemplate(const std::string& text, const std::map<std::string, std::string>& values,
                         const std::string& templateName) {
  std::string filled;
  std::size_t position = 0;

  while (true) {
    std::size_t open = text.find("{{", position);
    if (open == std::string::npos) {
      filled.append(text, position, std::string::npos);
      break;
    }
    std::size_t close = text.find("}}", open + 2);
    if (close == std::string::npos)
      report::fileError(1120, templateName, lineOf(text, open), "unclosed {{ in the template");

    std::string key = text.substr(open + 2, close - open - 2);
    auto found = values.find(key);
    if (found == values.end())
      report::fileError(1121, templateName, lineOf(text, open), "no value for {{{}}} in the template", key);

    filled.append(text, position, open - position);
    filled += found->second;
    position = close + 2;
  }

  // A stray "}}" in the template, or a value that itself holds braces, shows up here
  for (const char* brace : {"{{", "}}"}) {
    std::size_t left = filled.find(brace);
    if (left != std::string::npos)
      report::error(1122, "template {}: {} left after filling, at line {} of the filled deck", templateName, brace,
                    lineOf(filled, left));
  }
  return filled;
}

// a folder opens as an empty stream, so it is refused first
std::string readTemplate(const std::string& path) {
  if (!std::filesystem::is_regular_file(path)) report::error(1123, "template {} is missing or not a file", path);
  return util::readFile(path, "template");
}

}  // namespace wwd::spice
