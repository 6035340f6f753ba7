# Operating-point margins over the corners

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib umami]
package require umami::bench
package require umami::limits

set ::env(PDK) ihp-sg13g2
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set names {m12_margin_v m9_margin_v m3_margin_v m1_margin_v m1_vgt_v steering_margin idd_ua
  imbalance_pct k35_root_min k35_root_max}
set usage "usage: tclsh benches/margins.tcl ?-out FOLDER? ?CORNER ...?"

proc refuse {message} {
  puts stderr "margins: $message"
  exit 1
}

proc slurp {path} {
  if {![file isfile $path]} {
    refuse "$path is missing"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# Read the command line
set work [file join $root build margins]
set wanted {}
while {[llength $argv]} {
  set argv [lassign $argv word]
  switch -glob -- $word {
    -out {
      if {![llength $argv]} {
        refuse "-out needs a folder\n$usage"
      }
      set argv [lassign $argv work]
      set work [file normalize $work]
    }
    -* {
      refuse "unknown option $word\n$usage"
    }
    default {
      lappend wanted $word
    }
  }
}

# Read the corners of the specification
if {[catch {umami::limits::corners [file join $root signoff transconductor.limits.toml]} found]} {
  refuse $found
}
set corners [dict create]
dict for {name corner} $found {
  dict set corners $name [list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
}
if {[dict size $corners] != 7} {
  refuse "expected seven corners in the limits, found [dict size $corners]"
}

# Keep the corners asked for, in the order of the limits
if {[catch {dict keys [umami::limits::select $found $wanted]} chosen]} {
  refuse $chosen
}

# Run the operating-point bench at each corner
set bench [slurp [file join $root build netlist op_tb.spice]]
set rows {}
foreach name $chosen {
  lassign [dict get $corners $name] process vdd temp
  puts "corner $name: mos_$process, vdd $vdd V, $temp C"
  set deck $bench
  if {![regsub -line {^\.lib cornerMOShv\.lib mos_tt$} $deck ".lib cornerMOShv.lib mos_$process" deck]} {
    refuse "op_tb.spice has no corner section to set"
  }
  if {![regsub {\n\.end\s*$} $deck "\n.param vdd=$vdd\n.temp $temp\n.end\n" deck]} {
    refuse "op_tb.spice has no .end line"
  }
  set folder [file join $work $name]
  file mkdir $folder
  set path [file join $folder op_tb.spice]
  set handle [open $path w]
  puts -nonewline $handle $deck
  close $handle
  if {[catch {umami::bench::run $path [file join $folder run] $names [file join $kit .spiceinit]} figures]} {
    refuse $figures
  }
  lappend rows [list $name $figures]
}

# Write the table
set columns {
  m12_margin_v {M12 Vsd - Vdsat (V)} %.3f
  m9_margin_v {M9, M10 Vds - Vdsat (V)} %.3f
  steering_margin {Steering margin} %.3f
  m3_margin_v {M3, M4 Vsd - Vdsat at full input (V)} %.3f
  m1_vgt_v {M1, M2 Vgs - Vth at full input (V)} %.3f
  m1_margin_v {M1, M2 Vds - Vdsat (V)} %.3f
  idd_ua {Supply (uA)} %.0f
  imbalance_pct {Output imbalance at rest (%)} %.2f
  k35_root_min {sqrt(k3/k5) least} %.3f
  k35_root_max {sqrt(k3/k5) greatest} %.3f
}
set header "| Corner"
set rule "|---"
foreach {key title format} $columns {
  append header " | $title"
  append rule "|---"
}
set table "$header |\n$rule|\n"
foreach row $rows {
  lassign $row name figures
  append table "| $name"
  foreach {key title format} $columns {
    append table [format " | $format" [dict get $figures $key]]
  }
  append table " |\n"
}
file mkdir $work
set handle [open [file join $work margins.md] w]
puts -nonewline $handle $table
close $handle
puts -nonewline $table
puts "wrote [file join $work margins.md]"
