#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "check/interpolation.hpp"
#include "spice/cache.hpp"
#include "util/files.hpp"
#include "util/reporter.hpp"

namespace fs = std::filesystem;
using wwd::check::checkInterpolation;

namespace {

fs::path scratch() {
  fs::path dir = fs::temp_directory_path() / ("wwd_interpolation_" + std::to_string(::getpid()));
  fs::create_directories(dir);
  return dir;
}

void write(const fs::path& path, const std::string& text) { std::ofstream(path) << text; }

// The check by paths, with the SHA-256 line of a written report set to that
// of the library, as the characterisation records it.
wwd::check::CheckResult judge(const fs::path& report, const fs::path& liberty, const fs::path& pending) {
  if (fs::exists(report) && fs::exists(liberty)) {
    std::string text = wwd::util::readFile(report.string());
    std::size_t at = text.find("liberty_sha256 ");
    if (at != std::string::npos)
      text.replace(at + 15, 64, wwd::spice::sha256Hex(wwd::util::readFile(liberty.string())));
    write(report, text);
  }
  return checkInterpolation(report.string(), liberty.string(), pending.string());
}

const char* header =
    "library wuwiredelay_tt\ncorner tt\ncells cellx\ncommand make lib CORNER=tt\ncommit 0123abc\n"
    "liberty_sha256 0000000000000000000000000000000000000000000000000000000000000000\n"
    "runs 1\ncpu_s 1\nwall_s 1\n"
    "# table cell arc table slews loads slew_insertions load_insertions unseen worst_ps worst_ratio "
    "worst_slew_ns worst_load_pf median_ps median_pct verdict\n"
    "# constraint cell name pin related_pin timing_type table rule steps related constrained related_insertions "
    "constrained_insertions floor_points unseen worst_ps worst_ratio worst_related_ns worst_constrained_ns "
    "median_ps median_pct verdict\n"
    "# deck name cache_key\n"
    "deck cellx_A_X_000 1111111111111111111111111111111111111111111111111111111111111111\n";

std::string row(const std::string& table, double ratio) {
  char line[256];
  std::snprintf(line, sizeof line, "table cellx A_X %s 7 7 0 0 144 %.3f %.3f 0.1 0.01 0.5 0.4 %s\n", table.c_str(),
                ratio * 2.0, ratio, ratio <= 1.0 ? "pass" : "miss");
  return line;
}

std::string liberty(bool withFall) {
  std::string text =
      "library (wuwiredelay_tt) {\n  cell (\"cellx\") {\n    ff (\"IQ\",\"IQ_N\") { clocked_on : \"A\"; }\n"
      "    pin (\"X\") {\n      timing () {\n        related_pin : \"A\";\n"
      "        cell_rise (\"t\") { index_1 (\"1, 2\"); values (\"1, 2\"); }\n";
  if (withFall) text += "        cell_fall (\"t\") { index_1 (\"1, 2\"); values (\"1, 2\"); }\n";
  text += "      }\n    }\n  }\n}\n";
  return text;
}

std::string withoutArc() {
  return "library (wuwiredelay_tt) {\n  cell (\"cellx\") {\n    pin (\"X\") {\n      direction : output;\n"
         "    }\n  }\n}\n";
}

}  // namespace

TEST(InterpolationCheck, PassesWhenEveryWrittenTableMeetsItsBound) {
  fs::path dir = scratch();
  write(dir / "r.txt", std::string(header) + row("cell_rise", 0.999) + row("cell_fall", 0.5));
  write(dir / "x.lib", liberty(true));
  write(dir / "pending", "");
  auto result = judge(dir / "r.txt", dir / "x.lib", dir / "pending");
  EXPECT_TRUE(result.passed);
  ASSERT_EQ(result.lines.size(), 3u);
  EXPECT_EQ(result.lines[0].rfind("ok SHA-256 of ", 0), 0u) << result.lines[0];
}

TEST(InterpolationCheck, MissJustPastTheBoundMustBeLeftOutAndListed) {
  fs::path dir = scratch();
  write(dir / "r.txt", std::string(header) + row("cell_rise", 0.5) + row("cell_fall", 1.001));
  write(dir / "pending", "");
  write(dir / "x.lib", liberty(true));
  EXPECT_FALSE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);

  // the missed table alone left out: its arc is still written
  write(dir / "x.lib", liberty(false));
  write(dir / "pending", "wwd:charz:wuwiredelay_tt:cellx/A_X/cell_fall  misses by 0.2 ps\n");
  EXPECT_FALSE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);

  // the whole arc left out but not listed
  write(dir / "x.lib", withoutArc());
  write(dir / "pending", "");
  EXPECT_FALSE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);

  write(dir / "pending", "wwd:charz:wuwiredelay_tt:cellx/A_X/cell_fall  misses by 0.2 ps\n");
  EXPECT_TRUE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);
}

TEST(InterpolationCheck, PassingTableMissingFromTheLibraryFails) {
  fs::path dir = scratch();
  write(dir / "r.txt", std::string(header) + row("cell_rise", 0.5) + row("cell_fall", 0.5));
  write(dir / "x.lib", liberty(false));
  write(dir / "pending", "");
  EXPECT_FALSE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);
}

TEST(InterpolationCheck, WrittenTableWithoutJudgementFails) {
  fs::path dir = scratch();
  write(dir / "r.txt", std::string(header) + row("cell_rise", 0.5));
  write(dir / "x.lib", liberty(true));
  write(dir / "pending", "");
  EXPECT_FALSE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);
}

TEST(InterpolationCheck, GarbledOrMissingInputsFail) {
  fs::path dir = scratch();
  write(dir / "x.lib", liberty(true));
  write(dir / "pending", "");

  write(dir / "r.txt", std::string(header) + "table cellx A_X cell_rise 7 7 0 0 144 1.0 0.5x 0.1 0.01 0.5 0.4 pass\n");
  EXPECT_THROW(judge(dir / "r.txt", dir / "x.lib", dir / "pending"),
               std::runtime_error);

  // verdict that disagrees with the ratio
  write(dir / "r.txt", std::string(header) + "table cellx A_X cell_rise 7 7 0 0 144 3.0 1.5 0.1 0.01 0.5 0.4 pass\n");
  EXPECT_THROW(judge(dir / "r.txt", dir / "x.lib", dir / "pending"),
               std::runtime_error);

  write(dir / "r.txt", header);
  EXPECT_THROW(judge(dir / "r.txt", dir / "x.lib", dir / "pending"),
               std::runtime_error);

  write(dir / "r.txt", std::string(header) + row("cell_rise", 0.5) + row("cell_fall", 0.5));
  EXPECT_THROW(judge(dir / "missing.txt", dir / "x.lib", dir / "pending"),
               std::runtime_error);
  write(dir / "bad.lib", "library (x) {\n cell (\"cellx\") {\n");
  EXPECT_THROW(judge(dir / "r.txt", dir / "bad.lib", dir / "pending"),
               std::runtime_error);
}

TEST(InterpolationCheck, MissingLibertyOrPendingFileFails) {
  fs::path dir = scratch();
  write(dir / "r.txt", std::string(header) + row("cell_rise", 0.5) + row("cell_fall", 0.5));
  write(dir / "x.lib", liberty(true));
  write(dir / "pending", "");
  struct Case {
    const char* liberty;
    const char* pending;
    int id;
  };
  for (const Case& missing : {Case{"none.lib", "pending", 1635}, Case{"x.lib", "none_pending", 1940}}) {
    try {
      judge(dir / "r.txt", dir / missing.liberty, dir / missing.pending);
      ADD_FAILURE() << missing.liberty << " and " << missing.pending << " gave no error";
    } catch (const wwd::report::Error& error) {
      EXPECT_EQ(error.id(), missing.id);
      EXPECT_NE(error.text().find("none"), std::string::npos) << error.what();
    }
  }
}

// TIMING CHECKS

namespace {

std::string constraintRow(double ratio) {
  char line[256];
  std::snprintf(line, sizeof line,
                "constraint cellx D_setup_rise D A setup_rising rise_constraint push-out 14 3 3 0 0 0 18 %.3f %.4f "
                "0.035 0.43 0.5 0.4 %s\n",
                ratio * 2.0, ratio, ratio <= 1.0 ? "pass" : "miss");
  return line;
}

const std::string constraintRecord = constraintRow(0.5);

std::string withCheck(const std::string& timingType) {
  std::string text = liberty(true);
  std::string check = "    pin (\"D\") {\n      direction : input;\n      timing () {\n        related_pin : \"A\";\n"
                      "        timing_type : \"" + timingType + "\";\n"
                      "        rise_constraint (\"c\") { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\"); }\n"
                      "      }\n    }\n";
  return text.insert(text.find("    pin (\"X\")"), check);
}

}  // namespace

TEST(InterpolationCheck, TimingCheckNeedsItsRuleInTheReport) {
  fs::path dir = scratch();
  write(dir / "pending", "");
  write(dir / "r.txt", std::string(header) + row("cell_rise", 0.5) + row("cell_fall", 0.5) + constraintRecord);
  write(dir / "x.lib", withCheck("setup_rising"));
  EXPECT_TRUE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);

  // written, but the report names the rule of another timing type
  write(dir / "x.lib", withCheck("hold_rising"));
  EXPECT_FALSE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);

  // in the report, missing from the library
  write(dir / "x.lib", liberty(true));
  EXPECT_FALSE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);

  // written without any report line
  write(dir / "r.txt", std::string(header) + row("cell_rise", 0.5) + row("cell_fall", 0.5));
  write(dir / "x.lib", withCheck("setup_rising"));
  EXPECT_FALSE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);
}

TEST(InterpolationCheck, TimingCheckJustPastItsBoundMustBeLeftOutAndListed) {
  fs::path dir = scratch();
  const std::string arcs = std::string(header) + row("cell_rise", 0.5) + row("cell_fall", 0.5);
  const std::string listed = "wwd:charz:wuwiredelay_tt:cellx/D_setup_rise/rise_constraint  misses by 1.2 ps\n";

  // just inside its bound: written, and needs no pending row
  write(dir / "r.txt", arcs + constraintRow(0.9999));
  write(dir / "x.lib", withCheck("setup_rising"));
  write(dir / "pending", "");
  EXPECT_TRUE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);

  // just past it and still written, listed or not
  write(dir / "r.txt", arcs + constraintRow(1.0001));
  EXPECT_FALSE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);
  write(dir / "pending", listed);
  EXPECT_FALSE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);

  // left out but not listed, then left out and listed
  write(dir / "x.lib", liberty(true));
  write(dir / "pending", "");
  EXPECT_FALSE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);
  write(dir / "pending", listed);
  wwd::check::CheckResult result = judge(dir / "r.txt", dir / "x.lib", dir / "pending");
  EXPECT_TRUE(result.passed);
  ASSERT_FALSE(result.lines.empty());
  EXPECT_NE(result.lines.back().find("left out and listed"), std::string::npos) << result.lines.back();

  // a listed table that meets its bound must be written
  write(dir / "r.txt", arcs + constraintRow(0.9999));
  EXPECT_FALSE(judge(dir / "r.txt", dir / "x.lib", dir / "pending").passed);
}

TEST(InterpolationCheck, TimingCheckWithoutTimingTypeFails) {
  fs::path dir = scratch();
  write(dir / "pending", "");
  write(dir / "r.txt", std::string(header) + row("cell_rise", 0.5) + row("cell_fall", 0.5) + constraintRecord);
  std::string text = withCheck("setup_rising");
  text.erase(text.find("        timing_type"), std::string("        timing_type : \"setup_rising\";\n").size());
  write(dir / "x.lib", text);
  EXPECT_THROW(judge(dir / "r.txt", dir / "x.lib", dir / "pending"),
               std::runtime_error);
}

TEST(InterpolationCheck, ReportOfAnotherLibraryFails) {
  fs::path dir = scratch();
  std::string other = wwd::spice::sha256Hex(liberty(false));
  std::string text = std::string(header) + row("cell_rise", 0.5) + row("cell_fall", 0.5);
  text.replace(text.find(std::string(64, '0')), 64, other);
  write(dir / "r.txt", text);
  write(dir / "x.lib", liberty(true));
  write(dir / "pending", "");
  wwd::check::CheckResult result =
      checkInterpolation((dir / "r.txt").string(), (dir / "x.lib").string(), (dir / "pending").string());
  EXPECT_FALSE(result.passed);
  ASSERT_FALSE(result.lines.empty());
  EXPECT_EQ(result.lines[0].rfind("FAIL SHA-256 of ", 0), 0u) << result.lines[0];

  // the library the report was written with
  write(dir / "x.lib", liberty(false));
  result = checkInterpolation((dir / "r.txt").string(), (dir / "x.lib").string(), (dir / "pending").string());
  ASSERT_FALSE(result.lines.empty());
  EXPECT_EQ(result.lines[0].rfind("ok SHA-256 of ", 0), 0u) << result.lines[0];
}
