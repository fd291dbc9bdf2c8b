#include <gtest/gtest.h>

#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "charz/report.hpp"
#include "check/interpolation.hpp"
#include "check/library.hpp"
#include "liberty/header.hpp"
#include "liberty/kit.hpp"
#include "liberty/reader.hpp"
#include "support.hpp"
#include "util/reporter.hpp"

using namespace wwd::liberty;
using wwd::report::Error;

namespace {

// the reported error an action raises
Error raised(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    return error;
  }
  ADD_FAILURE() << "no reported error";
  return Error(0, "no error");
}

std::string readText(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

std::string unquoted(std::string value) {
  if (value.size() >= 2 && value.front() == '"' && value.back() == '"') value = value.substr(1, value.size() - 2);
  return value;
}

// two cells; a's pin holds braces in a string and a comment
const std::string smallText =
    "library (\"small\") {\n"                                            // 1
    "  time_unit : \"1ns\";\n"                                           // 2
    "  default_operating_conditions : typ;\n"                            // 3
    "  cell (\"a\") {\n"                                                 // 4
    "    cell_footprint : \"fa\";\n"                                     // 5
    "    pin (\"A\") { direction : input; when : \"}\"; } /* { */\n"     // 6
    "  }\n"                                                              // 7
    "  cell (\"b\") {\n"                                                 // 8
    "    cell_footprint : fb;\n"                                         // 9
    "  }\n"                                                              // 10
    "}\n";                                                               // 11

std::string smallWith(const std::string& line, const std::string& replacement) {
  std::string text = smallText;
  std::size_t at = text.find(line);
  if (at == std::string::npos) throw std::logic_error("no line " + line);
  return text.replace(at, line.size(), replacement);
}

}  // namespace

// HEADER MODE

TEST(LibertyReadModes, HeaderOfKitLibraryStopsAtTheFirstCell) {
  std::string path = openKit("sky130hd").corner("tt").kitLiberty;
  std::string text = readText(path);
  Group library = readLibertyHeader(path);
  EXPECT_EQ(library.type, "library");
  EXPECT_TRUE(library.children("cell").empty());
  std::size_t firstCell = text.find("\n    cell (");
  ASSERT_NE(firstCell, std::string::npos);
  EXPECT_EQ(library.end, firstCell + 5);
  EXPECT_EQ(text.compare(library.end, 6, "cell ("), 0);

  // every library attribute ahead of the first cell, as a plain scan of its lines sees them
  std::map<std::string, std::string> scanned;
  std::size_t complexLines = 0;
  std::istringstream lines(text.substr(0, firstCell));
  std::regex simple(R"(^    ([A-Za-z_]\w*)\s*:\s*(.*?)\s*;$)");
  std::regex complex(R"(^    ([A-Za-z_]\w*) ?\(.*\);$)");
  for (std::string line; std::getline(lines, line);) {
    std::smatch match;
    if (std::regex_match(line, match, simple)) scanned[match[1]] = unquoted(match[2]);
    if (std::regex_match(line, complex)) ++complexLines;
  }
  ASSERT_GT(scanned.size(), 30u);
  EXPECT_EQ(library.attributes.size(), scanned.size());
  for (const auto& [name, value] : scanned) {
    const Attribute* found = library.find(name);
    ASSERT_NE(found, nullptr) << name;
    EXPECT_EQ(found->value, value) << name;
  }
  EXPECT_EQ(library.complex.size(), complexLines);
  ASSERT_NE(library.findComplex("capacitive_load_unit"), nullptr);
  EXPECT_EQ(library.findComplex("capacitive_load_unit")->arguments, (std::vector<std::string>{"1.0000000000", "pf"}));
  EXPECT_EQ(libraryAttribute(path, "default_operating_conditions"), "tt_025C_1v80");
}

TEST(LibertyReadModes, HeaderModeLeavesGarbledCellsUnread) {
  std::string text = smallWith("    cell_footprint : fb;\n", "    @@ garbled\n");
  Group header = parseLibertyHeader(text, "g.lib");
  EXPECT_EQ(header.attribute("time_unit"), "1ns");
  EXPECT_TRUE(header.groups.empty());
  EXPECT_EQ(raised([&] { parseLiberty(text, "g.lib"); }).id(), 1613);

  // a library without cells is read to its end
  Group bare = parseLibertyHeader("library (x) {\n  a : 1;\n}\n", "bare.lib");
  EXPECT_EQ(bare.attribute("a"), "1");
  EXPECT_EQ(bare.end, 24u);
}

// ONE-CELL MODE

TEST(LibertyReadModes, OneCellOfKitLibrary) {
  std::string path = openKit("sky130hd").corner("tt").kitLiberty;
  std::string text = readText(path);
  const std::string name = "sky130_fd_sc_hd__dfrtp_4";
  Group library = readLibertyCell(path, name);
  ASSERT_EQ(library.children("cell").size(), 1u);
  const Group& cell = library.child("cell", name);
  EXPECT_EQ(cell.begin, text.find("cell (\"" + name + "\")"));
  EXPECT_EQ(text[cell.end - 1], '}');
  EXPECT_EQ(library.end, cell.end);

  std::string body = text.substr(cell.begin, cell.end - cell.begin);
  std::smatch area;
  ASSERT_TRUE(std::regex_search(body, area, std::regex(R"(\n        area : ([0-9.]+);)")));
  EXPECT_EQ(cell.attribute("area"), area[1].str());
  EXPECT_EQ(cellAttribute(path, name, "cell_footprint"), "sky130_fd_sc_hd__dfrtp");
  EXPECT_EQ(cell.children("pin").size(), 4u);

  Error missing = raised([&] { readLibertyCell(path, "sky130_fd_sc_hd__dfrtp_3"); });
  EXPECT_EQ(missing.id(), 1609);
  EXPECT_EQ(missing.file(), path);
  EXPECT_EQ(missing.line(), 1);
  EXPECT_TRUE(contains(missing.text(), "has no cell group sky130_fd_sc_hd__dfrtp_3")) << missing.what();
}

TEST(LibertyReadModes, OtherCellsArePassedOverByTheirBraces) {
  // a is passed over by its braces alone, those in its string and comment not counted
  std::string text = smallWith("    cell_footprint : \"fa\";\n", "    @@ garbled\n");
  Group library = parseLibertyCell(text, "s.lib", "b");
  ASSERT_EQ(library.groups.size(), 1u);  // no other groups in this library
  EXPECT_EQ(library.child("cell", "b").attribute("cell_footprint"), "fb");
  EXPECT_EQ(library.child("cell", "b").line, 8);
  EXPECT_EQ(library.attribute("default_operating_conditions"), "typ");
  EXPECT_EQ(raised([&] { parseLibertyCell(text, "s.lib", "a"); }).id(), 1613);

  // reading stops at the end of the cell, so a file cut after it still gives it
  std::string cut = smallText.substr(0, smallText.find("  cell (\"b\")"));
  EXPECT_EQ(parseLibertyCell(cut, "cut.lib", "a").child("cell", "a").attribute("cell_footprint"), "fa");
  EXPECT_EQ(raised([&] { parseLibertyCell("library (x) {\n}\n", "x.lib", ""); }).id(), 1634);
}

// ERRORS WITH FILE AND LINE

TEST(LibertyReaderErrors, MissingAttribute) {
  TempFolder folder;
  std::string path = folder.file("small.lib", smallText);
  Error library = raised([&] { libraryAttribute(path, "nom_voltage"); });
  EXPECT_EQ(library.id(), 1651);
  EXPECT_EQ(library.file(), path);
  EXPECT_EQ(library.line(), 1);

  Error cell = raised([&] { cellAttribute(path, "b", "area"); });
  EXPECT_EQ(cell.id(), 1651);
  EXPECT_EQ(cell.line(), 8);
  EXPECT_EQ(std::string(cell.what()), "[ERROR WWD-1651] " + path + " line 8, missing cell attribute area");
}

TEST(LibertyReaderErrors, RepeatedAttributeNamesTheFirst) {
  TempFolder folder;
  std::string path = folder.file("twice.lib", smallWith("  default_operating_conditions : typ;\n",
                                                        "  time_unit : \"1ps\";\n"));
  Error error = raised([&] { libraryAttribute(path, "time_unit"); });
  EXPECT_EQ(error.id(), 1631);
  EXPECT_EQ(error.file(), path);
  EXPECT_EQ(error.line(), 3);
  EXPECT_TRUE(contains(error.text(), "time_unit a second time, first at line 2")) << error.what();
}

TEST(LibertyReaderErrors, SecondLibraryGroup) {
  TempFolder folder;
  std::string path = folder.file("two.lib", smallText + "library (\"other\") {\n}\n");
  Error error = raised([&] { readLiberty(path); });
  EXPECT_EQ(error.id(), 1611);
  EXPECT_EQ(error.file(), path);
  EXPECT_EQ(error.line(), 12);
}

TEST(LibertyReaderErrors, UnbalancedBrace) {
  TempFolder folder;
  std::string path = folder.file("extra.lib", smallWith("    cell_footprint : fb;\n  }\n", "    cell_footprint : fb;\n  }}\n"));
  Error error = raised([&] { readLiberty(path); });
  EXPECT_EQ(error.id(), 1610);
  EXPECT_EQ(error.file(), path);
  EXPECT_EQ(error.line(), 11);
}

TEST(LibertyReaderErrors, FileEndsInsideAGroup) {
  TempFolder folder;
  std::string path = folder.file("cut.lib", smallText.substr(0, smallText.find("  }\n  cell (\"b\")")));
  Error whole = raised([&] { readLiberty(path); });
  EXPECT_EQ(whole.id(), 1623);
  EXPECT_EQ(whole.file(), path);
  EXPECT_EQ(whole.line(), 6);
  EXPECT_TRUE(contains(whole.text(), "inside group cell (\"a\") opened at line 4")) << whole.what();

  // in a cell passed over on the way to another
  Error passed = raised([&] { cellAttribute(path, "b", "cell_footprint"); });
  EXPECT_EQ(passed.id(), 1600);
  EXPECT_EQ(passed.file(), path);
  EXPECT_EQ(passed.line(), 6);
  EXPECT_TRUE(contains(passed.text(), "inside group cell (\"a\") opened at line 4")) << passed.what();

  // ahead of the first cell
  std::string header = folder.file("header.lib", "library (x) {\n  time_unit : \"1ns\";\n");
  Error early = raised([&] { libraryAttribute(header, "time_unit"); });
  EXPECT_EQ(early.id(), 1623);
  EXPECT_EQ(early.line(), 2);
}

TEST(LibertyReaderErrors, CellNotFound) {
  TempFolder folder;
  std::string path = folder.file("small.lib", smallText);
  EXPECT_EQ(cellAttribute(path, "a", "cell_footprint"), "fa");
  Error error = raised([&] { cellAttribute(path, "c", "cell_footprint"); });
  EXPECT_EQ(error.id(), 1609);
  EXPECT_EQ(error.file(), path);
  EXPECT_EQ(error.line(), 1);
}

TEST(LibertyReaderErrors, GarbledAttribute) {
  TempFolder folder;
  std::string noColon = folder.file("colon.lib", smallWith("  time_unit : \"1ns\";", "  time_unit \"1ns\";"));
  Error error = raised([&] { libraryAttribute(noColon, "time_unit"); });
  EXPECT_EQ(error.id(), 1616);
  EXPECT_EQ(error.file(), noColon);
  EXPECT_EQ(error.line(), 2);

  std::string complex = folder.file("complex.lib", smallWith("  time_unit : \"1ns\";", "  time_unit (\"1ns\");"));
  error = raised([&] { libraryAttribute(complex, "time_unit"); });
  EXPECT_EQ(error.id(), 1650);
  EXPECT_EQ(error.line(), 2);

  std::string empty = folder.file("empty.lib", smallWith("    cell_footprint : fb;", "    cell_footprint : \" \";"));
  error = raised([&] { cellAttribute(empty, "b", "cell_footprint"); });
  EXPECT_EQ(error.id(), 1652);
  EXPECT_EQ(error.line(), 9);
}

// WRITTEN LIBRARY READERS

namespace {

const std::string writtenText =
    "/* cell (\"ghost\") { } */\n"
    "library (w) {\n"
    "  cell (\"cellx\") {\n"
    "    pin (\"D\") {\n"
    "      direction : input;\n"
    "      timing () {\n"
    "        related_pin : \"CLK\";\n"
    "        timing_type : setup_rising;\n"
    "        rise_constraint (\"c\") { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\"); }\n"
    "      }\n"
    "    }\n"
    "    pin (\"X\") {\n"
    "      timing () {\n"
    "        related_pin : \"A\";\n"
    "        when : \"}\";\n"
    "        cell_rise (\"t\") { index_1 (\"1, 2\"); values (\"1, 2\"); }\n"
    "        cell_fall (\"t\") { index_1 (\"1, 2\"); values (\"1, 2\"); }\n"
    "      }\n"
    "    }\n"
    "  }\n"
    "  cell (celly) { area : 1; }\n"
    "}\n";

wwd::charz::Report writtenReport(double fallRatio) {
  wwd::charz::Report report;
  report.library = "w";
  wwd::charz::TableResult rise;
  rise.cell = "cellx";
  rise.arc = "A_X";
  rise.table = "cell_rise";
  rise.worstRatio = 0.5;
  wwd::charz::TableResult fall = rise;
  fall.table = "cell_fall";
  fall.worstRatio = fallRatio;
  report.tables = {rise, fall};
  wwd::charz::ConstraintRecord check;
  check.cell = "cellx";
  check.name = "D_setup_rise";
  check.pin = "D";
  check.relatedPin = "CLK";
  check.timingType = "setup_rising";
  check.table = "rise_constraint";
  check.rule = "push-out";
  check.worstError = 1.25e-12;
  check.worstRatio = 0.625;
  check.passed = true;
  report.constraints = {check};
  return report;
}

}  // namespace

TEST(WrittenLibraryReaders, GateFindsEveryTable) {
  TempFolder folder;
  std::string path = folder.file("w.lib", writtenText);
  std::string pending = folder.file("pending", "");
  wwd::check::CheckResult result = wwd::check::checkInterpolation(writtenReport(0.5), path, pending);
  EXPECT_TRUE(result.passed);
  ASSERT_EQ(result.lines.size(), 3u);
  EXPECT_TRUE(contains(result.lines[0], "cellx/A_X/cell_fall worst")) << result.lines[0];
  EXPECT_TRUE(contains(result.lines[1], "cellx/A_X/cell_rise worst")) << result.lines[1];
  EXPECT_EQ(result.lines[2],
            "cellx/D/CLK/setup_rising/rise_constraint (D_setup_rise) rule push-out worst 1.250 ps ratio 0.625: ok");

  // a written table just past its bound is found in the library, so the check fails
  EXPECT_FALSE(wwd::check::checkInterpolation(writtenReport(1.001), path, pending).passed);
}

TEST(WrittenLibraryReaders, GateRefusesAGarbledLibrary) {
  TempFolder folder;
  std::string pending = folder.file("pending", "");
  auto errorWith = [&](const std::string& line, const std::string& replacement) {
    std::string text = writtenText;
    text.replace(text.find(line), line.size(), replacement);
    std::string path = folder.file("w.lib", text);
    return raised([&] { wwd::check::checkInterpolation(writtenReport(0.5), path, pending); });
  };
  Error related = errorWith("        related_pin : \"A\";\n", "");
  EXPECT_EQ(related.id(), 1633);
  EXPECT_EQ(related.line(), 13);
  EXPECT_TRUE(contains(related.text(), "has no attribute related_pin")) << related.what();

  Error type = errorWith("        timing_type : setup_rising;\n", "");
  EXPECT_EQ(type.id(), 1633);
  EXPECT_EQ(type.line(), 6);

  EXPECT_EQ(errorWith("  cell (celly) { area : 1; }\n}\n", "  cell (celly) { area : 1; }\n").id(), 1623);
  Error none = errorWith(writtenText.substr(writtenText.find("  cell (\"cellx\")")), "}\n");
  EXPECT_EQ(none.id(), 1630);
  EXPECT_EQ(none.line(), 2);
}

TEST(WrittenLibraryReaders, CellsAsWritten) {
  TempFolder folder;
  std::string path = folder.file("w.lib", writtenText);
  std::map<std::string, std::string> cells = wwd::check::libertyCells(path);
  ASSERT_EQ(cells.size(), 2u);
  std::size_t first = writtenText.find("cell (\"cellx\")");
  std::size_t second = writtenText.find("  cell (celly)");
  EXPECT_EQ(cells.at("cellx"), writtenText.substr(first, second - 1 - first));
  EXPECT_EQ(cells.at("celly"), "cell (celly) { area : 1; }");

  std::string twice = folder.file("twice.lib", smallWith("  cell (\"b\")", "  cell (\"a\")"));
  Error error = raised([&] { wwd::check::libertyCells(twice); });
  EXPECT_EQ(error.id(), 1629);
  EXPECT_EQ(error.file(), twice);

  EXPECT_EQ(raised([&] { wwd::check::libertyCells(folder.file("none.lib", "library (x) {\n}\n")); }).id(), 1630);
  EXPECT_EQ(raised([&] { wwd::check::libertyCells(folder.file("cut.lib", "library (x) {\n  cell (a) {\n")); }).id(),
            1623);
}
