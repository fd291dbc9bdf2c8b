#include "liberty/reader.hpp"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <filesystem>

#include "util/files.hpp"
#include "util/reporter.hpp"

namespace wwd::liberty {

namespace {

// a kit nests six deep at most (library, cell, bus, pin, timing, cell_rise)
constexpr int maxDepth = 32;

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
  std::size_t offset = 0;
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

std::string hexByte(char c) {
  char text[8];
  std::snprintf(text, sizeof text, "%02x", static_cast<unsigned>(static_cast<unsigned char>(c)));
  return text;
}

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  Token next() {
    skipBlank();
    Token token;
    token.line = line_;
    token.offset = position_;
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

  // Passes over the body of a group whose '{' was the last token, up to and
  // including its '}', which is returned. Only braces, strings and comments
  // are looked at, so a cell of a kit is passed over without building it.
  Token skipBody(const Group& group) {
    int depth = 1;
    while (position_ < text_.size()) {
      char c = text_[position_];
      if (c == '\n') {
        ++line_;
      } else if (c == '"') {
        quoted();
        continue;
      } else if (c == '/' && text_.compare(position_, 2, "/*") == 0) {
        skipBlank();
        continue;
      } else if (c == '{') {
        ++depth;
      } else if (c == '}' && --depth == 0) {
        Token token;
        token.kind = Kind::end;
        token.text = "}";
        token.line = line_;
        token.offset = position_++;
        return token;
      }
      ++position_;
    }
    report::fileError(1600, source_, lastLine(), "end of the file inside group {} opened at line {}",
                      describe(group), group.line);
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
        report::fileError(1601, source_, line_, "backslash that does not end the line");
      } else if (text_.compare(position_, 2, "/*") == 0) {
        int opening = line_;
        std::size_t close = text_.find("*/", position_ + 2);
        if (close == std::string::npos)
          report::fileError(1602, source_, opening, "comment is not closed before the end of the file");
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
    token.offset = position_;
    ++position_;
    while (true) {
      if (position_ >= text_.size())
        report::fileError(1603, source_, token.line, "string is not closed before the end of the file");
      char c = text_[position_];
      if (c == '"') {
        ++position_;
        return token;
      }
      if (c == '\n') report::fileError(1604, source_, token.line, "string is not closed before the end of the line");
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
    token.offset = position_;
    std::size_t start = position_;
    while (position_ < text_.size() && isWordCharacter(text_[position_]) &&
           text_.compare(position_, 2, "/*") != 0)
      ++position_;
    if (position_ == start)
      report::fileError(1605, source_, line_, "unexpected character 0x{}", hexByte(text_[position_]));
    token.text = text_.substr(start, position_ - start);
    if (token.text.find("*/") != std::string::npos) report::fileError(1606, source_, line_, "'*/' outside a comment");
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
// A header read stops at the first cell of the library, and a cell read passes
// over every other cell and stops at the end of the one it wants.
enum class Extent { whole, header, cell };

class Parser {
 public:
  Parser(const std::string& text, const std::string& source, Extent extent, const std::string& cell)
      : lexer_(text, source), source_(source), extent_(extent), cell_(cell) {}

  Group file() {
    Token first = lexer_.next();
    if (first.kind == Kind::finish) report::fileError(1607, source_, first.line, "no library group");
    Group top;
    top.source = source_;
    if (!statement(first, top, 0))
      report::fileError(1608, source_, first.line, "the file must begin with a group, found an attribute {}",
                        show(first));
    if (stopped_) return std::move(top.groups[0]);

    const Group& library = top.groups[0];
    Token after = lexer_.next();
    if (after.kind == Kind::end) report::fileError(1610, source_, after.line, "'}' without a matching '{'");
    if (after.kind == Kind::word && after.text == "library")
      report::fileError(1611, source_, after.line, "a second library group, the first opened at line {}",
                        library.line);
    if (after.kind != Kind::finish)
      report::fileError(1612, source_, after.line, "{} after the end of group {}", show(after), describe(library));
    if (extent_ == Extent::cell)
      report::fileError(1609, source_, library.line, "{} has no cell group {}", describe(library), cell_);
    return std::move(top.groups[0]);
  }

 private:
  // Adds one attribute or group to parent and returns whether it was a group.
  bool statement(const Token& name, Group& parent, int depth) {
    if (name.kind != Kind::word || !isName(name.text))
      report::fileError(1613, source_, name.line, "expected an attribute or group name, found {}", show(name));
    Token token = lexer_.next();

    if (token.kind == Kind::colon) {
      Token value = lexer_.next();
      if (value.kind != Kind::word && value.kind != Kind::string)
        report::fileError(1614, source_, value.line, "attribute {} has no value, found {}", name.text, show(value));
      Token last = lexer_.next();
      if (last.kind != Kind::semicolon)
        report::fileError(1615, source_, value.line, "missing ';' after attribute {}, found {}", name.text,
                          show(last));
      parent.attributes.push_back({name.text, value.text, name.line});
      return false;
    }
    if (token.kind != Kind::open)
      report::fileError(1616, source_, token.line, "expected ':' or '(' after {}, found {}", name.text, show(token));

    std::vector<std::string> arguments;
    Token close = argumentList(name, arguments);
    Token last = lexer_.next();
    if (last.kind == Kind::semicolon) {
      parent.complex.push_back({name.text, std::move(arguments), name.line});
      return false;
    }
    if (last.kind != Kind::begin)
      report::fileError(1617, source_, close.line, "missing ';' or '{' after {} (...), found {}", name.text,
                        show(last));

    if (depth >= maxDepth)
      report::fileError(1618, source_, name.line, "group {} is nested deeper than {}", name.text, maxDepth);
    Group group;
    group.type = name.text;
    group.arguments = std::move(arguments);
    group.line = name.line;
    group.source = source_;
    group.begin = name.offset;
    if (depth == 0 && extent_ != Extent::whole && group.type != "library")
      report::fileError(1619, source_, name.line, "no library group, the file begins with group {}",
                        describe(group));

    // cells of a partial read
    if (depth == 1 && extent_ != Extent::whole && group.type == "cell") {
      if (extent_ == Extent::header) {
        parent.end = name.offset;
        stopped_ = true;
        return true;
      }
      if (group.arguments.empty() || group.arguments[0] != cell_) {
        lexer_.skipBody(group);
        return true;
      }
      group.end = body(group, depth + 1);
      parent.end = group.end;
      parent.groups.push_back(std::move(group));
      stopped_ = true;
      return true;
    }

    group.end = body(group, depth + 1);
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
        report::fileError(1620, source_, token.line, "expected an argument of {}, found {}", name.text, show(token));
      arguments.push_back(token.text);

      token = lexer_.next();
      if (token.kind == Kind::close) return token;
      if (token.kind == Kind::finish) unfinished(name, token);
      if (token.kind != Kind::comma)
        report::fileError(1621, source_, token.line, "expected ',' or ')' in the arguments of {}, found {}",
                          name.text, show(token));
      token = lexer_.next();
    }
  }

  [[noreturn]] void unfinished(const Token& name, const Token& end) {
    report::fileError(1622, source_, end.line, "end of the file inside the arguments of {} from line {}", name.text,
                      name.line);
  }

  // statements up to the closing brace, and the offset just past it
  std::size_t body(Group& group, int depth) {
    while (true) {
      Token token = lexer_.next();
      if (token.kind == Kind::end) return token.offset + 1;
      if (token.kind == Kind::finish)
        report::fileError(1623, source_, token.line, "end of the file inside group {} opened at line {}",
                          describe(group), group.line);
      statement(token, group, depth);
      if (stopped_) return group.end;
    }
  }

  Lexer lexer_;
  const std::string& source_;
  Extent extent_;
  std::string cell_;
  bool stopped_ = false;
};

// TABLES
std::vector<double> numbers(const std::string& row, const Group& table, const std::string& what) {
  std::vector<double> result;
  std::size_t start = 0;
  while (true) {
    std::size_t comma = row.find(',', start);
    std::string item = row.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
    std::size_t first = item.find_first_not_of(" \t");
    std::size_t last = item.find_last_not_of(" \t");
    if (first == std::string::npos)
      report::fileError(1624, table.source, table.line, "{} {} has an empty entry in \"{}\"", describe(table), what,
                        row);
    item = item.substr(first, last + 1 - first);

    const char* begin = item.data();
    const char* end = item.data() + item.size();
    double value = 0;
    auto [stop, error] = std::from_chars(begin, end, value);
    if (error != std::errc() || stop != end || !std::isfinite(value))
      report::fileError(1625, table.source, table.line, "{} {} has '{}', which is not a number", describe(table),
                        what, item);
    result.push_back(value);

    if (comma == std::string::npos) return result;
    start = comma + 1;
  }
}

const std::vector<std::string>* complexArguments(const Group& table, const std::string& name) {
  const ComplexAttribute* found = table.findComplex(name);
  if (found && found->arguments.empty())
    report::fileError(1626, table.source, found->line, "{} has an empty {}", describe(table), name);
  return found ? &found->arguments : nullptr;
}

std::vector<double> index(const std::vector<std::string>& rows, const std::string& name, double scale,
                          const Group& table) {
  std::vector<double> result;
  for (const std::string& row : rows)
    for (double value : numbers(row, table, name)) result.push_back(value * scale);
  for (std::size_t k = 1; k < result.size(); ++k)
    if (!(result[k] > result[k - 1]))
      report::fileError(1627, table.source, table.line, "{} {} does not rise at entry {}", describe(table), name,
                        k + 1);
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
  if (count == 0) report::fileError(1628, source, line, "{} has no group {}", describe(*this), wanted);
  if (count > 1)
    report::fileError(1629, source, line, "{} has {} groups {} (lines {})", describe(*this), count, wanted, lines);
  return *found;
}

std::vector<const Group*> Group::children(const std::string& childType) const {
  std::vector<const Group*> result;
  for (const Group& group : groups)
    if (group.type == childType) result.push_back(&group);
  return result;
}

std::vector<const Group*> Group::requiredChildren(const std::string& childType) const {
  std::vector<const Group*> result = children(childType);
  if (result.empty()) report::fileError(1630, source, line, "{} has no {} group", describe(*this), childType);
  return result;
}

const std::string& Group::firstArgument() const {
  if (arguments.empty() || arguments[0].empty())
    report::fileError(1642, source, line, "{} has no name", describe(*this));
  return arguments[0];
}

const Attribute* Group::find(const std::string& name) const {
  const Attribute* found = nullptr;
  for (const Attribute& candidate : attributes)
    if (candidate.name == name) {
      if (found)
        report::fileError(1631, source, candidate.line, "{} gives attribute {} a second time, first at line {}",
                          describe(*this), name, found->line);
      found = &candidate;
    }
  return found;
}

const ComplexAttribute* Group::findComplex(const std::string& name) const {
  const ComplexAttribute* found = nullptr;
  for (const ComplexAttribute& candidate : complex)
    if (candidate.name == name) {
      if (found)
        report::fileError(1632, source, candidate.line, "{} gives {} a second time, first at line {}",
                          describe(*this), name, found->line);
      found = &candidate;
    }
  return found;
}

const std::string& Group::attribute(const std::string& name) const {
  const Attribute* found = find(name);
  if (!found) report::fileError(1633, source, line, "{} has no attribute {}", describe(*this), name);
  return found->value;
}

bool Group::has(const std::string& name) const {
  for (const Attribute& candidate : attributes)
    if (candidate.name == name) return true;
  return false;
}

// READING
Group parseLiberty(const std::string& text, const std::string& sourceName) {
  return Parser(text, sourceName, Extent::whole, "").file();
}

Group parseLibertyHeader(const std::string& text, const std::string& sourceName) {
  return Parser(text, sourceName, Extent::header, "").file();
}

Group parseLibertyCell(const std::string& text, const std::string& sourceName, const std::string& cell) {
  if (cell.empty()) report::error(1634, "no cell name given for a read of {}", sourceName);
  return Parser(text, sourceName, Extent::cell, cell).file();
}

namespace {

std::string libertyText(const std::string& path) {
  std::error_code error;
  if (!std::filesystem::is_regular_file(path, error)) report::error(1635, "Liberty file {} not found", path);
  return util::readFile(path, "Liberty file");
}

}  // namespace

Group readLiberty(const std::string& path) {
  return parseLiberty(libertyText(path), path);
}

Group readLibertyHeader(const std::string& path) {
  return parseLibertyHeader(libertyText(path), path);
}

Group readLibertyCell(const std::string& path, const std::string& cell) {
  return parseLibertyCell(libertyText(path), path, cell);
}

Table readTable(const Group& table, double timeScale, double capacitanceScale, double valueScale) {
  for (double scale : {timeScale, capacitanceScale, valueScale})
    if (!(scale > 0) || !std::isfinite(scale))
      report::fileError(1636, table.source, table.line, "{} read with a scale that is not positive",
                        describe(table));
  if (complexArguments(table, "index_3"))
    report::fileError(1637, table.source, table.line, "{} has index_3", describe(table));

  const auto* first = complexArguments(table, "index_1");
  const auto* second = complexArguments(table, "index_2");
  const auto* rows = complexArguments(table, "values");
  if (!first) report::fileError(1638, table.source, table.line, "{} has no index_1", describe(table));
  if (!rows) report::fileError(1639, table.source, table.line, "{} has no values", describe(table));

  Table result(index(*first, "index_1", timeScale, table),
               second ? index(*second, "index_2", capacitanceScale, table) : std::vector<double>());
  std::size_t rowCount = result.oneDimensional() ? 1 : result.index1.size();
  std::size_t columns = result.oneDimensional() ? result.index1.size() : result.index2.size();
  if (rows->size() != rowCount)
    report::fileError(1640, table.source, table.line, "{} has {} rows of values for {}", describe(table),
                      rows->size(), rowCount);

  result.values.clear();
  for (std::size_t row = 0; row < rowCount; ++row) {
    std::string what = "values row " + std::to_string(row + 1);
    std::vector<double> entries = numbers((*rows)[row], table, what);
    if (entries.size() != columns)
      report::fileError(1641, table.source, table.line, "{} {} has {} entries for {}", describe(table), what,
                        entries.size(), columns);
    for (double value : entries) result.values.push_back(value * valueScale);
  }
  return result;
}

}  // namespace wwd::liberty
