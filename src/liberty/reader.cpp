#include "liberty/reader.hpp"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace wwd::liberty {

namespace {

// a kit nests six deep at most (library, cell, bus, pin, timing, cell_rise)
constexpr int maxDepth = 32;

std::string where(const std::string& source, int line) {
  return source + ":" + std::to_string(line) + ": ";
}

// cell ("sky130_fd_sc_hd__dfrtp_4") for messages
std::string describe(const Group& group) {
  std::string text = group.type + " (";
  for (std::size_t k = 0; k < group.arguments.size(); ++k)
    text += (k ? ", \"" : "\"") + group.arguments[k] + "\"";
  return text + ")";
}

// LEXER
enum class Kind { word, string, open, close, begin, end, colon, semicolon, comma, finish };

struct Token {
  Kind kind = Kind::finish;
  std::string text;
  int line = 1;
};

bool isSpace(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v'; }

bool isPunctuation(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',' || c == '"' ||
         c == '\\';
}

bool isWordCharacter(char c) {
  auto code = static_cast<unsigned char>(c);
  return code > 0x20 && code < 0x7f && !isPunctuation(c);
}

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  Token next() {
    skipBlank();
    Token token;
    token.line = line_;
    if (position_ >= text_.size()) {
      token.line = lastLine();
      return token;
    }
    char c = text_[position_];
    switch (c) {
      case '(': token.kind = Kind::open; break;
      case ')': token.kind = Kind::close; break;
      case '{': token.kind = Kind::begin; break;
      case '}': token.kind = Kind::end; break;
      case ':': token.kind = Kind::colon; break;
      case ';': token.kind = Kind::semicolon; break;
      case ',': token.kind = Kind::comma; break;
      case '"': return quoted();
      default: return word();
    }
    token.text = std::string(1, c);
    ++position_;
    return token;
  }

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw std::runtime_error(where(source_, line) + message);
  }

 private:
  // length of a backslash-newline continuation at position, 0 for none
  std::size_t continuation(std::size_t position) const {
    if (position >= text_.size() || text_[position] != '\\') return 0;
    std::size_t end = position + 1;
    while (end < text_.size() && (text_[end] == ' ' || text_[end] == '\t' || text_[end] == '\r')) ++end;
    if (end < text_.size() && text_[end] == '\n') return end + 1 - position;
    return 0;
  }

  void skipBlank() {
    while (position_ < text_.size()) {
      char c = text_[position_];
      if (c == '\n') {
        ++line_;
        ++position_;
      } else if (isSpace(c)) {
        ++position_;
      } else if (std::size_t length = continuation(position_)) {
        position_ += length;
        ++line_;
      } else if (c == '\\') {
        fail(line_, "backslash that does not end the line");
      } else if (text_.compare(position_, 2, "/*") == 0) {
        int opening = line_;
        std::size_t close = text_.find("*/", position_ + 2);
        if (close == std::string::npos) fail(opening, "comment is not closed before the end of the file");
        for (std::size_t k = position_; k < close; ++k)
          if (text_[k] == '\n') ++line_;
        position_ = close + 2;
      } else {
        return;
      }
    }
  }

  // A raw line break ends nothing, so it is taken as an unclosed string.
  Token quoted() {
    Token token;
    token.kind = Kind::string;
    token.line = line_;
    ++position_;
    while (true) {
      if (position_ >= text_.size()) fail(token.line, "string is not closed before the end of the file");
      char c = text_[position_];
      if (c == '"') {
        ++position_;
        return token;
      }
      if (c == '\n') fail(token.line, "string is not closed before the end of the line");
      if (std::size_t length = continuation(position_)) {
        position_ += length;
        ++line_;
        continue;
      }
      token.text += c;
      ++position_;
    }
  }

  Token word() {
    Token token;
    token.kind = Kind::word;
    token.line = line_;
    std::size_t start = position_;
    while (position_ < text_.size() && isWordCharacter(text_[position_]) &&
           text_.compare(position_, 2, "/*") != 0)
      ++position_;
    if (position_ == start) {
      char text[48];
      std::snprintf(text, sizeof text, "unexpected character 0x%02x",
                    static_cast<unsigned>(static_cast<unsigned char>(text_[position_])));
      fail(line_, text);
    }
    token.text = text_.substr(start, position_ - start);
    if (token.text.find("*/") != std::string::npos) fail(line_, "'*/' outside a comment");
    return token;
  }

  int lastLine() const {
    int lines = 1;
    for (char c : text_)
      if (c == '\n') ++lines;
    if (!text_.empty() && text_.back() == '\n') --lines;
    return lines;
  }

  const std::string& text_;
  const std::string& source_;
  std::size_t position_ = 0;
  int line_ = 1;
};

std::string show(const Token& token) {
  switch (token.kind) {
    case Kind::word: return "'" + token.text + "'";
    case Kind::string: return "\"" + token.text + "\"";
    case Kind::finish: return "the end of the file";
    default: return "'" + token.text + "'";
  }
}

bool isName(const std::string& text) {
  if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_')) return false;
  for (char c : text)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
  return true;
}

// PARSER
class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : lexer_(text, source), source_(source) {}

  Group file() {
    Token first = lexer_.next();
    if (first.kind == Kind::finish) lexer_.fail(first.line, "no library group");
    Group top;
    top.source = source_;
    if (!statement(first, top, 0))
      lexer_.fail(first.line, "the file must begin with a group, found an attribute " + show(first));
    Token after = lexer_.next();
    if (after.kind == Kind::end) lexer_.fail(after.line, "'}' without a matching '{'");
    if (after.kind != Kind::finish)
      lexer_.fail(after.line, show(after) + " after the end of group " + describe(top.groups[0]));
    return std::move(top.groups[0]);
  }

 private:
  // Adds one attribute or group to parent and returns whether it was a group.
  bool statement(const Token& name, Group& parent, int depth) {
    if (name.kind != Kind::word || !isName(name.text))
      lexer_.fail(name.line, "expected an attribute or group name, found " + show(name));
    Token token = lexer_.next();

    if (token.kind == Kind::colon) {
      Token value = lexer_.next();
      if (value.kind != Kind::word && value.kind != Kind::string)
        lexer_.fail(value.line, "attribute " + name.text + " has no value, found " + show(value));
      Token last = lexer_.next();
      if (last.kind != Kind::semicolon)
        lexer_.fail(value.line, "missing ';' after attribute " + name.text + ", found " + show(last));
      parent.attributes.emplace_back(name.text, value.text);
      return false;
    }
    if (token.kind != Kind::open)
      lexer_.fail(token.line, "expected ':' or '(' after " + name.text + ", found " + show(token));

    std::vector<std::string> arguments;
    Token close = argumentList(name, arguments);
    Token last = lexer_.next();
    if (last.kind == Kind::semicolon) {
      parent.complex.emplace_back(name.text, std::move(arguments));
      return false;
    }
    if (last.kind != Kind::begin)
      lexer_.fail(close.line, "missing ';' or '{' after " + name.text + " (...), found " + show(last));

    if (depth >= maxDepth)
      lexer_.fail(name.line, "group " + name.text + " is nested deeper than " + std::to_string(maxDepth));
    Group group;
    group.type = name.text;
    group.arguments = std::move(arguments);
    group.line = name.line;
    group.source = source_;
    body(group, depth + 1);
    parent.groups.push_back(std::move(group));
    return true;
  }

  // arguments up to the closing parenthesis, which is returned
  Token argumentList(const Token& name, std::vector<std::string>& arguments) {
    Token token = lexer_.next();
    if (token.kind == Kind::close) return token;
    while (true) {
      if (token.kind == Kind::finish) unfinished(name, token);
      if (token.kind != Kind::word && token.kind != Kind::string)
        lexer_.fail(token.line, "expected an argument of " + name.text + ", found " + show(token));
      arguments.push_back(token.text);

      token = lexer_.next();
      if (token.kind == Kind::close) return token;
      if (token.kind == Kind::finish) unfinished(name, token);
      if (token.kind != Kind::comma)
        lexer_.fail(token.line, "expected ',' or ')' in the arguments of " + name.text + ", found " + show(token));
      token = lexer_.next();
    }
  }

  [[noreturn]] void unfinished(const Token& name, const Token& end) {
    lexer_.fail(end.line, "end of the file inside the arguments of " + name.text + " from line " +
                              std::to_string(name.line));
  }

  void body(Group& group, int depth) {
    while (true) {
      Token token = lexer_.next();
      if (token.kind == Kind::end) return;
      if (token.kind == Kind::finish)
        lexer_.fail(token.line, "end of the file inside group " + describe(group) + " opened at line " +
                                    std::to_string(group.line));
      statement(token, group, depth);
    }
  }

  Lexer lexer_;
  const std::string& source_;
};

// TABLES
std::vector<double> numbers(const std::string& row, const std::string& context) {
  std::vector<double> result;
  std::size_t start = 0;
  while (true) {
    std::size_t comma = row.find(',', start);
    std::string item = row.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
    std::size_t first = item.find_first_not_of(" \t");
    std::size_t last = item.find_last_not_of(" \t");
    if (first == std::string::npos) throw std::runtime_error(context + " has an empty entry in \"" + row + "\"");
    item = item.substr(first, last + 1 - first);

    const char* begin = item.data();
    const char* end = item.data() + item.size();
    double value = 0;
    auto [stop, error] = std::from_chars(begin, end, value);
    if (error != std::errc() || stop != end || !std::isfinite(value))
      throw std::runtime_error(context + " has '" + item + "', which is not a number");
    result.push_back(value);

    if (comma == std::string::npos) return result;
    start = comma + 1;
  }
}

const std::vector<std::string>* complexAttribute(const Group& table, const std::string& name,
                                                 const std::string& context) {
  const std::vector<std::string>* found = nullptr;
  for (const auto& [key, values] : table.complex)
    if (key == name) {
      if (found) throw std::runtime_error(context + " has " + name + " more than once");
      found = &values;
    }
  if (found && found->empty()) throw std::runtime_error(context + " has an empty " + name);
  return found;
}

std::vector<double> index(const std::vector<std::string>& rows, const std::string& name, double scale,
                          const std::string& context) {
  std::vector<double> result;
  for (const std::string& row : rows)
    for (double value : numbers(row, context + " " + name)) result.push_back(value * scale);
  for (std::size_t k = 1; k < result.size(); ++k)
    if (!(result[k] > result[k - 1]))
      throw std::runtime_error(context + " " + name + " does not rise at entry " + std::to_string(k + 1));
  return result;
}

}  // namespace

// GROUP LOOKUP
const Group& Group::child(const std::string& childType, const std::string& argument) const {
  const Group* found = nullptr;
  int count = 0;
  std::string lines;
  for (const Group& group : groups) {
    if (group.type != childType) continue;
    if (!argument.empty() && (group.arguments.empty() || group.arguments[0] != argument)) continue;
    found = &group;
    lines += (count++ ? ", " : "") + std::to_string(group.line);
  }
  std::string wanted = childType + (argument.empty() ? "" : " (\"" + argument + "\")");
  if (count == 0) throw std::runtime_error(where(source, line) + describe(*this) + " has no group " + wanted);
  if (count > 1)
    throw std::runtime_error(where(source, line) + describe(*this) + " has " + std::to_string(count) +
                             " groups " + wanted + " (lines " + lines + ")");
  return *found;
}

std::vector<const Group*> Group::children(const std::string& childType) const {
  std::vector<const Group*> result;
  for (const Group& group : groups)
    if (group.type == childType) result.push_back(&group);
  return result;
}

const std::string& Group::attribute(const std::string& name) const {
  const std::string* found = nullptr;
  for (const auto& [key, value] : attributes)
    if (key == name) {
      if (found)
        throw std::runtime_error(where(source, line) + describe(*this) + " has attribute " + name +
                                 " more than once");
      found = &value;
    }
  if (!found) throw std::runtime_error(where(source, line) + describe(*this) + " has no attribute " + name);
  return *found;
}

bool Group::has(const std::string& name) const {
  for (const auto& attribute : attributes)
    if (attribute.first == name) return true;
  return false;
}

// READING
Group parseLiberty(const std::string& text, const std::string& sourceName) {
  return Parser(text, sourceName).file();
}

Group readLiberty(const std::string& path) {
  std::error_code error;
  if (!std::filesystem::is_regular_file(path, error)) throw std::runtime_error("Liberty file " + path + " not found");
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot open Liberty file " + path);
  std::ostringstream text;
  text << in.rdbuf();
  if (in.bad()) throw std::runtime_error("cannot read Liberty file " + path);
  return parseLiberty(text.str(), path);
}

Table readTable(const Group& table, double timeScale, double capacitanceScale, double valueScale) {
  std::string context = where(table.source, table.line) + describe(table);
  for (double scale : {timeScale, capacitanceScale, valueScale})
    if (!(scale > 0) || !std::isfinite(scale))
      throw std::runtime_error(context + " read with a scale that is not positive");
  if (complexAttribute(table, "index_3", context)) throw std::runtime_error(context + " has index_3");

  const auto* first = complexAttribute(table, "index_1", context);
  const auto* second = complexAttribute(table, "index_2", context);
  const auto* rows = complexAttribute(table, "values", context);
  if (!first) throw std::runtime_error(context + " has no index_1");
  if (!rows) throw std::runtime_error(context + " has no values");

  Table result(index(*first, "index_1", timeScale, context),
               second ? index(*second, "index_2", capacitanceScale, context) : std::vector<double>());
  std::size_t rowCount = result.oneDimensional() ? 1 : result.index1.size();
  std::size_t columns = result.oneDimensional() ? result.index1.size() : result.index2.size();
  if (rows->size() != rowCount)
    throw std::runtime_error(context + " has " + std::to_string(rows->size()) + " rows of values for " +
                             std::to_string(rowCount));

  result.values.clear();
  for (std::size_t row = 0; row < rowCount; ++row) {
    std::string what = context + " values row " + std::to_string(row + 1);
    std::vector<double> entries = numbers((*rows)[row], what);
    if (entries.size() != columns)
      throw std::runtime_error(what + " has " + std::to_string(entries.size()) + " entries for " +
                               std::to_string(columns));
    for (double value : entries) result.values.push_back(value * valueScale);
  }
  return result;
}

}  // namespace wwd::liberty
