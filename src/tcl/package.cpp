#include <tcl.h>

#include "tcl/commands.hpp"

extern "C" int Wuwiredelay_Init(Tcl_Interp* interp) {
  if (Tcl_PkgRequire(interp, "Tcl", "8.6", 0) == nullptr) return TCL_ERROR;
  if (wwd::tcl::registerCommands(interp) != TCL_OK) return TCL_ERROR;
  return Tcl_PkgProvide(interp, "wuwiredelay", "0.1");
}
