# Makefile tests

puts "makefile"

# Run make in a folder with a clean make environment and return its status and output
proc make_run {dir args} {
  set saved [dict create]
  foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    if {[info exists ::env($name)]} {
      dict set saved $name $::env($name)
      unset ::env($name)
    }
  }
  set status [catch {exec make -C $dir {*}$args 2>@1} output]
  regsub {\nchild process exited abnormally$} $output {} output
  dict for {name value} $saved {
    set ::env($name) $value
  }
  return [list $status $output]
}

# Copy the Makefile and the sources of the cell and layout into a folder of their own
proc make_copy {name} {
  global root work
  set dir [file join $work $name]
  file delete -force $dir
  file mkdir $dir
  foreach path {Makefile xschem layout lib} {
    file copy [file join $root $path] [file join $dir $path]
  }
  lassign [make_run $dir build/netlist/transconductor.spice] status output
  check {$status == 0} "make could not write the cell netlist: $output"
  return $dir
}

test make_failed_marker_leaves_no_gds {
  set dir [make_copy make_failed]
  lassign [make_run $dir build/layout/transconductor.gds PYTHON=false] status output
  set gds [file join $dir build layout transconductor.gds]
  check {$status != 0} "make passed with a failing marker step"
  check {[string match "*\nfalse layout/thick_oxide.py *" $output]} "make stopped before the marker step: $output"
  check {![file exists $gds]} "a GDS was left after the marker step failed"
  puts "  refused: [lindex [regexp -all -inline -line {^make: \*\*\*.*$} $output] end]"
}

test make_marker_control {
  set dir [make_copy make_control]
  lassign [make_run $dir build/layout/transconductor.gds PYTHON=python3] status output
  check {$status == 0} "make failed: $output"
  check {[file size [file join $dir build layout transconductor.gds]] > 0} "no GDS was written"
}

# Break the layout script outside its catch, which Magic survives with status 0
test make_failed_layout_leaves_no_gds {
  set dir [make_copy make_stale]
  lassign [make_run $dir build/layout/transconductor.gds] status output
  check {$status == 0} "make failed on the clean copy: $output"
  set script [file join $dir layout transconductor.tcl]
  set text [slurp $script]
  check {[regsub -line {^# Floorplan bands} $text "no_such_command\n&" text]} "the layout script has no floorplan block"
  spit $script $text
  lassign [make_run $dir build/layout/transconductor.gds] status output
  check {$status != 0} "make passed with a broken layout script"
  check {![file exists [file join $dir build layout transconductor.gds]]} "the old GDS was left in place"
  puts "  refused: [lindex [regexp -all -inline -line {^.*was not written.*$} $output] end]"
}
