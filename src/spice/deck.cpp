#include "spice/deck.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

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
      throw std::runtime_error("template " + templateName + ": unclosed {{ at line " +
                               std::to_string(lineOf(text, open)));

    std::string key = text.substr(open + 2, close - open - 2);
    auto found = values.find(key);
    if (found == values.end())
      throw std::runtime_error("template " + templateName + ": no value for {{" + key + "}} at line " +
                               std::to_string(lineOf(text, open)));

    filled.append(text, position, open - position);
    filled += found->second;
    position = close + 2;
  }

  // A stray "}}" in the template, or a value that itself holds braces, shows up here
  for (const char* brace : {"{{", "}}"}) {
    std::size_t left = filled.find(brace);
    if (left != std::string::npos)
      throw std::runtime_error("template " + templateName + ": " + brace +
                               " left after filling, at line " + std::to_string(lineOf(filled, left)) +
                               " of the filled deck");
  }
  return filled;
}

std::string readTemplate(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!std::filesystem::is_regular_file(path) || !in)
    throw std::runtime_error("cannot read template " + path);
  std::ostringstream text;
  text << in.rdbuf();
  if (in.bad()) throw std::runtime_error("cannot read template " + path);
  return text.str();
}

}  // namespace wwd::spice
