# tclsh tcl/messages.tcl [-write FILE | -check FILE]: the table of numbered messages
# read from the report:: calls of src, written as RST or held to a committed copy

# MODULE RANGES
set moduleRanges {
  util       {1000 1099}
  spice      {1100 1299}
  charz      {1300 1599}
  liberty    {1600 1899}
  check      {1900 2099}
  tcl        {2100 2299}
  parasitics {2300 2499}
  mna        {2500 2599}
  moments    {2600 2699}
  awe        {2700 2799}
  delay      {2800 2899}
  prima      {2900 2999}
}

# text of a C++ string literal body
proc unescape {body} {
  return [string map {{\\} \\ {\"} \" {\n} \n {\t} \t} $body]
}

# Splits the argument text of a call at its top-level commas. String and
# character literals and nested brackets are skipped whole.
proc split_arguments {text where} {
  set arguments {}
  set current ""
  set depth 0
  set length [string length $text]
  for {set k 0} {$k < $length} {incr k} {
    set c [string index $text $k]
    if {$c eq "\"" || $c eq "'"} {
      set end [expr {$k + 1}]
      while {$end < $length && [string index $text $end] ne $c} {
        if {[string index $text $end] eq "\\"} { incr end }
        incr end
      }
      if {$end >= $length} { error "$where: unterminated literal" }
      append current [string range $text $k $end]
      set k $end
      continue
    }
    if {$c in {( [ \{}} { incr depth }
    if {$c in {) ] \}}} { incr depth -1 }
    if {$c eq "," && $depth == 0} {
      lappend arguments [string trim $current]
      set current ""
      continue
    }
    append current $c
  }
  lappend arguments [string trim $current]
  return $arguments
}

# The literal text of a format argument: one or more adjacent string literals
# and nothing else.
proc literal_text {argument where} {
  set rest [string trim $argument]
  set text ""
  if {$rest eq ""} { error "$where: no message text" }
  while {$rest ne ""} {
    if {![regexp {^"((?:[^"\\]|\\.)*)"\s*(.*)$} $rest -> body rest]} {
      error "$where: message text is not a string literal: $argument"
    }
    append text [unescape $body]
  }
  return $text
}

proc module_of {path} {
  if {![regexp {(?:^|/)src/([a-z]+)/} $path -> module]} { error "$path: not below src/MODULE/" }
  return $module
}

# Every call of one file as {id kind module text path line}.
proc file_messages {path} {
  set handle [open $path]
  set source [read $handle]
  close $handle
  set module [module_of $path]
  set found {}
  foreach match [regexp -all -inline -indices {report::(?:error|fileError|warn)\s*\(} $source] {
    lassign $match start open
    set line [expr {[regexp -all "\n" [string range $source 0 $start]] + 1}]
    set where "$path:$line"
    regexp {report::([A-Za-z]+)} [string range $source $start $open] -> kind

    # CALL TEXT
    set depth 0
    set length [string length $source]
    set close -1
    for {set k $open} {$k < $length} {incr k} {
      set c [string index $source $k]
      if {$c eq "\"" || $c eq "'"} {
        incr k
        while {$k < $length && [string index $source $k] ne $c} {
          if {[string index $source $k] eq "\\"} { incr k }
          incr k
        }
        continue
      }
      if {$c eq "("} { incr depth }
      if {$c eq ")"} {
        incr depth -1
        if {$depth == 0} { set close $k; break }
      }
    }
    if {$close < 0} { error "$where: report::$kind call is not closed" }
    set arguments [split_arguments [string range $source [expr {$open + 1}] [expr {$close - 1}]] $where]

    set id [lindex $arguments 0]
    if {![regexp {^[0-9]+$} $id]} { error "$where: message id '$id' is not a literal number" }
    set textAt [expr {$kind eq "fileError" ? 3 : 1}]
    if {[llength $arguments] <= $textAt} { error "$where: report::$kind call without its text" }
    set text [literal_text [lindex $arguments $textAt] $where]
    set marks [regexp -all {\{\}} $text]
    set values [expr {[llength $arguments] - $textAt - 1}]
    if {$marks != $values} { error "$where: message $id has $marks {} marks and $values values" }
    lappend found [list $id $kind $module $text $path $line]
  }
  return $found
}

# Every message below root/src, sorted by id, after the checks of ids.
proc collect_messages {root} {
  global moduleRanges
  set messages {}
  foreach path [lsort [exec find $root/src -name *.cpp -o -name *.hpp]] {
    lappend messages {*}[file_messages $path]
  }
  if {[llength $messages] == 0} { error "$root/src: no report:: call" }
  foreach message $messages {
    lassign $message id kind module text path line
    if {![dict exists $moduleRanges $module]} { error "$path:$line: module $module has no id range" }
    lassign [dict get $moduleRanges $module] first last
    if {$id < $first || $id > $last} { error "$path:$line: id $id is outside $module's range $first to $last" }
    if {[info exists seen($id)]} { error "$path:$line: id $id is used again, first at $seen($id)" }
    set seen($id) "$path:$line"
  }
  return [lsort -integer -index 0 $messages]
}

proc rst_literal {text} {
  return "``[string map {\n {\n}} $text]``"
}

proc messages_rst {messages} {
  global moduleRanges
  set kindNames {error error fileError "error at a file line" warn warning}
  set out ".. Generated by tcl/messages.tcl from the report:: calls of src; do not edit.\n\n"
  append out "Messages\n========\n\n"
  append out "Every error and warning of wuwiredelay carries a number, printed as\n"
  append out "``\[ERROR WWD-1234\]`` or ``\[WARNING WWD-1234\]``. An error about a place in a\n"
  append out "file names the file and line after the number. In the texts below each ``{}``\n"
  append out "stands for a value filled in when the message is raised.\n\n"
  append out "Each module has its own range of numbers. A range without messages is held\n"
  append out "for a module not built yet.\n\n"
  append out ".. list-table::\n   :header-rows: 1\n\n   * - Module\n     - Numbers\n     - Messages\n"
  dict for {module range} $moduleRanges {
    lassign $range first last
    set count 0
    foreach message $messages {
      if {[lindex $message 2] eq $module} { incr count }
    }
    append out "   * - $module\n     - $first to $last\n     - $count\n"
  }
  append out "\n.. list-table::\n   :header-rows: 1\n\n   * - Number\n     - Module\n     - Kind\n     - Text\n"
  foreach message $messages {
    lassign $message id kind module text
    append out "   * - WWD-$id\n     - $module\n     - [dict get $kindNames $kind]\n     - [rst_literal $text]\n"
  }
  return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  set root [file normalize [file join [file dirname [info script]] ..]]
  if {[llength $argv] != 2 || [lindex $argv 0] ni {-write -check}} {
    puts stderr "usage: tclsh tcl/messages.tcl -write FILE | -check FILE"
    exit 2
  }
  lassign $argv mode target
  if {[catch {messages_rst [collect_messages $root]} text]} {
    puts stderr "messages: FAIL $text"
    exit 1
  }
  if {$mode eq "-write"} {
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
    puts "messages: wrote $target"
    exit 0
  }
  if {![file exists $target]} {
    puts stderr "messages: FAIL no $target; tclsh tcl/messages.tcl -write $target makes it"
    exit 1
  }
  set handle [open $target]
  set committed [read $handle]
  close $handle
  if {$committed ne $text} {
    puts stderr "messages: FAIL $target differs from the sources; tclsh tcl/messages.tcl -write $target makes it"
    exit 1
  }
  puts "messages: $target matches the sources"
}
