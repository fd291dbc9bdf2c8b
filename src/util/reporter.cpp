#include "util/reporter.hpp"

#include <cstdio>
#include <mutex>

namespace wwd::report {

namespace {

std::string errorLine(int id, const std::string& text, const std::string& file, int line) {
  std::string where = file.empty() ? "" : file + " line " + std::to_string(line) + ", ";
  return "[ERROR " + messageCode(id) + "] " + where + text;
}

std::mutex sinkMutex;
std::function<void(const std::string&)> warningSink;

}  // namespace

Error::Error(int id, const std::string& text, const std::string& file, int line)
    : std::runtime_error(errorLine(id, text, file, line)), id_(id), text_(text), file_(file), line_(line) {}

std::string messageCode(int id) {
  return "WWD-" + std::to_string(id);
}

namespace detail {

void appendTail(std::ostringstream& out, int id, const char* format) {
  if (std::strstr(format, "{}")) throw std::logic_error("message " + messageCode(id) + " has fewer arguments than {} marks");
  out << format;
}

}  // namespace detail

void setWarningSink(std::function<void(const std::string&)> sink) {
  std::lock_guard<std::mutex> lock(sinkMutex);
  warningSink = std::move(sink);
}

void emitWarning(int id, const std::string& text) {
  std::string line = "[WARNING " + messageCode(id) + "] " + text;
  std::lock_guard<std::mutex> lock(sinkMutex);
  if (warningSink) {
    warningSink(line);
  } else {
    std::fprintf(stderr, "%s\n", line.c_str());
    std::fflush(stderr);
  }
}

}  // namespace wwd::report
