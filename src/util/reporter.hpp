#pragma once

#include <cstring>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

namespace wwd::report {

// Every message has a fixed id in the range of its module, and its text is a
// format in which each {} takes the next argument, as printed by operator<<.
class Error : public std::runtime_error {
 public:
  Error(int id, const std::string& text, const std::string& file = "", int line = 0);

  int id() const { return id_; }
  const std::string& text() const { return text_; }
  const std::string& file() const { return file_; }  // empty unless raised by fileError
  int line() const { return line_; }

 private:
  int id_;
  std::string text_;
  std::string file_;
  int line_;
};

// WWD-1234
std::string messageCode(int id);

namespace detail {

void appendTail(std::ostringstream& out, int id, const char* format);

inline void append(std::ostringstream& out, int id, const char* format) { appendTail(out, id, format); }

template <typename First, typename... Rest>
void append(std::ostringstream& out, int id, const char* format, const First& first, const Rest&... rest) {
  const char* mark = std::strstr(format, "{}");
  if (!mark) throw std::logic_error("message " + messageCode(id) + " has more arguments than {} marks");
  out.write(format, mark - format);
  out << first;
  append(out, id, mark + 2, rest...);
}

}  // namespace detail

template <typename... Args>
std::string format(int id, const char* text, const Args&... args) {
  std::ostringstream out;
  detail::append(out, id, text, args...);
  return out.str();
}

template <typename... Args>
[[noreturn]] void error(int id, const char* text, const Args&... args) {
  throw Error(id, format(id, text, args...));
}

template <typename... Args>
[[noreturn]] void fileError(int id, const std::string& file, int line, const char* text, const Args&... args) {
  throw Error(id, format(id, text, args...), file, line);
}

// the sink takes the whole line; stderr unless set
void setWarningSink(std::function<void(const std::string&)> sink);
void emitWarning(int id, const std::string& text);

template <typename... Args>
void warn(int id, const char* text, const Args&... args) {
  emitWarning(id, format(id, text, args...));
}

}  // namespace wwd::report
