#pragma once

#include <string>
#include <vector>

namespace wwd::liberty {

// A Liberty boolean expression as a tree. A binary node holds its left and
// right operand in that order, and a chain such as A | B | C nests to the left.
struct Expression {
  enum class Kind { constant, name, invert, exclusiveOr, conjunction, disjunction };
  Kind kind = Kind::constant;
  bool value = false;                // constant
  std::string name;                  // name
  std::vector<Expression> operands;  // one for invert, two for the binary kinds
};

enum class Operators {
  liberty,  // ! ' & * | + ^ with parentheses and the constants 0 and 1
  plain,    // ! & | ^ with parentheses only, the forms the Verilog models take
};

// Liberty binds ! and the postfix ' first, then ^, then &, then |. A name
// begins with a letter or '_'. An empty or malformed expression, or a form
// outside operators, is an error naming the expression.
Expression parseExpression(const std::string& text, Operators operators = Operators::liberty);

}  // namespace wwd::liberty
