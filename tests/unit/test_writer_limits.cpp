#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

#include "liberty/header.hpp"
#include "liberty/kit.hpp"
#include "liberty/writer.hpp"
#include "support.hpp"

using namespace wwd::liberty;
namespace fs = std::filesystem;

namespace {

Library bufferLibrary(const std::string& timeUnit, double timeScale) {
  Library library;
  library.name = "wwd_limits_tt";
  library.header.timeUnit = timeUnit;
  library.header.timeScale = timeScale;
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
  input.fallCapacitance = 2e-15;
  input.maxTransition = 1.2e-9;

  Pin output;
  output.name = "X";
  output.direction = "output";
  output.function = "A";
  output.maxCapacitance = 100e-15;
  output.maxTransition = 1.4e-9;
  TimingArc arc;
  arc.relatedPin = "A";
  arc.timingType = "combinational";
  arc.timingSense = "positive_unate";
  arc.cellRise = Table({10e-12, 100e-12}, {1e-15, 10e-15});
  arc.cellRise->values = {1e-11, 2e-11, 3e-11, 4e-11};
  output.timing.push_back(arc);

  cell.pins = {input, output};
  library.cells.push_back(cell);
  return library;
}

Library bufferLibrary() { return bufferLibrary("1ns", 1e-9); }

std::string written(const Library& library) {
  std::ostringstream out;
  writeLiberty(library, out);
  return out.str();
}

// one pin group as written, up to its closing brace at the pin's indent, empty when absent
std::string pinGroup(const std::string& text, const std::string& pin) {
  std::size_t start = text.find("\n        pin (\"" + pin + "\") {\n");
  if (start == std::string::npos) return "";
  std::size_t end = text.find("\n        }\n", start + 1);
  return end == std::string::npos ? "" : text.substr(start, end - start);
}

// cell_footprint of a cell, read from the whole file text without the streaming reader
std::string footprintByText(const std::string& path, const std::string& cell) {
  std::ifstream in(path);
  std::stringstream buffer;
  buffer << in.rdbuf();
  std::string text = buffer.str();
  std::size_t start = text.find("cell (\"" + cell + "\")");
  if (start == std::string::npos) return "";
  std::size_t next = text.find("\n    cell (", start + 1);
  std::string body = text.substr(start, next == std::string::npos ? std::string::npos : next - start);
  std::smatch match;
  if (!std::regex_search(body, match, std::regex("cell_footprint\\s*:\\s*\"([^\"]*)\"\\s*;"))) return "";
  return match[1];
}

// library with cells ab, a, b and c, in that order; c has a footprint only inside a pin group
const std::string cellsText =
    "library (\"small\") {\n"
    "  /* cell_footprint : \"in a comment\"; */\n"
    "  default_operating_conditions : \"small_typical\";\n"
    "  operating_conditions (\"small_typical\") {\n"
    "    voltage : 1.8;\n"
    "  }\n"
    "  cell (\"ab\") {\n"
    "    area : 1;\n"
    "    cell_footprint : \"fab\";\n"
    "  }\n"
    "  cell (\"a\")\n"
    "  {\n"
    "    pin (\"A\") {\n"
    "      direction : \"input\";\n"
    "    }\n"
    "    cell_footprint : \"fa\";\n"
    "  }\n"
    "  cell (b) {\n"
    "    /* cell_footprint : \"wrong\"; */\n"
    "    cell_footprint : fb;\n"
    "  }\n"
    "  cell (\"c\") {\n"
    "    pin (\"A\") {\n"
    "      cell_footprint : \"nested\";\n"
    "    }\n"
    "  }\n"
    "}\n";

// the cells text with one line replaced
std::string cellsWith(const std::string& line, const std::string& replacement) {
  std::string text = cellsText;
  std::size_t at = text.find(line);
  if (at == std::string::npos) throw std::logic_error("no line " + line);
  return text.replace(at, line.size(), replacement);
}

}  // namespace

// WRITER LIMITS

TEST(LibertyLimits, MaxTransitionInLibraryUnits) {
  std::string text = written(bufferLibrary());
  EXPECT_TRUE(contains(text, "\n    default_max_transition : 1.5;\n")) << text;
  std::string input = pinGroup(text, "A");
  std::string output = pinGroup(text, "X");
  EXPECT_TRUE(contains(input, "max_transition : 1.2;")) << input;
  EXPECT_TRUE(contains(output, "max_transition : 1.4;")) << output;

  // 10 ps time unit
  text = written(bufferLibrary("10ps", 1e-11));
  EXPECT_TRUE(contains(text, "\n    default_max_transition : 150;\n")) << text;
  EXPECT_TRUE(contains(pinGroup(text, "A"), "max_transition : 120;")) << text;
  EXPECT_TRUE(contains(pinGroup(text, "X"), "max_transition : 140;")) << text;
}

TEST(LibertyLimits, InputMaxTransitionMissingOrZeroFails) {
  Library library = bufferLibrary();
  library.cells[0].pins[0].maxTransition = 0;
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "test_buf_2 pin A has no max_transition"));

  library.cells[0].pins[0].maxTransition = -1e-15;
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "pin A has no max_transition"));

  library.cells[0].pins[0].maxTransition = NAN;
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "pin A has no max_transition"));

  // just above zero is written
  library.cells[0].pins[0].maxTransition = 1e-15;
  EXPECT_TRUE(contains(pinGroup(written(library), "A"), "max_transition : 1e-06;"));

  library = bufferLibrary();
  library.cells[0].pins[1].maxTransition = 0;
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "test_buf_2 pin X has no max_transition"));

  library = bufferLibrary();
  library.cells[0].pins[1].maxCapacitance = 0;
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "test_buf_2 pin X has no max_capacitance"));
}

TEST(LibertyLimits, DefaultMaxTransitionMissingOrZeroFails) {
  Library library = bufferLibrary();
  library.defaultMaxTransition = 0;
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "wwd_limits_tt has no default_max_transition"));

  library.defaultMaxTransition = -1e-15;
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "no default_max_transition"));

  library.defaultMaxTransition = NAN;
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "no default_max_transition"));

  library.defaultMaxTransition = INFINITY;
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "default_max_transition is not a finite number"));

  library.defaultMaxTransition = 1e-15;
  EXPECT_TRUE(contains(written(library), "\n    default_max_transition : 1e-06;\n"));
}

TEST(LibertyLimits, OperatingConditionsNamedFromCorner) {
  std::string text = written(bufferLibrary());
  EXPECT_TRUE(contains(text, "\n    operating_conditions (\"tt_025C_1v80\") {\n")) << text;
  EXPECT_TRUE(contains(text, "\n    default_operating_conditions : \"tt_025C_1v80\";\n")) << text;
  EXPECT_FALSE(contains(text, "\"tt\"")) << text;

  Library library = bufferLibrary();
  library.corner.conditions = "ss_100C_1v60";
  text = written(library);
  EXPECT_TRUE(contains(text, "operating_conditions (\"ss_100C_1v60\")"));
  EXPECT_TRUE(contains(text, "default_operating_conditions : \"ss_100C_1v60\";"));

  library.corner.conditions = "";
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "corner tt has no operating_conditions name"));

  library.corner.conditions = "tt\"x";
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "operating_conditions holds a quote"));
}

TEST(LibertyLimits, FootprintRequired) {
  std::string text = written(bufferLibrary());
  EXPECT_TRUE(contains(text, "        area : 3.75;\n        cell_footprint : \"test_buf\";\n")) << text;

  Library library = bufferLibrary();
  library.cells[0].footprint = "";
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "cell test_buf_2 has no cell_footprint"));

  TempFolder folder;
  std::string path = (folder.path() / "no_footprint.lib").string();
  EXPECT_THROW(writeLiberty(library, path), std::runtime_error);
  EXPECT_TRUE(fs::is_empty(folder.path()));
}

// KIT FOOTPRINTS

TEST(KitFootprint, BothCellsOnTheKit) {
  Kit kit = openKit("sky130hd");
  for (const KitCorner& corner : kit.corners)
    for (const std::string cell : {"sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__dfrtp_4"}) {
      std::string footprint = kitFootprint(corner.kitLiberty, cell);
      EXPECT_EQ(footprint, footprintByText(corner.kitLiberty, cell)) << corner.name << " " << cell;
      // the kit names a footprint after the cell without its drive strength
      EXPECT_EQ(footprint, cell.substr(0, cell.rfind('_'))) << corner.name << " " << cell;
    }
}

TEST(KitFootprint, MissingCellFails) {
  std::string kitLiberty = openKit("sky130hd").corner("tt").kitLiberty;
  std::string message = messageOf([&] { kitFootprint(kitLiberty, "sky130_fd_sc_hd__nocell_1"); });
  EXPECT_TRUE(contains(message, "no cell group sky130_fd_sc_hd__nocell_1")) << message;
  EXPECT_TRUE(contains(message, kitLiberty)) << message;

  // a footprint name is not a cell name
  EXPECT_TRUE(contains(messageOf([&] { kitFootprint(kitLiberty, "sky130_fd_sc_hd__clkbuf"); }), "no cell group"));
  EXPECT_TRUE(contains(messageOf([&] { kitFootprint(kitLiberty, ""); }), "no cell name"));
  EXPECT_TRUE(contains(messageOf([] { kitFootprint("/nonexistent/kit.lib", "a"); }), "/nonexistent/kit.lib"));
}

TEST(KitFootprint, SmallLibertyCellsInBothOrders) {
  TempFolder folder;
  std::string path = folder.file("cells.lib", cellsText);
  EXPECT_EQ(kitFootprint(path, "ab"), "fab");
  EXPECT_EQ(kitFootprint(path, "a"), "fa");
  EXPECT_EQ(kitFootprint(path, "b"), "fb");

  std::string nested = messageOf([&] { kitFootprint(path, "c"); });
  EXPECT_TRUE(contains(nested, path + " line 22, missing cell attribute cell_footprint")) << nested;
}

TEST(KitFootprint, GarbledSmallLibertyFails) {
  TempFolder folder;
  std::string colon = folder.file("colon.lib", cellsWith("cell_footprint : \"fa\";", "cell_footprint \"fa\";"));
  std::string message = messageOf([&] { kitFootprint(colon, "a"); });
  EXPECT_TRUE(contains(message, colon + " line 16, expected ':' or '(' after cell_footprint")) << message;

  std::string empty = folder.file("empty.lib", cellsWith("cell_footprint : \"fa\";", "cell_footprint : \"\";"));
  EXPECT_TRUE(contains(messageOf([&] { kitFootprint(empty, "a"); }), " line 16, cannot parse cell_footprint"));

  std::string twice = folder.file("twice.lib", cellsWith("cell_footprint : fb;", "cell_footprint : fb;\n    cell_footprint : fb;"));
  EXPECT_TRUE(contains(messageOf([&] { kitFootprint(twice, "b"); }),
                       twice + " line 21, cell (\"b\") gives attribute cell_footprint a second time, first at line 20"));

  std::string truncated = folder.file("truncated.lib", cellsText.substr(0, cellsText.find("    cell_footprint : \"fa\"")));
  EXPECT_EQ(kitFootprint(truncated, "ab"), "fab");
  message = messageOf([&] { kitFootprint(truncated, "a"); });
  EXPECT_TRUE(contains(message, "end of the file inside group cell (\"a\") opened at line 11")) << message;

  std::string unbalanced = folder.file("unbalanced.lib", "library (x) {\n}\n}\n  cell (a) {\n  }\n");
  EXPECT_TRUE(contains(messageOf([&] { kitFootprint(unbalanced, "a"); }), unbalanced + " line 3, '}' without a matching '{'"));

  std::string bare = folder.file("bare.lib", "cell (a) {\n  cell_footprint : fa;\n}\n");
  EXPECT_TRUE(contains(messageOf([&] { kitFootprint(bare, "a"); }), "no library group"));

  std::string binary = folder.file("binary.lib", std::string("\x7f" "ELF\x02\x01\x01\0\0\0", 10));
  EXPECT_TRUE(contains(messageOf([&] { kitFootprint(binary, "a"); }), binary + " line 1, unexpected character 0x7f"));
}

// KIT OPERATING CONDITIONS

TEST(KitConditions, CornersNamedAsKitLibertyFiles) {
  Kit kit = openKit("sky130hd");
  ASSERT_EQ(kit.corners.size(), 3u);
  for (const char* name : {"tt", "ss", "ff"}) {
    const KitCorner& corner = kit.corner(name);
    // sky130_fd_sc_hd__tt_025C_1v80.lib holds tt_025C_1v80
    std::string stem = fs::path(corner.kitLiberty).stem().string();
    std::size_t separator = stem.find("__");
    ASSERT_NE(separator, std::string::npos) << stem;
    EXPECT_EQ(corner.conditions, stem.substr(separator + 2)) << name;
    EXPECT_EQ(corner.conditions.rfind(std::string(name) + "_", 0), 0u) << corner.conditions;
  }
  EXPECT_NE(kit.corner("tt").conditions, kit.corner("ss").conditions);
  EXPECT_NE(kit.corner("ss").conditions, kit.corner("ff").conditions);
}

TEST(KitConditions, ReadFromTheKitFilesAtRunTime) {
  PdkRootGuard guard;
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root);
  Kit installed = openKit("sky130hd");

  // a kit tree of links to the installed one, with small Liberty files of our own
  TempFolder folder;
  fs::path top = fs::canonical(root);
  fs::path realLibrary = fs::canonical(fs::path(installed.corners[0].kitLiberty).parent_path());
  fs::path fakeLibrary = folder.path() / realLibrary.lexically_relative(top);
  ASSERT_EQ(fakeLibrary.string().find(".."), std::string::npos) << fakeLibrary;
  for (fs::path realFolder = realLibrary, fakeFolder = fakeLibrary; realFolder != top;
       realFolder = realFolder.parent_path(), fakeFolder = fakeFolder.parent_path()) {
    ASSERT_NE(realFolder, realFolder.parent_path());
    fs::create_directories(fakeFolder);
    for (const auto& entry : fs::directory_iterator(realFolder.parent_path()))
      if (entry.path().filename() != realFolder.filename())
        fs::create_symlink(entry.path(), fakeFolder.parent_path() / entry.path().filename());
  }
  auto header = [](const std::string& conditions) {
    return "library (\"kit\") {\n  default_operating_conditions : \"" + conditions + "\";\n}\n";
  };
  for (const KitCorner& corner : installed.corners)
    folder.file((fakeLibrary / fs::path(corner.kitLiberty).filename()).string(), header("own_" + corner.name));
  setenv("PDK_ROOT", folder.path().c_str(), 1);

  Kit kit = openKit("sky130hd");
  EXPECT_EQ(kit.corner("tt").conditions, "own_tt");
  EXPECT_EQ(kit.corner("ss").conditions, "own_ss");
  EXPECT_EQ(kit.corner("ff").conditions, "own_ff");

  // a kit Liberty without the attribute, or with it inside a cell only
  std::string ss = (fakeLibrary / fs::path(installed.corner("ss").kitLiberty).filename()).string();
  folder.file(ss, "library (\"kit\") {\n  nom_voltage : 1.6;\n}\n");
  std::string message = messageOf([] { openKit("sky130hd"); });
  EXPECT_TRUE(contains(message, ss + " line 1, missing library attribute default_operating_conditions")) << message;

  folder.file(ss, "library (\"kit\") {\n  cell (\"a\") {\n    default_operating_conditions : \"x\";\n  }\n}\n");
  EXPECT_TRUE(contains(messageOf([] { openKit("sky130hd"); }), "missing library attribute default_operating_conditions"));

  folder.file(ss, "library (\"kit\") {\n  default_operating_conditions \"ss\";\n}\n");
  EXPECT_TRUE(contains(messageOf([] { openKit("sky130hd"); }), ss + " line 2, expected ':' or '(' after default_operating_conditions"));
}

TEST(KitConditions, LibraryAttributeOfSmallLiberty) {
  TempFolder folder;
  std::string path = folder.file("cells.lib", cellsText);
  EXPECT_EQ(libraryAttribute(path, "default_operating_conditions"), "small_typical");
  // cell_footprint in the comment is not an attribute, and the cells' own are past the first cell
  EXPECT_TRUE(contains(messageOf([&] { libraryAttribute(path, "cell_footprint"); }), "missing library attribute cell_footprint"));

  std::string twice = folder.file("twice.lib", cellsWith("  default_operating_conditions : \"small_typical\";\n",
                                                          "  default_operating_conditions : x;\n"
                                                          "  default_operating_conditions : y;\n"));
  EXPECT_TRUE(contains(messageOf([&] { libraryAttribute(twice, "default_operating_conditions"); }),
                       twice + " line 4, library (\"small\") gives attribute default_operating_conditions a second time, first at line 3"));
  EXPECT_TRUE(contains(messageOf([] { libraryAttribute("/nonexistent/kit.lib", "x"); }), "/nonexistent/kit.lib"));
}

// TIMING CHECKS

namespace {

Library withChecks() {
  Library library = bufferLibrary();
  Pin& input = library.cells[0].pins[0];
  ConstraintArc setup;
  setup.relatedPin = "A";
  setup.timingType = "setup_rising";
  setup.riseConstraint = Table({10e-12, 500e-12}, {20e-12, 1500e-12});
  setup.riseConstraint->values = {0.1e-9, 0.2e-9, -0.03e-9, 0.4e-9};
  ConstraintArc width;
  width.relatedPin = "A";
  width.timingType = "min_pulse_width";
  width.fallConstraint = Table({10e-12, 500e-12}, {});
  width.fallConstraint->values = {0.21e-9, 0.84e-9};
  input.constraints = {setup, width};
  return library;
}

}  // namespace

// both indexes of a setup table are transitions, so the second is in ns, not pF
TEST(LibertyChecks, BothIndexesInTimeUnits) {
  std::string text = written(withChecks());
  EXPECT_TRUE(contains(text, "lu_table_template (\"constraint_2x2\") {\n"
                             "        variable_1 : \"related_pin_transition\";\n"
                             "        variable_2 : \"constrained_pin_transition\";\n"
                             "        index_1(\"0.01, 0.5\");\n"
                             "        index_2(\"0.02, 1.5\");\n")) << text;
  EXPECT_TRUE(contains(text, "timing_type : \"setup_rising\";\n"
                             "                rise_constraint (\"constraint_2x2\") {\n"
                             "                    index_1(\"0.01, 0.5\");\n"
                             "                    index_2(\"0.02, 1.5\");\n"
                             "                    values(\"0.1, 0.2\", \\\n"
                             "                        \"-0.03, 0.4\");")) << text;
  EXPECT_TRUE(contains(text, "timing_type : \"min_pulse_width\";\n"
                             "                fall_constraint (\"constraint_2\") {\n"
                             "                    index_1(\"0.01, 0.5\");\n"
                             "                    values(\"0.21, 0.84\");")) << text;
}

TEST(LibertyChecks, WrongFormsFail) {
  Library library = withChecks();
  library.cells[0].pins[0].constraints[0].riseConstraint = Table({10e-12, 500e-12}, {});
  library.cells[0].pins[0].constraints[0].riseConstraint->values = {1e-10, 2e-10};
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "has a 1-D table"));

  library = withChecks();
  library.cells[0].pins[0].constraints[1].fallConstraint = Table({10e-12, 500e-12}, {20e-12, 1500e-12});
  library.cells[0].pins[0].constraints[1].fallConstraint->values = {1e-10, 2e-10, 3e-10, 4e-10};
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "has a 2-D table"));

  library = withChecks();
  library.cells[0].pins[0].constraints[0].timingType = "setup_sideways";
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "not supported"));

  library = withChecks();
  library.cells[0].pins[0].constraints[0].relatedPin = "CLK";
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "unknown related pin"));

  library = withChecks();
  library.cells[0].pins[0].constraints[0].riseConstraint.reset();
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "has no tables"));

  library = withChecks();
  library.cells[0].pins[1].constraints = library.cells[0].pins[0].constraints;
  EXPECT_TRUE(contains(messageOf([&] { written(library); }), "output with timing checks"));
}
