#include <gtest/gtest.h>
#include <unistd.h>

#include <cctype>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>

#include "spice/models.hpp"
#include "support.hpp"
#include "util/reporter.hpp"

namespace {

namespace fs = std::filesystem;
using wwd::spice::netlistDevices;
using wwd::spice::reducedModels;
using wwd::spice::writeReducedModels;

const std::set<std::string> kCellDevices{"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                                         "sky130_fd_pr__special_nfet_01v8"};


fs::path freshFolder(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("wwd_" + name + "." + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

void writeText(const fs::path& file, const std::string& text) {
  fs::create_directories(file.parent_path());
  std::ofstream out(file, std::ios::binary | std::ios::trunc);
  out << text;
  out.close();
  if (!out) throw std::runtime_error("cannot write " + file.string());
}

std::string readText(const fs::path& file) {
  std::ifstream in(file, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + file.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string kitLibrary() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) throw std::runtime_error("PDK_ROOT is not set");
  return std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

// SYNTHETIC LIBRARY

fs::path writeSyntheticLibrary(const fs::path& folder) {
  writeText(folder / "top.lib",
            "* synthetic model library\n"
            ".LIB typical\n"
            ".param vdd_nominal = 1.8\n"
            ".inc \"parts/corner.spice\"\n"
            ".include parts/devices.spice\n"
            ".endl typical\n"
            "\n"
            ".lib slow\n"
            ".param slow_factor = 0.9\n"
            ".lib 'top.lib' typical\n"
            ".endl slow\n");

  writeText(folder / "parts/corner.spice",
            "* corner parameters\n"
            ".param\n"
            "+ width_offset = 0.01\n"
            "* comment inside the block\n"
            "\n"
            "+ length_offset = {0.02 * vdd_nominal}\n"
            ".option scale=1e-6\n"
            ".func halve(x) {x / 2}\n"
            ".include \"nested/extra.spice\"\n");

  writeText(folder / "parts/nested/extra.spice", ".PARAM extra_margin = 0.05\n");

  writeText(folder / "parts/devices.spice",
            "* devices\n"
            ".model unused_diode d is=1e-14\n"
            "+ n=1.1\n"
            ".MODEL shared_nmos.0 nmos level=1\n"
            "* binned card\n"
            "+ vto=0.4\n"
            ".SUBCKT cell_inner d g s b\n"
            ".param w=1\n"
            "m1 d g s b shared_nmos w={w}\n"
            ".model inner_local nmos level=1\n"
            ".ENDS cell_inner\n"
            ".subckt cell_unused a b\n"
            "r1 a b 1k\n"
            ".ends cell_unused\n"
            ".subckt cell_outer a y b\n"
            "* local helper, defined and called here only\n"
            ".subckt local_helper p q\n"
            "r1 p q 1k\n"
            ".ends local_helper\n"
            "xinner a y 0 b\n"
            "+ cell_inner w = 2\n"
            "xhelper a y local_helper\n"
            ".ends cell_outer\n"
            "rtop a b 1k\n"
            "+ tc1=0\n");

  return folder / "top.lib";
}

const std::string kTypicalOuter =
    ".param vdd_nominal = 1.8\n"
    ".param\n"
    "+ width_offset = 0.01\n"
    "+ length_offset = {0.02 * vdd_nominal}\n"
    ".option scale=1e-6\n"
    ".func halve(x) {x / 2}\n"
    ".PARAM extra_margin = 0.05\n"
    ".MODEL shared_nmos.0 nmos level=1\n"
    "+ vto=0.4\n"
    ".SUBCKT cell_inner d g s b\n"
    ".param w=1\n"
    "m1 d g s b shared_nmos w={w}\n"
    ".model inner_local nmos level=1\n"
    ".ENDS cell_inner\n"
    ".subckt cell_outer a y b\n"
    "* local helper, defined and called here only\n"
    ".subckt local_helper p q\n"
    "r1 p q 1k\n"
    ".ends local_helper\n"
    "xinner a y 0 b\n"
    "+ cell_inner w = 2\n"
    "xhelper a y local_helper\n"
    ".ends cell_outer\n";

TEST(ReducedModels, KeepsParametersAndCalledBlocks) {
  fs::path library = writeSyntheticLibrary(freshFolder("models_keep"));

  EXPECT_EQ(reducedModels(library.string(), "typical", {"cell_outer"}), kTypicalOuter);
  EXPECT_EQ(reducedModels(library.string(), "TYPICAL", {"CELL_OUTER"}), kTypicalOuter);
  EXPECT_EQ(reducedModels(library.string(), "slow", {"cell_outer"}),
            ".param slow_factor = 0.9\n" + kTypicalOuter);
}

TEST(ReducedModels, DropsUnusedBlocksAndCards) {
  fs::path library = writeSyntheticLibrary(freshFolder("models_drop"));

  std::string inner = reducedModels(library.string(), "typical", {"cell_inner"});
  EXPECT_TRUE(contains(inner, ".MODEL shared_nmos.0"));
  EXPECT_FALSE(contains(inner, "cell_outer"));

  std::string unused = reducedModels(library.string(), "typical", {"cell_unused"});
  EXPECT_TRUE(contains(unused, ".subckt cell_unused a b\nr1 a b 1k\n.ends cell_unused\n"));
  EXPECT_TRUE(contains(unused, ".PARAM extra_margin"));
  for (const char* dropped : {"shared_nmos", "unused_diode", "n=1.1", "cell_inner", "rtop", "tc1", "* corner",
                              "* comment", "* devices", "* binned"})
    EXPECT_FALSE(contains(unused, dropped)) << dropped;
}

TEST(ReducedModels, MissingDeviceFailsNamingIt) {
  fs::path library = writeSyntheticLibrary(freshFolder("models_device"));
  std::string message = messageOf([&] { reducedModels(library.string(), "typical", {"cell_outer", "nokit"}); });
  EXPECT_TRUE(contains(message, "nokit")) << message;
  EXPECT_TRUE(contains(message, "typical")) << message;
  EXPECT_TRUE(contains(message, library.string())) << message;
  EXPECT_EQ(errorId([&] { reducedModels(library.string(), "typical", {"cell_outer", "nokit"}); }), 1162);
}

TEST(ReducedModels, MissingIncludeFailsNamingPath) {
  fs::path folder = freshFolder("models_include");
  writeText(folder / "top.lib", ".lib typical\n.param a=1\n.include \"parts/absent.spice\"\n.endl typical\n");
  std::string message = messageOf([&] { reducedModels((folder / "top.lib").string(), "typical", {}); });
  EXPECT_TRUE(contains(message, (folder / "parts/absent.spice").string())) << message;
  EXPECT_TRUE(contains(message, "top.lib:3")) << message;
  EXPECT_EQ(errorId([&] { reducedModels((folder / "top.lib").string(), "typical", {}); }), 1150);
}

TEST(ReducedModels, MissingSectionOrLibraryFails) {
  fs::path library = writeSyntheticLibrary(freshFolder("models_section"));
  std::string message = messageOf([&] { reducedModels(library.string(), "nokit", {"cell_outer"}); });
  EXPECT_TRUE(contains(message, "section nokit")) << message;
  EXPECT_TRUE(contains(message, library.string())) << message;

  std::string absent = (library.parent_path() / "nokit.lib").string();
  message = messageOf([&] { reducedModels(absent, "typical", {"cell_outer"}); });
  EXPECT_TRUE(contains(message, absent)) << message;
}

TEST(ReducedModels, GarbledLibraryFails) {
  fs::path folder = freshFolder("models_garbled");

  writeText(folder / "open.lib", "* no end\n.lib typical\n.param a=1\n");
  std::string message = messageOf([&] { reducedModels((folder / "open.lib").string(), "typical", {}); });
  EXPECT_TRUE(contains(message, "open.lib line 2, ")) << message;
  EXPECT_TRUE(contains(message, ".endl")) << message;
  EXPECT_EQ(errorId([&] { reducedModels((folder / "open.lib").string(), "typical", {}); }), 1148);

  writeText(folder / "block.lib", ".lib typical\n.subckt cell_broken a b\nr1 a b 1k\n.endl typical\n");
  message = messageOf([&] { reducedModels((folder / "block.lib").string(), "typical", {"cell_broken"}); });
  EXPECT_TRUE(contains(message, "block.lib line 2, ")) << message;
  EXPECT_TRUE(contains(message, "cell_broken")) << message;

  // .ends one line past the end of the section
  writeText(folder / "late.lib", ".lib typical\n.subckt cell_late a b\nr1 a b 1k\n.endl typical\n.ends cell_late\n");
  message = messageOf([&] { reducedModels((folder / "late.lib").string(), "typical", {"cell_late"}); });
  EXPECT_TRUE(contains(message, "late.lib line 2, ")) << message;
  EXPECT_EQ(errorId([&] { reducedModels((folder / "late.lib").string(), "typical", {"cell_late"}); }), 1161);

  writeText(folder / "stray.lib", ".lib typical\n.ends cell_stray\n.endl typical\n");
  message = messageOf([&] { reducedModels((folder / "stray.lib").string(), "typical", {}); });
  EXPECT_TRUE(contains(message, "stray.lib line 2, ")) << message;
  EXPECT_EQ(errorId([&] { reducedModels((folder / "stray.lib").string(), "typical", {}); }), 1153);

  writeText(folder / "loop.lib", ".lib typical\n.include loop.spice\n.endl typical\n");
  writeText(folder / "loop.spice", ".param a=1\n.include \"loop.spice\"\n");
  message = messageOf([&] { reducedModels((folder / "loop.lib").string(), "typical", {}); });
  EXPECT_TRUE(contains(message, "loop.spice:2")) << message;
  EXPECT_EQ(errorId([&] { reducedModels((folder / "loop.lib").string(), "typical", {}); }), 1151);

  writeText(folder / "called.lib", ".lib typical\n.subckt cell_caller a b\nx1 a b nokit\n.ends\n.endl typical\n");
  message = messageOf([&] { reducedModels((folder / "called.lib").string(), "typical", {"cell_caller"}); });
  EXPECT_TRUE(contains(message, "nokit")) << message;
  EXPECT_TRUE(contains(message, "called.lib line 2, subcircuit cell_caller")) << message;
}

TEST(ReducedModels, WritesBannerAndRenames) {
  fs::path library = writeSyntheticLibrary(freshFolder("models_write"));
  fs::path output = library.parent_path() / "generated/deep/typical.spice";

  writeReducedModels(library.string(), "typical", {"cell_outer"}, output.string());
  std::string text = readText(output);
  std::string banner = text.substr(0, text.find(".param"));
  EXPECT_TRUE(contains(banner, "wuwiredelay")) << banner;
  EXPECT_TRUE(contains(banner, library.string())) << banner;
  EXPECT_TRUE(contains(banner, "typical")) << banner;
  EXPECT_TRUE(contains(banner, "cell_outer")) << banner;
  EXPECT_TRUE(contains(banner, "Do not edit")) << banner;
  EXPECT_EQ(text.substr(banner.size()), kTypicalOuter);

  std::istringstream lines(banner);
  std::string line;
  while (std::getline(lines, line)) EXPECT_EQ(line.substr(0, 2), "* ") << line;

  for (const auto& entry : fs::directory_iterator(output.parent_path()))
    EXPECT_EQ(entry.path(), output) << "left over: " << entry.path();

  fs::path failed = output.parent_path() / "failed.spice";
  EXPECT_THROW(writeReducedModels(library.string(), "typical", {"nokit"}, failed.string()), std::runtime_error);
  EXPECT_FALSE(fs::exists(failed));
}

// KIT CORNERS

std::set<std::string> subcktNames(const std::string& text) {
  std::set<std::string> names;
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string command, name;
    words >> command >> name;
    for (char& c : command) c = char(std::tolower((unsigned char)c));
    if (command == ".subckt") names.insert(name);
  }
  return names;
}

TEST(ReducedModels, KitCornersHoldOnlyTheCellDevices) {
  std::string library = kitLibrary();
  auto whole = fs::file_size(fs::path(library).parent_path() / "continuous/models_fet.spice");

  for (const char* corner : {"tt", "ss", "ff"}) {
    std::string text = reducedModels(library, corner, kCellDevices);
    std::cout << "reduced " << corner << ": " << text.size() << " bytes, models_fet.spice alone " << whole
              << " bytes\n";
    EXPECT_LT(text.size(), whole / 2) << corner;

    EXPECT_EQ(subcktNames(text), kCellDevices) << corner;
    EXPECT_FALSE(subcktNames(text).count("sky130_fd_pr__nfet_g5v0d10v5")) << corner;
    EXPECT_TRUE(contains(text, ".param MC_MM_SWITCH=0")) << corner;
    EXPECT_TRUE(contains(text, ".option scale=1.0u")) << corner;
  }

  std::string message = messageOf([&] { reducedModels(library, "tt", {"sky130_fd_pr__nfet_01v8", "nokit"}); });
  EXPECT_TRUE(contains(message, "nokit")) << message;
}

// NGSPICE EQUIVALENCE

struct SpiceRun {
  std::string results;  // text between the two result markers
  double seconds = 0;
};

SpiceRun runInverter(const fs::path& folder, const std::string& name, const std::string& models) {
  std::string deck = "* reduced model check\n" + models +
                     "\n.option scale=1e-6\n"
                     "\n"
                     "vsupply vdd 0 1.8\n"
                     "vin in 0 pulse(0 1.8 100p 40p 40p 500p 1.2n)\n"
                     "xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.265 pd=2.53 as=0.265 ps=2.53\n"
                     "xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36\n"
                     "xpass out vdd far 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.0594 pd=0.69 "
                     "as=0.066 ps=0.745\n"
                     "cfar far 0 2f\n"
                     "cout out 0 1f\n"
                     "\n"
                     ".tran 1p 1.4n\n"
                     ".control\n"
                     "set numdgt=15\n"
                     "run\n"
                     "echo \"results begin\"\n"
                     "meas tran fall_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1\n"
                     "meas tran rise_delay trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1\n"
                     "meas tran far_delay trig v(in) val=0.9 fall=1 targ v(far) val=0.6 rise=1\n"
                     "meas tran far_peak max v(far)\n"
                     "meas tran supply_charge integ i(vsupply) from=0 to=1.4n\n"
                     "let out_mean = mean(v(out))\n"
                     "let far_mean = mean(v(far))\n"
                     "echo \"result fall_delay $&fall_delay\"\n"
                     "echo \"result rise_delay $&rise_delay\"\n"
                     "echo \"result far_delay $&far_delay\"\n"
                     "echo \"result far_peak $&far_peak\"\n"
                     "echo \"result supply_charge $&supply_charge\"\n"
                     "print fall_delay rise_delay far_delay far_peak supply_charge out_mean far_mean\n"
                     "echo \"results end\"\n"
                     "quit\n"
                     ".endc\n"
                     ".end\n";
  writeText(folder / (name + ".sp"), deck);

  std::string command = "cd '" + folder.string() + "' && ngspice -b " + name + ".sp > " + name + ".log 2>&1";
  auto start = std::chrono::steady_clock::now();
  int status = std::system(command.c_str());
  SpiceRun run;
  run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  std::string log = readText(folder / (name + ".log"));
  if (status != 0) throw std::runtime_error("ngspice failed on " + name + ".sp:\n" + log);
  std::size_t begin = log.find("results begin\n");
  std::size_t end = log.find("results end\n");
  if (begin == std::string::npos || end == std::string::npos || end < begin)
    throw std::runtime_error("no results from " + name + ".sp:\n" + log);
  run.results = log.substr(begin, end - begin);
  return run;
}

// Value of an echoed "result NAME VALUE" line; a missing or failed measure throws
double resultOf(const SpiceRun& run, const std::string& name) {
  std::smatch match;
  std::regex line("result " + name + " (\\S+)\\n");
  if (!std::regex_search(run.results, match, line)) throw std::runtime_error("no result " + name);
  return std::stod(match[1]);
}

fs::path spiceFolder(const std::string& name) {
  fs::path folder = freshFolder(name);
  writeText(folder / ".spiceinit", "set num_threads=1\n");
  return folder;
}

TEST(ReducedModels, NgspiceMatchesFullLibraryAtTypical) {
  fs::path folder = spiceFolder("models_ngspice");
  std::string library = kitLibrary();
  writeReducedModels(library, "tt", kCellDevices, (folder / "models_tt.spice").string());

  SpiceRun full = runInverter(folder, "full", ".lib \"" + library + "\" tt");
  SpiceRun reduced = runInverter(folder, "reduced", ".include \"models_tt.spice\"");
  std::cout << "ngspice tt: full library " << full.seconds << " s, reduced " << reduced.seconds << " s\n";

  EXPECT_EQ(reduced.results, full.results);
  for (const char* name : {"fall_delay", "rise_delay", "far_delay", "far_peak", "supply_charge"})
    EXPECT_NO_THROW(resultOf(full, name)) << name << "\n" << full.results;
  EXPECT_GT(resultOf(full, "fall_delay"), 0);
  EXPECT_LT(reduced.seconds, full.seconds);
}

TEST(ReducedModels, NgspiceRunsSlowAndFastCorners) {
  fs::path folder = spiceFolder("models_corners");
  std::string library = kitLibrary();
  writeReducedModels(library, "ss", kCellDevices, (folder / "models_ss.spice").string());
  writeReducedModels(library, "ff", kCellDevices, (folder / "models_ff.spice").string());

  SpiceRun slow = runInverter(folder, "slow", ".include \"models_ss.spice\"");
  SpiceRun fast = runInverter(folder, "fast", ".include \"models_ff.spice\"");
  EXPECT_GT(resultOf(slow, "fall_delay"), resultOf(fast, "fall_delay"));
  EXPECT_GT(resultOf(slow, "rise_delay"), resultOf(fast, "rise_delay"));
  EXPECT_GT(resultOf(fast, "far_delay"), 0);
}

// NETLIST DEVICES

TEST(NetlistDevices, NamesKitModelsAndLeavesLocalBlocksOut) {
  fs::path folder = freshFolder("netlist_devices");
  writeText(folder / "cells.spice",
            "* two cells\n"
            ".subckt top_cell a y vgnd vpwr\n"
            "x1 a mid vgnd vpwr inner_buffer\n"
            "X2 mid y vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "x3 mid y vpwr vpwr\n"
            "+ sky130_fd_pr__pfet_01v8_hvt w = 1 l = 0.15\n"
            ".ends top_cell\n"
            ".SUBCKT inner_buffer a y vgnd vpwr\n"
            ".subckt deep_local p q\n"
            "r1 p q 1k\n"
            ".ends deep_local\n"
            "xdeep a y deep_local\n"
            "* x9 a y vgnd vgnd commented_out\n"
            "x4 a y vgnd vgnd SKY130_FD_PR__SPECIAL_NFET_01V8 params: w=0.36 l=0.15\n"
            ".ENDS inner_buffer\n"
            "xtop in out 0 vdd outside_call\n");

  EXPECT_EQ(netlistDevices((folder / "cells.spice").string()), kCellDevices);
}

TEST(NetlistDevices, ModelScanFailsOnMissingOrGarbledNetlist) {
  fs::path folder = freshFolder("netlist_garbled");
  std::string missing = (folder / "nokit.spice").string();
  std::string message = messageOf([&] { netlistDevices(missing); });
  EXPECT_TRUE(contains(message, missing)) << message;
  EXPECT_EQ(errorId([&] { netlistDevices(missing); }), 1140);
  EXPECT_EQ(errorId([&] { netlistDevices(folder.string()); }), 1140);

  writeText(folder / "open.spice", "* cell\n.subckt open_cell a b\nx1 a b sky130_fd_pr__nfet_01v8 w=1\n");
  message = messageOf([&] { netlistDevices((folder / "open.spice").string()); });
  EXPECT_TRUE(contains(message, "open.spice line 2, ")) << message;
  EXPECT_EQ(errorId([&] { netlistDevices((folder / "open.spice").string()); }), 1145);

  writeText(folder / "nameless.spice", ".subckt nameless_cell a b\nx1 w=1\n.ends\n");
  message = messageOf([&] { netlistDevices((folder / "nameless.spice").string()); });
  EXPECT_TRUE(contains(message, "nameless.spice line 2, ")) << message;
  EXPECT_EQ(errorId([&] { netlistDevices((folder / "nameless.spice").string()); }), 1141);
}

}  // namespace
