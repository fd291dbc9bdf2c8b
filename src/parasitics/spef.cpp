#include "parasitics/spef.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>
#include <set>

#include "util/files.hpp"
#include "util/reporter.hpp"

namespace wwd::parasitics {

bool ConnectionPin::drives() const { return port ? direction == Direction::Input : direction == Direction::Output; }

const ConnectionPin& SpefNet::driver() const {
  for (const ConnectionPin& pin : pins)
    if (pin.drives()) return pin;
  report::error(2300, "net {} has no driver pin", name);
}

const SpefNet* Spef::find(const std::string& net) const {
  for (const SpefNet& candidate : nets)
    if (candidate.name == net) return &candidate;
  return nullptr;
}

namespace {

bool isDigits(const std::string& text, std::size_t from = 0) {
  if (from >= text.size()) return false;
  for (std::size_t k = from; k < text.size(); ++k)
    if (!std::isdigit(static_cast<unsigned char>(text[k]))) return false;
  return true;
}

// decimal number in the SPEF float or exponent form, nothing else
bool isDecimal(const std::string& text) {
  std::size_t k = 0;
  if (k < text.size() && (text[k] == '+' || text[k] == '-')) ++k;
  std::size_t digits = 0;
  while (k < text.size() && std::isdigit(static_cast<unsigned char>(text[k]))) ++k, ++digits;
  if (k < text.size() && text[k] == '.') {
    ++k;
    while (k < text.size() && std::isdigit(static_cast<unsigned char>(text[k]))) ++k, ++digits;
  }
  if (digits == 0) return false;
  if (k < text.size() && (text[k] == 'e' || text[k] == 'E')) {
    ++k;
    if (k < text.size() && (text[k] == '+' || text[k] == '-')) ++k;
    if (!isDigits(text.substr(k))) return false;
    return true;
  }
  return k == text.size();
}

std::string upper(std::string text) {
  for (char& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return text;
}

bool isKeyword(const std::string& token) {
  return token.size() > 1 && token[0] == '*' && std::isalpha(static_cast<unsigned char>(token[1]));
}

enum class Section { Header, NameMap, Ports, NetNames, Between, Conn, Cap, Res };

class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : text_(text) { spef_.source = source; }

  Spef run() {
    std::size_t position = 0;
    while (position < text_.size()) {
      std::size_t end = text_.find('\n', position);
      if (end == std::string::npos) end = text_.size();
      ++line_;
      splitLine(text_.substr(position, end - position));
      if (!tokens_.empty()) take();
      position = end + 1;
    }

    if (net_)
      report::fileError(2301, spef_.source, line_, "the file ends inside net {} begun on line {}", net_->name,
                        net_->line);
    if (!sawHeader_) report::fileError(2302, spef_.source, 1, "the file is empty, it holds no *SPEF line");
    if (spef_.nets.empty()) report::fileError(2303, spef_.source, line_, "the file holds no *D_NET");
    return std::move(spef_);
  }

 private:
  void splitLine(const std::string& raw) {
    tokens_.clear();
    std::size_t k = 0;
    while (k < raw.size()) {
      char c = raw[k];
      if (c == '/' && k + 1 < raw.size() && raw[k + 1] == '/') break;
      if (std::isspace(static_cast<unsigned char>(c))) {
        ++k;
        continue;
      }
      std::string token;
      if (c == '"') {
        std::size_t close = raw.find('"', k + 1);
        if (close == std::string::npos) report::fileError(2304, spef_.source, line_, "a quoted string is not closed");
        token = raw.substr(k + 1, close - k - 1);
        k = close + 1;
      } else {
        while (k < raw.size() && !std::isspace(static_cast<unsigned char>(raw[k]))) {
          if (raw[k] == '\\' && k + 1 < raw.size()) token += raw[k++];
          token += raw[k++];
        }
      }
      tokens_.push_back(token);
    }
  }

  // Ohms or farads of one value token. A triplet min:typ:max gives typ.
  double value(const std::string& token, double unit, const char* what) {
    std::string text = token;
    std::size_t first = token.find(':');
    if (first != std::string::npos) {
      std::size_t second = token.find(':', first + 1);
      if (second == std::string::npos || token.find(':', second + 1) != std::string::npos ||
          !isDecimal(token.substr(0, first)) || !isDecimal(token.substr(second + 1)))
        report::fileError(2305, spef_.source, line_, "{} '{}' is not a number or a min:typ:max triplet", what, token);
      text = token.substr(first + 1, second - first - 1);
    }
    if (!isDecimal(text)) report::fileError(2306, spef_.source, line_, "{} '{}' is not a number", what, token);
    double number = std::strtod(text.c_str(), nullptr);
    if (!std::isfinite(number)) report::fileError(2307, spef_.source, line_, "{} '{}' is not finite", what, token);
    if (number < 0) report::fileError(2308, spef_.source, line_, "{} '{}' is negative", what, token);
    double converted = number * unit;
    if (!std::isfinite(converted))
      report::fileError(2309, spef_.source, line_, "{} '{}' is not finite in SI units", what, token);
    return converted;
  }

  // a name with its leading *index replaced from the name map
  std::string resolve(const std::string& token) {
    if (token.size() < 2 || token[0] != '*') return token;
    std::size_t cut = token.find(spef_.delimiter);
    std::string index = token.substr(1, cut == std::string::npos ? std::string::npos : cut - 1);
    if (!isDigits(index))
      report::fileError(2310, spef_.source, line_, "'{}' is neither a name nor a name map index", token);
    auto found = nameMap_.find(index);
    if (found == nameMap_.end())
      report::fileError(2311, spef_.source, line_, "name map index *{} is not in *NAME_MAP", index);
    return found->second + (cut == std::string::npos ? std::string() : token.substr(cut));
  }

  Direction direction(const std::string& token) {
    if (token == "I") return Direction::Input;
    if (token == "O") return Direction::Output;
    if (token == "B") return Direction::Bidirectional;
    report::fileError(2312, spef_.source, line_, "direction '{}' is not I, O or B", token);
  }

  void needTokens(std::size_t count, const char* form) {
    if (tokens_.size() < count)
      report::fileError(2313, spef_.source, line_, "a {} line needs {} fields, it has {}", form, count, tokens_.size());
  }

  void exactTokens(std::size_t count, const char* form) {
    if (tokens_.size() != count)
      report::fileError(2314, spef_.source, line_, "a {} line takes {} fields, it has {}", form, count, tokens_.size());
  }

  double unitLine(const std::map<std::string, double>& units, const char* keyword) {
    exactTokens(3, keyword);
    if (!isDecimal(tokens_[1]))
      report::fileError(2315, spef_.source, line_, "{} multiplier '{}' is not a number", keyword, tokens_[1]);
    double multiplier = std::strtod(tokens_[1].c_str(), nullptr);
    if (!std::isfinite(multiplier) || multiplier <= 0)
      report::fileError(2316, spef_.source, line_, "{} multiplier '{}' must be positive and finite", keyword,
                        tokens_[1]);
    auto found = units.find(upper(tokens_[2]));
    if (found == units.end())
      report::fileError(2317, spef_.source, line_, "unknown unit '{}' on the {} line", tokens_[2], keyword);
    return multiplier * found->second;
  }

  char oneCharacter(const char* keyword) {
    exactTokens(2, keyword);
    if (tokens_[1].size() != 1)
      report::fileError(2318, spef_.source, line_, "{} takes one character, not '{}'", keyword, tokens_[1]);
    return tokens_[1][0];
  }

  // UNITS AND HEADER
  void header(const std::string& keyword) {
    if (keyword == "*DIVIDER") {
      spef_.divider = oneCharacter("*DIVIDER");
    } else if (keyword == "*DELIMITER") {
      spef_.delimiter = oneCharacter("*DELIMITER");
    } else if (keyword == "*T_UNIT") {
      spef_.timeUnit =
          unitLine({{"NS", 1e-9}, {"PS", 1e-12}}, "*T_UNIT");
    } else if (keyword == "*C_UNIT") {
      spef_.capacitanceUnit = unitLine({{"PF", 1e-12}, {"FF", 1e-15}}, "*C_UNIT");
    } else if (keyword == "*R_UNIT") {
      spef_.resistanceUnit = unitLine({{"OHM", 1.0}, {"KOHM", 1e3}}, "*R_UNIT");
    } else if (keyword == "*L_UNIT") {
      spef_.inductanceUnit = unitLine({{"HENRY", 1.0}, {"MH", 1e-3}, {"UH", 1e-6}}, "*L_UNIT");
    } else if (keyword == "*DESIGN") {
      if (tokens_.size() > 1) spef_.design = tokens_[1];
    }
  }

  void take() {
    const std::string& first = tokens_[0];

    if (!sawHeader_) {
      if (first != "*SPEF")
        report::fileError(2319, spef_.source, line_, "the file must begin with *SPEF, not '{}'", first);
      sawHeader_ = true;
      return;
    }

    if (isKeyword(first)) {
      keyword(first);
      return;
    }

    switch (section_) {
      case Section::NameMap:
        nameMapEntry();
        return;
      case Section::Ports:
        portEntry();
        return;
      case Section::NetNames:
        return;
      case Section::Cap:
        capacitor();
        return;
      case Section::Res:
        resistor();
        return;
      default:
        report::fileError(2320, spef_.source, line_, "unexpected '{}' outside a section that takes entries", first);
    }
  }

  void keyword(const std::string& word) {
    static const std::set<std::string> headerWords = {
        "*SPEF",    "*DESIGN",    "*DATE",          "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
        "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT",  "*R_UNIT",  "*L_UNIT"};

    if (net_) {
      netKeyword(word);
      return;
    }

    if (headerWords.count(word)) {
      if (sawNet_) report::fileError(2321, spef_.source, line_, "{} after the first *D_NET", word);
      if (word == "*SPEF") report::fileError(2322, spef_.source, line_, "a second *SPEF line");
      header(word);
      section_ = Section::Header;
    } else if (word == "*NAME_MAP") {
      exactTokens(1, "*NAME_MAP");
      section_ = Section::NameMap;
    } else if (word == "*PORTS" || word == "*PHYSICAL_PORTS") {
      section_ = Section::Ports;
    } else if (word == "*POWER_NETS" || word == "*GROUND_NETS") {
      section_ = Section::NetNames;
    } else if (word == "*D_NET") {
      beginNet();
    } else if (word == "*R_NET" || word == "*D_PNET" || word == "*R_PNET" || word == "*DEFINE" || word == "*PDEFINE") {
      report::fileError(2323, spef_.source, line_, "{} is not read, only *D_NET nets are", word);
    } else {
      report::fileError(2324, spef_.source, line_, "unknown keyword {}", word);
    }
  }

  // NAME MAP AND PORTS
  void nameMapEntry() {
    exactTokens(2, "*NAME_MAP");
    const std::string& index = tokens_[0];
    if (index.size() < 2 || index[0] != '*' || !isDigits(index, 1))
      report::fileError(2325, spef_.source, line_, "name map entry '{}' is not *index", index);
    if (!nameMap_.emplace(index.substr(1), tokens_[1]).second)
      report::fileError(2326, spef_.source, line_, "name map index {} is given twice", index);
  }

  void portEntry() {
    needTokens(2, "*PORTS");
    direction(tokens_[1]);
    spef_.ports.push_back(resolve(tokens_[0]));
  }

  // NETS
  void beginNet() {
    exactTokens(3, "*D_NET");
    if (spef_.capacitanceUnit == 0) report::fileError(2327, spef_.source, line_, "*D_NET before the *C_UNIT line");
    if (spef_.resistanceUnit == 0) report::fileError(2328, spef_.source, line_, "*D_NET before the *R_UNIT line");
    sawNet_ = true;
    net_ = SpefNet{};
    net_->name = resolve(tokens_[1]);
    net_->line = line_;
    net_->totalCapacitance = value(tokens_[2], spef_.capacitanceUnit, "total capacitance");
    if (!netNames_.insert(net_->name).second)
      report::fileError(2329, spef_.source, line_, "net {} is given twice", net_->name);
    section_ = Section::Between;
    pinNames_.clear();
    capacitorIds_.clear();
    resistorIds_.clear();
  }

  void netKeyword(const std::string& word) {
    if (word == "*CONN") {
      exactTokens(1, "*CONN");
      if (section_ != Section::Between || sawConn_)
        report::fileError(2330, spef_.source, line_, "*CONN must open net {} and come once", net_->name);
      sawConn_ = true;
      section_ = Section::Conn;
    } else if (word == "*P" || word == "*I") {
      if (section_ != Section::Conn)
        report::fileError(2331, spef_.source, line_, "{} outside the *CONN section of net {}", word, net_->name);
      connection(word == "*P");
    } else if (word == "*N") {
      if (section_ != Section::Conn)
        report::fileError(2332, spef_.source, line_, "*N outside the *CONN section of net {}", net_->name);
    } else if (word == "*CAP") {
      exactTokens(1, "*CAP");
      if (section_ == Section::Cap || section_ == Section::Res || sawCap_)
        report::fileError(2333, spef_.source, line_, "*CAP of net {} out of order or repeated", net_->name);
      sawCap_ = true;
      section_ = Section::Cap;
    } else if (word == "*RES") {
      exactTokens(1, "*RES");
      if (section_ == Section::Res || sawRes_)
        report::fileError(2334, spef_.source, line_, "*RES of net {} repeated", net_->name);
      sawRes_ = true;
      section_ = Section::Res;
    } else if (word == "*INDUC") {
      report::fileError(2335, spef_.source, line_, "*INDUC in net {}: inductance is not modelled", net_->name);
    } else if (word == "*END") {
      exactTokens(1, "*END");
      endNet();
    } else if (word == "*D_NET") {
      report::fileError(2336, spef_.source, line_, "*D_NET inside net {} begun on line {}, its *END is missing",
                        net_->name, net_->line);
    } else {
      report::fileError(2337, spef_.source, line_, "unknown keyword {} in net {}", word, net_->name);
    }
  }

  void connection(bool port) {
    needTokens(3, port ? "*P" : "*I");
    ConnectionPin pin;
    pin.port = port;
    pin.name = resolve(tokens_[1]);
    if (!port && pin.name.find(spef_.delimiter) == std::string::npos)
      report::fileError(2338, spef_.source, line_, "instance pin '{}' has no '{}' between instance and pin", pin.name,
                        spef_.delimiter);
    pin.direction = direction(tokens_[2]);
    pin.line = line_;

    for (std::size_t k = 3; k < tokens_.size(); ++k) {
      const std::string& attribute = tokens_[k];
      if (attribute == "*C" || attribute == "*S") {
        if (k + 2 >= tokens_.size() || !isDecimal(tokens_[k + 1]) || !isDecimal(tokens_[k + 2]))
          report::fileError(2339, spef_.source, line_, "{} of pin {} needs two numbers", attribute, pin.name);
        k += 2;
      } else if (attribute == "*L") {
        if (k + 1 >= tokens_.size())
          report::fileError(2340, spef_.source, line_, "*L of pin {} has no value", pin.name);
        pin.load = value(tokens_[++k], spef_.capacitanceUnit, "pin load");
      } else if (attribute == "*D") {
        if (k + 1 >= tokens_.size()) report::fileError(2341, spef_.source, line_, "*D of pin {} has no cell", pin.name);
        pin.cell = tokens_[++k];
      } else {
        report::fileError(2342, spef_.source, line_, "unknown attribute '{}' of pin {}", attribute, pin.name);
      }
    }

    if (!pinNames_.insert(pin.name).second)
      report::fileError(2343, spef_.source, line_, "pin {} is given twice in net {}", pin.name, net_->name);
    net_->pins.push_back(pin);
  }

  bool ownNode(const std::string& node) const {
    if (pinNames_.count(node)) return true;
    std::size_t size = net_->name.size();
    return node.size() > size + 1 && node.compare(0, size, net_->name) == 0 && node[size] == spef_.delimiter &&
           isDigits(node, size + 1);
  }

  void elementIndex(const char* section, std::set<std::string>& used) {
    if (!isDigits(tokens_[0]))
      report::fileError(2344, spef_.source, line_, "{} entry index '{}' is not a positive integer", section,
                        tokens_[0]);
    if (!used.insert(tokens_[0]).second)
      report::fileError(2369, spef_.source, line_, "{} entry index {} of net {} is used twice", section, tokens_[0],
                        net_->name);
  }

  void capacitor() {
    elementIndex("*CAP", capacitorIds_);
    if (tokens_.size() != 3 && tokens_.size() != 4)
      report::fileError(2345, spef_.source, line_,
                        "a *CAP entry takes an index, one or two nodes and a value, not {} fields", tokens_.size());

    Capacitor capacitor;
    capacitor.line = line_;
    capacitor.farads = value(tokens_.back(), spef_.capacitanceUnit, "capacitance");
    std::string first = resolve(tokens_[1]);

    if (tokens_.size() == 3) {
      if (!ownNode(first))
        report::fileError(2346, spef_.source, line_, "capacitor on node {}, which is not a pin or node of net {}",
                          first, net_->name);
      capacitor.node = first;
    } else {
      std::string second = resolve(tokens_[2]);
      bool firstOwn = ownNode(first);
      bool secondOwn = ownNode(second);
      if (!firstOwn && !secondOwn)
        report::fileError(2347, spef_.source, line_,
                          "coupling capacitor between {} and {}, neither of them a pin or node of net {}", first,
                          second, net_->name);
      capacitor.node = firstOwn ? first : second;
      capacitor.other = firstOwn ? second : first;
      capacitor.kind = firstOwn && secondOwn ? CapacitorKind::SameNet : CapacitorKind::Coupling;
    }
    net_->capacitors.push_back(capacitor);
  }

  void resistor() {
    elementIndex("*RES", resistorIds_);
    exactTokens(4, "*RES");
    Resistor resistor;
    resistor.line = line_;
    resistor.from = resolve(tokens_[1]);
    resistor.to = resolve(tokens_[2]);
    resistor.ohms = value(tokens_[3], spef_.resistanceUnit, "resistance");
    for (const std::string* node : {&resistor.from, &resistor.to})
      if (!ownNode(*node))
        report::fileError(2348, spef_.source, line_, "resistor on node {}, which is not a pin or node of net {}", *node,
                          net_->name);
    if (resistor.from == resistor.to)
      report::fileError(2368, spef_.source, line_, "resistor joins node {} to itself", resistor.from);
    net_->resistors.push_back(resistor);
  }

  void endNet() {
    const ConnectionPin* driver = nullptr;
    for (const ConnectionPin& pin : net_->pins) {
      if (!pin.drives()) continue;
      if (driver)
        report::fileError(2349, spef_.source, pin.line, "net {} has a second driver {}, after {} on line {}",
                          net_->name, pin.name, driver->name, driver->line);
      driver = &pin;
    }
    if (!driver) report::fileError(2350, spef_.source, net_->line, "net {} has no driver pin", net_->name);

    spef_.nets.push_back(std::move(*net_));
    net_.reset();
    sawConn_ = sawCap_ = sawRes_ = false;
    section_ = Section::Header;
  }

  const std::string& text_;
  Spef spef_;
  int line_ = 0;
  std::vector<std::string> tokens_;
  Section section_ = Section::Header;
  bool sawHeader_ = false;
  bool sawNet_ = false;
  bool sawConn_ = false;
  bool sawCap_ = false;
  bool sawRes_ = false;
  std::map<std::string, std::string> nameMap_;
  std::set<std::string> netNames_;
  std::set<std::string> pinNames_;
  std::set<std::string> capacitorIds_;
  std::set<std::string> resistorIds_;
  std::optional<SpefNet> net_;
};

}  // namespace

Spef parseSpef(const std::string& text, const std::string& sourceName) { return Parser(text, sourceName).run(); }

Spef readSpef(const std::string& path) { return parseSpef(util::readFile(path, "SPEF file"), path); }

}  // namespace wwd::parasitics
