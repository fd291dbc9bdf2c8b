#include "charz/logic.hpp"

#include "liberty/expression.hpp"
#include "util/reporter.hpp"

namespace wwd::charz {

namespace {

// Both operands are evaluated, so an unknown name fails wherever it stands.
bool evaluate(const liberty::Expression& node, const std::string& text, const std::map<std::string, bool>& levels) {
  using Kind = liberty::Expression::Kind;
  if (node.kind == Kind::constant) return node.value;
  if (node.kind == Kind::name) {
    auto found = levels.find(node.name);
    if (found == levels.end()) report::error(1580, "expression \"{}\": no level for '{}'", text, node.name);
    return found->second;
  }
  if (node.kind == Kind::invert) return !evaluate(node.operands[0], text, levels);

  bool left = evaluate(node.operands[0], text, levels);
  bool right = evaluate(node.operands[1], text, levels);
  if (node.kind == Kind::exclusiveOr) return left != right;
  if (node.kind == Kind::conjunction) return left && right;
  return left || right;
}

}  // namespace

bool evaluateLogic(const std::string& expression, const std::map<std::string, bool>& levels) {
  return evaluate(liberty::parseExpression(expression), expression, levels);
}

}  // namespace wwd::charz
