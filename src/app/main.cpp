#include <tcl.h>

#include "tcl/commands.hpp"

namespace {

int initialise(Tcl_Interp* interp) {
  if (Tcl_Init(interp) != TCL_OK) return TCL_ERROR;
  if (wwd::tcl::registerCommands(interp) != TCL_OK) return TCL_ERROR;
  Tcl_PkgProvide(interp, "wuwiredelay", "0.1");
  Tcl_SetVar(interp, "tcl_rcFileName", "~/.wuwiredelayrc", TCL_GLOBAL_ONLY);
  return TCL_OK;
}

}  // namespace

int main(int argc, char** argv) {
  Tcl_Main(argc, argv, initialise);
  return 0;
}
