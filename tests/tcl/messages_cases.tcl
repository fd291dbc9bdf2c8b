# The message table generator on small source trees, good and broken
source [file join [file dirname [info script]] ../../tcl/messages.tcl]

set folder [file join [pwd] build tcl_tests messages]

# writes one tree of {path text} pairs and collects its messages
proc case {name files} {
  global folder
  file delete -force $folder
  foreach {path text} $files {
    file mkdir [file dirname $folder/$path]
    set handle [open $folder/$path w]
    puts -nonewline $handle $text
    close $handle
  }
  puts "% $name"
  if {[catch {collect_messages $folder} result]} {
    puts "error: [string map [list $folder/ {}] $result]"
  } else {
    foreach message $result {
      lassign $message id kind module text path line
      puts "$id $kind $module [list $text] [string map [list $folder/ {}] $path]:$line"
    }
  }
}

case "ids sorted, adjacent literals joined, a file error's text after file and line" {
  src/charz/b.cpp {report::error(1400, "second {}", x);
report::warn(1301,
             "first " "part {} and {}", a(1, 2), "b,c");
}
  src/liberty/a.cpp {report::fileError(1601, path, line + 1, "no {} here", name);}
}
case "ids sorted across files read in the other order" {
  src/util/a.cpp {report::error(1000, "lowest");}
  src/charz/a.cpp {report::error(1301, "higher");}
}
case "an id used twice" {
  src/charz/a.cpp {report::error(1301, "first");
report::error(1301, "again");}
}
case "an id below its module's range" {
  src/charz/a.cpp {report::error(1299, "first");}
}
case "an id above its module's range" {
  src/charz/a.cpp {report::error(1600, "first");}
}
case "an id at both ends of the range" {
  src/charz/a.cpp {report::error(1300, "first"); report::error(1599, "last");}
}
case "an id that is a name" {
  src/charz/a.cpp {report::error(kFirst, "first");}
}
case "a text that is a variable" {
  src/charz/a.cpp {report::error(1300, text);}
}
case "a text built by +" {
  src/charz/a.cpp {report::error(1300, "a " + name);}
}
case "more marks than values" {
  src/charz/a.cpp {report::error(1300, "{} and {}", a);}
}
case "more values than marks" {
  src/charz/a.cpp {report::error(1300, "{}", a, b);}
}
case "a call without its text" {
  src/charz/a.cpp {report::fileError(1300, path, line);}
}
case "a call that is not closed" {
  src/charz/a.cpp {report::error(1300, "first"}
}
case "a module without a range" {
  src/nomodule/a.cpp {report::error(1300, "first");}
}
case "no call at all" {
  src/charz/a.cpp {int main() {}}
}
file delete -force $folder
