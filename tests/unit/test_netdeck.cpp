#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/header.hpp"
#include "spice/netdeck.hpp"
#include "spice/runner.hpp"
#include "support.hpp"

namespace {

namespace fs = std::filesystem;
using namespace wwd::spice;
using wwd::liberty::Header;

const fs::path kSource = WWD_SOURCE_DIR;
const fs::path kCases = kSource / "tests" / "cases" / "netdeck";
const fs::path kNets = kSource / "tests" / "cases" / "nets";

// six of the library's table slews, with the step in front
const std::vector<double> kLibrarySlews = {0,          0.01e-9,    0.05313293e-9, 0.1224745e-9,
                                           0.2823108e-9, 0.6507428e-9, 1.5e-9};

Header libraryHeader() { return wwd::liberty::readHeader((kSource / "lib" / "tt" / "wuwiredelay_tt.lib").string()); }

NetReferenceSetup singleRc(const std::string& name, double riseLoad, double fallLoad, std::vector<double> slews) {
  NetReferenceSetup setup;
  setup.name = name;
  setup.netlist = kCases / "single_rc.sp";
  setup.subcircuit = "rc";
  setup.driverPin = "drv:X";
  setup.sinkPins = {"s:A"};
  setup.riseLoads = {riseLoad};
  setup.fallLoads = {fallLoad};
  setup.slews = std::move(slews);
  setup.thresholds = libraryHeader();
  return setup;
}

// crossing time of a single-pole response to a 0-to-1 ramp of full swing time ramp
double singlePoleCrossing(double level, double ramp, double timeConstant) {
  auto voltage = [&](double t) {
    double atEnd = (ramp - timeConstant * (1 - std::exp(-ramp / timeConstant))) / ramp;
    if (t <= ramp) return (t - timeConstant * (1 - std::exp(-t / timeConstant))) / ramp;
    return 1 - (1 - atEnd) * std::exp(-(t - ramp) / timeConstant);
  };
  double low = 0;
  double high = ramp + 50 * timeConstant;
  for (int i = 0; i < 200; ++i) {
    double middle = (low + high) / 2;
    (voltage(middle) < level ? low : high) = middle;
  }
  return (low + high) / 2;
}

// uniform line of segments from the driver, with a sink pin at each tap node
std::string lineNetlist(int segments, const std::vector<int>& taps) {
  auto node = [&](int i) {
    if (i == 0) return std::string("drv_X");
    if (std::find(taps.begin(), taps.end(), i) != taps.end()) return "s" + std::to_string(i) + "_A";
    return "line_" + std::to_string(i);
  };
  std::ostringstream text;
  text << "* uniform line\n\n* pins: drv:X";
  for (int tap : taps) text << " s" << tap << ":A";
  text << "\n.subckt line drv_X";
  for (int tap : taps) text << " " << node(tap);
  text << " k=1\n";
  for (int i = 1; i <= segments; ++i) text << "R" << i << " " << node(i - 1) << " " << node(i) << " 10\n";
  for (int i = 1; i <= segments; ++i) text << "C" << i << " " << node(i) << " 0 1f\n";
  text << ".ends\n";
  return text.str();
}

NetReferenceSetup lineSetup(const std::string& name, const fs::path& netlist, const std::vector<int>& taps) {
  NetReferenceSetup setup;
  setup.name = name;
  setup.netlist = netlist;
  setup.subcircuit = "line";
  setup.driverPin = "drv:X";
  for (int tap : taps) {
    setup.sinkPins.push_back("s" + std::to_string(tap) + ":A");
    setup.riseLoads.push_back(2.0e-15);
    setup.fallLoads.push_back(2.2e-15);
  }
  setup.slews = kLibrarySlews;
  setup.thresholds = libraryHeader();
  return setup;
}

// 100-segment trunk with a 75-segment branch at every 25th trunk node, 400 nodes
std::string treeNetlist() {
  std::ostringstream text;
  text << "* clock tree\n\n* pins: drv:X b1:CLK b2:CLK b3:CLK b4:CLK\n";
  text << ".subckt tree drv_X b1_CLK b2_CLK b3_CLK b4_CLK k=1\n";
  int element = 0;
  auto segment = [&](const std::string& from, const std::string& to) {
    ++element;
    text << "R" << element << " " << from << " " << to << " 8\n";
    text << "C" << element << " " << to << " 0 1f\n";
  };
  for (int i = 1; i <= 100; ++i) segment(i == 1 ? "drv_X" : "t" + std::to_string(i - 1), "t" + std::to_string(i));
  for (int branch = 1; branch <= 4; ++branch) {
    std::string prefix = "b" + std::to_string(branch) + "_";
    for (int i = 1; i <= 75; ++i) {
      std::string from = i == 1 ? "t" + std::to_string(25 * branch) : prefix + std::to_string(i - 1);
      segment(from, i == 75 ? prefix + "CLK" : prefix + std::to_string(i));
    }
  }
  text << ".ends\n";
  return text.str();
}

// |a - b| within 0.1% or 0.05 ps, as a fraction of that limit
double studyRatio(double a, double b) {
  double difference = std::fabs(a - b);
  return std::min(difference / (1e-3 * std::fabs(b)), difference / 0.05e-12);
}

class NetDeckTest : public ::testing::Test {
 protected:
  void SetUp() override {
    std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
    root_ = fs::temp_directory_path() / ("wwd_netdeck_" + std::to_string(getpid()) + "_" + test);
    fs::remove_all(root_);
    fs::create_directories(root_);
  }

  // A failing test leaves its run folders behind for inspection
  void TearDown() override {
    if (!HasFailure()) fs::remove_all(root_);
  }

  RunnerOptions options(int jobs = 2) const {
    RunnerOptions result;
    result.jobs = jobs;
    result.workDir = root_ / "runs";
    result.cacheDir = root_ / "cache";
    return result;
  }

  std::string file(const std::string& name, const std::string& text) const {
    fs::path target = root_ / name;
    std::ofstream(target) << text;
    return target.string();
  }

  NetReference reference(Runner& runner, const NetReferenceSetup& setup) {
    return parseNetReference(setup, runner.run({netReferenceRequest(setup)}).at(0));
  }

  fs::path root_;
};

// SUBCIRCUIT READER

TEST(NetSubcircuit, LadderTotalsInBothUnitSets) {
  for (const char* name : {"ladder.sp", "ladder_kohm.sp"}) {
    NetSubcircuit net = readNetSubcircuit(kNets / name, "clk", 1.0);
    EXPECT_EQ(net.pins, (std::vector<std::string>{"drv:X", "f1:CLK", "f2:CLK"})) << name;
    EXPECT_EQ(net.ports, (std::vector<std::string>{"drv_X", "f1_CLK", "f2_CLK"})) << name;
    EXPECT_NEAR(net.resistance, 300.0, 1e-9) << name;
    EXPECT_NEAR(net.capacitance, 50e-15, 1e-27) << name;
    EXPECT_TRUE(net.couplingParameter) << name;
  }
}

TEST(NetSubcircuit, CouplingTakenAtTheGivenFactor) {
  // clk0: 6 x 1.2 fF ground, 0.8 + 0.35 + 0.25 fF coupling, 2.002 fF load, 6 x 15 ohm
  fs::path netlist = kNets / "coupled_pair.sp";
  for (double k : {0.0, 1.0, 2.5}) {
    NetSubcircuit net = readNetSubcircuit(netlist, "clk0", k);
    EXPECT_NEAR(net.capacitance, (7.2 + 1.4 * k + 2.002) * 1e-15, 1e-24) << k;
    EXPECT_NEAR(net.resistance, 90.0, 1e-9) << k;
  }
  // the second subcircuit of the file is read on its own
  EXPECT_NEAR(readNetSubcircuit(netlist, "CLK1", 1.0).resistance, 108.0, 1e-9);
}

TEST(NetSubcircuit, ScaleFactorsAndZeroVoltTies) {
  NetSubcircuit net = readNetSubcircuit(kCases / "values.sp", "scales", 1.0);
  EXPECT_NEAR(net.resistance, 500 + 1500 + 250 + 250, 1e-9);
  EXPECT_NEAR(net.capacitance, (1.5 + 2 + 3 + 4 + 0.5 + 1) * 1e-15, 1e-27);
  EXPECT_FALSE(net.couplingParameter);
  EXPECT_EQ(net.ports.size(), 4u);
}

// a branch of 100 and 200 ohm, a branch of 50 ohm closed onto the far node by
// 10 ohm, and a 0 V tie: the far node is 60 ohm away, the widest node 100 ohm
TEST(NetSubcircuit, WidestPathFromTheDriverPortInEitherOrder) {
  TempFolder folder;
  std::vector<std::string> elements = {"R1 d a 100", "R2 a b 200", "R3 d c 50", "R4 c b 10", "V1 b e 0",
                                       "C1 b 0 1f"};
  for (int order = 0; order < 2; ++order) {
    std::string text = "* pins: drv:X s:A\n.subckt net d e\n";
    for (const std::string& element : elements) text += element + "\n";
    fs::path netlist = folder.file("net.sp", text + ".ends\n");
    NetSubcircuit net = readNetSubcircuit(netlist, "net", 1.0);
    EXPECT_DOUBLE_EQ(net.resistance, 360.0);
    EXPECT_DOUBLE_EQ(net.widestPath("d"), 100.0);
    EXPECT_DOUBLE_EQ(net.widestPath("e"), 160.0);  // a through c and d, not the 200 ohm branch
    std::reverse(elements.begin(), elements.end());
  }
}

TEST(NetSubcircuit, SubcircuitDrivenByItsDriverPin) {
  fs::path netlist = kNets / "coupled_pair.sp";
  EXPECT_EQ(subcircuitDrivenBy(netlist, "drv:X"), "clk0");
  EXPECT_EQ(subcircuitDrivenBy(netlist, "drv2:X"), "clk1");
  EXPECT_EQ(errorId([&] { subcircuitDrivenBy(netlist, "f1:CLK"); }), 1249);
  EXPECT_EQ(errorId([&] { subcircuitDrivenBy(kCases / "absent.sp", "drv:X"); }), 1220);

  TempFolder folder;
  std::string twice = folder.file("twice.sp",
                                  "* pins: drv:X a:A\n.subckt one drv_X a_A\nR1 drv_X a_A 1\n.ends\n\n"
                                  "* pins: drv:X b:A\n\n.subckt two drv_X b_A\nR1 drv_X b_A 1\n.ends\n");
  EXPECT_EQ(errorId([&] { subcircuitDrivenBy(twice, "drv:X"); }), 1250);
}

TEST(NetSubcircuit, EveryFaultHasItsMessage) {
  fs::path garbled = kCases / "garbled.sp";
  auto id = [&](const std::string& subcircuit) {
    return errorId([&] { readNetSubcircuit(garbled, subcircuit, 1.0); });
  };
  EXPECT_EQ(id("good"), 0);
  EXPECT_EQ(errorId([&] { readNetSubcircuit(kCases / "no_such_file.sp", "good", 1.0); }), 1220);
  EXPECT_EQ(errorId([&] { readNetSubcircuit(kCases, "good", 1.0); }), 1220);
  EXPECT_EQ(id("missing"), 1221);
  EXPECT_EQ(id("no_pins"), 1222);
  EXPECT_EQ(id("comment_between"), 1222);
  EXPECT_EQ(id("one_pin_more"), 1223);
  EXPECT_EQ(id("bad_value"), 1233);
  EXPECT_EQ(id("bad_coupling"), 1233);
  EXPECT_EQ(id("hex_value"), 1233);
  EXPECT_EQ(id("negative_resistor"), 1234);
  EXPECT_EQ(id("negative_capacitor"), 1242);
  EXPECT_EQ(id("inductor"), 1235);
  EXPECT_EQ(id("live_source"), 1248);
  EXPECT_EQ(id("continued"), 1237);
  EXPECT_EQ(id("twice"), 1246);
  EXPECT_EQ(id("open"), 1236);

  std::string message = messageOf([&] { readNetSubcircuit(garbled, "bad_value", 1.0); });
  EXPECT_TRUE(contains(message, garbled.string() + " line 27")) << message;
  EXPECT_TRUE(contains(message, "value '1.2x3' of C1 does not parse")) << message;
  message = messageOf([&] { readNetSubcircuit(garbled, "one_pin_more", 1.0); });
  EXPECT_TRUE(contains(message, "has 2 ports, but its * pins: line names 3 pins")) << message;
}

// REQUEST CHECKS

TEST(NetReferenceRequest, EverySetupFaultHasItsMessage) {
  auto id = [](const std::function<void(NetReferenceSetup&)>& change) {
    NetReferenceSetup setup = singleRc("rc", 100e-15, 100e-15, {0});
    change(setup);
    return errorId([&] { netReferenceRequest(setup); });
  };
  EXPECT_EQ(id([](NetReferenceSetup&) {}), 0);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.netlist = kCases / "missing.sp"; }), 1220);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.subcircuit = "rc2"; }), 1221);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.driverPin = "drv:Y"; }), 1224);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.sinkPins = {"s:B"}; }), 1225);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.sinkPins = {"drv:X"}; }), 1226);
  EXPECT_EQ(id([](NetReferenceSetup& s) {
              s.sinkPins = {"s:A", "s:A"};
              s.riseLoads = s.fallLoads = {1e-15, 1e-15};
            }),
            1227);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.sinkPins.clear(); }), 1228);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.riseLoads = {1e-15, 1e-15}; }), 1229);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.fallLoads.clear(); }), 1229);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.riseLoads = {-1e-18}; }), 1230);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.fallLoads = {-1e-18}; }), 1230);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.fallLoads = {NAN}; }), 1230);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.riseLoads = {0}; }), 0);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.slews.clear(); }), 1231);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.slews = {0, -1e-15}; }), 1232);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.slews = {INFINITY}; }), 1232);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.couplingFactor = -0.1; }), 1238);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.thresholds.inputThresholdFall = 1.0; }), 1239);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.thresholds.slewLowerRise = 0; }), 1239);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.thresholds.slewLowerFall = 0.8; }), 1240);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.thresholds.slewDerate = 0; }), 1241);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.riseLoads = s.fallLoads = {0}; }), 0);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.stopScale = 0; }), 1247);
  EXPECT_EQ(id([](NetReferenceSetup& s) {
              s.netlist = kCases / "garbled.sp";
              s.subcircuit = "bad_value";
              s.driverPin = "drv:X";
            }),
            1233);
  EXPECT_EQ(id([](NetReferenceSetup& s) {
              s.netlist = kCases / "garbled.sp";
              s.subcircuit = "no_pins";
            }),
            1222);
  EXPECT_EQ(id([](NetReferenceSetup& s) { s.deckDir = kCases; }), 1123);
}

TEST(NetReferenceRequest, DeckShape) {
  NetReferenceSetup setup = singleRc("rc_shape", 50e-15, 100e-15, {0, 1.2e-9});
  setup.couplingFactor = 0.5;
  RunRequest request = netReferenceRequest(setup);
  EXPECT_EQ(request.name, "rc_shape");
  EXPECT_EQ(request.iterations, 2);
  EXPECT_EQ(request.expected,
            (std::vector<std::string>{"slew", "rise_delay_0", "rise_slew_0", "fall_delay_0", "fall_slew_0"}));
  EXPECT_TRUE(contains(request.deck, ".include \"" + (kCases / "single_rc.sp").string() + "\"")) << request.deck;
  EXPECT_TRUE(contains(request.deck, "xrise rise_0 rise_1 rc k=0.5\n")) << request.deck;
  EXPECT_TRUE(contains(request.deck, "crise_0 rise_1 0 5e-14\ncfall_0 fall_1 0 1e-13\n")) << request.deck;
  EXPECT_TRUE(contains(request.deck, "foreach slew 0 1.2e-09\n")) << request.deck;
  EXPECT_TRUE(contains(request.deck, "compose rise_ramps values 2e-15 2e-09 0\n")) << request.deck;
  EXPECT_TRUE(contains(request.deck, "driven as a ramp of 2e-15 s")) << request.deck;

  // a subcircuit without k gets no k on its instances
  NetReferenceSetup plain = singleRc("plain", 1e-15, 1e-15, {0});
  plain.netlist = kCases / "values.sp";
  plain.subcircuit = "scales";
  plain.sinkPins = {"c:A"};
  EXPECT_TRUE(contains(netReferenceRequest(plain).deck, "xrise rise_0 rise_1 rise_2 rise_3 scales\n"));
}

// The larger load sum sets the bound whichever side holds it
TEST(NetReferenceRequest, BoundTakesTheLargerLoadSideInEitherOrder) {
  NetSubcircuit net = readNetSubcircuit(kCases / "single_rc.sp", "rc", 1.0);
  NetReferenceSetup riseLarger = singleRc("a", 100e-15, 50e-15, {0, 1e-10});
  NetReferenceSetup fallLarger = singleRc("b", 50e-15, 100e-15, {0, 1e-10});
  auto deckWindows = [](const NetReferenceSetup& setup) {
    std::string deck = netReferenceRequest(setup).deck;
    std::size_t start = deck.find("compose stops values");
    return deck.substr(start, deck.find('\n', start) - start);
  };
  EXPECT_EQ(deckWindows(riseLarger), deckWindows(fallLarger));

  std::vector<SlewWindow> windows = slewWindows(riseLarger, net.resistance * 100e-15);
  char expected[128];
  std::snprintf(expected, sizeof expected, "compose stops values %.9g %.9g 0", windows[0].stop, windows[1].stop);
  EXPECT_EQ(deckWindows(riseLarger), expected);

  // step: 1.25 x (2 fs ramp + 100 ps / (1 - 0.8)); slew 100 ps: ramp 100 / 0.6 ps
  EXPECT_NEAR(windows[0].stop, 1.25 * (2e-15 + 500e-12), 1e-18);
  EXPECT_NEAR(windows[1].stop, 1.25 * (1e-10 / 0.6 + 500e-12), 1e-18);
  EXPECT_NEAR(windows[1].riseRamp, 1e-10 / 0.6, 1e-21);
  EXPECT_NEAR(windows[1].maxStep, (1e-10 / 0.6 + 100e-12) / 300, 1e-21);
}

// RESULTS

TEST(ParseNetReference, RejectsResultsThatDoNotFit) {
  NetReferenceSetup setup = singleRc("rc", 100e-15, 100e-15, {0, 1e-10});
  RunResult result;
  result.name = "rc";
  result.key = "abc";
  result.values = {{"slew", {0, 1e-10}},
                   {"rise_delay_0", {1, 2}},
                   {"rise_slew_0", {3, 4}},
                   {"fall_delay_0", {5, 6}},
                   {"fall_slew_0", {7, 8}}};
  NetReference reference = parseNetReference(setup, result);
  ASSERT_EQ(reference.sinks.size(), 1u);
  EXPECT_EQ(reference.key, "abc");
  EXPECT_EQ(reference.sinks[0].riseSlew, (std::vector<double>{3, 4}));
  EXPECT_EQ(reference.sinks[0].fallDelay, (std::vector<double>{5, 6}));

  RunResult other = result;
  other.name = "rc2";
  EXPECT_EQ(errorId([&] { parseNetReference(setup, other); }), 1243);
  RunResult missing = result;
  missing.values.erase("fall_slew_0");
  EXPECT_EQ(errorId([&] { parseNetReference(setup, missing); }), 1244);
  RunResult extra = result;
  extra.values["rise_slew_0"].push_back(9);
  EXPECT_EQ(errorId([&] { parseNetReference(setup, extra); }), 1244);
  RunResult swapped = result;
  swapped.values["slew"] = {1e-10, 0};
  EXPECT_EQ(errorId([&] { parseNetReference(setup, swapped); }), 1245);
}

// RUNS

// Step: delay ln 2 RC and 20-80% slew ln 4 RC
TEST_F(NetDeckTest, SingleRcStepMatchesHandFigures) {
  Runner runner(options());
  struct Case {
    double riseLoad, fallLoad;
  };
  for (Case loads : {Case{100e-15, 100e-15}, Case{50e-15, 100e-15}, Case{100e-15, 50e-15}}) {
    std::string name = "rc_" + std::to_string(int(loads.riseLoad * 1e15)) + "_" +
                       std::to_string(int(loads.fallLoad * 1e15));
    NetReference figures = reference(runner, singleRc(name, loads.riseLoad, loads.fallLoad, {0}));
    ASSERT_EQ(figures.sinks.size(), 1u);
    const SinkReference& sink = figures.sinks[0];
    double rise = 1e3 * loads.riseLoad;
    double fall = 1e3 * loads.fallLoad;
    EXPECT_NEAR(sink.riseDelay.at(0), std::log(2.0) * rise, 1e-3 * std::log(2.0) * rise) << name;
    EXPECT_NEAR(sink.riseSlew.at(0), std::log(4.0) * rise, 1e-3 * std::log(4.0) * rise) << name;
    EXPECT_NEAR(sink.fallDelay.at(0), std::log(2.0) * fall, 1e-3 * std::log(2.0) * fall) << name;
    EXPECT_NEAR(sink.fallSlew.at(0), std::log(4.0) * fall, 1e-3 * std::log(4.0) * fall) << name;
    std::printf("[ figures  ] %s step: rise %.6g ps %.6g ps, fall %.6g ps %.6g ps\n", name.c_str(),
                sink.riseDelay[0] * 1e12, sink.riseSlew[0] * 1e12, sink.fallDelay[0] * 1e12, sink.fallSlew[0] * 1e12);
  }
  EXPECT_NEAR(std::log(2.0) * 100e-12, 69.3147e-12, 1e-16);
}

TEST_F(NetDeckTest, SingleRcRampMatchesSinglePole) {
  Runner runner(options());
  NetReferenceSetup setup = singleRc("rc_ramp", 100e-15, 100e-15, {0.1e-9, 0.4e-9, 1.5e-9});
  NetReference figures = reference(runner, setup);
  const Header& header = setup.thresholds;
  for (std::size_t i = 0; i < setup.slews.size(); ++i) {
    double ramp = header.rampTime(setup.slews[i], true);
    double delay = singlePoleCrossing(header.inputThresholdRise, ramp, 100e-12) - header.outputThresholdRise * ramp;
    double slew = (singlePoleCrossing(header.slewUpperRise, ramp, 100e-12) -
                   singlePoleCrossing(header.slewLowerRise, ramp, 100e-12)) /
                  header.slewDerate;
    const SinkReference& sink = figures.sinks.at(0);
    EXPECT_NEAR(sink.riseDelay.at(i), delay, 1e-3 * delay) << setup.slews[i];
    EXPECT_NEAR(sink.fallDelay.at(i), delay, 1e-3 * delay) << setup.slews[i];
    EXPECT_NEAR(sink.riseSlew.at(i), slew, 1e-3 * slew) << setup.slews[i];
    EXPECT_NEAR(sink.fallSlew.at(i), slew, 1e-3 * slew) << setup.slews[i];
    std::printf("[ figures  ] slew %g ps: delay %.6g ps (single pole %.6g ps), slew %.6g ps (%.6g ps)\n",
                setup.slews[i] * 1e12, sink.riseDelay[i] * 1e12, delay * 1e12, sink.riseSlew[i] * 1e12, slew * 1e12);
  }
}

// 100 ohm, 20 fF, 200 ohm, 30 fF: Elmore 5.0 ps at f1 and 11.0 ps at f2
TEST_F(NetDeckTest, LadderAtSlowRampGivesElmore) {
  NetReferenceSetup setup;
  setup.name = "ladder";
  setup.netlist = kNets / "ladder.sp";
  setup.subcircuit = "clk";
  setup.driverPin = "drv:X";
  setup.sinkPins = {"f2:CLK", "f1:CLK"};
  setup.riseLoads = setup.fallLoads = {0, 0};
  setup.slews = {1200e-12};
  setup.thresholds = libraryHeader();

  Runner runner(options());
  NetReference figures = reference(runner, setup);
  ASSERT_EQ(figures.sinks.size(), 2u);
  std::vector<double> elmore = {11.0e-12, 5.0e-12};
  for (std::size_t sink = 0; sink < 2; ++sink) {
    EXPECT_NEAR(figures.sinks[sink].riseDelay.at(0), elmore[sink], 0.01 * elmore[sink]) << setup.sinkPins[sink];
    EXPECT_NEAR(figures.sinks[sink].fallDelay.at(0), elmore[sink], 0.01 * elmore[sink]) << setup.sinkPins[sink];
    std::printf("[ figures  ] ladder %s: rise %.9g ps, fall %.9g ps\n", setup.sinkPins[sink].c_str(),
                figures.sinks[sink].riseDelay[0] * 1e12, figures.sinks[sink].fallDelay[0] * 1e12);
  }

  // a second runner takes the same figures from the cache
  Runner again(options());
  NetReference cached = reference(again, setup);
  EXPECT_TRUE(cached.fromCache);
  EXPECT_EQ(cached.key, figures.key);
  EXPECT_EQ(cached.sinks[1].riseDelay, figures.sinks[1].riseDelay);
  EXPECT_EQ(again.runsStarted(), 0);
}

// lumped has no resistor, so its sinks are the driver node through 0 V ties
TEST_F(NetDeckTest, LumpedNetFollowsItsDriver) {
  NetReferenceSetup setup;
  setup.name = "lumped";
  setup.netlist = kNets / "lumped.sp";
  setup.subcircuit = "clk";
  setup.driverPin = "drv:X";
  setup.sinkPins = {"f1:CLK", "f2:CLK"};
  setup.riseLoads = {2e-15, 1e-15};
  setup.fallLoads = {1e-15, 2e-15};
  setup.slews = {0, 0.5e-9};
  setup.thresholds = libraryHeader();
  EXPECT_EQ(readNetSubcircuit(setup.netlist, "clk", 1.0).resistance, 0.0);

  Runner runner(options());
  NetReference figures = reference(runner, setup);
  std::vector<double> slews = {0.6 * kStepRamp, 0.5e-9};
  for (const SinkReference& sink : figures.sinks)
    for (std::size_t i = 0; i < slews.size(); ++i) {
      EXPECT_EQ(sink.riseDelay.at(i), 0.0) << i;
      EXPECT_EQ(sink.fallDelay.at(i), 0.0) << i;
      EXPECT_NEAR(sink.riseSlew.at(i), slews[i], 1e-3 * slews[i]) << i;
      EXPECT_NEAR(sink.fallSlew.at(i), slews[i], 1e-3 * slews[i]) << i;
    }
}

// open_pin's f2 follows the driver only through a 10/15 capacitive divider
TEST_F(NetDeckTest, SinkThatNeverCrossesIsRejected) {
  NetReferenceSetup open;
  open.name = "open_pin";
  open.netlist = kNets / "open_pin.sp";
  open.subcircuit = "clk";
  open.driverPin = "drv:X";
  open.sinkPins = {"f1:CLK", "f2:CLK"};
  open.riseLoads = open.fallLoads = {2e-15, 2e-15};
  open.slews = {0};
  open.thresholds = libraryHeader();
  NetReferenceSetup good = singleRc("rc_good", 100e-15, 100e-15, {0});

  Runner runner(options());
  std::vector<RunRequest> requests = {netReferenceRequest(open), netReferenceRequest(good)};
  std::vector<RunOutcome> outcomes;
  ASSERT_NO_THROW(outcomes = runner.runEach(requests));
  ASSERT_EQ(outcomes.size(), 2u);
  EXPECT_FALSE(outcomes[0].result);
  EXPECT_TRUE(contains(outcomes[0].error, "open_pin (" + (root_ / "runs" / "open_pin").string() + "): ")) << outcomes[0].error;
  EXPECT_TRUE(contains(outcomes[0].error, "failed") || contains(outcomes[0].error, "Error")) << outcomes[0].error;
  ASSERT_TRUE(outcomes[1].result);
  EXPECT_TRUE(outcomes[1].error.empty());
  EXPECT_NEAR(parseNetReference(good, *outcomes[1].result).sinks[0].riseDelay.at(0), std::log(2.0) * 100e-12,
              1e-3 * std::log(2.0) * 100e-12);

  // run() raises one error for the same list, naming the rejected run
  std::string message = messageOf([&] { runner.run(requests); });
  EXPECT_TRUE(contains(message, "[ERROR WWD-1200] 1 of 2 runs rejected:\n  open_pin (")) << message;
  EXPECT_FALSE(contains(message, "rc_good")) << message;
}

// A stop 2% short of the far sink's 50% crossing must fail, and one 2% past
// the latest crossing of every sink must pass
TEST_F(NetDeckTest, StopCutTooShortIsRejected) {
  std::vector<int> taps = {3, 30, 150, 300};
  fs::path netlist = file("line300.sp", lineNetlist(300, taps));
  NetReferenceSetup setup = lineSetup("line_step", netlist, taps);
  setup.slews = {0};

  Runner runner(options());
  NetReference figures = reference(runner, setup);
  NetSubcircuit net = readNetSubcircuit(netlist, "line", 1.0);
  double bound = net.resistance * (net.capacitance + 4 * 2.2e-15);
  double stop = slewWindows(setup, bound).at(0).stop;

  double driverCross = 0.5 * kStepRamp;
  const SinkReference& far = figures.sinks.back();
  double firstMiss = driverCross + std::min(far.riseDelay[0], far.fallDelay[0]);
  double lastCross = 0;
  for (const SinkReference& sink : figures.sinks)
    lastCross = std::max({lastCross, driverCross + sink.riseDelay[0] + sink.riseSlew[0],
                          driverCross + sink.fallDelay[0] + sink.fallSlew[0]});
  std::printf("[ figures  ] stop %.6g ps, far 50%% crossing %.6g ps, latest crossing below %.6g ps\n", stop * 1e12,
              firstMiss * 1e12, lastCross * 1e12);
  ASSERT_LT(lastCross, stop);

  NetReferenceSetup shortStop = setup;
  shortStop.name = "line_short";
  shortStop.stopScale = 0.98 * firstMiss / stop;
  NetReferenceSetup enough = setup;
  enough.name = "line_enough";
  enough.stopScale = 1.02 * lastCross / stop;
  std::vector<RunOutcome> outcomes = runner.runEach({netReferenceRequest(shortStop), netReferenceRequest(enough)});
  EXPECT_FALSE(outcomes.at(0).result);
  EXPECT_TRUE(contains(outcomes[0].error, "line_short (")) << outcomes[0].error;
  EXPECT_TRUE(contains(outcomes[0].error, "failed") || contains(outcomes[0].error, "Error")) << outcomes[0].error;
  ASSERT_TRUE(outcomes.at(1).result) << outcomes[1].error;
  EXPECT_EQ(parseNetReference(enough, *outcomes[1].result).sinks.size(), 4u);
  EXPECT_EQ(errorId([&] { runner.run({netReferenceRequest(shortStop)}); }), 1200);
}

// Halving or quartering the maximum step moves no delay or slew by more than
// 0.1% or 0.05 ps
TEST_F(NetDeckTest, MaximumStepStudyOnThreeHundredNodeLine) {
  std::vector<int> taps = {3, 30, 150, 300};
  fs::path netlist = file("line300.sp", lineNetlist(300, taps));
  std::vector<NetReferenceSetup> setups;
  for (double scale : {1.0, 0.5, 0.25}) {
    NetReferenceSetup setup = lineSetup("line_" + std::to_string(int(scale * 100)), netlist, taps);
    setup.maxStepScale = scale;
    setups.push_back(setup);
  }
  std::vector<RunRequest> requests;
  for (const NetReferenceSetup& setup : setups) requests.push_back(netReferenceRequest(setup));

  Runner runner(options(3));
  std::vector<RunResult> results = runner.run(requests);
  std::vector<NetReference> figures;
  for (std::size_t i = 0; i < setups.size(); ++i) figures.push_back(parseNetReference(setups[i], results.at(i)));

  double worst = 0;
  std::string worstAt;
  for (std::size_t run = 1; run < figures.size(); ++run)
    for (std::size_t sink = 0; sink < taps.size(); ++sink)
      for (std::size_t slew = 0; slew < kLibrarySlews.size(); ++slew) {
        const SinkReference& base = figures[0].sinks[sink];
        const SinkReference& fine = figures[run].sinks[sink];
        std::vector<std::pair<const char*, std::pair<double, double>>> pairs = {
            {"rise delay", {base.riseDelay[slew], fine.riseDelay[slew]}},
            {"rise slew", {base.riseSlew[slew], fine.riseSlew[slew]}},
            {"fall delay", {base.fallDelay[slew], fine.fallDelay[slew]}},
            {"fall slew", {base.fallSlew[slew], fine.fallSlew[slew]}}};
        for (const auto& [what, values] : pairs) {
          double ratio = studyRatio(values.first, values.second);
          std::ostringstream where;
          where << setups[run].name << " " << setups[0].sinkPins[sink] << " slew " << kLibrarySlews[slew] << " "
                << what << ": " << values.first << " against " << values.second;
          EXPECT_LE(ratio, 1.0) << where.str();
          if (ratio > worst) {
            worst = ratio;
            worstAt = where.str();
          }
        }
      }
  std::printf("[ figures  ] worst change %.3f of the limit at %s\n", worst, worstAt.c_str());
  std::printf("[ figures  ] ngspice cpu %.2f s for the three runs\n", runner.cpuSeconds());
}

// A 400-node tree with seven slews must stay within a few seconds of ngspice
TEST_F(NetDeckTest, FourHundredNodeTreeWithSevenSlews) {
  fs::path netlist = file("tree.sp", treeNetlist());
  NetReferenceSetup setup;
  setup.name = "tree";
  setup.netlist = netlist;
  setup.subcircuit = "tree";
  setup.driverPin = "drv:X";
  setup.sinkPins = {"b1:CLK", "b2:CLK", "b3:CLK", "b4:CLK"};
  setup.riseLoads = setup.fallLoads = {2e-15, 2e-15, 2e-15, 2e-15};
  setup.slews = kLibrarySlews;
  setup.thresholds = libraryHeader();

  Runner runner(options(1));
  NetReference figures = reference(runner, setup);
  ASSERT_EQ(figures.sinks.size(), 4u);

  // equal loads make the falling copy the mirror of the rising one
  for (std::size_t slew = 0; slew < setup.slews.size(); ++slew) {
    for (std::size_t sink = 0; sink < 4; ++sink) {
      const SinkReference& figure = figures.sinks[sink];
      EXPECT_LE(studyRatio(figure.riseDelay[slew], figure.fallDelay[slew]), 1.0) << sink << " " << slew;
      EXPECT_LE(studyRatio(figure.riseSlew[slew], figure.fallSlew[slew]), 1.0) << sink << " " << slew;
    }
    // branches further down the trunk are later
    for (std::size_t sink = 1; sink < 4; ++sink)
      EXPECT_GT(figures.sinks[sink].riseDelay[slew], figures.sinks[sink - 1].riseDelay[slew]) << sink << " " << slew;
  }
  std::printf("[ figures  ] 400-node tree, 7 slews: ngspice cpu %.2f s\n", runner.cpuSeconds());
  EXPECT_LT(runner.cpuSeconds(), 10.0);
}

}  // namespace
