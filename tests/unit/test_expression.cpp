#include <gtest/gtest.h>

#include <functional>
#include <map>
#include <string>

#include "charz/logic.hpp"
#include "liberty/expression.hpp"
#include "support.hpp"
#include "util/reporter.hpp"

using namespace wwd::liberty;

namespace {

// prefix form of a tree: (| (& A B) C)
std::string shape(const Expression& node) {
  switch (node.kind) {
    case Expression::Kind::constant: return node.value ? "1" : "0";
    case Expression::Kind::name: return node.name;
    case Expression::Kind::invert: return "(! " + shape(node.operands[0]) + ")";
    case Expression::Kind::exclusiveOr: return "(^ " + shape(node.operands[0]) + " " + shape(node.operands[1]) + ")";
    case Expression::Kind::conjunction: return "(& " + shape(node.operands[0]) + " " + shape(node.operands[1]) + ")";
    case Expression::Kind::disjunction: return "(| " + shape(node.operands[0]) + " " + shape(node.operands[1]) + ")";
  }
  return "?";
}

std::string shape(const std::string& text, Operators operators = Operators::liberty) {
  return shape(parseExpression(text, operators));
}

}  // namespace

TEST(LibertyExpression, BindingOrder) {
  EXPECT_EQ(shape("A & B | C"), "(| (& A B) C)");
  EXPECT_EQ(shape("A | B & C"), "(| A (& B C))");
  EXPECT_EQ(shape("A & B ^ C"), "(& A (^ B C))");
  EXPECT_EQ(shape("A ^ B & C"), "(& (^ A B) C)");
  EXPECT_EQ(shape("!A ^ B"), "(^ (! A) B)");
  EXPECT_EQ(shape("!(A ^ B)"), "(! (^ A B))");
  EXPECT_EQ(shape("A | B | C"), "(| (| A B) C)");
  EXPECT_EQ(shape("(RESET_B&D)|IQ"), "(| (& RESET_B D) IQ)");
}

TEST(LibertyExpression, OtherSpellingsAndConstants) {
  EXPECT_EQ(shape("A' * B + 1"), "(| (& (! A) B) 1)");
  EXPECT_EQ(shape("!A'"), "(! (! A))");
  EXPECT_EQ(shape("0 | _n1"), "(| 0 _n1)");

  // the Verilog models take the plain forms only
  EXPECT_EQ(shape("!A & B1", Operators::plain), "(& (! A) B1)");
  EXPECT_EQ(errorId([] { parseExpression("A + B", Operators::plain); }), 1741);
  EXPECT_EQ(errorId([] { parseExpression("A * B", Operators::plain); }), 1741);
  EXPECT_EQ(errorId([] { parseExpression("A'", Operators::plain); }), 1741);
  EXPECT_EQ(errorId([] { parseExpression("A & 1", Operators::plain); }), 1741);
}

TEST(LibertyExpression, GarbledFails) {
  EXPECT_EQ(errorId([] { parseExpression("A $ B"); }), 1740);
  EXPECT_EQ(errorId([] { parseExpression(""); }), 1742);
  EXPECT_EQ(errorId([] { parseExpression("  "); }), 1742);
  EXPECT_EQ(errorId([] { parseExpression("A B"); }), 1743);
  EXPECT_EQ(errorId([] { parseExpression("A)"); }), 1743);
  EXPECT_EQ(errorId([] { parseExpression("A &"); }), 1744);
  EXPECT_EQ(errorId([] { parseExpression("(A"); }), 1745);
  EXPECT_EQ(errorId([] { parseExpression("& A"); }), 1746);
  EXPECT_EQ(errorId([] { parseExpression("1A"); }), 1746);

  try {
    parseExpression("A | (B");
    FAIL() << "no error";
  } catch (const wwd::report::Error& error) {
    EXPECT_EQ(std::string(error.what()), "[ERROR WWD-1745] expression \"A | (B\": missing ')'");
  }
}

TEST(LibertyExpression, EvaluatedWithPinLevels) {
  std::map<std::string, bool> levels = {{"A", true}, {"B", false}};
  EXPECT_TRUE(wwd::charz::evaluateLogic("A & !B", levels));
  EXPECT_FALSE(wwd::charz::evaluateLogic("A ^ !B", levels));
  EXPECT_TRUE(wwd::charz::evaluateLogic("B | A", levels));

  // a name without a level fails on either side of an operator that is already decided
  EXPECT_EQ(errorId([&] { wwd::charz::evaluateLogic("A | C", levels); }), 1580);
  EXPECT_EQ(errorId([&] { wwd::charz::evaluateLogic("C & B", levels); }), 1580);
  EXPECT_EQ(errorId([&] { wwd::charz::evaluateLogic("A |", levels); }), 1744);
}
