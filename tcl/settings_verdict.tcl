# ok when a delay or transition moved by at most 0.5% or 0.3 ps, else MISS;
# a value that is not a finite number is an error
proc settings_verdict {old new} {
  foreach value [list $old $new] {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
      error "settings_verdict: '$value' is not a number"
    }
  }
  if {$old == 0} { error "settings_verdict: the old value is zero" }
  set change [expr {abs($new - $old)}]
  if {$change > 0.3e-12 && 100.0 * $change / abs($old) > 0.5} { return MISS }
  return ok
}
