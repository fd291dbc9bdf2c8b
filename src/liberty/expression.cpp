#include "liberty/expression.hpp"

#include <cctype>

#include "util/reporter.hpp"

namespace wwd::liberty {

namespace {

bool isLetter(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool isNameCharacter(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

class Parser {
 public:
  Parser(const std::string& text, Operators operators) : text_(text) {
    bool liberty = operators == Operators::liberty;
    const std::string symbols = liberty ? "!'&*|+^()" : "!&|^()";
    for (std::size_t k = 0; k < text.size();) {
      char c = text[k];
      if (std::isspace(static_cast<unsigned char>(c))) {
        ++k;
      } else if (isLetter(c) || (liberty && isNameCharacter(c))) {
        std::size_t end = k;
        while (end < text.size() && isNameCharacter(text[end])) ++end;
        tokens_.push_back(text.substr(k, end - k));
        k = end;
      } else if (symbols.find(c) != std::string::npos) {
        // * and + are other spellings of & and |
        tokens_.emplace_back(1, c == '*' ? '&' : c == '+' ? '|' : c);
        ++k;
      } else if (liberty) {
        report::error(1740, "expression \"{}\": unexpected character '{}'", text_, c);
      } else {
        report::error(1741, "expression \"{}\": unsupported character '{}'", text_, c);
      }
    }
  }

  Expression parse() {
    if (tokens_.empty()) report::error(1742, "expression \"{}\" is empty", text_);
    Expression result = parseBinary(0);
    if (position_ < tokens_.size())
      report::error(1743, "expression \"{}\": unexpected '{}'", text_, tokens_[position_]);
    return result;
  }

 private:
  std::string peek() const { return position_ < tokens_.size() ? tokens_[position_] : ""; }

  // level 0 is |, 1 is &, 2 is ^
  Expression parseBinary(int level) {
    static const char* const symbols[] = {"|", "&", "^"};
    static const Expression::Kind kinds[] = {Expression::Kind::disjunction, Expression::Kind::conjunction,
                                             Expression::Kind::exclusiveOr};
    auto operand = [&] { return level == 2 ? parseUnary() : parseBinary(level + 1); };
    Expression left = operand();
    while (peek() == symbols[level]) {
      ++position_;
      Expression node;
      node.kind = kinds[level];
      node.operands.push_back(std::move(left));
      node.operands.push_back(operand());
      left = std::move(node);
    }
    return left;
  }

  Expression parseUnary() {
    if (peek() == "!") {
      ++position_;
      return inverse(parseUnary());
    }
    Expression result = parsePrimary();
    while (peek() == "'") {
      ++position_;
      result = inverse(std::move(result));
    }
    return result;
  }

  Expression parsePrimary() {
    std::string token = peek();
    if (token.empty()) report::error(1744, "expression \"{}\" ends early", text_);
    ++position_;
    if (token == "(") {
      Expression inner = parseBinary(0);
      if (peek() != ")") report::error(1745, "expression \"{}\": missing ')'", text_);
      ++position_;
      return inner;
    }
    Expression leaf;
    if (token == "0" || token == "1") {
      leaf.value = token == "1";
      return leaf;
    }
    if (!isLetter(token[0])) report::error(1746, "expression \"{}\": unexpected '{}'", text_, token);
    leaf.kind = Expression::Kind::name;
    leaf.name = token;
    return leaf;
  }

  static Expression inverse(Expression operand) {
    Expression node;
    node.kind = Expression::Kind::invert;
    node.operands.push_back(std::move(operand));
    return node;
  }

  const std::string& text_;
  std::vector<std::string> tokens_;
  std::size_t position_ = 0;
};

}  // namespace

Expression parseExpression(const std::string& text, Operators operators) {
  return Parser(text, operators).parse();
}

}  // namespace wwd::liberty
