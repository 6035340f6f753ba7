# Square-law study of the device tables

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib umami]
package require umami::fit

set tables_folder [file join $root tests cases tables]
set fit_path [file join $root tests cases squarelaw.csv]
if {[llength $argv] == 2} {
  lassign $argv tables_folder fit_path
} elseif {[llength $argv]} {
  puts stderr "usage: tclsh benches/tables_study.tcl ?TABLES_FOLDER SQUARELAW_CSV?"
  exit 1
}

if {[catch {
  set tables [umami::fit::read_tables $tables_folder]
  set fit [umami::table::read $fit_path]
} message]} {
  puts stderr "tables_study: $message"
  exit 1
}

# Index the fits by device, corner, length, Vsb and window
set fits [dict create]
foreach row [dict get $fit rows] {
  lassign $row device corner l_um vsb_v vov_min vov_max kprime vth error
  dict set fits [list $device $corner [expr {double($l_um)}] [expr {double($vsb_v)}] [expr {double($vov_min)}]] \
    [list $kprime $vth $error]
}
proc fit_of {device corner l_um vsb_v vov_min} {
  global fits
  set key [list $device $corner [expr {double($l_um)}] [expr {double($vsb_v)}] [expr {double($vov_min)}]]
  if {![dict exists $fits $key]} {
    puts stderr "tables_study: no fit for $key"
    exit 1
  }
  return [dict get $fits $key]
}

# Print the fits of M1 and of the input pair
set corners [dict keys [dict get $tables sg13_hv_nmos]]
puts "| Corner | M1 k' (uA/V2) | M1 Vth (V) | M1 fit error (%) | M3 k' (uA/V2) | M3 Vth (V) | M3 fit error (%) |"
puts "|---|---|---|---|---|---|---|"
foreach corner $corners {
  lassign [fit_of sg13_hv_nmos $corner 2 0 0.5] k1 vth1 error1
  lassign [fit_of sg13_hv_pmos $corner 1 0.4 0.1] k3 vth3 error3
  puts [format "| %s | %.1f | %.3f | %.2f | %.1f | %.3f | %.2f |" $corner \
    [expr {$k1 * 1e6}] $vth1 [expr {$error1 * 100}] [expr {$k3 * 1e6}] $vth3 [expr {$error3 * 100}]]
}
puts ""

# Print the ratio of M1 between VC = 1.3 V and 1.9 V both ways
puts "| Corner | gm ratio from the gm columns | gm ratio from the fit |"
puts "|---|---|---|"
foreach corner $corners {
  set table [dict get $tables sg13_hv_nmos $corner]
  set from_columns [umami::fit::gm_ratio $table 2 0 1.3 1.9]
  lassign [fit_of sg13_hv_nmos $corner 2 0 0.5] k1 vth1
  set from_fit [expr {(1.9 - $vth1) / (1.3 - $vth1)}]
  puts [format "| %s | %.3f | %.3f |" $corner $from_columns $from_fit]
}
