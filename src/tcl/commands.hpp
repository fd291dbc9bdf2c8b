#pragma once

#include <tcl.h>

namespace wwd::tcl {

// registers every command of the shell in the interpreter
int registerCommands(Tcl_Interp* interp);

}  // namespace wwd::tcl
