#include <gtest/gtest.h>

#include <filesystem>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>

#include "spice/deck.hpp"
#include "support.hpp"
#include "util/reporter.hpp"

namespace {

using wwd::spice::fillTemplate;
using wwd::spice::readTemplate;

std::string messageOf(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "no error";
}

TEST(FillTemplate, FillsEveryKey) {
  std::string text = "R1 in out {{resistance}}\nC1 out 0 {{capacitance}}\nR2 out far {{resistance}}\n";
  std::map<std::string, std::string> values{{"resistance", "1k"}, {"capacitance", "100f"}, {"unused", "x"}};
  std::string filled = fillTemplate(text, values, "rc");
  EXPECT_EQ(filled, "R1 in out 1k\nC1 out 0 100f\nR2 out far 1k\n");
}

TEST(FillTemplate, MissingKeyFailsNamingTemplateAndKey) {
  std::string text = "R1 in out {{resistance}}\nC1 out 0 {{capacitance}}\n";
  std::string message = messageOf([&] { fillTemplate(text, {{"resistance", "1k"}}, "rc_delay"); });
  EXPECT_NE(message.find("rc_delay"), std::string::npos) << message;
  EXPECT_NE(message.find("capacitance"), std::string::npos) << message;
  EXPECT_NE(message.find("rc_delay line 2, no value for {{capacitance}}"), std::string::npos) << message;
  EXPECT_EQ(errorId([&] { fillTemplate(text, {{"resistance", "1k"}}, "rc_delay"); }), 1121);
}

TEST(FillTemplate, LeftoverBraceFails) {
  std::map<std::string, std::string> values{{"r", "1k"}};
  EXPECT_EQ(errorId([&] { fillTemplate("R1 in out {{r}} }}\n", values, "stray_close"); }), 1122);
  EXPECT_EQ(errorId([&] { fillTemplate("R1 in out {{r}}\nC1 out 0 {{c\n", values, "unclosed"); }), 1120);
  EXPECT_EQ(errorId([&] { fillTemplate("R1 in out {{r}}\n", {{"r", "{{c}}"}}, "brace_in_value"); }), 1122);

  std::string message = messageOf([&] { fillTemplate("R1 in out {{r}} }}\n", values, "stray_close"); });
  EXPECT_NE(message.find("stray_close"), std::string::npos) << message;
  EXPECT_NE(message.find("}}"), std::string::npos) << message;
}

TEST(ReadTemplate, ReadsCaseDeckAndNamesMissingPath) {
  std::string text = readTemplate(std::string(WWD_SOURCE_DIR) + "/tests/cases/runner/rc_delay.sp");
  EXPECT_NE(text.find("{{resistance}}"), std::string::npos);
  EXPECT_NE(text.find("quit"), std::string::npos);

  std::string missing = (std::filesystem::temp_directory_path() / "wwd_missing_template.sp").string();
  std::string message = messageOf([&] { readTemplate(missing); });
  EXPECT_NE(message.find(missing), std::string::npos) << message;
  EXPECT_EQ(errorId([&] { readTemplate(missing); }), 1123);

  // a folder opens as an empty stream
  std::string folder = std::string(WWD_SOURCE_DIR) + "/tests/cases/runner";
  EXPECT_EQ(errorId([&] { readTemplate(folder); }), 1123);
}

}  // namespace
