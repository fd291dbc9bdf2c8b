#pragma once

#include <functional>
#include <stdexcept>
#include <string>

// message of the runtime_error an action throws, or "no error"
inline std::string messageOf(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "no error";
}

inline bool contains(const std::string& text, const std::string& part) {
  return text.find(part) != std::string::npos;
}
