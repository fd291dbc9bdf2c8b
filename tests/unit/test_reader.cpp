#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/header.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "support.hpp"

using namespace wwd::liberty;
namespace fs = std::filesystem;

namespace {

// one cell, two pins, a 1-D rise_power and a 2-D fall_power
const std::string smallText =
    "/* demo library\n"                                     // 1
    "   for the reader */\n"                                // 2
    "library (\"demo\") {\n"                                // 3
    "  technology (\"cmos\");\n"                            // 4
    "  time_unit : \"1ns\";\n"                              // 5
    "  capacitive_load_unit (1, \"pf\");\n"                 // 6
    "  cell (\"demo_inv_1\") {\n"                           // 7
    "    area : 3.75;\n"                                    // 8
    "    pin (\"A\") {\n"                                   // 9
    "      direction : \"input\";\n"                        // 10
    "      capacitance : 0.0021;\n"                         // 11
    "    }\n"                                               // 12
    "    pin (Y) {\n"                                       // 13
    "      direction : output;\n"                           // 14
    "      function : \"!A\";\n"                            // 15
    "      internal_power () {\n"                           // 16
    "        related_pin : \"A\";\n"                        // 17
    "        rise_power (\"p3\") {\n"                       // 18
    "          index_1 (\"0.01, 0.1, 1.5\");\n"             // 19
    "          values (\"0.25, 0.5, 4\");\n"                // 20
    "        }\n"                                           // 21
    "        fall_power (\"p2x3\") {\n"                     // 22
    "          index_1(\"0.02, 0.2\");\n"                   // 23
    "          index_2(\"0.001, 0.01, 0.1\");\n"            // 24
    "          values(\"1, 2, 3\", \\\n"                    // 25
    "                 \"4, 5, 6.5\");\n"                    // 26
    "        }\n"                                           // 27
    "      }\n"                                             // 28
    "    }\n"                                               // 29
    "  }\n"                                                 // 30
    "}\n";                                                  // 31

// nanoseconds, picofarads and femtojoules, all different
constexpr double timeScale = 1e-9;
constexpr double capacitanceScale = 1e-12;
constexpr double energyScale = 1e-15;

// message of a parse of text named "t.lib"
std::string parseError(const std::string& text) {
  return messageOf([&] { parseLiberty(text, "t.lib"); });
}

// the small text with its first occurrence of line replaced
std::string smallWith(const std::string& line, const std::string& replacement) {
  std::string text = smallText;
  std::size_t at = text.find(line);
  if (at == std::string::npos) throw std::logic_error("no line " + line);
  return text.replace(at, line.size(), replacement);
}

// a table group read from a text holding only that group
Table tableOf(const std::string& group) {
  return readTable(parseLiberty(group, "t.lib"), timeScale, capacitanceScale, energyScale);
}

std::string tableError(const std::string& group) {
  return messageOf([&] { tableOf(group); });
}

std::string readText(const std::string& path) {
  std::ifstream in(path);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

}  // namespace

// GROUPS AND ATTRIBUTES

TEST(LibertyReader, SmallLibraryStructure) {
  Group library = parseLiberty(smallText, "demo.lib");
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.arguments, std::vector<std::string>{"demo"});
  EXPECT_EQ(library.line, 3);
  EXPECT_EQ(library.source, "demo.lib");
  EXPECT_EQ(library.attribute("time_unit"), "1ns");
  ASSERT_EQ(library.complex.size(), 2u);
  EXPECT_EQ(library.complex[0].name, "technology");
  EXPECT_EQ(library.complex[0].arguments, std::vector<std::string>{"cmos"});
  EXPECT_EQ(library.complex[1].name, "capacitive_load_unit");
  EXPECT_EQ(library.complex[1].arguments, (std::vector<std::string>{"1", "pf"}));

  const Group& cell = library.child("cell", "demo_inv_1");
  EXPECT_EQ(cell.line, 7);
  EXPECT_EQ(cell.attribute("area"), "3.75");
  std::vector<const Group*> pins = cell.children("pin");
  ASSERT_EQ(pins.size(), 2u);
  EXPECT_EQ(pins[0]->arguments[0], "A");
  EXPECT_EQ(pins[1]->arguments[0], "Y");
  EXPECT_EQ(pins[0]->attribute("capacitance"), "0.0021");
  EXPECT_EQ(pins[1]->attribute("direction"), "output");
  EXPECT_EQ(pins[1]->attribute("function"), "!A");

  const Group& power = cell.child("pin", "Y").child("internal_power");
  EXPECT_EQ(power.line, 16);
  EXPECT_TRUE(power.arguments.empty());
  EXPECT_EQ(power.attribute("related_pin"), "A");
  const Group& fall = power.child("fall_power");
  EXPECT_EQ(fall.line, 22);
  ASSERT_EQ(fall.complex.size(), 3u);
  EXPECT_EQ(fall.complex[2].name, "values");
  EXPECT_EQ(fall.complex[2].arguments, (std::vector<std::string>{"1, 2, 3", "4, 5, 6.5"}));
}

TEST(LibertyReader, TablesInSiUnits) {
  Group library = parseLiberty(smallText, "demo.lib");
  const Group& power = library.child("cell").child("pin", "Y").child("internal_power");

  Table rise = readTable(power.child("rise_power"), timeScale, capacitanceScale, energyScale);
  EXPECT_TRUE(rise.oneDimensional());
  ASSERT_EQ(rise.index1.size(), 3u);
  EXPECT_DOUBLE_EQ(rise.index1[0], 1e-11);
  EXPECT_DOUBLE_EQ(rise.index1[1], 1e-10);
  EXPECT_DOUBLE_EQ(rise.index1[2], 1.5e-9);
  ASSERT_EQ(rise.values.size(), 3u);
  EXPECT_DOUBLE_EQ(rise.values[0], 0.25e-15);
  EXPECT_DOUBLE_EQ(rise.values[1], 0.5e-15);
  EXPECT_DOUBLE_EQ(rise.values[2], 4e-15);

  Table fall = readTable(power.child("fall_power"), timeScale, capacitanceScale, energyScale);
  ASSERT_EQ(fall.index1.size(), 2u);
  ASSERT_EQ(fall.index2.size(), 3u);
  EXPECT_DOUBLE_EQ(fall.index1[0], 2e-11);
  EXPECT_DOUBLE_EQ(fall.index1[1], 2e-10);
  EXPECT_DOUBLE_EQ(fall.index2[0], 1e-15);
  EXPECT_DOUBLE_EQ(fall.index2[1], 1e-14);
  EXPECT_DOUBLE_EQ(fall.index2[2], 1e-13);
  ASSERT_EQ(fall.values.size(), 6u);
  const double expected[2][3] = {{1e-15, 2e-15, 3e-15}, {4e-15, 5e-15, 6.5e-15}};
  for (std::size_t i = 0; i < 2; ++i)
    for (std::size_t j = 0; j < 3; ++j) EXPECT_DOUBLE_EQ(fall.at(i, j), expected[i][j]) << i << " " << j;
}

TEST(LibertyReader, ChildLookupErrors) {
  Group library = parseLiberty(smallText, "demo.lib");
  const Group& cell = library.child("cell");

  std::string missing = messageOf([&] { cell.child("pin", "Z"); });
  EXPECT_TRUE(contains(missing, "demo.lib line 7,")) << missing;
  EXPECT_TRUE(contains(missing, "no group pin (\"Z\")")) << missing;
  EXPECT_TRUE(contains(messageOf([&] { cell.child("ff"); }), "demo.lib line 7,"));

  // two pins, so a lookup without an argument is ambiguous
  std::string twice = messageOf([&] { cell.child("pin"); });
  EXPECT_TRUE(contains(twice, "demo.lib line 7,")) << twice;
  EXPECT_TRUE(contains(twice, "2 groups pin (lines 9, 13)")) << twice;

  // a repeated argument is ambiguous too
  Group doubled = parseLiberty(smallWith("    pin (Y) {\n", "    pin (A) {\n"), "demo.lib");
  std::string same = messageOf([&] { doubled.child("cell").child("pin", "A"); });
  EXPECT_TRUE(contains(same, "2 groups pin (\"A\") (lines 9, 13)")) << same;

  // an argument the group lacks never matches
  const Group& power = cell.child("pin", "Y").child("internal_power");
  EXPECT_TRUE(contains(messageOf([&] { cell.child("pin", "Y").child("internal_power", "A"); }),
                       "no group internal_power (\"A\")"));
  EXPECT_TRUE(cell.children("timing").empty());
  EXPECT_EQ(power.children("rise_power").size(), 1u);
}

TEST(LibertyReader, AttributeLookup) {
  Group library = parseLiberty(smallText, "demo.lib");
  const Group& pin = library.child("cell").child("pin", "A");
  EXPECT_TRUE(pin.has("direction"));
  EXPECT_FALSE(pin.has("function"));
  EXPECT_FALSE(library.has("technology"));  // complex
  EXPECT_FALSE(library.has("cell"));        // group

  std::string missing = messageOf([&] { pin.attribute("function"); });
  EXPECT_TRUE(contains(missing, "demo.lib line 9, pin (\"A\") has no attribute function")) << missing;
  EXPECT_TRUE(contains(messageOf([&] { library.attribute("technology"); }), "has no attribute technology"));

  Group repeated =
      parseLiberty(smallWith("      capacitance : 0.0021;\n",
                             "      capacitance : 0.0021;\n      capacitance : 0.003;\n"),
                   "demo.lib");
  const Group& twice = repeated.child("cell").child("pin", "A");
  EXPECT_TRUE(twice.has("capacitance"));
  std::string message = messageOf([&] { twice.attribute("capacitance"); });
  EXPECT_TRUE(contains(message, "demo.lib line 12, pin (\"A\") gives attribute capacitance a second time, first at line 11"))
      << message;
}

TEST(LibertyReader, CommentsContinuationsAndLines) {
  std::string text =
      "library (lib) { /* one */ a : 1; /* two\n"  // 1
      "   three */ b : \"x\\\n"                     // 2
      "y\";\n"                                      // 3
      "  c (\"1, 2\", \\  \n"                       // 4, spaces after the backslash
      "     3, \"\");\r\n"                          // 5
      "  g () { }\n"                                // 6
      "  h(a,b){k:v;}\n"                            // 7
      "}";
  Group library = parseLiberty(text, "t.lib");
  EXPECT_EQ(library.attribute("a"), "1");
  EXPECT_EQ(library.attribute("b"), "xy");
  ASSERT_EQ(library.complex.size(), 1u);
  EXPECT_EQ(library.complex[0].arguments, (std::vector<std::string>{"1, 2", "3", ""}));
  EXPECT_EQ(library.child("g").line, 6);
  EXPECT_TRUE(library.child("g").arguments.empty());
  const Group& h = library.child("h", "a");
  EXPECT_EQ(h.line, 7);
  EXPECT_EQ(h.arguments, (std::vector<std::string>{"a", "b"}));
  EXPECT_EQ(h.attribute("k"), "v");
}

TEST(LibertyReader, ReadLibertyFromFile) {
  TempFolder folder;
  std::string path = folder.file("small.lib", smallText);
  Group library = readLiberty(path);
  EXPECT_EQ(library.source, path);
  EXPECT_EQ(library.child("cell").arguments[0], "demo_inv_1");

  std::string missing = (folder.path() / "absent.lib").string();
  EXPECT_TRUE(contains(messageOf([&] { readLiberty(missing); }), missing + " not found"));
  EXPECT_TRUE(contains(messageOf([&] { readLiberty(folder.path().string()); }), "not found"));

  std::string broken = folder.file("broken.lib", smallWith("    area : 3.75;\n", "    area : 3.75\n"));
  EXPECT_TRUE(contains(messageOf([&] { readLiberty(broken); }), broken + " line 8, missing ';'"));
}

// WRITER ROUND TRIP

TEST(LibertyReader, ReadsWhatTheWriterWrites) {
  Library library;
  library.name = "wwd_reader_tt";
  library.corner = {"tt", "tt", 1.8, 25, "tt_025C_1v80"};
  library.defaultMaxTransition = 1.5e-9;
  Cell cell;
  cell.name = "test_buf_2";
  cell.area = 3.75;
  cell.footprint = "test_buf";
  Pin input;
  input.name = "A";
  input.direction = "input";
  input.riseCapacitance = 2e-15;
  input.fallCapacitance = 2.5e-15;
  input.maxTransition = 1.5e-9;
  input.power.push_back({"", "", Table({10e-12, 200e-12}, {}), std::nullopt});
  input.power[0].risePower->values = {1.25e-15, 1.5e-15};
  Pin output;
  output.name = "X";
  output.direction = "output";
  output.function = "A";
  output.maxCapacitance = 100e-15;
  output.maxTransition = 1.5e-9;
  TimingArc arc;
  arc.relatedPin = "A";
  arc.timingType = "combinational";
  arc.timingSense = "positive_unate";
  arc.cellRise = Table({10e-12, 100e-12, 1e-9}, {1e-15, 10e-15});
  arc.cellRise->values = {1e-11, 2e-11, 3e-11, 4e-11, 5.5e-11, 7.25e-11};
  output.timing.push_back(arc);
  cell.pins = {input, output};
  library.cells.push_back(cell);

  std::ostringstream out;
  writeLiberty(library, out);
  Group read = parseLiberty(out.str(), "written.lib");
  EXPECT_EQ(read.arguments[0], "wwd_reader_tt");
  const Group& readCell = read.child("cell", "test_buf_2");

  Table rise = readTable(readCell.child("pin", "X").child("timing").child("cell_rise"), 1e-9, 1e-12, 1e-9);
  ASSERT_EQ(rise.index1.size(), 3u);
  ASSERT_EQ(rise.index2.size(), 2u);
  for (std::size_t k = 0; k < 3; ++k) EXPECT_DOUBLE_EQ(rise.index1[k], arc.cellRise->index1[k]);
  for (std::size_t k = 0; k < 2; ++k) EXPECT_DOUBLE_EQ(rise.index2[k], arc.cellRise->index2[k]);
  for (std::size_t k = 0; k < 6; ++k) EXPECT_DOUBLE_EQ(rise.values[k], arc.cellRise->values[k]) << k;

  // energy unit of pF times V squared
  Table power = readTable(readCell.child("pin", "A").child("internal_power").child("rise_power"), 1e-9, 1e-12, 1e-12);
  EXPECT_TRUE(power.oneDimensional());
  ASSERT_EQ(power.values.size(), 2u);
  EXPECT_DOUBLE_EQ(power.index1[1], 200e-12);
  EXPECT_DOUBLE_EQ(power.values[0], 1.25e-15);
  EXPECT_DOUBLE_EQ(power.values[1], 1.5e-15);
}

// SYNTAX ERRORS

TEST(LibertyReaderSyntax, ExtraClosingBrace) {
  std::string message = parseError(smallText + "}\n");
  EXPECT_TRUE(contains(message, "t.lib line 32, '}' without a matching '{'")) << message;

  // a pin closed twice ends the cell early, and the library's brace is then the extra one
  message = parseError(smallWith("    }\n    pin (Y) {\n", "    }}\n    pin (Y) {\n"));
  EXPECT_TRUE(contains(message, "t.lib line 31, '}' without a matching '{'")) << message;
}

TEST(LibertyReaderSyntax, EndOfFileInsideGroup) {
  std::string text = smallText.substr(0, smallText.size() - 2);  // no final brace
  std::string message = parseError(text);
  EXPECT_TRUE(contains(message, "t.lib line 30, end of the file inside group library (\"demo\") opened at line 3"))
      << message;

  message = parseError("library (x) {\n  cell (y) {\n    area : 1;\n");
  EXPECT_TRUE(contains(message, "t.lib line 3, end of the file inside group cell (\"y\") opened at line 2")) << message;

  message = parseError("library (x) {\n  cell (y,\n");
  EXPECT_TRUE(contains(message, "t.lib line 2, end of the file inside the arguments of cell from line 2")) << message;
  message = parseError("library (x) {\n  cell (\n");
  EXPECT_TRUE(contains(message, "t.lib line 2, end of the file inside the arguments of cell")) << message;
  message = parseError("library (x) {\n  cell (y\n\n");
  EXPECT_TRUE(contains(message, "t.lib line 3, end of the file inside the arguments of cell")) << message;
}

TEST(LibertyReaderSyntax, MissingSemicolon) {
  std::string message = parseError(smallWith("    area : 3.75;\n", "    area : 3.75\n"));
  EXPECT_TRUE(contains(message, "t.lib line 8, missing ';' after attribute area, found 'pin'")) << message;

  message = parseError(smallWith("      direction : \"input\";\n", "      direction : \"input\"\n"));
  EXPECT_TRUE(contains(message, "t.lib line 10, missing ';' after attribute direction")) << message;

  // before a closing brace
  message = parseError(smallWith("        related_pin : \"A\";\n        rise_power",
                                 "        related_pin : \"A\" }\n        rise_power"));
  EXPECT_TRUE(contains(message, "t.lib line 17, missing ';' after attribute related_pin, found '}'")) << message;

  message = parseError(smallWith("  capacitive_load_unit (1, \"pf\");\n", "  capacitive_load_unit (1, \"pf\")\n"));
  EXPECT_TRUE(contains(message, "t.lib line 6, missing ';' or '{' after capacitive_load_unit")) << message;

  // the closing parenthesis of values is on the continued line
  message = parseError(smallWith("\"4, 5, 6.5\");\n", "\"4, 5, 6.5\")\n"));
  EXPECT_TRUE(contains(message, "t.lib line 26, missing ';' or '{' after values")) << message;
}

TEST(LibertyReaderSyntax, UnterminatedString) {
  std::string message = parseError(smallWith("      function : \"!A\";\n", "      function : \"!A;\n"));
  EXPECT_TRUE(contains(message, "t.lib line 15, string is not closed before the end of the line")) << message;

  message = parseError("library (x) {\n  a : 1;\n  b : \"open");
  EXPECT_TRUE(contains(message, "t.lib line 3, string is not closed before the end of the file")) << message;

  // a continuation inside the string moves to the next line, which has no quote either
  message = parseError("library (x) {\n  a : \"one \\\ntwo;\n}\n");
  EXPECT_TRUE(contains(message, "t.lib line 2, string is not closed before the end of the line")) << message;
}

TEST(LibertyReaderSyntax, UnterminatedComment) {
  std::string message = parseError(smallWith("    area : 3.75;\n", "    area : 3.75; /* area\n"));
  EXPECT_TRUE(contains(message, "t.lib line 8, comment is not closed before the end of the file")) << message;

  message = parseError("/* header *\n/");
  EXPECT_TRUE(contains(message, "t.lib line 1, comment is not closed")) << message;

  // a close without an open
  message = parseError(smallWith("    area : 3.75;\n", "    area : 3.75*/;\n"));
  EXPECT_TRUE(contains(message, "t.lib line 8, '*/' outside a comment")) << message;
}

TEST(LibertyReaderSyntax, Garbage) {
  std::string message = parseError(smallWith("    area : 3.75;\n", "    area 3.75;\n"));
  EXPECT_TRUE(contains(message, "t.lib line 8, expected ':' or '(' after area, found '3.75'")) << message;

  message = parseError(smallWith("    area : 3.75;\n", "    @@ : 3.75;\n"));
  EXPECT_TRUE(contains(message, "t.lib line 8, expected an attribute or group name, found '@@'")) << message;

  message = parseError(smallWith("    area : 3.75;\n", "    3.75 : area;\n"));
  EXPECT_TRUE(contains(message, "t.lib line 8, expected an attribute or group name, found '3.75'")) << message;

  message = parseError(smallWith("    area : 3.75;\n", "    area : 3.75;;\n"));
  EXPECT_TRUE(contains(message, "t.lib line 8, expected an attribute or group name, found ';'")) << message;

  message = parseError(smallWith("    area : 3.75;\n", "    area : ;\n"));
  EXPECT_TRUE(contains(message, "t.lib line 8, attribute area has no value, found ';'")) << message;

  message = parseError(smallWith("    area : 3.75;\n", "    area : 3.75 4;\n"));
  EXPECT_TRUE(contains(message, "t.lib line 8, missing ';' after attribute area, found '4'")) << message;

  message = parseError(smallWith("    area : 3.75;\n", "    area : 3\x01.75;\n"));
  EXPECT_TRUE(contains(message, "t.lib line 8, unexpected character 0x01")) << message;

  message = parseError(smallWith("    area : 3.75;\n", "    area : 3.75; \\ x\n"));
  EXPECT_TRUE(contains(message, "t.lib line 8, backslash that does not end the line")) << message;

  message = parseError(smallWith("(1, \"pf\")", "(1,, \"pf\")"));
  EXPECT_TRUE(contains(message, "t.lib line 6, expected an argument of capacitive_load_unit, found ','")) << message;

  message = parseError(smallWith("(1, \"pf\")", "(1, \"pf\",)"));
  EXPECT_TRUE(contains(message, "t.lib line 6, expected an argument of capacitive_load_unit, found ')'")) << message;

  message = parseError(smallWith("(1, \"pf\")", "(1 \"pf\")"));
  EXPECT_TRUE(contains(message, "t.lib line 6, expected ',' or ')' in the arguments of capacitive_load_unit")) << message;

  message = parseError(smallWith("    pin (Y) {\n", "    pin (Y) : {\n"));
  EXPECT_TRUE(contains(message, "t.lib line 13, missing ';' or '{' after pin (...), found ':'")) << message;
}

TEST(LibertyReaderSyntax, TopLevel) {
  EXPECT_TRUE(contains(parseError(""), "t.lib line 1, no library group"));
  EXPECT_TRUE(contains(parseError("\n/* only a comment */\n"), "t.lib line 2, no library group"));

  std::string message = parseError("\ndelay_model : table_lookup;\nlibrary (x) {\n}\n");
  EXPECT_TRUE(contains(message, "t.lib line 2, the file must begin with a group")) << message;

  message = parseError("library (x) {\n}\nlibrary (y) {\n}\n");
  EXPECT_TRUE(contains(message, "t.lib line 3, a second library group, the first opened at line 1")) << message;

  message = parseError("library (x) {\n}\n;");
  EXPECT_TRUE(contains(message, "t.lib line 3, ';' after the end of group library")) << message;
}

TEST(LibertyReaderSyntax, NestingLimit) {
  auto nested = [](int depth) {
    std::string text;
    for (int level = 0; level < depth; ++level) text += "g" + std::to_string(level) + " () {\n";
    text += "a : 1;\n";
    for (int level = 0; level < depth; ++level) text += "}\n";
    return text;
  };
  Group deepest = parseLiberty(nested(32), "t.lib");
  const Group* group = &deepest;
  for (int level = 1; level < 32; ++level) group = &group->child("g" + std::to_string(level));
  EXPECT_EQ(group->line, 32);
  EXPECT_EQ(group->attribute("a"), "1");

  std::string message = parseError(nested(33));
  EXPECT_TRUE(contains(message, "t.lib line 33, group g32 is nested deeper than 32")) << message;
}

// TABLE ERRORS

TEST(LibertyReaderTable, ValueCountMismatch) {
  const std::string twoByThree =
      "fall_power (p) {\n"
      "  index_1 (\"1, 2\");\n"
      "  index_2 (\"1, 2, 3\");\n"
      "  values (\"1, 2, 3\", \"4, 5, 6\");\n"
      "}\n";
  EXPECT_EQ(tableOf(twoByThree).values.size(), 6u);

  auto with = [&](const std::string& values) {
    std::string text = twoByThree;
    std::size_t at = text.find("\"1, 2, 3\", \"4, 5, 6\"");
    return text.replace(at, 20, values);
  };
  std::string message = tableError(with("\"1, 2, 3\", \"4, 5, 6, 7\""));
  EXPECT_TRUE(contains(message, "t.lib line 1, fall_power (\"p\") values row 2 has 4 entries for 3")) << message;
  message = tableError(with("\"1, 2\", \"4, 5, 6\""));
  EXPECT_TRUE(contains(message, "t.lib line 1, fall_power (\"p\") values row 1 has 2 entries for 3")) << message;
  message = tableError(with("\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\""));
  EXPECT_TRUE(contains(message, "t.lib line 1, fall_power (\"p\") has 3 rows of values for 2")) << message;
  message = tableError(with("\"1, 2, 3\""));
  EXPECT_TRUE(contains(message, "has 1 rows of values for 2")) << message;

  // all six numbers in one row are refused, because the row shape is part of the table
  message = tableError(with("\"1, 2, 3, 4, 5, 6\""));
  EXPECT_TRUE(contains(message, "has 1 rows of values for 2")) << message;

  const std::string oneAxis = "rise_power (p) {\n  index_1 (\"1, 2, 3\");\n  values (\"1, 2, 3\");\n}\n";
  EXPECT_EQ(tableOf(oneAxis).values.size(), 3u);
  message = tableError("rise_power (p) {\n  index_1 (\"1, 2, 3\");\n  values (\"1, 2\");\n}\n");
  EXPECT_TRUE(contains(message, "values row 1 has 2 entries for 3")) << message;
  message = tableError("rise_power (p) {\n  index_1 (\"1, 2, 3\");\n  values (\"1, 2, 3, 4\");\n}\n");
  EXPECT_TRUE(contains(message, "values row 1 has 4 entries for 3")) << message;
  message = tableError("rise_power (p) {\n  index_1 (\"1, 2, 3\");\n  values (\"1\", \"2\", \"3\");\n}\n");
  EXPECT_TRUE(contains(message, "has 3 rows of values for 1")) << message;
}

TEST(LibertyReaderTable, NotANumber) {
  auto oneAxis = [](const std::string& values) {
    return "\n\nrise_power (p) {\n  index_1 (\"1, 2, 3\");\n  values (\"" + values + "\");\n}\n";
  };
  for (const char* bad : {"1, x, 3", "1, 2.0e, 3", "1, 2, 3q", "1, , 3", "1, 2, 3,", ", 1, 2", "1 2, 3, 4",
                                 "1, nan, 3", "1, inf, 3", "1, 1e999, 3"}) {
    std::string message = tableError(oneAxis(bad));
    EXPECT_TRUE(contains(message, "t.lib line 3, rise_power (\"p\") values row 1 has")) << bad << ": " << message;
  }
  EXPECT_TRUE(contains(tableError(oneAxis("1, x, 3")), "has 'x', which is not a number"));
  EXPECT_TRUE(contains(tableError(oneAxis("1, , 3")), "has an empty entry"));

  // negative values and exponents are numbers
  Table table = tableOf(oneAxis(" -1.5e-1,\t0 , 2E2 "));
  EXPECT_DOUBLE_EQ(table.values[0], -0.15 * energyScale);
  EXPECT_DOUBLE_EQ(table.values[1], 0.0);
  EXPECT_DOUBLE_EQ(table.values[2], 200 * energyScale);

  std::string message = tableError("cell_rise (d) {\n  index_1 (\"1, two\");\n  values (\"1, 2\");\n}\n");
  EXPECT_TRUE(contains(message, "t.lib line 1, cell_rise (\"d\") index_1 has 'two', which is not a number")) << message;
}

TEST(LibertyReaderTable, IndexMustRise) {
  auto table = [](const std::string& first, const std::string& second) {
    return "cell_rise (d) {\n  index_1 (\"" + first + "\");\n  index_2 (\"" + second +
           "\");\n  values (\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\");\n}\n";
  };
  EXPECT_EQ(tableOf(table("1, 2, 3", "0.1, 0.2, 0.3")).values.size(), 9u);

  EXPECT_TRUE(contains(tableError(table("2, 1, 3", "0.1, 0.2, 0.3")),
                       "t.lib line 1, cell_rise (\"d\") index_1 does not rise at entry 2"));
  EXPECT_TRUE(contains(tableError(table("1, 3, 2", "0.1, 0.2, 0.3")), "index_1 does not rise at entry 3"));
  EXPECT_TRUE(contains(tableError(table("1, 2, 2", "0.1, 0.2, 0.3")), "index_1 does not rise at entry 3"));
  EXPECT_TRUE(contains(tableError(table("1, 2, 3", "0.2, 0.1, 0.3")), "index_2 does not rise at entry 2"));
  EXPECT_TRUE(contains(tableError(table("1, 2, 3", "0.1, 0.3, 0.2")), "index_2 does not rise at entry 3"));
  EXPECT_TRUE(contains(tableError(table("1, 2, 3", "0.1, 0.1, 0.3")), "index_2 does not rise at entry 2"));
}

TEST(LibertyReaderTable, RequiredAttributes) {
  std::string message = tableError("cell_rise (d) {\n  values (\"1, 2\");\n}\n");
  EXPECT_TRUE(contains(message, "t.lib line 1, cell_rise (\"d\") has no index_1")) << message;

  message = tableError("cell_rise (d) {\n  index_1 (\"1, 2\");\n}\n");
  EXPECT_TRUE(contains(message, "has no values")) << message;

  message = tableError("rise_power (scalar) {\n  values (\"0.5\");\n}\n");
  EXPECT_TRUE(contains(message, "has no index_1")) << message;

  message = tableError("cell_rise (d) {\n  index_1 (\"1, 2\");\n  index_1 (\"1, 2\");\n  values (\"1, 2\");\n}\n");
  EXPECT_TRUE(contains(message, "t.lib line 3, cell_rise (\"d\") gives index_1 a second time, first at line 2")) << message;

  message = tableError("cell_rise (d) {\n  index_1 ();\n  values (\"1, 2\");\n}\n");
  EXPECT_TRUE(contains(message, "has an empty index_1")) << message;

  message = tableError("cell_rise (d) {\n  index_1 (\"1, 2\");\n  values ();\n}\n");
  EXPECT_TRUE(contains(message, "has an empty values")) << message;

  message = tableError(
      "cell_rise (d) {\n  index_1 (\"1, 2\");\n  index_2 (\"1\");\n  index_3 (\"1\");\n  values (\"1\", \"2\");\n}\n");
  EXPECT_TRUE(contains(message, "has index_3")) << message;

  // values written as a simple attribute are not a table
  message = tableError("cell_rise (d) {\n  index_1 (\"1, 2\");\n  values : \"1, 2\";\n}\n");
  EXPECT_TRUE(contains(message, "has no values")) << message;
}

TEST(LibertyReaderTable, ScalesMustBePositive) {
  Group group = parseLiberty("cell_rise (d) {\n  index_1 (\"1, 2\");\n  values (\"1, 2\");\n}\n", "t.lib");
  EXPECT_NO_THROW(readTable(group, 1, 1, 1));
  for (double bad : {0.0, -1e-9, double(NAN)}) {
    EXPECT_TRUE(contains(messageOf([&] { readTable(group, bad, 1, 1); }), "scale that is not positive")) << bad;
    EXPECT_TRUE(contains(messageOf([&] { readTable(group, 1, bad, 1); }), "scale that is not positive")) << bad;
    EXPECT_TRUE(contains(messageOf([&] { readTable(group, 1, 1, bad); }), "scale that is not positive")) << bad;
  }
}

// COMMITTED LIBRARIES

namespace {

// Every cell and table group of a committed library is read, and the tables
// are counted against a plain text scan of the same file.
void readCommitted(const std::string& path, const std::string& name) {
  std::string text = readText(path);
  ASSERT_FALSE(text.empty()) << path;
  Group library = readLiberty(path);
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.arguments, std::vector<std::string>{name});

  std::vector<std::string> scannedCells;
  std::regex cellLine(R"re(\n    cell \("([^"]+)"\) \{)re");
  for (auto it = std::sregex_iterator(text.begin(), text.end(), cellLine); it != std::sregex_iterator(); ++it)
    scannedCells.push_back((*it)[1]);
  std::vector<std::string> cells;
  for (const Group* cell : library.children("cell")) cells.push_back(cell->arguments.at(0));
  EXPECT_EQ(cells, scannedCells);
  std::set<std::string> names(cells.begin(), cells.end());
  EXPECT_TRUE(names.count("sky130_fd_sc_hd__clkbuf_8"));
  EXPECT_TRUE(names.count("sky130_fd_sc_hd__dfrtp_4"));

  Header header = readHeader(path);
  double energy = header.capacitanceScale * unitScale(header.voltageUnit, "V") * unitScale(header.voltageUnit, "V");
  const std::set<std::string> delayTables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  const std::set<std::string> constraintTables = {"rise_constraint", "fall_constraint"};
  const std::set<std::string> powerTables = {"rise_power", "fall_power"};
  std::size_t tables = 0;
  for (const Group* cell : library.children("cell"))
    for (const Group* pin : cell->children("pin")) {
      for (const Group* timing : pin->children("timing")) {
        EXPECT_FALSE(timing->attribute("related_pin").empty());
        for (const Group& table : timing->groups) {
          bool constraint = constraintTables.count(table.type) > 0;
          ASSERT_TRUE(delayTables.count(table.type) || constraint) << table.type << " at line " << table.line;
          Table read = readTable(table, header.timeScale, constraint ? header.timeScale : header.capacitanceScale,
                                 header.timeScale);
          EXPECT_EQ(read.values.size(), read.index1.size() * read.columns()) << "line " << table.line;
          ++tables;
        }
      }
      for (const Group* power : pin->children("internal_power"))
        for (const Group& table : power->groups) {
          ASSERT_TRUE(powerTables.count(table.type)) << table.type << " at line " << table.line;
          Table read = readTable(table, header.timeScale, header.capacitanceScale, energy);
          EXPECT_EQ(read.values.size(), read.index1.size() * read.columns()) << "line " << table.line;
          ++tables;
        }
    }

  std::regex tableLine(R"(\n +(cell_rise|cell_fall|rise_transition|fall_transition|)"
                       R"(rise_constraint|fall_constraint|rise_power|fall_power) \()");
  auto scanned = std::distance(std::sregex_iterator(text.begin(), text.end(), tableLine), std::sregex_iterator());
  EXPECT_GT(tables, 0u);
  EXPECT_EQ(tables, std::size_t(scanned));
}

}  // namespace

TEST(LibertyReaderCommitted, ReadsTheTtLibrary) {
  readCommitted(std::string(WWD_SOURCE_DIR) + "/lib/tt/wuwiredelay_tt.lib", "wuwiredelay_tt");
}

TEST(LibertyReaderCommitted, ReadsTheSampleLibrary) {
  readCommitted(std::string(WWD_SOURCE_DIR) + "/lib/sample/wuwiredelay_sample_tt.lib", "wuwiredelay_sample_tt");
}
