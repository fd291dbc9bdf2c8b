#pragma once

#include <gtest/gtest.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>

#include "util/reporter.hpp"

// message of the runtime_error an action throws, or "no error"
inline std::string messageOf(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "no error";
}

// message id of the reported error an action raises, 0 when it raises none
inline int errorId(const std::function<void()>& action) {
  try {
    action();
  } catch (const wwd::report::Error& error) {
    return error.id();
  }
  return 0;
}

inline bool contains(const std::string& text, const std::string& part) {
  return text.find(part) != std::string::npos;
}

// empty folder per test, removed at the end
class TempFolder {
 public:
  TempFolder() {
    const auto* info = testing::UnitTest::GetInstance()->current_test_info();
    path_ = std::filesystem::temp_directory_path() /
            ("wwd_" + std::string(info->test_suite_name()) + "_" + info->name() + "_" + std::to_string(getpid()));
    std::filesystem::remove_all(path_);
    std::filesystem::create_directories(path_);
  }
  ~TempFolder() { std::filesystem::remove_all(path_); }
  TempFolder(const TempFolder&) = delete;
  TempFolder& operator=(const TempFolder&) = delete;

  // writes text to name below the folder, making its parent folders
  std::string file(const std::string& name, const std::string& text) const {
    std::filesystem::path target = path_ / name;
    std::filesystem::create_directories(target.parent_path());
    std::ofstream(target) << text;
    return target.string();
  }
  std::filesystem::path path() const { return path_; }

 private:
  std::filesystem::path path_;
};

// restores PDK_ROOT when the test ends
class PdkRootGuard {
 public:
  PdkRootGuard() {
    const char* value = std::getenv("PDK_ROOT");
    if (value) saved_ = value;
    hadValue_ = value != nullptr;
  }
  ~PdkRootGuard() {
    if (hadValue_) setenv("PDK_ROOT", saved_.c_str(), 1);
    else unsetenv("PDK_ROOT");
  }
  PdkRootGuard(const PdkRootGuard&) = delete;
  PdkRootGuard& operator=(const PdkRootGuard&) = delete;

 private:
  std::string saved_;
  bool hadValue_ = false;
};
