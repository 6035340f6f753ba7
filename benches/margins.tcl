# Operating-point margins over the corners

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib umami]
package require umami::bench

set ::env(PDK) ihp-sg13g2
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set work [file join $root build margins]
set names {m12_margin_v m9_margin_v m3_margin_v m1_margin_v m1_vgt_v steering_margin idd_ua}

proc slurp {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# read the corners of the specification
set corners {}
set limits [slurp [file join $root signoff transconductor.limits.toml]]
foreach block [lrange [split [regsub -all {\[\[corner\]\]} $limits "\x01"] "\x01"] 1 end] {
  set block [lindex [split [regsub -all {\n\[} $block "\x02\["] "\x02"] 0]
  foreach key {name process vdd temp} {
    if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
      error "corner block without $key: $block"
    }
    set corner($key) $value
  }
  lappend corners [list $corner(name) $corner(process) $corner(vdd) $corner(temp)]
}
if {[llength $corners] != 7} {
  error "expected seven corners in the limits, found [llength $corners]"
}

# run the operating-point bench at each corner
set bench [slurp [file join $root build netlist op_tb.spice]]
set rows {}
foreach entry $corners {
  lassign $entry name process vdd temp
  puts "corner $name"
  set deck $bench
  if {![regsub -line {^\.lib cornerMOShv\.lib mos_tt$} $deck ".lib cornerMOShv.lib mos_$process" deck]} {
    error "op_tb.spice has no corner section to set"
  }
  regsub {\n\.end\s*$} $deck "\n.param vdd=$vdd\n.temp $temp\n.end\n" deck
  set folder [file join $work $name]
  file mkdir $folder
  set path [file join $folder op_tb.spice]
  set handle [open $path w]
  puts -nonewline $handle $deck
  close $handle
  set figures [umami::bench::run $path [file join $folder run] $names [file join $kit .spiceinit]]
  lappend rows [list $name $figures]
}

# write the table
set table "| Corner | M12 Vsd - Vdsat (V) | M9, M10 Vds - Vdsat (V) | Steering margin | M3, M4 Vsd - Vdsat at full input (V) | M1, M2 Vgs - Vth at full input (V) | M1, M2 Vds - Vdsat (V) | Supply (uA) |\n"
append table "|---|---|---|---|---|---|---|---|\n"
foreach row $rows {
  lassign $row name figures
  append table "| $name"
  foreach key {m12_margin_v m9_margin_v steering_margin m3_margin_v m1_vgt_v m1_margin_v} {
    append table [format " | %.3f" [dict get $figures $key]]
  }
  append table [format " | %.0f |\n" [dict get $figures idd_ua]]
}
set handle [open [file join $work margins.md] w]
puts -nonewline $handle $table
close $handle
puts -nonewline $table
