#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>
#include <string>

#include "check/library.hpp"
#include "util/reporter.hpp"

namespace fs = std::filesystem;
using wwd::check::checkLibrary;
using wwd::check::CheckResult;
using wwd::check::LibraryFiles;

namespace {

std::string readFile(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void writeFile(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream(path, std::ios::binary) << text;
}

std::string replaceOnce(const std::string& text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("no '" + from + "' to replace");
  return text.substr(0, at) + to + text.substr(at + from.size());
}

bool mentions(const CheckResult& result, const std::string& part) {
  for (const std::string& line : result.lines)
    if (line.find(part) != std::string::npos) return true;
  return false;
}

// The committed tt library, its report and the sample, copied to a scratch
// folder so that each test can damage one of them.
class CommittedLibrary : public ::testing::Test {
 protected:
  void SetUp() override {
    source = WWD_SOURCE_DIR;
    dir = fs::temp_directory_path() / ("wwd_library_" + std::to_string(::getpid()));
    fs::remove_all(dir);
    fs::create_directories(dir / "build");
    fs::copy_file(source / "lib/tt/wuwiredelay_tt.lib", dir / "wuwiredelay_tt.lib");
    fs::copy_file(source / "lib/tt/report.txt", dir / "report.txt");
    fs::copy_file(source / "lib/sample/wuwiredelay_sample_tt.lib", dir / "sample.lib");
    fs::copy_file(source / "signoff/pending", dir / "pending");
    fs::copy(source / "decks/charz", dir / "decks");
    fs::copy(source / "build/extracted", dir / "build/extracted");

    files = {(dir / "wuwiredelay_tt.lib").string(), (dir / "report.txt").string(), (dir / "pending").string(),
             (dir / "sample.lib").string()};
    // the scratch folder stands in for the checkout, so the decks name their
    // netlists and models at the same places below it
    options.netlistDir = (dir / "build/extracted").string();
    options.modelDir = (dir / "build/models").string();
    options.deckDir = (dir / "decks").string();
    options.runner.workDir = dir / "build/runs";
    options.runner.cacheDir = dir / "build/cache";
    options.runner.rootDir = dir;
  }
  void TearDown() override { fs::remove_all(dir); }

  CheckResult check() { return checkLibrary(files, options); }

  fs::path source;
  fs::path dir;
  LibraryFiles files;
  wwd::charz::CharzOptions options;
};

}  // namespace

TEST_F(CommittedLibrary, PassesAsCommitted) {
  CheckResult result = check();
  std::string lines;
  for (const std::string& line : result.lines) lines += line + "\n";
  EXPECT_TRUE(result.passed) << lines;
  EXPECT_TRUE(mentions(result, "decks filled again with their recorded keys")) << lines;
  EXPECT_FALSE(fs::exists(dir / "build/runs")) << "the check must not simulate";
}

TEST_F(CommittedLibrary, StaleHashFails) {
  std::string library = readFile(files.liberty);
  writeFile(files.liberty, replaceOnce(library, "cell_rise", "cell_rise "));
  CheckResult result = check();
  EXPECT_FALSE(result.passed);
  EXPECT_TRUE(mentions(result, "FAIL SHA-256 of"));
}

TEST_F(CommittedLibrary, TableWithoutVerdictFails) {
  std::string report = readFile(files.report);
  std::smatch line;
  ASSERT_TRUE(std::regex_search(report, line, std::regex("table [^\n]* cell_rise [^\n]*\n")));
  writeFile(files.report, replaceOnce(report, line.str(), ""));
  CheckResult result = check();
  EXPECT_FALSE(result.passed);
  EXPECT_TRUE(mentions(result, "written but not judged"));
}

TEST_F(CommittedLibrary, VerdictPastItsBoundFails) {
  std::string report = readFile(files.report);
  std::smatch line;
  ASSERT_TRUE(std::regex_search(report, line, std::regex("(table [^\n]* cell_rise( [^ \n]+){6}) [0-9.]+ ([^\n]*) pass\n")));
  std::string damaged = line[1].str() + " 1.0001 " + line[3].str() + " miss\n";
  writeFile(files.report, replaceOnce(report, line.str(), damaged));
  CheckResult result = check();
  EXPECT_FALSE(result.passed);
  EXPECT_TRUE(mentions(result, "misses its bound but is written"));
}

TEST_F(CommittedLibrary, ChangedDeckTemplateFails) {
  fs::path energy = dir / "decks/energy.sp";
  writeFile(energy, replaceOnce(readFile(energy), "integ i(vvpwr) from={{start}}", "integ i(vvpwr) from={{quiet_from}}"));
  CheckResult result = check();
  EXPECT_FALSE(result.passed);
  EXPECT_TRUE(mentions(result, "now has key"));
}

TEST_F(CommittedLibrary, ChangedGminOptionFails) {
  fs::path cell = dir / "decks/cell.sp";
  writeFile(cell, replaceOnce(readFile(cell), ".option scale=1e-6", ".option scale=1e-6 gmin=1e-15"));
  CheckResult result = check();
  EXPECT_FALSE(result.passed);
  EXPECT_TRUE(mentions(result, "_leakage now has key"));
}

TEST_F(CommittedLibrary, GarbledReportLineFails) {
  std::string report = readFile(files.report);
  writeFile(files.report, replaceOnce(report, "\ntable ", "\ntable garbled\ntable "));
  EXPECT_THROW(check(), std::runtime_error);
}

TEST_F(CommittedLibrary, MissingReportFails) {
  fs::remove(files.report);
  EXPECT_THROW(check(), std::runtime_error);
}

TEST_F(CommittedLibrary, MissingLibraryFails) {
  fs::remove(files.liberty);
  try {
    check();
    FAIL() << "no error";
  } catch (const wwd::report::Error& error) {
    EXPECT_EQ(error.id(), 1003);
    EXPECT_EQ(error.text(), "cannot read Liberty file " + files.liberty);
  }
}

TEST_F(CommittedLibrary, SampleCellThatDiffersFails) {
  std::string sample = readFile(files.sample);
  writeFile(files.sample, replaceOnce(sample, "area : ", "area : 1"));
  CheckResult result = check();
  EXPECT_FALSE(result.passed);
  EXPECT_TRUE(mentions(result, "differs from its entry"));
}

TEST_F(CommittedLibrary, RecordedInsertionThatIsNotReplayedFails) {
  std::string report = readFile(files.report);
  std::smatch line;
  ASSERT_TRUE(std::regex_search(report, line, std::regex("insertion ([^ ]+) ([^ ]+) [0-9]+ ([a-z]+) ([^\n]+)\n")));
  std::string extra = "insertion " + line[1].str() + " " + line[2].str() + " 9 " + line[3].str() + " " +
                      line[4].str() + "\n";
  writeFile(files.report, report + extra);
  EXPECT_THROW(check(), std::runtime_error);
}

TEST_F(CommittedLibrary, DeckMissingFromTheReportFails) {
  std::string report = readFile(files.report);
  std::smatch line;
  ASSERT_TRUE(std::regex_search(report, line, std::regex("deck [^\n]+_leakage [0-9a-f]+\n")));
  writeFile(files.report, replaceOnce(report, line.str(), ""));
  CheckResult result = check();
  EXPECT_FALSE(result.passed);
  EXPECT_TRUE(mentions(result, "_leakage is made by the current decks but missing from the report"));
}

TEST_F(CommittedLibrary, DeckOnlyTheReportHasFails) {
  writeFile(files.report, readFile(files.report) + "deck sky130_fd_sc_hd__dfrtp_4_CLK_Q_999 " + std::string(64, 'a') + "\n");
  CheckResult result = check();
  EXPECT_FALSE(result.passed);
  EXPECT_TRUE(mentions(result, "CLK_Q_999 of the report is not made by the current decks"));
}

TEST_F(CommittedLibrary, SampleCellMissingFromTheLibraryFails) {
  std::string sample = readFile(files.sample);
  writeFile(files.sample, replaceOnce(sample, "cell (\"sky130_fd_sc_hd__clkbuf_8\")", "cell (\"sky130_fd_sc_hd__clkbuf_16\")"));
  CheckResult result = check();
  EXPECT_FALSE(result.passed);
  EXPECT_TRUE(mentions(result, "sample cell sky130_fd_sc_hd__clkbuf_16 is not in"));
}
