# Netlist tests

puts "netlists"

test netlist_cell_subckt {
  set text [slurp [file join $root build netlist transconductor.spice]]
  set lines [regexp -all -inline -line {^\.subckt .*$} $text]
  check {[llength $lines] == 1} "expected one .subckt line, found [llength $lines]"
  check {[string trim [lindex $lines 0]] eq ".subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS"} \
    "cell header is '[lindex $lines 0]'"
  check {[regexp -line {^\.ends} $text]} "cell has no .ends"
}

test netlist_benches_top_level {
  foreach path [glob [file join $root build netlist *_tb.spice]] {
    set bench [file rootname [file tail $path]]
    set text [slurp $path]
    check {![regexp -line "^\\.subckt $bench\\M" $text]} "$bench is wrapped in a .subckt"
    check {[regexp -line {^x\S* .* transconductor\s*$} $text]} "$bench instantiates no transconductor at top level"
    foreach header [regexp -all -inline -line {^\.subckt \S+} $text] {
      check {$header in {".subckt transconductor" ".subckt harness"}} "$bench defines $header"
    }
  }
}

package require umami::netlist

proc matched_faults {path} {
  return [umami::netlist::check_matched [umami::netlist::read_cell $path]]
}

# A case must give a fault with this reason, and no fault that blames another device
proc matched_refused {case reason {innocent {}}} {
  global cases
  set faults [matched_faults [file join $cases $case.spice]]
  check {[llength $faults] > 0} "$case: no fault found"
  check {[lsearch -glob $faults $reason] >= 0} "$case: no fault says '$reason': $faults"
  foreach name $innocent {
    check {[lsearch -glob $faults "$name differs*"] < 0} "$case: $name is blamed: $faults"
  }
  puts "  $case: [join $faults {; }]"
}

test netlist_matched_cell {
  set path [file join $root build netlist transconductor.spice]
  set devices [umami::netlist::read_cell $path]
  check {[dict size $devices] == 13} "the cell has [dict size $devices] devices, not 13"
  set faults [umami::netlist::check_matched $devices]
  check {$faults eq {}} "the cell is not matched: $faults"
}

# One 5 nm grid step apart is a mismatch, the same width in other units is not
test netlist_matched_tolerance {
  set devices [umami::netlist::read_cell [file join $root build netlist transconductor.spice]]
  dict set devices M6 w [umami::netlist::to_microns 8000n]
  set faults [umami::netlist::check_matched $devices]
  check {$faults eq {}} "8000n against 8u gave $faults"
  dict set devices M6 w 8.005
  set faults [umami::netlist::check_matched $devices]
  check {$faults eq [list "M6 differs from M5/M7/M8 in w (8.005 against 8)"]} "8.005 um against 8 um gave $faults"
}

test netlist_matched_model {
  set devices [umami::netlist::read_cell [file join $root build netlist transconductor.spice]]
  dict set devices M4 model sg13_hv_nmos
  set faults [umami::netlist::check_matched $devices]
  check {$faults eq [list "group M3/M4 differs in model: M3 sg13_hv_pmos, M4 sg13_hv_nmos"]} "gave $faults"
}

test netlist_matched_width {
  matched_refused matched_width "M8 differs from M5/M6/M7 in w (10 against 8)" {M5 M6 M7}
}

test netlist_matched_length {
  matched_refused matched_length "group M9/M10 differs in l: M9 1, M10 2"
}

test netlist_matched_fingers {
  matched_refused matched_fingers "group M11/M12 differs in ng: M11 4, M12 2"
}

test netlist_matched_halved {
  matched_refused matched_halved "group M5/M6/M7/M8 differs in w: M5 8, M6 4, M7 4, M8 8"
}

test netlist_matched_first_odd {
  matched_refused matched_first_odd "M5 differs from M6/M7/M8 in w (6 against 8)" {M6 M7 M8}
}

test netlist_matched_missing_device {
  matched_refused layout_missing_device "M7 of group M5/M6/M7/M8 is not in the netlist"
}

test netlist_matched_missing_file {
  set status [catch {matched_faults [file join $work no_such.spice]} message]
  check {$status == 1} "a missing netlist was read"
  check {[string match "*is missing*" $message]} "wrong reason: $message"
}

test netlist_matched_garbled_length {
  set status [catch {matched_faults [file join $cases matched_garbled_length.spice]} message]
  check {$status == 1} "a garbled length was read"
  check {[string match "*matched_garbled_length.spice:*: M9: cannot read length '1q'" $message]} "wrong reason: $message"
  puts "  refused: $message"
}

# Each bench types its operating conditions only in CONDITIONS, and the rest reads them by name
test netlist_conditions_once {
  set names {vcm ibias vc_bottom vc_top vin_peak rload cload}
  foreach bench {tune_tb op_tb supply_tb psrr_tb thd_tb} {
    set lines [split [slurp [file join $root build netlist $bench.spice]] \n]
    set first [lsearch -glob $lines {\* Operating conditions, written by umami-gm size from *}]
    check {$first >= 0} "$bench has no CONDITIONS block"
    set block [lrange $lines $first [expr {$first + 4}]]
    set expected [list {.csparam vc_bottom={vc_bottom}} {.csparam vc_top={vc_top}} {.csparam vin_peak={vin_peak}}]
    check {[lrange $block 2 4] eq $expected} "$bench: CONDITIONS ends in [lrange $block 2 4]"
    set values [dict create]
    foreach word [lrange [lindex $block 1] 1 end] {
      lassign [split $word =] name value
      dict set values $name $value
    }
    check {[lindex $block 1 0] eq ".param" && [lsort [dict keys $values]] eq [lsort $names]} \
      "$bench: CONDITIONS sets '[lindex $block 1]'"

    # Look for each value as a number of its own elsewhere in the deck
    set rest [concat [lrange $lines 0 [expr {$first - 1}]] [lrange $lines [expr {$first + 5}] end]]
    dict for {name value} $values {
      set pattern "(^|\[^\\w.\])[string map {. \\.} $value](\$|\[^\\w.\])"
      set stray [lsearch -regexp -inline $rest $pattern]
      check {$stray eq {}} "$bench types $name = $value outside CONDITIONS: '$stray'"
    }
    foreach name {rload cload} {
      check {[llength [lsearch -all -regexp $rest "\\{$name\\}"]] == 2} "$bench has not two loads of {$name}"
    }
    puts "  $bench: [lindex $block 1]"
  }
}

# SPICE numbers in either case, with every suffix
test netlist_spice_value {
  package require umami::netlist
  foreach {text value} {1E-15 1e-15 25U 25e-6 25u 25e-6 2.2meg 2.2e6 2.2MEG 2.2e6 50f 50e-15 250a 250e-18 3k 3e3 1.5 1.5 -2m -2e-3} {
    set read [umami::netlist::spice_value $text]
    check {abs($read - $value) <= 1e-9 * abs($value)} "$text reads as $read, not $value"
  }
  foreach text {1.2q 25uu {} u} {
    check {[catch {umami::netlist::spice_value $text}]} "'$text' was read"
  }
}
