#include "tcl/commands.hpp"

#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "charz/charz.hpp"
#include "check/gate.hpp"
#include "liberty/verilog.hpp"
#include "liberty/writer.hpp"

namespace wwd::tcl {

namespace {

struct Session {
  std::unique_ptr<charz::CharzResult> characterised;
};

Session& session() {
  static Session state;
  return state;
}

// -key value pairs and bare flags; anything else is an error naming the command
std::map<std::string, std::string> options(Tcl_Interp* interp, int objc, Tcl_Obj* const objv[],
                                           const std::set<std::string>& keys,
                                           std::vector<std::string>& positional) {
  std::map<std::string, std::string> found;
  std::string command = Tcl_GetString(objv[0]);
  for (int k = 1; k < objc; ++k) {
    std::string word = Tcl_GetString(objv[k]);
    if (!word.empty() && word[0] == '-' && word.size() > 1 && !std::isdigit((unsigned char)word[1])) {
      if (!keys.count(word)) throw std::invalid_argument(command + ": unknown option " + word);
      if (k + 1 >= objc) throw std::invalid_argument(command + ": " + word + " needs a value");
      found[word] = Tcl_GetString(objv[++k]);
    } else {
      positional.push_back(word);
    }
  }
  (void)interp;
  return found;
}

std::vector<std::string> listOf(Tcl_Interp* interp, const std::string& text) {
  int count = 0;
  const char** items = nullptr;
  if (Tcl_SplitList(interp, text.c_str(), &count, &items) != TCL_OK)
    throw std::invalid_argument("not a Tcl list: " + text);
  std::vector<std::string> result(items, items + count);
  Tcl_Free((char*)items);
  return result;
}

int fail(Tcl_Interp* interp, const std::exception& error) {
  Tcl_SetObjResult(interp, Tcl_NewStringObj(error.what(), -1));
  return TCL_ERROR;
}

const charz::CharzResult& characterised() {
  if (!session().characterised) throw std::runtime_error("no characterisation yet; run characterise_cells first");
  return *session().characterised;
}

// characterise_cells -cells LIST [-kit sky130hd] [-corner tt] [-netlists DIR] [-jobs N]
//   [-launcher PREFIX] [-runs DIR] [-cache DIR] [-points N]
int characteriseCells(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  try {
    std::vector<std::string> positional;
    auto given = options(interp, objc, objv,
                         {"-cells", "-kit", "-corner", "-netlists", "-jobs", "-launcher", "-runs",
                          "-cache", "-points"},
                         positional);
    if (!positional.empty()) throw std::invalid_argument("characterise_cells: stray argument " + positional[0]);
    if (!given.count("-cells")) throw std::invalid_argument("characterise_cells: -cells is required");

    charz::CharzOptions charzOptions;
    charzOptions.cells = listOf(interp, given["-cells"]);
    if (given.count("-kit")) charzOptions.kit = given["-kit"];
    if (given.count("-corner")) charzOptions.corner = given["-corner"];
    if (given.count("-netlists")) charzOptions.netlistDir = given["-netlists"];
    if (given.count("-jobs")) charzOptions.runner.jobs = std::stoi(given["-jobs"]);
    if (given.count("-launcher")) charzOptions.runner.launcher = given["-launcher"];
    if (given.count("-runs")) charzOptions.runner.workDir = given["-runs"];
    if (given.count("-cache")) charzOptions.runner.cacheDir = given["-cache"];
    if (given.count("-points")) charzOptions.initialPoints = std::stoul(given["-points"]);

    session().characterised = std::make_unique<charz::CharzResult>(charz::characterise(charzOptions));
    const charz::CharzResult& result = characterised();
    Tcl_SetObjResult(interp, Tcl_ObjPrintf("%d runs, %.0f cpu s, %.0f wall s", result.runs,
                                           result.cpuSeconds, result.wallSeconds));
    return TCL_OK;
  } catch (const std::exception& error) {
    return fail(interp, error);
  }
}

// write_liberty [-comment TEXT] FILE
int writeLiberty(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  try {
    std::vector<std::string> positional;
    auto given = options(interp, objc, objv, {"-comment"}, positional);
    if (positional.size() != 1) throw std::invalid_argument("usage: write_liberty [-comment TEXT] FILE");
    liberty::Library library = characterised().library;
    if (given.count("-comment")) library.comments.push_back(given["-comment"]);
    std::filesystem::create_directories(std::filesystem::path(positional[0]).parent_path());
    liberty::writeLiberty(library, positional[0]);
    return TCL_OK;
  } catch (const std::exception& error) {
    return fail(interp, error);
  }
}

// write_verilog_models [-comment TEXT] DIR: one CELL.v each
int writeVerilogModels(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  try {
    std::vector<std::string> positional;
    auto given = options(interp, objc, objv, {"-comment"}, positional);
    if (positional.size() != 1) throw std::invalid_argument("usage: write_verilog_models [-comment TEXT] DIR");
    std::filesystem::path dir = positional[0];
    std::filesystem::create_directories(dir);
    for (const liberty::Cell& cell : characterised().library.cells) {
      std::filesystem::path path = dir / (cell.name + ".v");
      std::filesystem::path temporary = path;
      temporary += ".tmp";
      {
        std::ofstream out(temporary);
        if (!out) throw std::runtime_error("cannot write " + path.string());
        if (given.count("-comment")) out << "// " << given["-comment"] << "\n";
        liberty::writeVerilog(cell, out);
      }
      std::filesystem::rename(temporary, path);
    }
    return TCL_OK;
  } catch (const std::exception& error) {
    return fail(interp, error);
  }
}

// write_charz_report FILE
int writeCharzReport(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  try {
    if (objc != 2) throw std::invalid_argument("usage: write_charz_report FILE");
    charz::writeReport(characterised(), Tcl_GetString(objv[1]));
    return TCL_OK;
  } catch (const std::exception& error) {
    return fail(interp, error);
  }
}

// check_unseen_gate -report FILE -liberty FILE -pending FILE: returns the
// verdict lines; an error when the gate fails
int checkUnseenGate(ClientData, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  try {
    std::vector<std::string> positional;
    auto given = options(interp, objc, objv, {"-report", "-liberty", "-pending"}, positional);
    for (const char* key : {"-report", "-liberty", "-pending"})
      if (!given.count(key)) throw std::invalid_argument(std::string("check_unseen_gate: ") + key + " is required");
    check::GateResult result = check::unseenGate(given["-report"], given["-liberty"], given["-pending"]);
    std::string text;
    for (const std::string& line : result.lines) text += line + "\n";
    Tcl_SetObjResult(interp, Tcl_NewStringObj(text.c_str(), -1));
    return result.passed ? TCL_OK : TCL_ERROR;
  } catch (const std::exception& error) {
    return fail(interp, error);
  }
}

}  // namespace

int registerCommands(Tcl_Interp* interp) {
  Tcl_CreateObjCommand(interp, "characterise_cells", characteriseCells, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "write_liberty", writeLiberty, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "write_verilog_models", writeVerilogModels, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "write_charz_report", writeCharzReport, nullptr, nullptr);
  Tcl_CreateObjCommand(interp, "check_unseen_gate", checkUnseenGate, nullptr, nullptr);
  return TCL_OK;
}

}  // namespace wwd::tcl
