# THD of the thd bench

set usage "usage: tclsh benches/thd_post.tcl ?LOG?, with SIGNOFF_DIR set"

# THD that a run which did not settle reports
set unsettled_pct 100.0

# Agreement of the two windows, relative and absolute in %
set window_relative 0.02
set window_absolute 0.001

proc refuse {message} {
  puts stderr "thd_post: $message"
  exit 1
}

# Read the THD of each fourier analysis in a log, in order
proc read_thd {path} {
  if {![file readable $path]} {
    error "$path is missing"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  set values {}
  foreach line [split $text \n] {
    if {![string match "*THD:*" $line]} {
      continue
    }
    if {![regexp {Harmonics: *([0-9]+), *THD: *([-+0-9.eE]+) *%} $line -> count value]
        || ![string is double -strict $value]} {
      error "$path: cannot read the THD in '[string trim $line]'"
    }
    if {$count != 10} {
      error "$path: the analysis took $count harmonics, not 10"
    }
    lappend values $value
  }
  if {[llength $values] != 2} {
    error "$path: [llength $values] fourier analyses, not the two windows"
  }
  return $values
}

# Take the larger THD of two windows that agree, else the unsettled figure
proc settled_thd {values} {
  global unsettled_pct window_relative window_absolute
  lassign $values first second
  set larger [expr {max($first, $second)}]
  set apart [expr {abs($first - $second)}]
  if {$apart > max($window_relative * $larger, $window_absolute)} {
    return [list $unsettled_pct 0]
  }
  return [list $larger 1]
}

if {[info exists ::thd_post_library]} {
  return
}

# Read the command line and the environment
if {[llength $argv] > 1} {
  refuse $usage
}
if {[llength $argv] == 1} {
  set log [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
  set log [file join $::env(SIGNOFF_DIR) run.log]
} else {
  refuse $usage
}

# Print the figures
if {[catch {read_thd $log} values]} {
  refuse $values
}
lassign [settled_thd $values] thd settled
puts "thd_window_1_pct = [lindex $values 0]"
puts "thd_window_2_pct = [lindex $values 1]"
puts "thd_settled = $settled"
puts "thd_pct = $thd"
