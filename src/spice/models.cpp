#include "spice/models.hpp"

#include <cctype>
#include <deque>
#include <filesystem>
#include <map>
#include <sstream>
#include <vector>

#include "util/files.hpp"
#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::spice {

namespace fs = std::filesystem;

namespace {

// LINES AND WORDS

// a folder opens as an empty stream, so it is refused first
std::vector<std::string> readLines(const fs::path& file, const std::string& role) {
  if (!fs::is_regular_file(file)) report::error(1140, "{} {} is missing or not a file", role, file.string());
  std::istringstream in(util::readFile(file.string(), role));

  std::vector<std::string> lines;
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

char firstCharacter(const std::string& line) {
  for (char c : line)
    if (!std::isspace((unsigned char)c)) return c;
  return '\0';
}

// Blank lines and comments sit between a statement and its + lines without ending it
bool isFiller(const std::string& line) {
  char first = firstCharacter(line);
  return first == '\0' || first == '*';
}

bool isContinuation(const std::string& line) { return firstCharacter(line) == '+'; }

// Whitespace-separated words with quotes removed; an inline $ or ; comment ends the line
std::vector<std::string> wordsOf(const std::string& line) {
  std::vector<std::string> words;
  std::size_t position = 0;
  while (true) {
    while (position < line.size() && std::isspace((unsigned char)line[position])) ++position;
    if (position >= line.size() || line[position] == '$' || line[position] == ';') break;

    char quote = line[position];
    if (quote == '"' || quote == '\'') {
      std::size_t close = line.find(quote, position + 1);
      if (close == std::string::npos) close = line.size();
      words.push_back(line.substr(position + 1, close - position - 1));
      position = close + 1;
      continue;
    }

    std::size_t start = position;
    while (position < line.size() && !std::isspace((unsigned char)line[position])) ++position;
    words.push_back(line.substr(start, position - start));
  }
  return words;
}

std::string firstWord(const std::string& line) {
  std::vector<std::string> words = wordsOf(line);
  return words.empty() ? std::string() : util::lowerCase(words.front());
}

std::string placeOf(const fs::path& file, std::size_t index) {
  return file.string() + ":" + std::to_string(index + 1);
}

// SUBCIRCUIT CALLS

struct Calls {
  std::set<std::string> instantiated;  // X lines inside a .subckt block
  std::set<std::string> defined;
};

// The subcircuit name is the last word before the first parameter (w=1, w = 1 or params:)
std::string calledName(const std::string& statement, const fs::path& file, std::size_t index) {
  std::vector<std::string> words = wordsOf(statement);
  std::size_t stop = words.size();
  for (std::size_t k = 1; k < words.size(); ++k) {
    if (util::lowerCase(words[k]) == "params:") {
      stop = k;
      break;
    }
    if (words[k].find('=') != std::string::npos) {
      stop = words[k].front() == '=' ? k - 1 : k;
      break;
    }
  }
  if (stop < 2) report::fileError(1141, file.string(), int(index + 1), "X line names no subcircuit");
  return util::lowerCase(words[stop - 1]);
}

// The lines start at line offset + 1 of file
Calls scanCalls(const std::vector<std::string>& lines, const fs::path& file, std::size_t offset) {
  // join + lines onto their statement
  std::vector<std::pair<std::string, std::size_t>> statements;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    if (isFiller(lines[i])) continue;
    if (isContinuation(lines[i])) {
      if (statements.empty())
        report::fileError(1142, file.string(), int(offset + i + 1), "+ line with no statement before it");
      statements.back().first += " " + lines[i].substr(lines[i].find('+') + 1);
      continue;
    }
    statements.push_back({lines[i], offset + i});
  }

  Calls calls;
  std::vector<std::size_t> open;
  for (const auto& [statement, index] : statements) {
    std::vector<std::string> words = wordsOf(statement);
    if (words.empty()) continue;
    std::string command = util::lowerCase(words.front());

    if (command == ".subckt") {
      if (words.size() < 2) report::fileError(1143, file.string(), int(index + 1), ".subckt without a name");
      calls.defined.insert(util::lowerCase(words[1]));
      open.push_back(index);
    } else if (command == ".ends") {
      if (open.empty()) report::fileError(1144, file.string(), int(index + 1), ".ends without a .subckt");
      open.pop_back();
    } else if (command[0] == 'x' && !open.empty()) {
      calls.instantiated.insert(calledName(statement, file, index));
    }
  }
  if (!open.empty()) report::fileError(1145, file.string(), int(open.back() + 1), ".subckt has no .ends");

  std::set<std::string> external;
  for (const std::string& name : calls.instantiated)
    if (!calls.defined.count(name)) external.insert(name);
  calls.instantiated = external;
  return calls;
}

// Words that can name a .model card (letters, digits, _ and .), in lower case
std::set<std::string> identifiers(const std::vector<std::string>& lines) {
  std::set<std::string> words;
  for (const std::string& line : lines) {
    if (isFiller(line)) continue;
    std::string word;
    for (char c : line + " ") {
      if (std::isalnum((unsigned char)c) || c == '_' || c == '.') {
        word += char(std::tolower((unsigned char)c));
      } else if (!word.empty()) {
        words.insert(word);
        word.clear();
      }
    }
  }
  return words;
}

// Binned cards are named BASE.0, BASE.1 and so on, and a device line names BASE
std::string modelBase(const std::string& name) {
  std::size_t dot = name.rfind('.');
  if (dot == std::string::npos || dot + 1 == name.size()) return name;
  for (std::size_t i = dot + 1; i < name.size(); ++i)
    if (!std::isdigit((unsigned char)name[i])) return name;
  return name.substr(0, dot);
}

// LIBRARY READER

enum class Kind { Always, Subckt, Model };

struct Statement {
  Kind kind = Kind::Always;
  std::string name;  // lower case, for a subckt or model
  std::vector<std::string> lines;
  fs::path file;
  std::size_t index = 0;  // first line in file
};

class LibraryReader {
 public:
  std::vector<Statement> statements;

  void readSection(const fs::path& file, const std::string& section, const std::string& from) {
    std::string key = fs::weakly_canonical(file).string() + " section " + util::lowerCase(section);
    std::vector<std::string> lines = enter(file, key, from);

    // Every section of the file must close, not only the one we read
    bool found = false;
    std::size_t begin = 0, end = 0;
    std::string openName;
    std::size_t openIndex = 0;
    bool isOpen = false;
    for (std::size_t i = 0; i < lines.size(); ++i) {
      std::vector<std::string> words = wordsOf(lines[i]);
      if (words.empty()) continue;
      std::string command = util::lowerCase(words.front());

      if (command == ".lib" && words.size() == 2) {
        if (isOpen)
          report::fileError(1146, file.string(), int(i + 1), "section {} opens inside section {} of line {}",
                            words[1], openName, openIndex + 1);
        isOpen = true;
        openName = words[1];
        openIndex = i;
        if (util::lowerCase(openName) == util::lowerCase(section) && !found) {
          found = true;
          begin = i + 1;
          end = lines.size();
        }
      } else if (command == ".endl") {
        if (!isOpen) report::fileError(1147, file.string(), int(i + 1), ".endl outside a section");
        if (found && begin == openIndex + 1) end = i;
        isOpen = false;
      }
    }
    if (isOpen) report::fileError(1148, file.string(), int(openIndex + 1), "section {} has no .endl", openName);
    if (!found) report::error(1149, "section {} not found in {}{}", section, file.string(), from);

    readBody(file, lines, begin, end);
    stack_.pop_back();
  }

  void readFile(const fs::path& file, const std::string& from) {
    std::vector<std::string> lines = enter(file, fs::weakly_canonical(file).string(), from);
    readBody(file, lines, 0, lines.size());
    stack_.pop_back();
  }

 private:
  std::vector<std::string> stack_;

  std::vector<std::string> enter(const fs::path& file, const std::string& key, const std::string& from) {
    if (!fs::is_regular_file(file))
      report::error(1150, "model file {} is missing{}", file.string(), from);
    for (const std::string& open : stack_)
      if (open == key) report::error(1151, "{} includes itself{}", file.string(), from);
    std::vector<std::string> lines = readLines(file, "model file");
    stack_.push_back(key);
    return lines;
  }

  void readBody(const fs::path& file, const std::vector<std::string>& lines, std::size_t begin,
                std::size_t end) {
    const std::size_t none = std::size_t(-1);
    std::size_t current = none;  // statement that + lines extend, none when dropped
    bool seen = false;

    for (std::size_t i = begin; i < end; ++i) {
      const std::string& line = lines[i];
      if (isFiller(line)) continue;
      if (isContinuation(line)) {
        if (!seen) report::fileError(1152, file.string(), int(i + 1), "+ line with no statement before it");
        if (current != none) statements[current].lines.push_back(line);
        continue;
      }
      seen = true;
      current = none;

      std::vector<std::string> words = wordsOf(line);
      if (words.empty()) continue;
      std::string command = util::lowerCase(words.front());
      std::string from = ", included from " + placeOf(file, i);

      if (command == ".subckt") {
        i = readSubckt(file, lines, i, end);
      } else if (command == ".ends") {
        report::fileError(1153, file.string(), int(i + 1), ".ends without a .subckt");
      } else if (command == ".include" || command == ".inc") {
        if (words.size() < 2) report::fileError(1154, file.string(), int(i + 1), "{} names no file", command);
        readFile((file.parent_path() / words[1]).lexically_normal(), from);
      } else if (command == ".lib") {
        if (words.size() < 3)
          report::fileError(1155, file.string(), int(i + 1), "section opens inside a section or an included file");
        readSection((file.parent_path() / words[1]).lexically_normal(), words[2], from);
      } else if (command == ".endl") {
        report::fileError(1156, file.string(), int(i + 1), ".endl outside a section");
      } else if (command == ".if" || command == ".elseif" || command == ".else" || command == ".endif") {
        report::fileError(1157, file.string(), int(i + 1), "{} is not supported in a model library", command);
      } else if (command == ".param" || command == ".option" || command == ".options" || command == ".opt" ||
                 command == ".func") {
        current = add(Kind::Always, "", file, i);
        statements[current].lines.push_back(line);
      } else if (command == ".model") {
        if (words.size() < 2) report::fileError(1158, file.string(), int(i + 1), ".model without a name");
        current = add(Kind::Model, util::lowerCase(words[1]), file, i);
        statements[current].lines.push_back(line);
      }
    }
  }

  std::size_t add(Kind kind, const std::string& name, const fs::path& file, std::size_t index) {
    Statement statement;
    statement.kind = kind;
    statement.name = name;
    statement.file = file;
    statement.index = index;
    statements.push_back(statement);
    return statements.size() - 1;
  }

  // Keeps the block verbatim and returns the index of its .ends line
  std::size_t readSubckt(const fs::path& file, const std::vector<std::string>& lines, std::size_t first,
                         std::size_t end) {
    std::vector<std::string> words = wordsOf(lines[first]);
    if (words.size() < 2) report::fileError(1159, file.string(), int(first + 1), ".subckt without a name");

    int depth = 0;
    for (std::size_t i = first; i < end; ++i) {
      std::string command = isFiller(lines[i]) ? std::string() : firstWord(lines[i]);
      if (command == ".subckt") ++depth;
      if (command == ".ends") --depth;

      // Paths inside a copied block would resolve against the reduced file instead
      if (command == ".include" || command == ".inc" || command == ".lib" || command == ".endl")
        report::fileError(1160, file.string(), int(i + 1), "{} inside .subckt {}", command, words[1]);

      if (depth == 0) {
        std::size_t index = add(Kind::Subckt, util::lowerCase(words[1]), file, first);
        statements[index].lines.assign(lines.begin() + long(first), lines.begin() + long(i) + 1);
        return i;
      }
    }
    report::fileError(1161, file.string(), int(first + 1), ".subckt {} has no .ends", words[1]);
  }
};

}  // namespace

// NETLIST DEVICES

std::set<std::string> netlistDevices(const std::string& netlistPath) {
  std::vector<std::string> lines = readLines(netlistPath, "netlist");
  return scanCalls(lines, netlistPath, 0).instantiated;
}

std::set<std::string> definedSubcircuits(const std::string& path) {
  std::vector<std::string> lines = readLines(path, "model file");
  return scanCalls(lines, path, 0).defined;
}

// REDUCED MODELS

std::string reducedModels(const std::string& modelLibrary, const std::string& section,
                          const std::set<std::string>& devices) {
  LibraryReader reader;
  reader.readSection(modelLibrary, section, "");
  std::vector<Statement>& statements = reader.statements;

  std::map<std::string, std::vector<std::size_t>> subckts;
  for (std::size_t i = 0; i < statements.size(); ++i)
    if (statements[i].kind == Kind::Subckt) subckts[statements[i].name].push_back(i);

  std::vector<bool> kept(statements.size(), false);
  for (std::size_t i = 0; i < statements.size(); ++i) kept[i] = statements[i].kind == Kind::Always;

  // devices and every subcircuit a kept block calls
  std::string where = " section " + section + " of " + modelLibrary;
  std::deque<std::string> pending;
  for (const std::string& device : devices) {
    if (!subckts.count(util::lowerCase(device))) report::error(1162, "device {} is not defined in{}", device, where);
    pending.push_back(util::lowerCase(device));
  }

  std::set<std::string> words;
  while (!pending.empty()) {
    std::string name = pending.front();
    pending.pop_front();
    for (std::size_t index : subckts[name]) {
      if (kept[index]) continue;
      kept[index] = true;

      const Statement& block = statements[index];
      for (const std::string& called : scanCalls(block.lines, block.file, block.index).instantiated) {
        if (!subckts.count(called))
          report::fileError(1163, block.file.string(), int(block.index + 1),
                            "subcircuit {} calls {}, which is not defined in{}", name, called, where);
        pending.push_back(called);
      }
      std::set<std::string> blockWords = identifiers(block.lines);
      words.insert(blockWords.begin(), blockWords.end());
    }
  }

  for (std::size_t i = 0; i < statements.size(); ++i) {
    const Statement& card = statements[i];
    if (card.kind == Kind::Model && (words.count(card.name) || words.count(modelBase(card.name)))) kept[i] = true;
  }

  std::string text;
  for (std::size_t i = 0; i < statements.size(); ++i) {
    if (!kept[i]) continue;
    for (const std::string& line : statements[i].lines) text += line + "\n";
  }
  return text;
}

void writeReducedModels(const std::string& modelLibrary, const std::string& section,
                        const std::set<std::string>& devices, const std::string& output) {
  std::string names;
  for (const std::string& device : devices) names += (names.empty() ? "" : " ") + device;

  std::string text = "* Generated by wuwiredelay from section " + section + " of " + modelLibrary + "\n" +
                     "* for the devices " + names + "\n" +
                     "* Do not edit, generate it again instead\n" +
                     reducedModels(modelLibrary, section, devices);

  util::writeFileAtomically(output, text);
}

}  // namespace wwd::spice
