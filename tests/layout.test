# Layout script tests

puts "layout script inputs"

# A refused netlist must stop the script with its reason and write no GDS
proc layout_refused {case reason} {
  global cases
  lassign [layout_run $case [file join $cases $case.spice]] status gds log
  check {$status != 0} "$case: the layout script did not fail"
  check {![file exists $gds]} "$case: a GDS was written"
  check {[string match "*$reason*" $log]} "$case: the log does not say '$reason'"
  puts "  refused: [lindex [regexp -inline -line "transconductor: .*$reason.*" $log] 0]"
}

test layout_missing_netlist {
  global work
  lassign [layout_run missing [file join $work no_such.spice]] status gds log
  check {$status != 0} "the layout script did not fail on a missing netlist"
  check {![file exists $gds]} "a GDS was written"
  check {[string match "*is missing*" $log]} "the log does not say the netlist is missing"
}

test layout_garbled_width {
  layout_refused layout_garbled_width "cannot read length '14q'"
}

test layout_multiplier_refused {
  layout_refused layout_multiplier "M0 has m=2"
}

test layout_missing_device {
  layout_refused layout_missing_device "M7 is not in the netlist"
}

test layout_unmatched_refused {
  layout_refused layout_unmatched "group M1/M2 differs in w"
}

# A helper that fails to load must stop Magic with an error status
test layout_helper_missing {
  global root work
  set tree [file join $work layout_tree]
  file mkdir [file join $tree layout] [file join $tree lib]
  file copy -force [file join $root layout transconductor.tcl] [file join $root layout route.tcl] \
    [file join $tree layout]
  file copy -force [file join $root lib umami] [file join $tree lib]
  lassign [layout_run helper [file join $root build netlist transconductor.spice] \
    [file join $tree layout transconductor.tcl]] status gds log
  check {$status != 0} "the layout script did not fail without draw.tcl"
  check {![file exists $gds]} "a GDS was written"
  check {[string match "*draw.tcl*no such file*" $log]} "the log does not name the missing draw.tcl"
}
