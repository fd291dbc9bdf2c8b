#include <cmath>
#include <fstream>
#include <string>
#include <vector>

#include "check/wires.hpp"
#include "delay/response.hpp"
#include "support.hpp"

using namespace wwd;

namespace {

const std::string sourceDir = WWD_SOURCE_DIR;

check::Comparison item(const std::string& net, double reference, double model) {
  return {"case", net, net + "/f1:CLK", true, 60e-12, reference, model};
}

void write(const std::string& path, const std::string& text) {
  std::ofstream out(path);
  out << text;
}

// a uniform line of segments, written as SPEF and as its SPICE subcircuit
// from one loop, with one dfrtp_4 sink at the far end
void writeLine(const std::string& folder, const std::string& name, int segments, double ohms, double femtofarads) {
  std::string spef =
      "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"" + name + "\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
      "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n*D_NET clk 0\n*CONN\n"
      "*I drv:X O *D sky130_fd_sc_hd__clkbuf_8\n*I f1:CLK I *D sky130_fd_sc_hd__dfrtp_4\n*CAP\n";
  std::string spice = "* " + name + "\n\n* pins: drv:X f1:CLK\n.subckt clk drv_X f1_CLK k=1\n";
  auto node = [&](int k) {
    return k == 0 ? std::string("drv:X") : k == segments ? "f1:CLK" : "clk:" + std::to_string(k);
  };
  auto spiceNode = [&](int k) {
    return k == 0 ? std::string("drv_X") : k == segments ? "f1_CLK" : "clk_" + std::to_string(k);
  };
  for (int k = 1; k <= segments; ++k) {
    spef += std::to_string(k) + " " + node(k) + " " + std::to_string(femtofarads) + "\n";
    spice += "C" + std::to_string(k) + " " + spiceNode(k) + " 0 " + std::to_string(femtofarads) + "f\n";
  }
  spef += "*RES\n";
  for (int k = 1; k <= segments; ++k) {
    spef += std::to_string(k) + " " + node(k - 1) + " " + node(k) + " " +
            std::to_string(ohms) + "\n";
    spice += "R" + std::to_string(k) + " " + spiceNode(k - 1) + " " + spiceNode(k) + " " + std::to_string(ohms) + "\n";
  }
  write(folder + "/" + name + ".spef", spef + "*END\n");
  write(folder + "/" + name + ".sp", spice + ".ends\n");
}

check::WiresOptions benchOf(const std::string& folder, const std::vector<std::string>& cases) {
  std::string index = "case\tnet\texpect\n";
  for (const std::string& name : cases) index += name + "\tclk\tok\n";
  write(folder + "/cases.tsv", index);
  check::WiresOptions options;
  options.folders = {{folder, true}};
  options.liberty = sourceDir + "/lib/tt/wuwiredelay_tt.lib";
  options.thresholds = sourceDir + "/lib/tt/wuwiredelay_tt.lib";
  options.ladder = sourceDir + "/tests/cases/nets/ladder.spef";
  options.deckDir = sourceDir + "/decks/ref";
  options.runner.jobs = 2;
  options.runner.cacheDir = folder + "/cache";
  options.runner.workDir = folder + "/runs";
  return options;
}

}  // namespace

TEST(WiresRule, FloorAndShareEitherSideOfTheirLimits) {
  // 2 ps floor below 40 ps
  EXPECT_FALSE(item("a", 30e-12, 32.0e-12 - 1e-16).misses());
  EXPECT_TRUE(item("a", 30e-12, 32.0e-12 + 1e-16).misses());
  EXPECT_TRUE(item("a", 30e-12, 28.0e-12 - 1e-16).misses());
  // 5% above it
  EXPECT_FALSE(item("a", 100e-12, 104.99e-12).misses());
  EXPECT_TRUE(item("a", 100e-12, 105.01e-12).misses());
  EXPECT_DOUBLE_EQ(delay::bound(30e-12), 2e-12);
  EXPECT_DOUBLE_EQ(delay::bound(100e-12), 5e-12);
}

TEST(WiresRule, ControlFailsWhenEveryItemMeetsTheRule) {
  std::vector<check::Comparison> items = {item("a", 100e-12, 101e-12), item("b", 20e-12, 21e-12)};
  check::ControlVerdict verdict = check::judgeControl(items);
  EXPECT_EQ(verdict.items, 2);
  EXPECT_EQ(verdict.misses, 0);
  EXPECT_FALSE(verdict.discriminates());
  std::swap(items[0], items[1]);
  EXPECT_FALSE(check::judgeControl(items).discriminates());
}

TEST(WiresRule, ControlPassesOnOneMissInEitherOrder) {
  std::vector<check::Comparison> items = {item("meets", 100e-12, 101e-12), item("misses", 100e-12, 110e-12)};
  for (int order = 0; order < 2; ++order) {
    check::ControlVerdict verdict = check::judgeControl(items);
    EXPECT_EQ(verdict.misses, 1);
    EXPECT_TRUE(verdict.discriminates());
    ASSERT_GE(verdict.worst, 0);
    EXPECT_EQ(items[verdict.worst].net, "misses");
    std::swap(items[0], items[1]);
  }
}

// the worst is the largest error over its own bound, not the largest error
TEST(WiresRule, WorstByShareOfItsBoundInEitherOrder) {
  std::vector<check::Comparison> items = {item("small", 10e-12, 13.5e-12), item("large", 400e-12, 424e-12)};
  for (int order = 0; order < 2; ++order) {
    check::ControlVerdict verdict = check::judgeControl(items);
    EXPECT_EQ(items[verdict.worst].net, "small");  // 1.75 of 2 ps against 1.2 of 20 ps
    std::swap(items[0], items[1]);
  }
}

// a sink with no AWE model is a failed item, and the worst, wherever it stands
TEST(WiresRule, UnmodelledItemMissesAndIsWorstInEitherOrder) {
  check::Comparison none = item("none", 100e-12, 0);
  none.modelled = false;
  EXPECT_TRUE(none.misses());
  EXPECT_TRUE(std::isinf(none.share()));
  std::vector<check::Comparison> items = {item("misses", 100e-12, 130e-12), none};
  for (int order = 0; order < 2; ++order) {
    check::ControlVerdict verdict = check::judgeControl(items);
    EXPECT_EQ(verdict.misses, 2);
    EXPECT_EQ(items[verdict.worst].net, "none");
    std::swap(items[0], items[1]);
  }
}

// Elmore meets the rule on two short lines and misses on a 1 ns line, through
// the whole bench with ngspice
TEST(WiresBench, ControlRowNeedsANetOnWhichElmoreMisses) {
  TempFolder folder;
  writeLine(folder.path().string(), "short_a", 10, 25, 2);
  writeLine(folder.path().string(), "short_b", 20, 10, 1);
  writeLine(folder.path().string(), "long", 40, 50, 40);

  check::WiresResult meets = check::runWires(benchOf(folder.path().string(), {"short_a", "short_b"}));
  EXPECT_TRUE(meets.failedReferences.empty());
  EXPECT_EQ(meets.elmoreControl.items, 2 * 2 * 5);
  EXPECT_FALSE(meets.elmoreControl.discriminates());
  EXPECT_LE(std::abs(meets.ladderElmore - 11e-12), 11e-24);

  for (std::vector<std::string> cases :
       {std::vector<std::string>{"short_a", "long"}, std::vector<std::string>{"long", "short_a"}}) {
    check::WiresResult result = check::runWires(benchOf(folder.path().string(), cases));
    EXPECT_TRUE(result.failedReferences.empty());
    EXPECT_TRUE(result.elmoreControl.discriminates()) << cases[0];
    EXPECT_EQ(result.elmore[result.elmoreControl.worst].caseName, "long");
    EXPECT_TRUE(contains(check::wiresFigures(result), "elmore_control_misses = ")) << check::wiresFigures(result);
  }
}

TEST(WiresBench, RejectedReferenceIsCounted) {
  TempFolder folder;
  writeLine(folder.path().string(), "short_a", 10, 25, 2);
  // the reference netlist leaves the sink open, so its meas never crosses
  std::string spice = "* pins: drv:X f1:CLK\n.subckt clk drv_X f1_CLK k=1\nR1 drv_X mid 100\nC1 mid 0 5f\n"
                      "Rleak f1_CLK 0 1k\n.ends\n";
  write(folder.path().string() + "/short_a.sp", spice);
  check::WiresResult result = check::runWires(benchOf(folder.path().string(), {"short_a"}));
  EXPECT_EQ(result.failedReferences.size(), 1u);
  EXPECT_TRUE(contains(check::wiresFigures(result), "failed_references = 1"));
}

TEST(WiresBench, MissingOrGarbledIndexFails) {
  TempFolder folder;
  check::WiresOptions options = benchOf(folder.path().string(), {"absent"});
  EXPECT_NE(errorId([&] { check::runWires(options); }), 0);
  write(folder.path().string() + "/cases.tsv", "net\texpect\nclk\tok\n");
  EXPECT_EQ(errorId([&] { check::runWires(options); }), 1961);
  write(folder.path().string() + "/cases.tsv", "case\tnet\texpect\nshort\tclk\n");
  EXPECT_EQ(errorId([&] { check::runWires(options); }), 1962);
  write(folder.path().string() + "/cases.tsv", "case\tnet\texpect\n");
  EXPECT_EQ(errorId([&] { check::runWires(options); }), 1963);
  std::filesystem::remove(folder.path().string() + "/cases.tsv");
  EXPECT_EQ(errorId([&] { check::runWires(options); }), 1960);
}

TEST(WiresBench, AboveLimitCaseMustBeACaseOfTheBench) {
  TempFolder folder;
  writeLine(folder.path().string(), "short_a", 10, 25, 2);
  check::WiresOptions options = benchOf(folder.path().string(), {"short_a"});
  options.aboveLimitCase = folder.path().string() + "/short_b";
  EXPECT_EQ(errorId([&] { check::runWires(options); }), 1968);
  options.aboveLimitCase = "short_a";  // the folder is part of the name
  EXPECT_EQ(errorId([&] { check::runWires(options); }), 1968);
}

// AWE meets the rule on a short and a 1 ns line where q = 1 misses on the
// long one, with the cases in either order
TEST(WiresBench, AweMeetsWhereTheFirstOrderMisses) {
  TempFolder folder;
  writeLine(folder.path().string(), "short_a", 10, 25, 2);
  writeLine(folder.path().string(), "long", 40, 50, 40);
  double reproduction = -1;
  for (std::vector<std::string> cases :
       {std::vector<std::string>{"short_a", "long"}, std::vector<std::string>{"long", "short_a"}}) {
    check::WiresOptions options = benchOf(folder.path().string(), cases);
    options.aboveLimitCase = folder.path().string() + "/long";
    check::WiresResult result = check::runWires(options);
    ASSERT_TRUE(result.failedReferences.empty());
    ASSERT_EQ(result.aweSinks.size(), 4u);  // two sinks, two edges
    EXPECT_EQ(result.aweDelay.items, 4 * 5);
    EXPECT_EQ(result.aweSlew.items, 4 * 5);
    EXPECT_EQ(result.aweDelay.misses, 0) << check::wiresReport(result);
    EXPECT_EQ(result.aweSlew.misses, 0) << check::wiresReport(result);
    for (const check::AweSink& sink : result.aweSinks) {
      EXPECT_GE(sink.order, 1);
      EXPECT_LT(sink.order, sink.illConditionedOrder > 0 ? sink.illConditionedOrder : 9);
    }
    EXPECT_TRUE(result.aweFirstOrderControl.discriminates());
    EXPECT_EQ(result.aweFirstOrder[result.aweFirstOrderControl.worst].caseName, "long");
    EXPECT_LE(result.aweReproduction, 1e-9);
    if (reproduction < 0) reproduction = result.aweReproduction;
    EXPECT_EQ(result.aweReproduction, reproduction);  // the greatest, whatever the order
    EXPECT_FALSE(result.aboveLimit.empty());
    for (const check::AboveLimit& above : result.aboveLimit) EXPECT_GE(above.order, 2);
    std::string figures = check::wiresFigures(result);
    EXPECT_TRUE(contains(figures, "awe_delay_failed = 0")) << figures;
    EXPECT_TRUE(contains(figures, "awe_slew_failed = 0")) << figures;
    EXPECT_TRUE(contains(figures, "awe_q1_misses = ")) << figures;
    EXPECT_TRUE(contains(check::aweTable(result), "\tlong\tclk\tf1:CLK\trise\ttree\t")) << check::aweTable(result);
  }
}

// PRIMA meets the rule on the same two lines, and its moment and passivity
// figures are the greatest over the nets whatever their order
TEST(WiresBench, PrimaMeetsOnBothLines) {
  TempFolder folder;
  writeLine(folder.path().string(), "short_a", 10, 25, 2);
  writeLine(folder.path().string(), "long", 40, 50, 40);
  double moments = -1;
  double passivity = -1;
  for (std::vector<std::string> cases :
       {std::vector<std::string>{"short_a", "long"}, std::vector<std::string>{"long", "short_a"}}) {
    check::WiresResult result = check::runWires(benchOf(folder.path().string(), cases));
    ASSERT_TRUE(result.failedReferences.empty());
    EXPECT_EQ(result.primaNets, 4);
    ASSERT_EQ(result.primaSinks.size(), 4u);
    EXPECT_EQ(result.primaDelay.items, 4 * 5);
    EXPECT_EQ(result.primaSlew.items, 4 * 5);
    EXPECT_EQ(result.primaDelay.misses, 0) << check::wiresReport(result);
    EXPECT_EQ(result.primaSlew.misses, 0) << check::wiresReport(result);
    for (const check::PrimaSink& sink : result.primaSinks) {
      EXPECT_GE(sink.order, 1);
      EXPECT_LE(sink.order, sink.reached);
      EXPECT_FALSE(sink.passiveOrders.empty());
    }
    EXPECT_GT(result.primaMomentError, 0);
    EXPECT_LE(result.primaMomentError, 1e-9);
    EXPECT_LE(result.primaPassivityRatio, 1);
    EXPECT_TRUE(result.nonPassive.empty());
    if (moments < 0) {
      moments = result.primaMomentError;
      passivity = result.primaPassivityRatio;
    }
    EXPECT_EQ(result.primaMomentError, moments);
    EXPECT_EQ(result.primaPassivityRatio, passivity);
    std::string figures = check::wiresFigures(result);
    EXPECT_TRUE(contains(figures, "prima_delay_failed = 0")) << figures;
    EXPECT_TRUE(contains(figures, "prima_slew_failed = 0")) << figures;
    EXPECT_TRUE(contains(figures, "prima_nonpassive_orders = 0")) << figures;
    EXPECT_TRUE(contains(check::primaTable(result), "\tlong\tclk\tf1:CLK\tfall\ttree\t8\t"))
        << check::primaTable(result);
  }
}
