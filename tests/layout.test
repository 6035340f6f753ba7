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

# The lower row of a band: the beside group outermost on both sides, the
# centred group between, and each dummy copying the device beside it
test layout_band_slots {
  global root
  source [file join $root layout groups.tcl]
  set slots [band_slots {output mirror quad}]
  set names [lmap slot $slots {dict get $slot device}]
  set kinds [lmap slot $slots {dict get $slot kind}]
  puts "  slots: $names"
  check {$names eq {M1 M1 M11 M11 M5 M5 M6 M7 M8 M8 M12 M12 M2 M2}} "slots are '$names'"
  check {$kinds eq {dummy device dummy device dummy device device device device dummy device dummy device dummy}} \
    "kinds are '$kinds'"
  set gaps [lmap slot $slots {dict get $slot gap}]
  check {$gaps eq {{} dummy cluster dummy cluster dummy device shield device dummy cluster dummy cluster dummy}} \
    "gaps are '$gaps'"
  foreach {groups count} {{output} 0 {quad tail} 2} {
    if {![catch {band_slots $groups} message]} {
      error "band_slots took '$groups' with $count centred groups"
    }
    check {[string match "*has $count centred groups, not one*" $message]} "message '$message'"
    puts "  refused: $message"
  }
}

# The pins of a pair leave at opposite edges from trunks of one row
test layout_pin_pairs {
  global root
  set text [slurp [file join $root layout transconductor.tcl]]
  check {[regexp {\nset pins \{(.*?)\n\}} $text -> body]} "the layout script has no pins table"
  check {[regexp {\nset pin_pairs \{([^\}]*)\}} $text -> pairs]} "the layout script has no pin pairs"
  set pins [dict create]
  foreach line [split $body \n] {
    set line [string trim $line]
    if {$line eq ""} continue
    dict set pins [lindex $line 0] [lindex $line 1]
  }
  check {[lsort $pairs] eq [lsort {INP INN OUTP OUTN}]} "pin pairs are '$pairs'"
  foreach {a b} $pairs {
    set row_a [lindex [split [dict get $pins $a group] .] 1]
    set row_b [lindex [split [dict get $pins $b group] .] 1]
    check {$row_a eq $row_b} "$a leaves from $row_a and $b from $row_b"
    check {[lsort [list [dict get $pins $a edge] [dict get $pins $b edge]]] eq {left right}} \
      "$a and $b leave at edges [dict get $pins $a edge] and [dict get $pins $b edge]"
    puts "  $a and $b from $row_a, at the left and right edges"
  }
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
