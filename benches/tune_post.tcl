# Prediction errors of the tune bench

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib umami]
package require umami::bench
package require umami::table

set usage "usage: tclsh benches/tune_post.tcl ?PREDICTION?, with SIGNOFF_DIR and SIGNOFF_CORNER set"

# Error taken for a point whose simulated figure is not above zero
set dead_error_pct 1e9

proc refuse {message} {
  puts stderr "tune_post: $message"
  exit 1
}

# Largest relative difference in % and the point where it lies
proc largest_error {predicted simulated} {
  global dead_error_pct
  set worst {}
  foreach point [lsort -integer [dict keys $simulated]] {
    set model [dict get $predicted $point]
    set value [dict get $simulated $point]
    if {$value <= 0} {
      set error $dead_error_pct
    } else {
      set error [expr {100.0 * abs($model - $value) / $value}]
    }
    if {$worst eq {} || $error > [lindex $worst 0]} {
      set worst [list $error $point $model $value]
    }
  }
  return $worst
}

# Read the command line and the environment
if {[llength $argv] > 1} {
  refuse $usage
}
set path [file join $root design transconductor.predicted.csv]
if {[llength $argv]} {
  set path [lindex $argv 0]
}
foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
  if {![info exists env($name)] || $env($name) eq {}} {
    refuse "$name is not set\n$usage"
  }
}
set corner $env(SIGNOFF_CORNER)

# Read the figures of the run
set log [file join $env(SIGNOFF_DIR) run.log]
if {![file isfile $log]} {
  refuse "$log: no such file"
}
set handle [open $log]
set text [read $handle]
close $handle
set names {}
foreach point {1 2 3 4 5} {
  lappend names gm_us_$point bw_mhz_$point
}
if {[catch {umami::bench::figures $text $names $log} figures]} {
  refuse $figures
}

# Read the committed prediction at the run's corner
if {[catch {umami::table::read $path} table]} {
  refuse $table
}
if {[dict get $table kind] ne "prediction"} {
  refuse "$path: a [dict get $table kind] table, not a prediction"
}
set columns [dict get $table columns]
set predicted [dict create gm {} bw {}]
foreach row [dict get $table rows] line [dict get $table row_lines] {
  set values [dict create]
  foreach column $columns value $row {
    dict set values $column $value
  }
  if {[dict get $values corner] ne $corner || [dict get $values sweep] ne "vc"} {
    continue
  }
  set point [dict get $values point]
  if {$point ni {1 2 3 4 5}} {
    refuse "$path:$line: VC point '$point' is not one of 1 to 5"
  }
  if {[dict exists $predicted gm $point]} {
    refuse "$path:$line: VC point $point of $corner is given twice"
  }
  dict set predicted gm $point [dict get $values gm_us]
  dict set predicted bw $point [dict get $values bw_mhz]
}
if {![dict size [dict get $predicted gm]]} {
  refuse "$path: no prediction at corner $corner"
}
foreach point {1 2 3 4 5} {
  if {![dict exists $predicted gm $point]} {
    refuse "$path: no VC point $point at corner $corner"
  }
}

# Compare point by point
foreach {kind figure unit} {gm gm_us uS bw bw_mhz MHz} {
  set simulated [dict create]
  foreach point {1 2 3 4 5} {
    dict set simulated $point [dict get $figures ${figure}_$point]
  }
  lassign [largest_error [dict get $predicted $kind] $simulated] error point model value
  puts "tune_post: $corner $kind largest at VC point $point, $model $unit predicted against $value $unit simulated"
  puts "${kind}_error_pct = [format %.6g $error]"
}
