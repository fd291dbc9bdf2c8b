#pragma once

#include <tcl.h>

#include <map>
#include <string>
#include <vector>

namespace wwd::tcl {

// What a value must be. Time and Capacitance need their unit (50ps, 5fF) and
// are returned in seconds and farads.
enum class Kind {
  Count,        // positive whole number
  Number,       // positive number
  Factor,       // number from 0 to 2
  Time,
  Capacitance,
  File,         // existing file
  Folder,       // existing folder
  Path,         // file or folder to write
  Text,
  List,         // Tcl list
  Points,       // Tcl list of {SLEW LOAD} pairs in seconds and farads
  Kit,
  Corner,       // corner of the kit given by -kit, or of sky130hd
  Cells,        // list of cells with a characterisation recipe
  Flag,         // 0 or 1
  Choice,
};

struct OptionSpec {
  std::string name;  // -jobs
  Kind kind = Kind::Text;
  std::string help;
  std::string defaultText;  // shown by -help; empty for none
  bool required = false;
  std::vector<std::string> choices;
};

struct PositionalSpec {
  std::string name;  // FILE
  Kind kind = Kind::Path;
  std::string help;
};

struct CommandSpec {
  std::string name;
  std::string summary;
  std::vector<OptionSpec> options;
  std::vector<PositionalSpec> positional;  // each one required
};

class Arguments {
 public:
  bool help = false;  // -help was given: nothing else is checked

  const std::string& command() const;
  bool has(const std::string& option) const { return values_.count(option) > 0; }
  const std::string& text(const std::string& option) const;
  int count(const std::string& option) const;
  double number(const std::string& option) const;
  bool flag(const std::string& option) const;
  std::vector<std::string> list(const std::string& option) const;
  std::vector<std::pair<double, double>> points(const std::string& option) const;
  const std::vector<std::string>& positional() const { return positional_; }

 private:
  friend Arguments parseArguments(Tcl_Interp*, const CommandSpec&, const std::vector<std::string>&);
  const CommandSpec* spec_ = nullptr;
  Tcl_Interp* interp_ = nullptr;
  std::map<std::string, std::string> values_;
  std::vector<std::string> positional_;
};

// Every value is checked here, so a command body sees only well-formed ones.
// An unknown option, a missing value or a value of the wrong kind is an error
// naming the command, the option and the value.
Arguments parseArguments(Tcl_Interp* interp, const CommandSpec& spec, const std::vector<std::string>& words);
Arguments parseArguments(Tcl_Interp* interp, const CommandSpec& spec, int objc, Tcl_Obj* const objv[]);

std::string usageLine(const CommandSpec& spec);
std::string helpText(const CommandSpec& spec);

// SHARED VALUE CHECKS
constexpr long maxCount = 1000000;
int positiveCount(const std::string& command, const std::string& option, const std::string& text);
double positiveNumber(const std::string& command, const std::string& option, const std::string& text);
// number from 0 to 2, such as a coupling factor
double factor(const std::string& command, const std::string& option, const std::string& text);
// seconds or farads of a value such as 50ps or 5fF; unit is s or F
double quantity(const std::string& command, const std::string& option, const std::string& text,
                const std::string& unit);

}  // namespace wwd::tcl
