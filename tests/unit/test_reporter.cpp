#include <gtest/gtest.h>

#include <filesystem>
#include <string>
#include <vector>

#include "support.hpp"
#include "util/files.hpp"
#include "util/reporter.hpp"

using namespace wwd;

TEST(Reporter, ErrorCarriesIdAndText) {
  try {
    report::error(1234, "cannot read {} after {} tries", "a.lib", 3);
    FAIL() << "no error";
  } catch (const report::Error& error) {
    EXPECT_EQ(error.id(), 1234);
    EXPECT_EQ(error.text(), "cannot read a.lib after 3 tries");
    EXPECT_EQ(std::string(error.what()), "[ERROR WWD-1234] cannot read a.lib after 3 tries");
    EXPECT_TRUE(error.file().empty());
  }
}

TEST(Reporter, FileErrorNamesFileAndLine) {
  try {
    report::fileError(1700, "kit.lib", 42, "missing library attribute {}", "time_unit");
    FAIL() << "no error";
  } catch (const report::Error& error) {
    EXPECT_EQ(error.id(), 1700);
    EXPECT_EQ(error.file(), "kit.lib");
    EXPECT_EQ(error.line(), 42);
    EXPECT_EQ(std::string(error.what()), "[ERROR WWD-1700] kit.lib line 42, missing library attribute time_unit");
  }
}

TEST(Reporter, ErrorIsARuntimeError) {
  EXPECT_EQ(messageOf([] { report::error(1001, "plain"); }), "[ERROR WWD-1001] plain");
}

TEST(Reporter, WarningGoesToTheSink) {
  std::vector<std::string> lines;
  report::setWarningSink([&lines](const std::string& line) { lines.push_back(line); });
  report::warn(2100, "{} of {} cores", 12, 8);
  report::setWarningSink(nullptr);
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_EQ(lines[0], "[WARNING WWD-2100] 12 of 8 cores");
}

TEST(Reporter, MarksAndArgumentsMustAgree) {
  EXPECT_THROW(report::format(1000, "{} and {}", 1), std::logic_error);
  EXPECT_THROW(report::format(1000, "{}", 1, 2), std::logic_error);
  EXPECT_EQ(report::format(1000, "no marks"), "no marks");
}

TEST(AtomicWrite, WritesWholeFileAndMakesFolders) {
  TempFolder folder;
  std::string path = (folder.path() / "a" / "b" / "out.txt").string();
  util::writeFileAtomically(path, "first\n");
  util::writeFileAtomically(path, "second\n");
  EXPECT_EQ(util::readFile(path), "second\n");
  int others = 0;
  for (const auto& entry : std::filesystem::directory_iterator(folder.path() / "a" / "b"))
    others += entry.path().filename() != "out.txt";
  EXPECT_EQ(others, 0);
}

TEST(AtomicWrite, UnwritableFolderFails) {
  TempFolder folder;
  std::string blocker = folder.file("blocker", "a file, not a folder");
  try {
    util::writeFileAtomically(blocker + "/out.txt", "text");
    FAIL() << "no error";
  } catch (const report::Error& error) {
    EXPECT_EQ(error.id(), 1000);
  }
}

TEST(AtomicWrite, MissingFileIsAnError) {
  TempFolder folder;
  try {
    util::readFile((folder.path() / "none.lib").string(), "Liberty file");
    FAIL() << "no error";
  } catch (const report::Error& error) {
    EXPECT_EQ(error.id(), 1003);
    EXPECT_TRUE(contains(error.what(), "cannot read Liberty file"));
  }
}
