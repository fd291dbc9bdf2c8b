#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <sstream>
#include <string>
#include <thread>

#include "spice/deck.hpp"
#include "spice/runner.hpp"
#include "util/reporter.hpp"

namespace {

namespace fs = std::filesystem;
using wwd::spice::fillTemplate;
using wwd::spice::parseOutput;
using wwd::spice::readTemplate;
using wwd::spice::Runner;
using wwd::spice::RunnerOptions;
using wwd::spice::RunRequest;

const double kResistance = 1e3;
const double kCapacitance = 100e-15;

using wwd::report::Error;

std::string rejectionOf(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    return error.what();
  }
  return "accepted";
}

// message id of the error an action raises, 0 when it raises none
int rejectionId(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& error) {
    return error.id();
  }
  return 0;
}

bool contains(const std::string& text, const std::string& part) {
  return text.find(part) != std::string::npos;
}

std::string spiceNumber(double value) {
  std::ostringstream text;
  text.precision(12);
  text << value;
  return text.str();
}

std::string caseDeck(const std::string& name, const std::map<std::string, std::string>& values) {
  std::string path = std::string(WWD_SOURCE_DIR) + "/tests/cases/runner/" + name;
  return fillTemplate(readTemplate(path), values, name);
}

RunRequest delayRequest(const std::string& name, double resistance, double capacitance) {
  std::map<std::string, std::string> values{{"resistance", spiceNumber(resistance)},
                                            {"capacitance", spiceNumber(capacitance)}};
  return {name, caseDeck("rc_delay.sp", values), {"d"}, 1};
}

RunRequest levelsRequest(const std::string& name, const std::string& levels, int iterations) {
  return {name, caseDeck("rc_levels.sp", {{"levels", levels}}), {"d"}, iterations};
}

RunRequest includeRequest(const std::string& name, const fs::path& load) {
  return {name, caseDeck("rc_include.sp", {{"load", load.string()}}), {"d"}, 1};
}

void writeFile(const fs::path& file, const std::string& text) {
  fs::create_directories(file.parent_path());
  std::ofstream out(file, std::ios::trunc);
  out << text;
}

std::size_t entryCount(const fs::path& folder) {
  if (!fs::exists(folder)) return 0;
  return std::size_t(std::distance(fs::directory_iterator(folder), fs::directory_iterator()));
}

// 50% delay of an RC step response
double stepDelay(double resistance, double capacitance, double level = 0.5) {
  return -std::log(1.0 - level) * resistance * capacitance;
}

// PARSE OUTPUT

const char* kSweepOutput =
    "Circuit: rc threshold sweep\n"
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    "delay               =  6.931510e-11 targ=  7.981510e-11 trig=  1.050000e-11\n"
    "d = 6.93151E-11\n"
    "s = 3.2e-12\n"
    "delay               =  2.302585e-10 targ=  2.407585e-10 trig=  1.050000e-11\n"
    "d = 2.30259E-10\n"
    "s = 1.2345E-11\n"
    "other = not a number\n"
    "ngspice-45 done\n";

TEST(ParseOutput, AcceptsEchoLinesWithRightCounts) {
  RunRequest request{"sweep", "", {"d", "s"}, 2};
  auto result = parseOutput(request, kSweepOutput);

  EXPECT_EQ(result.name, "sweep");
  EXPECT_FALSE(result.fromCache);
  ASSERT_EQ(result.values.size(), 2u);
  ASSERT_EQ(result.values["d"].size(), 2u);
  ASSERT_EQ(result.values["s"].size(), 2u);
  EXPECT_DOUBLE_EQ(result.values["d"][0], 6.93151e-11);
  EXPECT_DOUBLE_EQ(result.values["d"][1], 2.30259e-10);
  EXPECT_DOUBLE_EQ(result.values["s"][0], 3.2e-12);
  EXPECT_DOUBLE_EQ(result.values["s"][1], 1.2345e-11);
}

TEST(ParseOutput, RejectsEmptyValue) {
  RunRequest request{"empty", "", {"d"}, 2};
  std::string message = rejectionOf([&] { parseOutput(request, "d = 6.9e-11\nd = \n"); });
  EXPECT_TRUE(contains(message, "output of run empty line 2, d has no value")) << message;
  EXPECT_EQ(rejectionId([&] { parseOutput(request, "d = 6.9e-11\nd = \n"); }), 1189);
}

TEST(ParseOutput, RejectsGarbledValue) {
  RunRequest request{"garbled", "", {"d"}, 1};
  std::string message = rejectionOf([&] { parseOutput(request, "d = 1.2x\n"); });
  EXPECT_TRUE(contains(message, "garbled")) << message;
  EXPECT_TRUE(contains(message, "d = 1.2x")) << message;
  EXPECT_EQ(rejectionId([&] { parseOutput(request, "d = 1.2x\n"); }), 1190);

  message = rejectionOf([&] { parseOutput(request, "d = 1.2e-11 targ= 3e-11\n"); });
  EXPECT_TRUE(contains(message, "garbled")) << message;
}

TEST(ParseOutput, RejectsNonFiniteValue) {
  RunRequest request{"finite", "", {"d"}, 1};
  for (const char* text : {"d = nan\n", "d = inf\n", "d = -1e999\n"}) {
    EXPECT_TRUE(contains(rejectionOf([&] { parseOutput(request, text); }), "not finite")) << text;
    EXPECT_EQ(rejectionId([&] { parseOutput(request, text); }), 1191) << text;
  }
}

TEST(ParseOutput, RejectsMissingName) {
  RunRequest request{"missing", "", {"d", "s"}, 1};
  std::string message = rejectionOf([&] { parseOutput(request, "d = 6.9e-11\nslew = 1e-12\n"); });
  EXPECT_TRUE(contains(message, "s is missing from output of run missing")) << message;
  EXPECT_EQ(rejectionId([&] { parseOutput(request, "d = 6.9e-11\n"); }), 1192);
}

TEST(ParseOutput, RejectsWrongCountEitherSide) {
  RunRequest request{"count", "", {"d"}, 2};
  EXPECT_TRUE(contains(rejectionOf([&] { parseOutput(request, "d = 1e-11\n"); }), "printed 1 times"));
  EXPECT_TRUE(contains(rejectionOf([&] { parseOutput(request, "d = 1e-11\nd = 2e-11\nd = 3e-11\n"); }),
                       "printed 3 times"));
  EXPECT_EQ(rejectionId([&] { parseOutput(request, "d = 1e-11\n"); }), 1193);
  EXPECT_NO_THROW(parseOutput(request, "d = 1e-11\nd = 2e-11\n"));
}

TEST(ParseOutput, RejectsErrorAndFailedLines) {
  RunRequest request{"log", "", {"d"}, 1};
  std::string message = rejectionOf([&] { parseOutput(request, "Error: no such vector outx\nd = 1e-11\n"); });
  EXPECT_TRUE(contains(message, "[ERROR WWD-1188] output of run log line 1, ngspice reports 'Error: no such vector"))
      << message;

  std::string failed = "d = 1e-11\n meas tran x trig v(a) val=0.5 rise=1 failed!\n";
  message = rejectionOf([&] { parseOutput(request, failed); });
  EXPECT_TRUE(contains(message, "line 2, ngspice reports")) << message;

  // Both words are matched with their case, as ngspice prints them
  EXPECT_NO_THROW(parseOutput(request, "no errors, nothing FAILED\nd = 1e-11\n"));
}

TEST(ParseOutput, RejectsUnusableRequest) {
  EXPECT_EQ(rejectionId([] { parseOutput({"none", "", {}, 1}, "d = 1e-11\n"); }), 1184);
  EXPECT_EQ(rejectionId([] { parseOutput({"zero", "", {"d"}, 0}, ""); }), 1185);
  EXPECT_EQ(rejectionId([] { parseOutput({"spaced", "", {"d x"}, 1}, "d x = 1e-11\n"); }), 1186);
  EXPECT_EQ(rejectionId([] { parseOutput({"twice", "", {"d", "d"}, 1}, "d = 1e-11\n"); }), 1187);
}

// RUNS

class RunnerTest : public ::testing::Test {
 protected:
  void SetUp() override {
    std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
    root_ = fs::temp_directory_path() / ("wwd_runner_" + std::to_string(getpid()) + "_" + test);
    fs::remove_all(root_);
    fs::create_directories(root_);
  }

  // A failing test leaves its run folders behind for inspection
  void TearDown() override {
    if (!HasFailure()) fs::remove_all(root_);
  }

  RunnerOptions options(const std::string& cache = "cache") const {
    RunnerOptions result;
    result.jobs = 1;
    result.workDir = root_ / "runs";
    result.cacheDir = root_ / cache;
    return result;
  }

  fs::path root_;
};

TEST_F(RunnerTest, RcDelayMatchesHandCalculation) {
  Runner runner(options());
  auto results = runner.run({delayRequest("rc", kResistance, kCapacitance)});

  ASSERT_EQ(results.size(), 1u);
  ASSERT_EQ(results[0].values["d"].size(), 1u);
  double expected = stepDelay(kResistance, kCapacitance);
  EXPECT_NEAR(results[0].values["d"][0], expected, 0.02 * expected);
  EXPECT_NEAR(expected, 69.3e-12, 0.1e-12);
  EXPECT_FALSE(results[0].fromCache);
  EXPECT_EQ(runner.runsStarted(), 1);
  EXPECT_GT(runner.cpuSeconds(), 0.0);

  fs::path folder = root_ / "runs" / "rc";
  EXPECT_TRUE(fs::is_regular_file(folder / "deck.sp"));
  EXPECT_TRUE(fs::is_regular_file(folder / "run.log"));
  std::ifstream init(folder / ".spiceinit");
  std::string line;
  std::getline(init, line);
  EXPECT_EQ(line, "set num_threads=1");
}

TEST_F(RunnerTest, LevelSweepGivesOneValuePerIteration) {
  Runner runner(options());
  auto results = runner.run({levelsRequest("levels", "0.5 0.9", 2)});

  const std::vector<double>& delays = results.at(0).values["d"];
  ASSERT_EQ(delays.size(), 2u);
  EXPECT_NEAR(delays[0], stepDelay(kResistance, kCapacitance, 0.5), 0.02 * delays[0]);
  EXPECT_NEAR(delays[1], stepDelay(kResistance, kCapacitance, 0.9), 0.02 * delays[1]);
}

TEST_F(RunnerTest, MeasFailingInLoopIsRejectedAndNotCached) {
  Runner runner(options());
  runner.run({delayRequest("good", kResistance, kCapacitance)});
  ASSERT_EQ(entryCount(root_ / "cache"), 1u);

  // The output never reaches 1.5 V, so the second iteration's meas fails while ngspice exits 0
  std::string message = rejectionOf([&] { runner.run({levelsRequest("unreachable", "0.5 1.5", 2)}); });
  EXPECT_TRUE(contains(message, "[ERROR WWD-1200] 1 of 1 runs rejected")) << message;
  EXPECT_TRUE(contains(message, "unreachable")) << message;
  EXPECT_TRUE(contains(message, "[ERROR WWD-1188] " + (root_ / "runs" / "unreachable" / "run.log").string() + " line "))
      << message;
  EXPECT_TRUE(contains(message, "Error") || contains(message, "failed")) << message;
  EXPECT_FALSE(contains(message, "exit status")) << message;
  EXPECT_EQ(runner.runsStarted(), 2);
  EXPECT_EQ(entryCount(root_ / "cache"), 1u);
}

TEST_F(RunnerTest, RejectionListsEveryRejectedRun) {
  Runner runner(options());
  std::vector<RunRequest> requests{levelsRequest("unreachable", "0.5 1.5", 2),
                                   delayRequest("good", kResistance, kCapacitance),
                                   includeRequest("noload", root_ / "nowhere.spice")};

  std::string message = rejectionOf([&] { runner.run(requests); });
  EXPECT_TRUE(contains(message, "2 of 3 runs rejected")) << message;
  EXPECT_TRUE(contains(message, "unreachable (" + (root_ / "runs" / "unreachable").string())) << message;
  EXPECT_TRUE(contains(message, "noload (not started)")) << message;
  EXPECT_TRUE(contains(message, (root_ / "nowhere.spice").string())) << message;
  EXPECT_FALSE(contains(message, "good")) << message;
  EXPECT_EQ(runner.runsStarted(), 2);
  EXPECT_EQ(entryCount(root_ / "cache"), 1u);
}

TEST_F(RunnerTest, SecondRunIsCacheHit) {
  RunRequest request = delayRequest("rc", kResistance, kCapacitance);
  Runner runner(options());
  double first = runner.run({request}).at(0).values["d"].at(0);

  auto again = runner.run({request});
  EXPECT_TRUE(again.at(0).fromCache);
  EXPECT_EQ(again.at(0).values["d"].at(0), first);
  EXPECT_EQ(runner.runsStarted(), 1);

  Runner fresh(options());
  EXPECT_TRUE(fresh.run({request}).at(0).fromCache);
  EXPECT_EQ(fresh.runsStarted(), 0);
  EXPECT_EQ(fresh.cpuSeconds(), 0.0);
}

// an entry that does not hold the expected names is run again and replaced
TEST_F(RunnerTest, GarbledCacheEntryIsRunAgain) {
  RunRequest request = delayRequest("rc", kResistance, kCapacitance);
  Runner runner(options());
  std::string key = runner.cacheKey(request);
  fs::path entry = root_ / "cache" / (key + ".txt");
  writeFile(entry, "d = 1.2x\n");

  auto results = runner.run({request});
  EXPECT_FALSE(results.at(0).fromCache);
  EXPECT_EQ(runner.runsStarted(), 1);
  double expected = stepDelay(kResistance, kCapacitance);
  EXPECT_NEAR(results.at(0).values["d"].at(0), expected, 0.02 * expected);
  EXPECT_TRUE(Runner(options()).run({request}).at(0).fromCache);
}

// the run itself succeeds, but its entry cannot be written, so it is rejected
TEST_F(RunnerTest, UnwritableCacheFolderRejectsTheRun) {
  writeFile(root_ / "cache", "not a folder\n");
  Runner runner(options());
  std::string message = rejectionOf([&] { runner.run({delayRequest("rc", kResistance, kCapacitance)}); });
  EXPECT_TRUE(contains(message, "[ERROR WWD-1200] 1 of 1 runs rejected")) << message;
  EXPECT_TRUE(contains(message, "rc (" + (root_ / "runs" / "rc").string() + "): [ERROR WWD-1000] cannot make folder " +
                                    (root_ / "cache").string()))
      << message;
  EXPECT_EQ(runner.runsStarted(), 1);
}

TEST_F(RunnerTest, ChangedIncludeMissesCache) {
  fs::path load = root_ / "load.spice";
  RunRequest request = includeRequest("load", load);
  Runner runner(options());

  writeFile(load, "C1 out 0 100f\n");
  double small = runner.run({request}).at(0).values["d"].at(0);
  EXPECT_NEAR(small, stepDelay(kResistance, 100e-15), 0.02 * small);

  writeFile(load, "C1 out 0 200f\n");
  auto changed = runner.run({request});
  EXPECT_FALSE(changed.at(0).fromCache);
  EXPECT_EQ(runner.runsStarted(), 2);
  EXPECT_NEAR(changed.at(0).values["d"].at(0), stepDelay(kResistance, 200e-15), 0.02 * small);

  // Back to the first content, a new runner finds the first entry
  writeFile(load, "C1 out 0 100f\n");
  Runner fresh(options());
  auto restored = fresh.run({request});
  EXPECT_TRUE(restored.at(0).fromCache);
  EXPECT_EQ(restored.at(0).values["d"].at(0), small);
}

TEST_F(RunnerTest, LauncherPrefixGivesSameResult) {
  RunRequest request = delayRequest("rc", kResistance, kCapacitance);
  Runner direct(options("cache_direct"));
  RunnerOptions launched = options("cache_env");
  launched.launcher = "env";
  Runner prefixed(launched);

  double plain = direct.run({request}).at(0).values["d"].at(0);
  auto results = prefixed.run({request});
  EXPECT_FALSE(results.at(0).fromCache);
  EXPECT_EQ(prefixed.runsStarted(), 1);
  EXPECT_DOUBLE_EQ(results.at(0).values["d"].at(0), plain);
}

TEST_F(RunnerTest, MissingLauncherIsRejected) {
  RunnerOptions launched = options();
  launched.launcher = "wwd-no-such-launcher -n1";
  Runner runner(launched);
  std::string message = rejectionOf([&] { runner.run({delayRequest("rc", kResistance, kCapacitance)}); });
  EXPECT_TRUE(contains(message, "wwd-no-such-launcher")) << message;
  EXPECT_EQ(entryCount(root_ / "cache"), 0u);
}

TEST_F(RunnerTest, NonZeroExitIsRejectedWithGoodLog) {
  fs::path script = root_ / "exit_three.sh";
  writeFile(script, "#!/bin/sh\n\"$@\"\nexit 3\n");
  fs::permissions(script, fs::perms::owner_all);
  RunnerOptions launched = options();
  launched.launcher = script.string();
  Runner runner(launched);

  std::string message = rejectionOf([&] { runner.run({delayRequest("rc", kResistance, kCapacitance)}); });
  EXPECT_TRUE(contains(message, "rc (" + (root_ / "runs" / "rc").string() + "): exit status 3")) << message;
  EXPECT_EQ(runner.runsStarted(), 1);
  EXPECT_EQ(entryCount(root_ / "cache"), 0u);

  std::ifstream log(root_ / "runs" / "rc" / "run.log");
  std::string text((std::istreambuf_iterator<char>(log)), std::istreambuf_iterator<char>());
  EXPECT_NO_THROW(parseOutput(delayRequest("rc", kResistance, kCapacitance), text));
}

TEST_F(RunnerTest, JobsKeepRequestOrder) {
  RunnerOptions pooled = options();
  pooled.jobs = 2;
  Runner runner(pooled);
  std::vector<double> resistances{3e3, 1e3, 2e3};
  std::vector<RunRequest> requests;
  for (std::size_t i = 0; i < resistances.size(); ++i)
    requests.push_back(delayRequest("r" + std::to_string(i), resistances[i], kCapacitance));

  auto results = runner.run(requests);
  ASSERT_EQ(results.size(), 3u);
  EXPECT_EQ(runner.runsStarted(), 3);
  for (std::size_t i = 0; i < results.size(); ++i) {
    EXPECT_EQ(results[i].name, requests[i].name);
    double expected = stepDelay(resistances[i], kCapacitance);
    EXPECT_NEAR(results[i].values["d"].at(0), expected, 0.02 * expected) << results[i].name;
  }
}

TEST_F(RunnerTest, ConcurrentCallsShareTheProcessLimit) {
  // the launcher counts ngspice processes alive at once under a lock
  fs::path script = root_ / "count.sh";
  std::string dir = root_.string();
  writeFile(script, "#!/bin/bash\n"
                    "exec 9>\"" + dir + "/lock\"\n"
                    "flock 9; n=$(( $(cat \"" + dir + "/count\" 2>/dev/null || echo 0) + 1 )); echo $n > \"" + dir + "/count\"\n"
                    "m=$(cat \"" + dir + "/max\" 2>/dev/null || echo 0); [ $n -gt $m ] && echo $n > \"" + dir + "/max\"\n"
                    "flock -u 9\n"
                    "\"$@\"; status=$?\n"
                    "flock 9; n=$(( $(cat \"" + dir + "/count\") - 1 )); echo $n > \"" + dir + "/count\"; flock -u 9\n"
                    "exit $status\n");
  fs::permissions(script, fs::perms::owner_all);

  RunnerOptions pooled = options();
  pooled.jobs = 2;
  pooled.launcher = script.string();
  Runner runner(pooled);

  std::vector<RunRequest> first, second;
  for (int i = 0; i < 3; ++i) {
    first.push_back(delayRequest("a" + std::to_string(i), kResistance * (i + 1), kCapacitance));
    second.push_back(delayRequest("b" + std::to_string(i), kResistance * (i + 4), kCapacitance));
  }
  std::vector<wwd::spice::RunResult> firstResults, secondResults;
  std::thread other([&] { secondResults = runner.run(second); });
  firstResults = runner.run(first);
  other.join();

  ASSERT_EQ(firstResults.size(), 3u);
  ASSERT_EQ(secondResults.size(), 3u);
  EXPECT_EQ(runner.runsStarted(), 6);
  double expected = stepDelay(kResistance * 5, kCapacitance);
  EXPECT_NEAR(secondResults[1].values["d"].at(0), expected, 0.02 * expected);

  std::ifstream maxFile(root_ / "max");
  int most = 0;
  ASSERT_TRUE(maxFile >> most);
  EXPECT_GE(most, 1);
  EXPECT_LE(most, 2);
}

TEST_F(RunnerTest, UnusableRunNamesAreRefused) {
  Runner runner(options());
  RunRequest request = delayRequest("rc", kResistance, kCapacitance);
  EXPECT_EQ(rejectionId([&] { runner.run({request, request}); }), 1199);
  request.name = "../escape";
  EXPECT_EQ(rejectionId([&] { runner.run({request}); }), 1198);
  EXPECT_EQ(runner.runsStarted(), 0);
}

// CACHE KEY

TEST_F(RunnerTest, CacheKeyFollowsNestedIncludes) {
  fs::path library = root_ / "models" / "top.lib";
  fs::path inner = root_ / "models" / "inner" / "fet.spice";
  writeFile(library, "* models\n.lib tt\n.INC 'inner/fet.spice'\n.endl tt\n");
  writeFile(inner, "* fet version 1\n");
  RunRequest request{"key", "deck\n.Lib \"" + library.string() + "\" tt\n.end\n", {"d"}, 1};

  Runner runner(options());
  std::string first = runner.cacheKey(request);
  EXPECT_EQ(first.size(), 64u);
  EXPECT_EQ(runner.cacheKey(request), first);

  writeFile(inner, "* fet version 2\n");
  std::string second = runner.cacheKey(request);
  EXPECT_NE(second, first);
  EXPECT_EQ(Runner(options()).cacheKey(request), second);

  writeFile(inner, "* fet version 1\n");
  EXPECT_EQ(Runner(options()).cacheKey(request), first);
}

TEST_F(RunnerTest, CacheKeyNamesMissingInclude) {
  fs::path library = root_ / "top.lib";
  writeFile(library, ".include gone.spice\n");
  Runner runner(options());

  RunRequest request{"key", ".inc " + library.string() + "\n", {"d"}, 1};
  std::string message = rejectionOf([&] { runner.cacheKey(request); });
  EXPECT_TRUE(contains(message, library.string())) << message;
  EXPECT_TRUE(contains(message, (root_ / "gone.spice").string())) << message;
}

TEST_F(RunnerTest, CacheKeyResolvesDeckPathsFromWorkingDirectory) {
  writeFile(root_ / "here" / "load.spice", "C1 out 0 100f\n");
  fs::create_directories(root_ / "elsewhere");
  RunRequest request{"key", ".include load.spice\n", {"d"}, 1};
  Runner runner(options());
  fs::path start = fs::current_path();

  fs::current_path(root_ / "here");
  EXPECT_NO_THROW(runner.cacheKey(request));
  fs::current_path(root_ / "elsewhere");
  EXPECT_EQ(rejectionId([&] { runner.cacheKey(request); }), 1103);
  fs::current_path(start);
}

TEST_F(RunnerTest, CacheKeyFollowsKitModelLibrary) {
  const char* kit = std::getenv("PDK_ROOT");
  ASSERT_NE(kit, nullptr) << "PDK_ROOT must point at the kits";
  fs::path library = fs::path(kit) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice";
  ASSERT_TRUE(fs::is_regular_file(library)) << library;

  // Every file of every section must resolve, or the key throws
  Runner runner(options());
  std::string key;
  EXPECT_NO_THROW(key = runner.cacheKey({"kit", ".lib " + library.string() + " tt\n", {"d"}, 1}));
  EXPECT_EQ(key.size(), 64u);
}

TEST_F(RunnerTest, CacheKeyIsTheSameForACheckoutInAnotherFolder) {
  auto keyIn = [&](const std::string& checkout, const std::string& load) {
    fs::path folder = root_ / checkout;
    writeFile(folder / "build" / "load.spice", load);
    RunnerOptions settings = options();
    settings.rootDir = folder;
    RunRequest request{"key", ".include \"" + (folder / "build" / "load.spice").string() + "\"\n", {"d"}, 1};
    return Runner(settings).cacheKey(request);
  };
  std::string first = keyIn("one", "C1 out 0 100f\n");
  EXPECT_EQ(keyIn("two", "C1 out 0 100f\n"), first);
  EXPECT_NE(keyIn("three", "C1 out 0 101f\n"), first);

  // outside the root the path itself is part of the key
  RunnerOptions settings = options();
  settings.rootDir = root_ / "one";
  writeFile(root_ / "two" / "build" / "load.spice", "C1 out 0 100f\n");
  RunRequest request{"key", ".include \"" + (root_ / "two" / "build" / "load.spice").string() + "\"\n", {"d"}, 1};
  EXPECT_NE(Runner(settings).cacheKey(request), first);
}

}  // namespace
