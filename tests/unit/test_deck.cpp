#include <gtest/gtest.h>

#include <filesystem>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>

#include "spice/deck.hpp"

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
  EXPECT_NE(message.find("line 2"), std::string::npos) << message;
}

TEST(FillTemplate, LeftoverBraceFails) {
  std::map<std::string, std::string> values{{"r", "1k"}};
  EXPECT_THROW(fillTemplate("R1 in out {{r}} }}\n", values, "stray_close"), std::runtime_error);
  EXPECT_THROW(fillTemplate("R1 in out {{r}}\nC1 out 0 {{c\n", values, "unclosed"), std::runtime_error);
  EXPECT_THROW(fillTemplate("R1 in out {{r}}\n", {{"r", "{{c}}"}}, "brace_in_value"), std::runtime_error);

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
}

}  // namespace
