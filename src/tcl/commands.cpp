#include "tcl/commands.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "awe/awe.hpp"
#include "awe/report.hpp"
#include "charz/charz.hpp"
#include "check/constraint.hpp"
#include "check/cycle.hpp"
#include "check/interpolation.hpp"
#include "check/library.hpp"
#include "check/playback.hpp"
#include "check/wires.hpp"
#include "delay/response.hpp"
#include "liberty/header.hpp"
#include "liberty/kit.hpp"
#include "liberty/verilog.hpp"
#include "liberty/writer.hpp"
#include "mna/mna.hpp"
#include "moments/moments.hpp"
#include "moments/pi.hpp"
#include "moments/report.hpp"
#include "parasitics/loads.hpp"
#include "parasitics/net.hpp"
#include "parasitics/report.hpp"
#include "prima/prima.hpp"
#include "prima/realise.hpp"
#include "prima/report.hpp"
#include "spice/netdeck.hpp"
#include "spice/pi.hpp"
#include "spice/reduced.hpp"
#include "tcl/arguments.hpp"
#include "util/files.hpp"
#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::tcl {

namespace {

struct Session {
  std::unique_ptr<charz::CharzResult> characterised;
  charz::CharzOptions options;
  std::vector<parasitics::Net> nets;  // of the last read_spef
  std::string spefFile;
  std::unique_ptr<parasitics::PinCapacitances> pins;  // of the last read_liberty
  std::string libertyFile;
};

Session& session() {
  static Session state;
  return state;
}

// COMMAND TABLE

std::vector<OptionSpec> deckOptions() {
  return {
      {"-kit", Kind::Kit, "process kit", "sky130hd"},
      {"-corner", Kind::Corner, "corner of the kit", "tt"},
      {"-netlists", Kind::Folder, "folder of the extracted cell netlists", "build/extracted"},
      {"-models", Kind::Path, "folder of the reduced model includes", "build/models"},
      {"-runs", Kind::Path, "run folders, one a worker", "build/runs"},
      {"-cache", Kind::Path, "cache of ngspice results", "build/cache"},
      {"-jobs", Kind::Count, "ngspice runs at once", "the core count"},
      {"-launcher", Kind::Text, "command prefix of every ngspice run"},
      {"-progress", Kind::Flag, "a line on stderr for every finished run", "0"},
  };
}

CommandSpec withDeckOptions(CommandSpec spec, const std::set<std::string>& left = {}) {
  for (const OptionSpec& option : deckOptions())
    if (!left.count(option.name)) spec.options.push_back(option);
  return spec;
}

const std::vector<CommandSpec>& commandSpecs() {
  static const std::vector<CommandSpec> specs = {
      withDeckOptions({"characterise_cells",
                       "Characterises cells in ngspice and keeps the result for the write commands.",
                       {{"-cells", Kind::Cells, "cells with a characterisation recipe", "", true},
                        {"-library", Kind::Text, "library name", "wuwiredelay_CORNER"},
                        {"-points", Kind::Count, "points on each axis before refinement", "7"},
                        {"-min_slew", Kind::Time, "least input slew of the tables", "10ps"},
                        {"-max_slew", Kind::Time, "greatest input slew of the tables", "1.5ns"},
                        {"-min_load", Kind::Capacitance, "least output load of the tables", "0.5fF"}}}),
      withDeckOptions({"measure_arc_points",
                       "Measures every arc of the cells at single points, from the slowest side state.",
                       {{"-cells", Kind::Cells, "cells with a characterisation recipe", "", true},
                        {"-at", Kind::Points, "points as {SLEW LOAD} in seconds and farads", "", true},
                        {"-settings", Kind::Choice, "deck settings", "new", false, {"new", "old"}}}}),
      {"write_liberty",
       "Writes the Liberty of the last characterisation.",
       {{"-comment", Kind::Text, "comment line at the top"}},
       {{"FILE", Kind::Path, "Liberty file to write"}}},
      {"write_verilog_models",
       "Writes one Verilog model per cell of the last characterisation.",
       {{"-comment", Kind::Text, "comment line at the top of each model"}},
       {{"DIR", Kind::Path, "folder to write CELL.v into"}}},
      {"write_charz_report",
       "Writes the report of the last characterisation with the SHA-256 of the library it judges.",
       {{"-liberty", Kind::File, "written library", "", true},
        {"-command", Kind::Text, "command that built the library", "", true},
        {"-commit", Kind::Text, "commit of the sources", "", true}},
       {{"FILE", Kind::Path, "report to write"}}},
      {"check_interpolation",
       "Holds each written table to its error at the unseen points of the report.",
       {{"-report", Kind::File, "characterisation report", "", true},
        {"-liberty", Kind::File, "written library", "", true},
        {"-pending", Kind::File, "list of unmet figures", "", true}}},
      withDeckOptions({"check_library",
                       "Holds a committed library to its report and replays its deck keys without simulating.",
                       {{"-liberty", Kind::File, "committed library", "", true},
                        {"-report", Kind::File, "its report", "", true},
                        {"-pending", Kind::File, "list of unmet figures", "", true},
                        {"-sample", Kind::File, "committed sample library cut from it"},
                        {"-decks", Kind::Folder, "deck templates", "decks/charz of the source tree"}}},
                      {"-corner"}),
      withDeckOptions({"check_cycle_energy",
                       "Simulates two dfrtp_4 clock periods and compares their energy with the written tables.",
                       {{"-liberty", Kind::File, "written library", "", true},
                        {"-cells", Kind::Cells, "cells to check", "sky130_fd_sc_hd__dfrtp_4"}}}),
      withDeckOptions({"check_second_bisection",
                       "Bisects every timing check table again at one point with another step count.",
                       {{"-liberty", Kind::File, "written library", "", true},
                        {"-pending", Kind::File, "list of unmet figures, which names the tables left out", "", true},
                        {"-steps", Kind::Count, "bisection steps, not the library's", "18"},
                        {"-cells", Kind::Cells, "cells to check", "sky130_fd_sc_hd__dfrtp_4"}}}),
      {"read_liberty",
       "Reads the rise and fall capacitance of every input pin of a Liberty file, for the sink loads of the nets.",
       {},
       {{"FILE", Kind::File, "Liberty file"}}},
      {"read_spef",
       "Reads every net of a SPEF file through the connectivity pass, replacing the nets read before.",
       {{"-coupling_factor", Kind::Factor, "factor on coupling to other nets, grounded", "1"}},
       {{"FILE", Kind::File, "SPEF file"}}},
      {"report_net",
       "Reports the nodes, resistance, capacitance by kind, sinks and connectivity notes of one net.",
       {},
       {{"NET", Kind::Text, "net name after the name map"}}},
      {"report_moments",
       "Reports the factorization, time scale and moments of every sink and of the admittance of one net.",
       {{"-edge", Kind::Choice, "sink loads of rising or falling transitions", "rise", false, {"rise", "fall"}},
        {"-order", Kind::Count, "highest moment printed", "4"}},
       {{"NET", Kind::Text, "net name after the name map"}}},
      {"report_elmore",
       "Reports the Elmore delay of every sink of one net, and whether the sink lies on a mesh.",
       {{"-edge", Kind::Choice, "sink loads of rising or falling transitions", "rise", false, {"rise", "fall"}}},
       {{"NET", Kind::Text, "net name after the name map"}}},
      withDeckOptions({"report_awe",
                       "Reports AWE orders 1 to 8 of every sink of one net with their outcome, condition, poles and "
                       "residues and the timings of the candidate orders. With -netlist it runs the ngspice "
                       "reference of the net and reports the order chosen on the step and the 300 ps ramp.",
                       {{"-edge",
                         Kind::Choice,
                         "sink loads and thresholds of rising or falling transitions",
                         "rise",
                         false,
                         {"rise", "fall"}},
                        {"-highest", Kind::Count, "highest order tried", "8"},
                        {"-netlist", Kind::File, "SPICE netlist of the net, for its ngspice reference"},
                        {"-decks", Kind::Folder, "deck templates", "decks/ref of the source tree"}},
                       {{"NET", Kind::Text, "net name after the name map"}}},
                      {"-netlists", "-models"}),
      {"report_prima",
       "Reports every PRIMA order of one net up to -highest with its passivity, moment errors and sink timings, and "
       "the order chosen on the step and the 300 ps ramp. With -order it uses that order in place of the chosen one.",
       {{"-edge",
         Kind::Choice,
         "sink loads and thresholds of rising or falling transitions",
         "rise",
         false,
         {"rise", "fall"}},
        {"-highest", Kind::Count, "highest order reduced", "8"},
        {"-order", Kind::Count, "order used in place of the chosen one"},
        {"-kit", Kind::Kit, "process kit", "sky130hd"},
        {"-corner", Kind::Corner, "corner of the kit", "tt"}},
       {{"NET", Kind::Text, "net name after the name map"}}},
      {"write_pi",
       "Writes the O'Brien and Savarino pi model of the driving-point admittance of one net as a SPICE "
       "subcircuit with the driver pin as its port.",
       {{"-edge", Kind::Choice, "sink loads of rising or falling transitions", "rise", false, {"rise", "fall"}}},
       {{"NET", Kind::Text, "net name after the name map"}, {"FILE", Kind::Path, "SPICE file to write"}}},
      {"write_spice_reduced",
       "Writes the PRIMA model of one net as a SPICE subcircuit with the driver pin and every sink as ports, at "
       "the order chosen on the step and the 300 ps ramp or at -order. A model that is not passive is not written.",
       {{"-edge",
         Kind::Choice,
         "sink loads and thresholds of rising or falling transitions",
         "rise",
         false,
         {"rise", "fall"}},
        {"-order", Kind::Count, "order used in place of the chosen one"},
        {"-kit", Kind::Kit, "process kit", "sky130hd"},
        {"-corner", Kind::Corner, "corner of the kit", "tt"}},
       {{"NET", Kind::Text, "net name after the name map"}, {"FILE", Kind::Path, "subcircuit file to write"}}},
      withDeckOptions(
          {"check_wires",
           "Runs the wires bench: the ladder hand check, the ngspice reference of every net of the case "
           "folders, and Elmore as the 50% delay and AWE judged by the rule of the reduced models. "
           "Returns the figures as name = value lines.",
           {{"-judged", Kind::List, "case folders, sink loads from -liberty", "", true},
            {"-loaded", Kind::List, "case folders with their own *L loads"},
            {"-liberty", Kind::File, "Liberty of the sink pin capacitances", "", true},
            {"-ladder", Kind::File, "SPEF of the three-node ladder", "", true},
            {"-report", Kind::Path, "per sink and edge report", "", true},
            {"-steps", Kind::Path, "Elmore against the 50% step delay, tab-separated", "", true},
            {"-awe", Kind::Path, "AWE orders and worst errors per sink and edge, tab-separated", "", true},
            {"-prima", Kind::Path, "PRIMA orders and worst errors per sink and edge, tab-separated", "", true},
            {"-above_limit", Kind::Text, "FOLDER/CASE also timed by AWE at and above its ill-conditioned order"},
            {"-decks", Kind::Folder, "deck templates", "decks/ref of the source tree"}}},
          {"-netlists", "-models"}),
      withDeckOptions(
          {"check_playback",
           "Runs the playback bench at one corner: each stage's driver cell driving its net into receiver cells, "
           "simulated with the full RC net, the PRIMA subcircuit and the pi model at three driver input slews. "
           "Returns the figures as name = value lines.",
           {{"-stages", Kind::List, "FOLDER/CASE of each stage's NAME.spef and NAME.sp", "", true},
            {"-vdd", Kind::Number, "supply in volts, as the header sets it", "", true},
            {"-header", Kind::File, "device models, temperature and supply of the corner", "", true},
            {"-driver_netlist", Kind::File, "netlist of the driver cell", "", true},
            {"-receiver_netlist", Kind::File, "netlist of the receiver cell", "", true},
            {"-liberty", Kind::File, "Liberty of the receiver pin capacitances and the driver slew index", "", true},
            {"-report", Kind::Path, "report of every item", "", true},
            {"-table", Kind::Path, "every item, tab-separated", "", true},
            {"-model_dir", Kind::Path, "folder of the played-back models", "", true},
            {"-left_out", Kind::List, "STAGE/WAY/FIGURE items reported but not judged, each on the pending list"},
            {"-decks", Kind::Folder, "deck templates", "decks/playback of the source tree"}}},
          {"-netlists", "-models"}),
      {"help", "Lists the commands, or prints the usage of one.", {}, {{"[COMMAND]", Kind::Text, "command"}}},
      {"flow_options",
       "Checks the options of a flow script by a table of {OPTION KIND required|optional DEFAULT HELP} rows and "
       "returns them as a dict.",
       {},
       {{"SCRIPT", Kind::Text, "flow name for messages"},
        {"ARGV", Kind::List, "options given to the flow"},
        {"TABLE", Kind::List, "option table"}}},
  };
  return specs;
}

const CommandSpec& commandSpec(const std::string& name) {
  for (const CommandSpec& spec : commandSpecs())
    if (spec.name == name) return spec;
  report::error(2140, "no command {}", name);
}

std::vector<std::string> listOf(Tcl_Interp* interp, const std::string& text) {
  int count = 0;
  const char** items = nullptr;
  if (Tcl_SplitList(interp, text.c_str(), &count, &items) != TCL_OK) {
    Tcl_ResetResult(interp);
    report::error(2147, "not a Tcl list: '{}'", text);
  }
  std::vector<std::string> result(items, items + count);
  Tcl_Free((char*)items);
  return result;
}

int fail(Tcl_Interp* interp, const std::exception& error) {
  Tcl_SetObjResult(interp, Tcl_NewStringObj(error.what(), -1));
  if (const auto* numbered = dynamic_cast<const report::Error*>(&error)) {
    std::string id = std::to_string(numbered->id());
    Tcl_SetErrorCode(interp, "WWD", id.c_str(), (char*)nullptr);
  }
  return TCL_ERROR;
}

// the verdict lines as the result; an error when the check failed
int verdict(Tcl_Interp* interp, const check::CheckResult& result) {
  std::string text;
  for (const std::string& line : result.lines) text += line + "\n";
  Tcl_SetObjResult(interp, Tcl_NewStringObj(text.c_str(), -1));
  return result.passed ? TCL_OK : TCL_ERROR;
}

const charz::CharzResult& characterised() {
  if (!session().characterised) report::error(2141, "no characterisation yet; run characterise_cells first");
  return *session().characterised;
}

// Parses objv by the command's table and runs body on the checked values;
// with -help the usage is the result and body does not run. An error becomes
// the result, with its number as errorCode.
template <typename Body>
int run(Tcl_Interp* interp, int objc, Tcl_Obj* const objv[], Body body) {
  try {
    const CommandSpec& spec = commandSpec(Tcl_GetString(objv[0]));
    Arguments given = parseArguments(interp, spec, objc, objv);
    if (given.help) {
      Tcl_SetObjResult(interp, Tcl_NewStringObj(helpText(spec).c_str(), -1));
      return TCL_OK;
    }
    return body(given);
  } catch (const std::exception& error) {
    return fail(interp, error);
  }
}

// options shared by the commands that fill characterisation decks
charz::CharzOptions charzOptions(const Arguments& given) {
  charz::CharzOptions options;
  if (given.has("-cells")) options.cells = given.list("-cells");
  if (given.has("-kit")) options.kit = given.text("-kit");
  if (given.has("-corner")) options.corner = given.text("-corner");
  if (given.has("-library")) options.libraryName = given.text("-library");
  if (given.has("-netlists")) options.netlistDir = given.text("-netlists");
  if (given.has("-jobs")) options.runner.jobs = given.count("-jobs");
  if (given.has("-launcher")) options.runner.launcher = given.text("-launcher");
  if (given.has("-runs")) options.runner.workDir = given.text("-runs");
  if (given.has("-cache")) options.runner.cacheDir = given.text("-cache");
  if (given.has("-points")) options.initialPoints = std::size_t(given.count("-points"));
  if (given.has("-models")) options.modelDir = given.text("-models");
  if (given.has("-progress")) options.runner.progress = given.flag("-progress");
  if (given.has("-min_slew")) options.minSlew = given.number("-min_slew");
  if (given.has("-max_slew")) options.maxSlew = given.number("-max_slew");
  if (given.has("-min_load")) options.minLoad = given.number("-min_load");
  if (options.minSlew >= options.maxSlew)
    report::error(2142, "{}: -min_slew ({} s) must be below -max_slew ({} s)", given.command(), options.minSlew,
                  options.maxSlew);
  return options;
}

// COMMANDS

int characteriseCells(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    charz::CharzOptions charzSettings = charzOptions(given);
    session().options = charzSettings;
    session().characterised = std::make_unique<charz::CharzResult>(charz::characterise(charzSettings));
    const charz::CharzResult& result = characterised();
    Tcl_SetObjResult(interp, Tcl_ObjPrintf("%d runs, %.0f cpu s, %.0f wall s", result.runs,
                                           result.cpuSeconds, result.wallSeconds));
    return TCL_OK;
  });
}

// Old settings are the kit's whole model library, settling for the heaviest
// load and a 5 ps maximum step. Returns one list {cell arc table slew load
// value} per figure, with the pin capacitances as
// {cell pin rise_capacitance|fall_capacitance SLEW LOAD value}.
int measureArcPoints(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    charz::CharzOptions settings = charzOptions(given);
    if (given.has("-settings") && given.text("-settings") == "old") {
      settings.fullModels = true;
      settings.settleForHeaviestLoad = true;
      settings.fixedMaxStep = 5e-12;
    }
    std::vector<std::pair<double, double>> points = given.points("-at");

    if (!settings.fullModels) charz::prepareModels(settings);
    spice::Runner runner(settings.runner);
    charz::DeckRunner decks(runner);
    Tcl_Obj* rows = Tcl_NewListObj(0, nullptr);
    auto add = [&](const std::string& cell, const std::string& arc, const std::string& table, double slew,
                   double load, double value) {
      Tcl_Obj* row = Tcl_NewListObj(0, nullptr);
      for (const std::string& word : {cell, arc, table}) Tcl_ListObjAppendElement(interp, row, Tcl_NewStringObj(word.c_str(), -1));
      for (double number : {slew, load, value}) Tcl_ListObjAppendElement(interp, row, Tcl_NewDoubleObj(number));
      Tcl_ListObjAppendElement(interp, rows, row);
    };
    for (const std::string& name : settings.cells) {
      const charz::CellSpec& cell = charz::cellSpec(name);
      charz::DeckSetup setup = charz::deckSetup(settings, cell);
      for (const charz::ArcSpec& arc : cell.arcs)
        for (const charz::PointFigures& figure : charz::measureArcPoints(cell, arc, setup, decks, points))
          add(cell.name, arc.name, figure.table, figure.slew, figure.load, figure.value);
      for (const liberty::Pin& pin : charz::measureInputPins(cell, setup, decks, settings.capacitanceSlew,
                                                            settings.capacitanceLoad, settings.maxSlew)) {
        add(cell.name, pin.name, "rise_capacitance", settings.capacitanceSlew, settings.capacitanceLoad,
            pin.riseCapacitance);
        add(cell.name, pin.name, "fall_capacitance", settings.capacitanceSlew, settings.capacitanceLoad,
            pin.fallCapacitance);
      }
    }
    Tcl_SetObjResult(interp, rows);
    return TCL_OK;
  });
}

int writeLiberty(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    liberty::Library library = characterised().library;
    if (given.has("-comment")) library.comments.push_back(given.text("-comment"));
    liberty::writeLiberty(library, given.positional()[0]);
    return TCL_OK;
  });
}

int writeVerilogModels(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    std::filesystem::path dir = given.positional()[0];
    for (const liberty::Cell& cell : characterised().library.cells) {
      std::ostringstream text;
      if (given.has("-comment")) text << "// " << given.text("-comment") << "\n";
      liberty::writeVerilog(cell, text);
      util::writeFileAtomically((dir / (cell.name + ".v")).string(), text.str());
    }
    return TCL_OK;
  });
}

int writeCharzReport(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    charz::writeReport(charz::makeReport(characterised(), session().options, given.text("-liberty"),
                                         given.text("-command"), given.text("-commit")),
                       given.positional()[0]);
    return TCL_OK;
  });
}

// the verdict lines as the result; an error when the check fails
int checkLibrary(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    check::LibraryFiles files{given.text("-liberty"), given.text("-report"), given.text("-pending"),
                              given.has("-sample") ? given.text("-sample") : ""};
    charz::CharzOptions settings = charzOptions(given);
    if (given.has("-decks")) settings.deckDir = given.text("-decks");
    return verdict(interp, check::checkLibrary(files, settings));
  });
}

int checkInterpolation(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    return verdict(interp, check::checkInterpolation(given.text("-report"), given.text("-liberty"), given.text("-pending")));
  });
}

int checkCycleEnergy(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    charz::CharzOptions settings = charzOptions(given);
    if (settings.cells.empty()) settings.cells = {"sky130_fd_sc_hd__dfrtp_4"};
    return verdict(interp, check::checkCycleEnergy(given.text("-liberty"), settings));
  });
}

int checkSecondBisection(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    int steps = given.has("-steps") ? given.count("-steps") : 18;
    charz::CharzOptions settings = charzOptions(given);
    if (steps == settings.bisectionSteps)
      report::error(2143, "check_second_bisection: -steps {} is the library's own step count", steps);
    if (settings.cells.empty()) settings.cells = {"sky130_fd_sc_hd__dfrtp_4"};
    return verdict(interp,
                   check::checkSecondBisection(given.text("-liberty"), given.text("-pending"), settings, steps));
  });
}

// NETS

int readLiberty(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    auto pins = parasitics::readPinCapacitances(given.positional()[0]);
    session().pins = std::make_unique<parasitics::PinCapacitances>(std::move(pins));
    session().libertyFile = given.positional()[0];
    return TCL_OK;
  });
}

int readSpef(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    parasitics::NetOptions options;
    if (given.has("-coupling_factor")) options.couplingFactor = given.number("-coupling_factor");
    std::string file = given.positional()[0];
    std::vector<parasitics::Net> nets = parasitics::buildNets(parasitics::readSpef(file), options);
    for (const parasitics::Net& net : nets)
      for (const std::string& note : net.notes) report::warn(2150, "{} net {}: {}", file, net.name, note);
    session().nets = std::move(nets);
    session().spefFile = file;
    return TCL_OK;
  });
}

const parasitics::Net& sessionNet(const std::string& command, const std::string& name) {
  if (session().spefFile.empty()) report::error(2151, "{}: no SPEF read yet; run read_spef first", command);
  for (const parasitics::Net& net : session().nets)
    if (net.name == name) return net;
  report::error(2152, "{}: no net {} in {}", command, name, session().spefFile);
}

int reportNet(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    const parasitics::Net& net = sessionNet("report_net", given.positional()[0]);
    std::string text = parasitics::netReport(net, session().pins.get());
    Tcl_SetObjResult(interp, Tcl_NewStringObj(text.c_str(), -1));
    return TCL_OK;
  });
}

// sink loads of a session net for one edge, and their origin
std::pair<std::vector<double>, std::string> sessionLoads(const Arguments& given, const parasitics::Net& net) {
  bool rising = !given.has("-edge") || given.text("-edge") == "rise";
  parasitics::Edge edge = rising ? parasitics::Edge::Rise : parasitics::Edge::Fall;
  std::string origin = std::string(session().pins ? "from the Liberty read, " : "from *L, ") +
                       (rising ? "rise" : "fall") + " capacitance";
  return {parasitics::sinkLoads(net, edge, session().pins.get()), origin};
}

// moments of a session net with the sink loads of one edge, and the loads' origin
std::pair<moments::NetMoments, std::string> sessionMoments(const Arguments& given, int order) {
  const parasitics::Net& net = sessionNet(given.command(), given.positional()[0]);
  auto [loads, origin] = sessionLoads(given, net);
  moments::Options options;
  options.order = std::max(order, 2);
  return {moments::compute(net, mna::stamp(net, loads), options), origin};
}

int reportMoments(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    int order = given.has("-order") ? given.count("-order") : 4;
    if (order > 64) report::error(2153, "report_moments: -order {} is above 64", order);
    auto [result, origin] = sessionMoments(given, order);
    std::string text = moments::momentsReport(result, origin, order);
    Tcl_SetObjResult(interp, Tcl_NewStringObj(text.c_str(), -1));
    return TCL_OK;
  });
}

int reportElmore(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    auto [result, origin] = sessionMoments(given, 2);
    std::string text = moments::elmoreReport(result, origin);
    Tcl_SetObjResult(interp, Tcl_NewStringObj(text.c_str(), -1));
    return TCL_OK;
  });
}

// The reference deck takes the Liberty loads when a Liberty was read, and
// otherwise none, because the netlist then holds the *L loads itself.
int reportAwe(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    const parasitics::Net& net = sessionNet("report_awe", given.positional()[0]);
    charz::CharzOptions settings = charzOptions(given);
    bool rising = !given.has("-edge") || given.text("-edge") == "rise";
    int highest = given.has("-highest") ? given.count("-highest") : awe::kHighestOrder;
    if (highest < 1 || highest > awe::kHighestOrder)
      report::error(2156, "report_awe: -highest {} is outside 1 to {}", highest, awe::kHighestOrder);
    auto [moments, origin] = sessionMoments(given, 2 * awe::kHighestOrder - 1);
    std::vector<awe::SinkAwe> fits = awe::fitNet(moments, highest);
    liberty::Header thresholds = liberty::readHeader(liberty::openKit(settings.kit).corner(settings.corner).kitLiberty);

    awe::ReportSetup setup;
    setup.loads = origin;
    setup.rising = rising;
    setup.levelSource = "the kit Liberty of " + settings.kit + " " + settings.corner;
    setup.levels = delay::levels(thresholds, rising);
    setup.selectionRamp = thresholds.rampTime(awe::kSelectionSlew, rising);

    if (given.has("-netlist")) {
      const parasitics::PinCapacitances* pins = session().pins.get();
      // A netlist written beside a SPEF with *L holds those loads, so Liberty
      // loads added on top would count them twice.
      if (pins)
        for (const parasitics::Sink& sink : net.sinks)
          if (sink.load)
            report::error(2155,
                          "report_awe: sink {} of net {} has an *L load, which its netlist is taken to hold, while "
                          "the moments take the loads of the Liberty read, so the reference cannot have the loads "
                          "of the moments",
                          sink.pin, net.name);
      spice::NetReferenceSetup reference;
      std::string runName = "report_awe_" + net.name;
      for (char& c : runName)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '-') c = '_';
      reference.name = runName;
      reference.netlist = given.text("-netlist");
      reference.subcircuit = spice::subcircuitDrivenBy(reference.netlist, net.driverPin);
      reference.driverPin = net.driverPin;
      for (const parasitics::Sink& sink : net.sinks) reference.sinkPins.push_back(sink.pin);
      std::vector<double> none(net.sinks.size(), 0.0);
      reference.riseLoads = pins ? parasitics::sinkLoads(net, parasitics::Edge::Rise, pins) : none;
      reference.fallLoads = pins ? parasitics::sinkLoads(net, parasitics::Edge::Fall, pins) : none;
      reference.slews = {0, awe::kSelectionSlew};
      reference.thresholds = thresholds;
      reference.couplingFactor = net.couplingFactor;
      if (given.has("-decks")) reference.deckDir = given.text("-decks");

      spice::Runner runner(settings.runner);
      std::vector<spice::RunOutcome> outcomes = runner.runEach({spice::netReferenceRequest(reference)});
      if (!outcomes[0].result)
        report::error(2154, "report_awe: the ngspice reference of net {} was rejected: {}", net.name,
                      outcomes[0].error);
      spice::NetReference measured = spice::parseNetReference(reference, *outcomes[0].result);
      for (const spice::SinkReference& sink : measured.sinks) {
        const std::vector<double>& delays = rising ? sink.riseDelay : sink.fallDelay;
        const std::vector<double>& slews = rising ? sink.riseSlew : sink.fallSlew;
        setup.measured.push_back({delays[0], slews[0], delays[1], slews[1]});
      }
      setup.reference = "ngspice on subcircuit " + reference.subcircuit + " of " + reference.netlist.string() +
                        (pins ? ", with the Liberty sink loads added" : ", with the sink loads the netlist holds");
    }

    std::string text = awe::aweReport(moments, fits, setup);
    Tcl_SetObjResult(interp, Tcl_NewStringObj(text.c_str(), -1));
    return TCL_OK;
  });
}

// PRIMA of a session net up to an order, with the sink loads of one edge
struct SessionPrima {
  moments::NetMoments moments;
  prima::NetPrima reduced;
  std::string origin;  // of the sink loads
};

SessionPrima sessionPrima(const Arguments& given, const parasitics::Net& net, int highest) {
  auto [loads, origin] = sessionLoads(given, net);
  mna::System system = mna::stamp(net, loads);
  moments::Options options;
  options.order = prima::kHighestOrder;
  moments::NetMoments moments = moments::compute(net, system, options);
  prima::NetPrima reduced = prima::reduce(net, system, loads, moments, highest);
  return {std::move(moments), std::move(reduced), origin};
}

int reportPrima(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    const parasitics::Net& net = sessionNet("report_prima", given.positional()[0]);
    charz::CharzOptions settings = charzOptions(given);
    bool rising = !given.has("-edge") || given.text("-edge") == "rise";
    int highest = given.has("-highest") ? given.count("-highest") : prima::kHighestOrder;
    if (highest > prima::kHighestOrder)
      report::error(2157, "report_prima: -highest {} is above {}", highest, prima::kHighestOrder);
    auto [moments, reduced, origin] = sessionPrima(given, net, highest);
    liberty::Header thresholds = liberty::readHeader(liberty::openKit(settings.kit).corner(settings.corner).kitLiberty);

    prima::ReportSetup setup;
    setup.loads = origin;
    setup.rising = rising;
    setup.levelSource = "the kit Liberty of " + settings.kit + " " + settings.corner;
    setup.levels = delay::levels(thresholds, rising);
    setup.selectionRamp = thresholds.rampTime(prima::kSelectionSlew, rising);
    if (given.has("-order")) setup.order = given.count("-order");

    std::string text = prima::primaReport(moments, reduced, setup);
    Tcl_SetObjResult(interp, Tcl_NewStringObj(text.c_str(), -1));
    return TCL_OK;
  });
}

// a file a write command makes: its folder must exist, and it must not be a folder
void requireFileFolder(const std::string& command, const std::filesystem::path& file) {
  std::filesystem::path folder = file.has_parent_path() ? file.parent_path() : std::filesystem::path(".");
  if (!std::filesystem::is_directory(folder))
    report::error(2158, "{}: folder {} of {} does not exist", command, folder.string(), file.string());
  if (std::filesystem::is_directory(file)) report::error(2159, "{}: {} is a folder", command, file.string());
}

// The whole text is made before the file is touched, so a refused net leaves
// FILE as it was.
int writePi(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    const parasitics::Net& net = sessionNet("write_pi", given.positional()[0]);
    std::filesystem::path file = given.positional()[1];
    requireFileFolder("write_pi", file);

    bool rising = !given.has("-edge") || given.text("-edge") == "rise";
    std::vector<double> loads = sessionLoads(given, net).first;
    moments::Options options;
    options.order = 3;
    moments::NetMoments moments = moments::compute(net, mna::stamp(net, loads), options);
    moments::PiModel pi = moments::piModel(moments);

    std::string origin =
        session().pins ? std::string(rising ? "rise" : "fall") + "_capacitance of the Liberty " + session().libertyFile
                       : "*L of " + session().spefFile + ", no Liberty read";
    spice::PiValues values = moments::piValues(pi, net.name, spice::spiceName(net.name) + "_pi", net.driverPin,
                                               rising ? "rise" : "fall", origin);
    util::writeFileAtomically(file.string(), spice::piSubcircuit(values));
    return TCL_OK;
  });
}

int writeSpiceReduced(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    const parasitics::Net& net = sessionNet("write_spice_reduced", given.positional()[0]);
    const std::string file = given.positional()[1];
    requireFileFolder("write_spice_reduced", file);
    charz::CharzOptions settings = charzOptions(given);
    bool rising = !given.has("-edge") || given.text("-edge") == "rise";
    if (given.has("-order") && given.count("-order") > prima::kHighestOrder)
      report::error(2175, "write_spice_reduced: -order {} is above {}", given.count("-order"), prima::kHighestOrder);

    auto [moments, reduced, origin] = sessionPrima(given, net, prima::kHighestOrder);

    // ORDER
    int order = 0;
    std::string how;
    if (given.has("-order")) {
      order = given.count("-order");
      if (order > reduced.reached)
        report::error(2176, "write_spice_reduced: -order {} is above order {}, where the Krylov space of net {} ends",
                      order, reduced.reached, net.name);
      how = "given by -order";
    } else {
      liberty::Header thresholds =
          liberty::readHeader(liberty::openKit(settings.kit).corner(settings.corner).kitLiberty);
      delay::Levels levels = delay::levels(thresholds, rising);
      prima::Choice choice =
          prima::choose(prima::candidates(reduced, levels, thresholds.rampTime(prima::kSelectionSlew, rising)));
      if (choice.order == 0)
        report::error(2177, "write_spice_reduced: net {} has no passive order, so no model is written", net.name);
      order = choice.order;
      how = std::string("chosen on the step and the 300 ps ramp") + (choice.converged ? "" : ", not converged");
    }
    const prima::OrderModel& model = reduced.at(order);
    if (!model.refused.empty())
      report::error(2178, "write_spice_reduced: order {} of net {} has no pole form: {}", order, net.name,
                    model.refused);
    if (!model.passivity.passive())
      report::error(2179,
                    "write_spice_reduced: order {} of net {} is not passive (figure {} above 1), so it is not written",
                    order, net.name, model.passivity.ratio);

    // SUBCIRCUIT
    spice::StateSpace states = prima::realise(model.model, reduced.tau, net.driverPin, reduced.pins);
    std::string name = spice::spiceName(net.name) + "_prima";
    std::vector<std::string> comments = {
        "PRIMA model of net " + net.name + " at order " + std::to_string(order) + ", " + how,
        "sink loads " + origin + ", " + (rising ? "rising" : "falling") + " thresholds of the kit Liberty of " +
            settings.kit + " " + settings.corner,
        "passivity figure " + util::formatted(model.passivity.ratio, "%.4g") + " (at most 1), " +
            std::to_string(states.states()) + (states.states() == 1 ? " state" : " states"),
        "written by wuwiredelay write_spice_reduced"};
    std::string text = spice::reducedSubcircuit(name, states, comments);
    util::writeFileAtomically(file, text);
    std::string summary = net.name + ": order " + std::to_string(order) + ", " + std::to_string(states.states()) +
                          (states.states() == 1 ? " state" : " states") + ", subcircuit " + name + " in " + file;
    Tcl_SetObjResult(interp, Tcl_NewStringObj(summary.c_str(), -1));
    return TCL_OK;
  });
}

int checkWires(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    charz::CharzOptions settings = charzOptions(given);
    check::WiresOptions options;
    for (const std::string& folder : given.list("-judged")) options.folders.push_back({folder, true});
    if (given.has("-loaded"))
      for (const std::string& folder : given.list("-loaded")) options.folders.push_back({folder, false});
    if (given.has("-above_limit")) options.aboveLimitCase = given.text("-above_limit");
    options.liberty = given.text("-liberty");
    options.ladder = given.text("-ladder");
    options.thresholds = liberty::openKit(settings.kit).corner(settings.corner).kitLiberty;
    if (given.has("-decks")) options.deckDir = given.text("-decks");
    options.runner = settings.runner;

    check::WiresResult result = check::runWires(options);
    util::writeFileAtomically(given.text("-report"), check::wiresReport(result));
    util::writeFileAtomically(given.text("-steps"), check::stepTable(result));
    util::writeFileAtomically(given.text("-awe"), check::aweTable(result));
    util::writeFileAtomically(given.text("-prima"), check::primaTable(result));
    std::string figures = check::wiresFigures(result);
    Tcl_SetObjResult(interp, Tcl_NewStringObj(figures.c_str(), -1));
    return TCL_OK;
  });
}

int checkPlayback(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  return run(interp, objc, objv, [&](const Arguments& given) {
    charz::CharzOptions settings = charzOptions(given);
    check::PlaybackOptions options;
    for (const std::string& stage : given.list("-stages"))
      options.stages.push_back({std::filesystem::path(stage).filename().string(), stage + ".spef", stage + ".sp"});
    options.corner = settings.corner;
    options.vdd = given.number("-vdd");
    options.header = given.text("-header");
    options.driverNetlist = given.text("-driver_netlist");
    options.receiverNetlist = given.text("-receiver_netlist");
    options.liberty = given.text("-liberty");
    options.thresholds = liberty::openKit(settings.kit).corner(settings.corner).kitLiberty;
    if (given.has("-decks")) options.deckDir = given.text("-decks");
    options.modelDir = given.text("-model_dir");
    if (given.has("-left_out")) options.leftOut = given.list("-left_out");
    options.runner = settings.runner;

    check::PlaybackResult result = check::runPlayback(options);
    util::writeFileAtomically(given.text("-report"), check::playbackReport(result));
    util::writeFileAtomically(given.text("-table"), check::playbackTable(result));
    std::string figures = check::playbackFigures(result);
    Tcl_SetObjResult(interp, Tcl_NewStringObj(figures.c_str(), -1));
    return TCL_OK;
  });
}

int help(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  try {
    if (objc > 2) report::error(2144, "usage: {}", usageLine(commandSpec("help")));
    std::string text;
    if (objc == 2) {
      text = helpText(commandSpec(Tcl_GetString(objv[1])));
    } else {
      for (const CommandSpec& spec : commandSpecs()) text += usageLine(spec) + "\n";
    }
    Tcl_SetObjResult(interp, Tcl_NewStringObj(text.c_str(), -1));
    return TCL_OK;
  } catch (const std::exception& error) {
    return fail(interp, error);
  }
}

Kind kindNamed(const std::string& script, const std::string& name) {
  static const std::map<std::string, Kind> kinds = {
      {"count", Kind::Count}, {"number", Kind::Number}, {"time", Kind::Time},     {"capacitance", Kind::Capacitance},
      {"file", Kind::File},   {"folder", Kind::Folder}, {"path", Kind::Path},     {"text", Kind::Text},
      {"list", Kind::List},   {"kit", Kind::Kit},       {"corner", Kind::Corner}, {"cells", Kind::Cells},
      {"flag", Kind::Flag}};
  auto found = kinds.find(name);
  if (found == kinds.end()) report::error(2145, "{}: option table names an unknown kind '{}'", script, name);
  return found->second;
}

// The flow's table is {OPTION KIND required|optional DEFAULT HELP} per row.
// Returns a dict of every given option and every default; with -help it puts
// the usage on stdout and leaves the interpreter.
int flowOptions(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  try {
    // the flow's own words may start with a dash, so none is read as an option here
    if (objc != 4) report::error(2148, "usage: {}", usageLine(commandSpec("flow_options")));
    std::vector<std::string> words = {Tcl_GetString(objv[1]), Tcl_GetString(objv[2]), Tcl_GetString(objv[3])};
    CommandSpec spec;
    spec.name = words[0];
    spec.summary = "Flow script; its options:";
    std::map<std::string, std::string> defaults;
    for (const std::string& row : listOf(interp, words[2])) {
      std::vector<std::string> fields = listOf(interp, row);
      if (fields.size() != 5 || (fields[2] != "required" && fields[2] != "optional") || fields[0].empty() ||
          fields[0][0] != '-')
        report::error(2146, "{}: option table row '{}' is not {OPTION KIND required|optional DEFAULT HELP}",
                      spec.name, row);
      OptionSpec option{fields[0], kindNamed(spec.name, fields[1]), fields[4], fields[3], fields[2] == "required"};
      if (!fields[3].empty()) defaults[fields[0]] = fields[3];
      spec.options.push_back(option);
    }

    Arguments flow = parseArguments(interp, spec, listOf(interp, words[1]));
    if (flow.help) {
      Tcl_Channel out = Tcl_GetStdChannel(TCL_STDOUT);
      std::string text = helpText(spec);
      Tcl_WriteChars(out, text.c_str(), -1);
      Tcl_Flush(out);
      Tcl_Exit(0);
    }
    Tcl_Obj* result = Tcl_NewDictObj();
    for (const OptionSpec& option : spec.options) {
      if (!flow.has(option.name) && !defaults.count(option.name)) continue;
      std::string value = flow.has(option.name) ? flow.text(option.name) : defaults.at(option.name);
      Tcl_DictObjPut(interp, result, Tcl_NewStringObj(option.name.c_str(), -1), Tcl_NewStringObj(value.c_str(), -1));
    }
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
  } catch (const std::exception& error) {
    return fail(interp, error);
  }
}

}  // namespace

int registerCommands(Tcl_Interp* interp) {
  Tcl_CreateObjCommand(interp, "characterise_cells", characteriseCells, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "measure_arc_points", measureArcPoints, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "write_liberty", writeLiberty, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "write_verilog_models", writeVerilogModels, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "write_charz_report", writeCharzReport, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "check_interpolation", checkInterpolation, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "check_library", checkLibrary, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "check_cycle_energy", checkCycleEnergy, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "check_second_bisection", checkSecondBisection, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "read_liberty", readLiberty, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "read_spef", readSpef, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "report_net", reportNet, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "report_moments", reportMoments, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "report_elmore", reportElmore, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "report_awe", reportAwe, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "report_prima", reportPrima, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "write_pi", writePi, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "write_spice_reduced", writeSpiceReduced, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "check_wires", checkWires, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "check_playback", checkPlayback, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "help", help, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "flow_options", flowOptions, nullptr, nullptr);
  return TCL_OK;
}

}  // namespace wwd::tcl
