#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "charz/report.hpp"
#include "support.hpp"
#include "util/reporter.hpp"

namespace {

namespace fs = std::filesystem;
using namespace wwd::charz;

const std::string kKeyA = "3f9a1c0b7e2d4f6a8b0c1d2e3f4a5b6c7d8e9f0a1b2c3d4e5f60718293a4b5c6";
const std::string kKeyB = "00112233445566778899aabbccddeeff00112233445566778899aabbccddeeff";


Report sampleReport() {
  Report report;
  report.library = "wuwiredelay_tt";
  report.corner = "tt";
  report.cells = {"sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__dfrtp_4"};
  report.command = "wuwiredelay charz --corner tt --cells all";
  report.commit = "4d2c9e1 with local changes";
  report.libertySha256 = kKeyB;
  report.runs = 412;
  report.cpuSeconds = 1234.5;
  report.wallSeconds = 98.7;

  TableResult pass;
  pass.cell = "sky130_fd_sc_hd__clkbuf_8";
  pass.arc = "A_X";
  pass.table = "cell_rise";
  pass.slews = 8;
  pass.loads = 9;
  pass.slewInsertions = 1;
  pass.loadInsertions = 2;
  pass.unseenPoints = 56;
  pass.worstError = 1.234e-12;
  pass.worstRatio = 0.8123;
  pass.worstSlew = 0.3162e-9;
  pass.worstLoad = 0.1265e-12;
  pass.medianError = 0.457e-12;
  pass.medianPercent = 0.83;
  pass.passed = true;

  // just past the bound, so the written ratio must round up to stay a miss
  TableResult miss;
  miss.cell = "sky130_fd_sc_hd__dfrtp_4";
  miss.arc = "CLK_Q";
  miss.table = "fall_transition";
  miss.slews = 7;
  miss.loads = 7;
  miss.slewInsertions = 0;
  miss.loadInsertions = 0;
  miss.unseenPoints = 36;
  miss.worstError = 3.002e-12;
  miss.worstRatio = 1.00004;
  miss.worstSlew = 1.225e-9;
  miss.worstLoad = 0.3536e-12;
  miss.medianError = 0.912e-12;
  miss.medianPercent = 1.27;
  miss.passed = false;
  report.tables = {pass, miss};

  report.insertions = {{"sky130_fd_sc_hd__clkbuf_8", "A_X", 1, "slew", 0.31622776601683794e-9},
                       {"sky130_fd_sc_hd__dfrtp_4", "CLK_Q", 2, "load", 1.2345678901234567e-13}};
  ConstraintRecord setup{"sky130_fd_sc_hd__dfrtp_4", "D_setup_rise", "D", "CLK", "setup_rising",
                         "rise_constraint",          "push-out",     14};
  setup.related = 5;
  setup.constrained = 4;
  setup.relatedInsertions = 2;
  setup.constrainedInsertions = 1;
  setup.unseenPoints = 50;
  setup.worstError = 3.125e-12;
  setup.worstRatio = 0.7412;
  setup.worstRelated = 0.43e-9;
  setup.worstConstrained = 0.035e-9;
  setup.medianError = 0.812e-12;
  setup.medianPercent = 1.13;
  setup.passed = true;
  // a pulse width just past its bound
  ConstraintRecord pulse{"sky130_fd_sc_hd__dfrtp_4", "CLK_pulse_low",    "CLK", "CLK", "min_pulse_width",
                         "fall_constraint",          "change-then-hold", 14};
  pulse.related = 4;
  pulse.relatedInsertions = 1;
  pulse.floorPoints = 2;
  pulse.unseenPoints = 7;
  pulse.worstError = 30.5e-12;
  pulse.worstRatio = 1.00004;
  pulse.worstRelated = 1.1e-9;
  pulse.worstConstrained = 1.1e-9;
  pulse.medianError = 4.5e-12;
  pulse.medianPercent = 0.9;
  pulse.passed = false;
  report.constraints = {setup, pulse};
  report.decks = {{"sky130_fd_sc_hd__clkbuf_8_A_X_000", kKeyA}, {"sky130_fd_sc_hd__dfrtp_4_CLK_Q_001", kKeyB}};
  return report;
}

class CharzReport : public ::testing::Test {
 protected:
  void SetUp() override {
    folder = fs::temp_directory_path() / ("wwd_report." + std::to_string(getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    std::string path = (folder / "good.report").string();
    writeReport(sampleReport(), path);
    std::ifstream in(path);
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    ASSERT_FALSE(lines.empty()) << path;
  }
  void TearDown() override { fs::remove_all(folder); }

  // index of the first line that starts with prefix
  std::size_t lineOf(const std::string& prefix) const {
    for (std::size_t i = 0; i < lines.size(); ++i)
      if (lines[i].rfind(prefix, 0) == 0) return i;
    throw std::logic_error("written report has no line " + prefix);
  }

  std::string writeLines(const std::vector<std::string>& text, const std::string& name) const {
    std::string path = (folder / (name + ".report")).string();
    std::ofstream out(path);
    for (const std::string& line : text) out << line << "\n";
    out.close();
    if (!out) throw std::runtime_error("cannot write " + path);
    return path;
  }

  // the report must be refused with message id and the file and line of the bad line, index from 0
  void expectRefusedAt(const std::vector<std::string>& text, std::size_t index, const std::string& name,
                       int id) const {
    std::string path = writeLines(text, name);
    try {
      readReport(path);
      ADD_FAILURE() << name << ": accepted";
    } catch (const wwd::report::Error& error) {
      EXPECT_EQ(error.id(), id) << name << ": " << error.what();
      EXPECT_EQ(error.file(), path) << name << ": " << error.what();
      EXPECT_EQ(error.line(), int(index + 1)) << name << ": " << error.what();
    }
  }

  // text with two columns of a kind swapped, in its column line and in every row of that kind
  static std::vector<std::string> swapped(std::vector<std::string> text, const std::string& kind,
                                          const std::string& first, const std::string& second) {
    for (std::string& line : text) {
      if (line.rfind("# " + kind + " ", 0) != 0) continue;
      std::vector<std::string> names = wordsOf(line);
      auto a = std::find(names.begin(), names.end(), first);
      auto b = std::find(names.begin(), names.end(), second);
      if (a == names.end() || b == names.end()) throw std::logic_error(line + " lacks " + first + " or " + second);
      std::size_t firstField = std::size_t(a - names.begin()) - 1;
      std::size_t secondField = std::size_t(b - names.begin()) - 1;
      std::iter_swap(a, b);
      line = joined(names);
      for (std::string& row : text) {
        if (row.rfind(kind + " ", 0) != 0) continue;
        std::vector<std::string> fields = wordsOf(row);
        std::swap(fields.at(firstField), fields.at(secondField));
        row = joined(fields);
      }
      return text;
    }
    throw std::logic_error("no column line of " + kind);
  }

  // text with the first occurrence of from in line index replaced by to
  std::vector<std::string> edited(std::size_t index, const std::string& from, const std::string& to) const {
    std::vector<std::string> text = lines;
    std::size_t at = text.at(index).find(from);
    if (at == std::string::npos) throw std::logic_error(text[index] + " lacks " + from);
    text[index].replace(at, from.size(), to);
    return text;
  }

  static std::vector<std::string> wordsOf(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> fields;
    for (std::string word; in >> word;) fields.push_back(word);
    return fields;
  }

  static std::string joined(const std::vector<std::string>& fields) {
    std::string line;
    for (const std::string& field : fields) line += (line.empty() ? "" : " ") + field;
    return line;
  }

  fs::path folder;
  std::vector<std::string> lines;
};

// ROUND TRIP

TEST_F(CharzReport, RoundTripKeepsEveryField) {
  Report written = sampleReport();
  Report read = readReport((folder / "good.report").string());

  EXPECT_EQ(read.library, written.library);
  EXPECT_EQ(read.corner, written.corner);
  EXPECT_EQ(read.cells, written.cells);
  EXPECT_EQ(read.command, written.command);
  EXPECT_EQ(read.commit, written.commit);
  EXPECT_EQ(read.libertySha256, written.libertySha256);
  EXPECT_EQ(read.runs, written.runs);
  EXPECT_NEAR(read.cpuSeconds, written.cpuSeconds, 0.05);
  EXPECT_NEAR(read.wallSeconds, written.wallSeconds, 0.05);

  ASSERT_EQ(read.tables.size(), 2u);
  for (std::size_t t = 0; t < 2; ++t) {
    const TableResult& in = written.tables[t];
    const TableResult& out = read.tables[t];
    SCOPED_TRACE(in.cell + " " + in.arc + " " + in.table);
    EXPECT_EQ(out.cell, in.cell);
    EXPECT_EQ(out.arc, in.arc);
    EXPECT_EQ(out.table, in.table);
    EXPECT_EQ(out.slews, in.slews);
    EXPECT_EQ(out.loads, in.loads);
    EXPECT_EQ(out.slewInsertions, in.slewInsertions);
    EXPECT_EQ(out.loadInsertions, in.loadInsertions);
    EXPECT_EQ(out.unseenPoints, in.unseenPoints);
    // %.3f ps, %.4f, %.4g ns, %.4g pF, %.3f ps, %.2f
    EXPECT_NEAR(out.worstError, in.worstError, 0.0005e-12);
    EXPECT_DOUBLE_EQ(out.worstRatio, writtenRatio(in.worstRatio));
    EXPECT_NEAR(out.worstSlew, in.worstSlew, 5e-5 * in.worstSlew);
    EXPECT_NEAR(out.worstLoad, in.worstLoad, 5e-5 * in.worstLoad);
    EXPECT_NEAR(out.medianError, in.medianError, 0.0005e-12);
    EXPECT_NEAR(out.medianPercent, in.medianPercent, 0.005);
    EXPECT_EQ(out.passed, in.passed);
  }
  EXPECT_TRUE(read.tables[0].passed);
  EXPECT_FALSE(read.tables[1].passed);
  EXPECT_GT(read.tables[1].worstRatio, 1.0);
  EXPECT_DOUBLE_EQ(read.tables[1].worstRatio, 1.0001);

  ASSERT_EQ(read.insertions.size(), 2u);
  for (std::size_t k = 0; k < 2; ++k) {
    EXPECT_EQ(read.insertions[k].cell, written.insertions[k].cell);
    EXPECT_EQ(read.insertions[k].arc, written.insertions[k].arc);
    EXPECT_EQ(read.insertions[k].round, written.insertions[k].round);
    EXPECT_EQ(read.insertions[k].axis, written.insertions[k].axis);
    EXPECT_EQ(read.insertions[k].value, written.insertions[k].value);
  }

  ASSERT_EQ(read.constraints.size(), 2u);
  for (std::size_t k = 0; k < 2; ++k) {
    const ConstraintRecord& in = written.constraints[k];
    const ConstraintRecord& out = read.constraints[k];
    EXPECT_EQ(out.cell, in.cell);
    EXPECT_EQ(out.name, in.name);
    EXPECT_EQ(out.pin, in.pin);
    EXPECT_EQ(out.relatedPin, in.relatedPin);
    EXPECT_EQ(out.timingType, in.timingType);
    EXPECT_EQ(out.table, in.table);
    EXPECT_EQ(out.rule, in.rule);
    EXPECT_EQ(out.steps, in.steps);
    EXPECT_EQ(std::tie(out.related, out.constrained, out.relatedInsertions, out.constrainedInsertions, out.floorPoints,
                       out.unseenPoints, out.passed),
              std::tie(in.related, in.constrained, in.relatedInsertions, in.constrainedInsertions, in.floorPoints,
                       in.unseenPoints, in.passed));
    EXPECT_NEAR(out.worstError, in.worstError, 1e-16);
    EXPECT_EQ(out.worstRatio, writtenRatio(in.worstRatio));
    EXPECT_NEAR(out.worstRelated, in.worstRelated, 1e-13);
    EXPECT_NEAR(out.worstConstrained, in.worstConstrained, 1e-13);
    EXPECT_NEAR(out.medianError, in.medianError, 1e-16);
    EXPECT_NEAR(out.medianPercent, in.medianPercent, 1e-9);
  }

  ASSERT_EQ(read.decks.size(), 2u);
  for (std::size_t k = 0; k < 2; ++k) {
    EXPECT_EQ(read.decks[k].name, written.decks[k].name);
    EXPECT_EQ(read.decks[k].key, written.decks[k].key);
  }
}

void expectSameReport(const Report& a, const Report& b) {
  EXPECT_EQ(a.library, b.library);
  EXPECT_EQ(a.corner, b.corner);
  EXPECT_EQ(a.cells, b.cells);
  EXPECT_EQ(a.command, b.command);
  EXPECT_EQ(a.commit, b.commit);
  EXPECT_EQ(a.libertySha256, b.libertySha256);
  EXPECT_EQ(a.runs, b.runs);
  EXPECT_EQ(a.cpuSeconds, b.cpuSeconds);
  EXPECT_EQ(a.wallSeconds, b.wallSeconds);
  ASSERT_EQ(a.tables.size(), b.tables.size());
  for (std::size_t k = 0; k < a.tables.size(); ++k) {
    const TableResult& x = a.tables[k];
    const TableResult& y = b.tables[k];
    EXPECT_EQ(std::tie(x.cell, x.arc, x.table, x.slews, x.loads, x.slewInsertions, x.loadInsertions, x.unseenPoints),
              std::tie(y.cell, y.arc, y.table, y.slews, y.loads, y.slewInsertions, y.loadInsertions, y.unseenPoints));
    EXPECT_EQ(std::tie(x.worstError, x.worstRatio, x.worstSlew, x.worstLoad, x.medianError, x.medianPercent, x.passed),
              std::tie(y.worstError, y.worstRatio, y.worstSlew, y.worstLoad, y.medianError, y.medianPercent, y.passed));
  }
  ASSERT_EQ(a.insertions.size(), b.insertions.size());
  for (std::size_t k = 0; k < a.insertions.size(); ++k) {
    const InsertionRecord& x = a.insertions[k];
    const InsertionRecord& y = b.insertions[k];
    EXPECT_EQ(std::tie(x.cell, x.arc, x.round, x.axis, x.value), std::tie(y.cell, y.arc, y.round, y.axis, y.value));
  }
  ASSERT_EQ(a.constraints.size(), b.constraints.size());
  for (std::size_t k = 0; k < a.constraints.size(); ++k) {
    const ConstraintRecord& x = a.constraints[k];
    const ConstraintRecord& y = b.constraints[k];
    EXPECT_EQ(std::tie(x.cell, x.name, x.pin, x.relatedPin, x.timingType, x.table, x.rule, x.steps, x.related,
                       x.constrained, x.relatedInsertions, x.constrainedInsertions, x.floorPoints, x.unseenPoints),
              std::tie(y.cell, y.name, y.pin, y.relatedPin, y.timingType, y.table, y.rule, y.steps, y.related,
                       y.constrained, y.relatedInsertions, y.constrainedInsertions, y.floorPoints, y.unseenPoints));
    EXPECT_EQ(std::tie(x.worstError, x.worstRatio, x.worstRelated, x.worstConstrained, x.medianError, x.medianPercent,
                       x.passed),
              std::tie(y.worstError, y.worstRatio, y.worstRelated, y.worstConstrained, y.medianError, y.medianPercent,
                       y.passed));
  }
  ASSERT_EQ(a.decks.size(), b.decks.size());
  for (std::size_t k = 0; k < a.decks.size(); ++k)
    EXPECT_EQ(std::tie(a.decks[k].name, a.decks[k].key), std::tie(b.decks[k].name, b.decks[k].key));
}

// SCHEMA

TEST_F(CharzReport, CommittedReportWritesBackByteForByte) {
  std::string committed = std::string(WWD_SOURCE_DIR) + "/lib/tt/report.txt";
  std::ifstream in(committed, std::ios::binary);
  ASSERT_TRUE(in) << committed;
  std::ostringstream text;
  text << in.rdbuf();
  Report report = readReport(committed);
  ASSERT_FALSE(report.tables.empty());
  ASSERT_FALSE(report.insertions.empty());
  ASSERT_FALSE(report.constraints.empty());
  ASSERT_FALSE(report.decks.empty());

  std::string copy = (folder / "copy.txt").string();
  writeReport(report, copy);
  std::ifstream written(copy, std::ios::binary);
  std::ostringstream back;
  back << written.rdbuf();
  EXPECT_EQ(back.str(), text.str());
  EXPECT_EQ(reportText(report), text.str());
}

TEST_F(CharzReport, SwappedColumnsReadToTheSameReport) {
  Report plain = readReport((folder / "good.report").string());
  std::vector<std::string> text = swapped(lines, "table", "cell", "verdict");
  text = swapped(text, "table", "worst_ps", "median_pct");
  text = swapped(text, "insertion", "round", "axis");
  text = swapped(text, "constraint", "steps", "floor_points");
  text = swapped(text, "deck", "name", "cache_key");
  ASSERT_NE(text, lines);
  Report read = readReport(writeLines(text, "swapped"));
  expectSameReport(read, plain);

  // and the schema writes its own order again
  EXPECT_EQ(reportText(read), reportText(plain));
}

TEST_F(CharzReport, ColumnLineErrorsAreRefused) {
  std::size_t table = lineOf("# table ");
  expectRefusedAt(edited(table, " median_pct", ""), table, "missing_column", 1506);
  expectRefusedAt(edited(table, " median_pct", " median_percent"), table, "unknown_column", 1503);
  expectRefusedAt(edited(table, " median_pct", " median_ps"), table, "column_twice", 1504);

  std::size_t insertion = lineOf("# insertion ");
  ASSERT_TRUE(contains(lines[insertion], " axis value (s or F)")) << lines[insertion];
  expectRefusedAt(edited(insertion, " axis value (s or F)", " value axis (s or F)"), insertion, "note_moved", 1505);
  expectRefusedAt(edited(insertion, " (s or F)", ""), insertion, "note_dropped", 1505);
  std::size_t deck = lineOf("# deck ");
  expectRefusedAt(edited(deck, "# deck name", "# deck (x) name"), deck, "note_first", 1502);

  std::vector<std::string> twice = lines;
  twice.insert(twice.begin() + long(deck) + 1, lines[deck]);
  expectRefusedAt(twice, deck + 1, "column_line_twice", 1518);
}

TEST_F(CharzReport, RowBeforeItsColumnLineIsRefused) {
  std::vector<std::string> text = lines;
  std::size_t header = lineOf("# insertion ");
  text.erase(text.begin() + long(header));
  ASSERT_EQ(text[header].rfind("insertion ", 0), 0u) << text[header];
  expectRefusedAt(text, header, "no_column_line", 1519);

  // the column line after its rows is too late
  text.insert(text.begin() + long(header) + 2, lines[header]);
  expectRefusedAt(text, header, "column_line_late", 1519);
}

TEST_F(CharzReport, InsertionAxisOutsideItsWordsIsRefused) {
  std::size_t index = lineOf("insertion ");
  expectRefusedAt(edited(index, " slew ", " index "), index, "unknown_axis", 1508);
}

TEST_F(CharzReport, GarbledConstraintLinesAreRefused) {
  std::size_t index = lineOf("constraint ");
  auto replaced = [&](const std::string& from, const std::string& to) {
    std::vector<std::string> text = lines;
    std::size_t at = text[index].find(from);
    EXPECT_NE(at, std::string::npos) << text[index];
    text[index].replace(at, from.size(), to);
    return text;
  };
  expectRefusedAt(replaced(" push-out ", " final-value "), index, "unknown_rule", 1508);
  expectRefusedAt(replaced(" rise_constraint ", " cell_rise "), index, "not_a_constraint_table", 1508);
  expectRefusedAt(replaced(" 14 5 4 2 1 0 ", " 14 5 4 2 1 "), index, "a_field_short", 1507);
  expectRefusedAt(replaced(" 14 5 4 2 1 0 ", " 14 5 4 2 1 21 "), index, "more_floors_than_points", 1515);
  expectRefusedAt(replaced(" 14 5 4 2 1 0 ", " 14 1 4 2 1 0 "), index, "one_related_slew", 1515);
  expectRefusedAt(replaced(" 14 5 4 2 1 0 ", " 1x 5 4 2 1 0 "), index, "garbled_steps", 1501);
  expectRefusedAt(replaced(" pass", " miss"), index, "verdict_against_its_ratio", 1530);
  expectRefusedAt(replaced(" 0.7412 ", " 0.7x12 "), index, "garbled_ratio", 1500);
  std::vector<std::string> twice = lines;
  twice.insert(twice.begin() + long(index) + 1, lines[index]);
  expectRefusedAt(twice, index + 1, "constraint_twice", 1516);

  // a pulse width has no constrained index
  std::size_t pulse = lineOf("constraint sky130_fd_sc_hd__dfrtp_4 CLK_pulse_low ");
  std::vector<std::string> text = lines;
  std::size_t at = text[pulse].find(" 14 4 0 1 0 2 ");
  ASSERT_NE(at, std::string::npos) << text[pulse];
  text[pulse].replace(at, 14, " 14 4 3 1 0 2 ");
  expectRefusedAt(text, pulse, "pulse_with_a_constrained_index", 1515);
  text = lines;
  text[pulse].replace(at, 14, " 14 4 0 1 0 2 ");
  std::size_t unseen = text[pulse].find(" 2 7 ");
  ASSERT_NE(unseen, std::string::npos) << text[pulse];
  text[pulse].replace(unseen, 5, " 2 0 ");
  expectRefusedAt(text, pulse, "no_unseen_points", 1531);
}

TEST_F(CharzReport, WrittenRatioStaysOnItsSideOfOne) {
  EXPECT_GT(writtenRatio(1.00001), 1.0);
  EXPECT_LE(writtenRatio(0.99999), 1.0);
  EXPECT_EQ(writtenRatio(1.0), 1.0);
  EXPECT_GT(writtenRatio(1.00004), 1.0);
}

// REFUSED LINES

TEST_F(CharzReport, GarbledNumberInTableIsRefused) {
  std::vector<std::string> text = lines;
  std::size_t index = lineOf("table ");
  std::size_t at = text[index].find(" 1.234 ");
  ASSERT_NE(at, std::string::npos) << text[index];
  text[index].replace(at, 7, " 1.2x4 ");
  expectRefusedAt(text, index, "garbled_number", 1500);
}

TEST_F(CharzReport, TableLineWithFifteenFieldsIsRefused) {
  std::vector<std::string> text = lines;
  std::size_t index = lineOf("table ");
  text[index] = text[index].substr(0, text[index].rfind(' '));
  expectRefusedAt(text, index, "fifteen_fields", 1507);
}

TEST_F(CharzReport, VerdictThatDisagreesWithRatioIsRefused) {
  // the 1.0001 miss relabelled a pass, and the 0.8123 pass relabelled a miss
  std::vector<std::string> text = lines;
  std::size_t index = lineOf("table sky130_fd_sc_hd__dfrtp_4");
  ASSERT_EQ(text[index].substr(text[index].size() - 4), "miss") << text[index];
  ASSERT_TRUE(contains(text[index], " 1.0001 ")) << text[index];
  text[index].replace(text[index].size() - 4, 4, "pass");
  expectRefusedAt(text, index, "miss_as_pass", 1511);

  text = lines;
  index = lineOf("table sky130_fd_sc_hd__clkbuf_8");
  ASSERT_EQ(text[index].substr(text[index].size() - 4), "pass") << text[index];
  text[index].replace(text[index].size() - 4, 4, "miss");
  expectRefusedAt(text, index, "pass_as_miss", 1511);
}

TEST_F(CharzReport, UnknownKeywordIsRefused) {
  std::vector<std::string> text = lines;
  std::size_t index = lineOf("runs ") + 1;
  text.insert(text.begin() + long(index), "slews 7");
  expectRefusedAt(text, index, "unknown_keyword", 1526);
}

TEST_F(CharzReport, DeckKeyThatIsNotSha256IsRefused) {
  std::size_t index = lineOf("deck ");
  std::string line = lines[index];
  std::string head = line.substr(0, line.size() - 64);
  ASSERT_EQ(line.substr(line.size() - 64), kKeyA) << line;

  std::vector<std::string> text = lines;
  text[index] = head + "3F9A" + kKeyA.substr(4);
  expectRefusedAt(text, index, "upper_case_key", 1509);

  text[index] = head + kKeyA.substr(1);
  expectRefusedAt(text, index, "short_key", 1509);

  text[index] = head + kKeyA + "0";
  expectRefusedAt(text, index, "long_key", 1509);

  text[index] = head + "g" + kKeyA.substr(1);
  expectRefusedAt(text, index, "non_hex_key", 1509);
}

TEST_F(CharzReport, TableListedTwiceIsRefused) {
  std::vector<std::string> text = lines;
  std::size_t first = lineOf("table ");
  text.insert(text.begin() + long(first) + 2, lines[first]);
  expectRefusedAt(text, first + 2, "table_twice", 1513);
}

TEST_F(CharzReport, DeckListedTwiceIsRefused) {
  std::vector<std::string> text = lines;
  std::size_t first = lineOf("deck ");
  text.push_back(lines[first]);
  expectRefusedAt(text, text.size() - 1, "deck_twice", 1517);
}

// MISSING PARTS
// These errors concern the whole file, so the message names the file and what it lacks.

TEST_F(CharzReport, MissingLibertyShaLineIsRefused) {
  std::vector<std::string> text = lines;
  text.erase(text.begin() + long(lineOf("liberty_sha256 ")));
  std::string path = writeLines(text, "no_sha");
  std::string message = messageOf([&] { readReport(path); });
  EXPECT_TRUE(contains(message, path)) << message;
  EXPECT_TRUE(contains(message, "liberty_sha256")) << message;
}

TEST_F(CharzReport, ReportWithoutTablesIsRefused) {
  std::vector<std::string> text;
  for (const std::string& line : lines)
    if (line.rfind("table ", 0) != 0) text.push_back(line);
  ASSERT_EQ(text.size(), lines.size() - 2);
  std::string path = writeLines(text, "no_tables");
  std::string message = messageOf([&] { readReport(path); });
  EXPECT_TRUE(contains(message, path)) << message;
  EXPECT_TRUE(contains(message, "no tables")) << message;
}

TEST_F(CharzReport, MissingFileIsRefused) {
  std::string path = (folder / "nokit.report").string();
  std::string message = messageOf([&] { readReport(path); });
  EXPECT_TRUE(contains(message, path)) << message;
}

}  // namespace
