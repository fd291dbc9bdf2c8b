# prints a command, then its result or its error code and message
proc attempt {command} {
  puts "% $command"
  if {[catch {uplevel #0 $command} result options]} {
    puts "error [dict get $options -errorcode]: $result"
  } else {
    puts $result
  }
}
