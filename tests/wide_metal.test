# Wide-metal space tests

puts "wide metal"

set wide_script [file join $root rules wide_metal.py]
set wide_built [file join $root build layout transconductor.gds]
set wide_folder [file join $work wide_metal]
set wide_kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}] ihp-sg13g2 libs.tech klayout tech drc]

proc wide_python {} {
  if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    return $::env(PYTHON_EXE)
  }
  return python3
}

# Run the check and return its status and output
proc wide_run {gds args} {
  global wide_script
  set status [catch {exec [wide_python] $wide_script $gds {*}$args 2>@1} output]
  regsub {\nchild process exited abnormally$} $output {} output
  return [list $status $output]
}

# Draw the small layouts once and name one
proc wide_case {name} {
  global wide_folder cases
  if {![file exists [file join $wide_folder deck_cases.txt]]} {
    puts "  drawing the small layouts into $wide_folder"
    exec [wide_python] [file join $cases wide_metal_cases.py] $wide_folder
  }
  set gds [file join $wide_folder $name.gds]
  check {[file exists $gds]} "wide_metal_cases.py drew no $name.gds"
  return $gds
}

# Expect a line of the output, print it whole and return its figures
proc wide_line {output pattern} {
  foreach line [split $output \n] {
    set found [regexp -inline -- $pattern $line]
    if {[llength $found]} {
      puts "  $line"
      return [lrange $found 1 end]
    }
  }
  error "no line matches '$pattern' in:\n$output"
}

# Expect a small layout to pass and return the output
proc wide_passes {name} {
  lassign [wide_run [wide_case $name]] status output
  check {$status == 0} "$name failed:\n$output"
  check {![regexp -line {^FAIL} $output]} "$name passed with a FAIL line:\n$output"
  return $output
}

# Expect a small layout to fail and return the output
proc wide_fails {name} {
  lassign [wide_run [wide_case $name]] status output
  check {$status != 0} "$name passed:\n$output"
  return $output
}

# Escape a figure for a pattern
proc wide_quote {value} {
  return [string map {. \\.} $value]
}

# Hand figures of a case as printed: space, margin and run
proc wide_hand {space figure run} {
  return [list [format %.3f $space] [format %.3f [expr {$space - $figure}]] [format %.3f $run]]
}

# Check a failing case's least space, margin and run against the hand figures
proc wide_refused {name rule space figure run} {
  lassign [wide_hand $space $figure $run] space_text margin_text run_text
  puts "  hand: space $space_text um, margin $margin_text um, run $run_text um"
  set output [wide_fails $name]
  lassign [wide_line $output "^FAIL [wide_quote $rule] on \\S+ at \\((\[-0-9.\]+), (\[-0-9.\]+)\\): space [wide_quote $space_text] um, run [wide_quote $run_text] um, under [wide_quote $figure] um by [wide_quote [format %.3f [expr {$figure - $space}]]] um$"] x y
  wide_line $output "^margin \\S+: [wide_quote $margin_text] um by [wide_quote $rule] at "
  wide_line $output {^wide metal: 1 space under the figure$}
  return [list $x $y]
}

# Check a passing case's least space and margin against the hand figures
proc wide_held {name rule space figure run} {
  lassign [wide_hand $space $figure $run] space_text margin_text run_text
  puts "  hand: space $space_text um, margin $margin_text um, run $run_text um"
  set output [wide_passes $name]
  wide_line $output "^ok [wide_quote $rule] on .* least space [wide_quote $space_text] um at .*, run [wide_quote $run_text] um; figure [wide_quote $figure] um$"
  wide_line $output "^margin \\S+: [wide_quote $margin_text] um by [wide_quote $rule] at "
  return $output
}

# Run the kit's deck on a GDS as the sign-off runs its back end, and return
# the rules and markers of its report as a list of rule and lowest x in um
proc wide_deck {gds name} {
  global wide_kit wide_folder
  check {[info exists ::env(PDK_ROOT)]} "PDK_ROOT is not set; run the tests through make"
  set deck [file join $wide_kit ihp-sg13g2.drc]
  check {[file exists $deck]} "the kit's deck is missing: $deck"
  check {[auto_execok klayout] ne ""} "klayout is not on the PATH"
  set report [file join $wide_folder $name.lyrdb]
  set log [file join $wide_folder $name.log]
  set out [file join $wide_folder $name.out]
  file delete $report
  puts "  running the kit's deck on [file tail $gds]"
  set status [catch {
    exec klayout -b -r $deck -rd input=$gds -rd report=$report -rd log=$log \
      -rd topcell=wide_metal_case -rd run_mode=flat -rd no_feol=true -rd no_recommended=false > $out 2>@1
  } message]
  set text [slurp $out]
  check {$status == 0} "the kit's deck failed: $message\n[string range $text end-800 end]"
  check {[regexp {tables 'main' completed} $text]} "the kit's deck stopped early:\n[string range $text end-800 end]"
  check {[file exists $report]} "the kit's deck wrote no report $report"
  set xml [slurp $report]
  check {[regexp {<top-cell>wide_metal_case</top-cell>} $xml]} "$report is no report on wide_metal_case"
  check {[regexp {<name>M1\.e</name>} $xml] && [regexp {<name>TM2\.bR</name>} $xml]} \
    "the kit's deck did not run M1.e and TM2.bR"
  set found {}
  foreach item [lrange [split [string map {<item> \x01} $xml] \x01] 1 end] {
    check {[regexp {<category>'?([^<']+)'?</category>} $item -> rule]} "a marker without a rule in $report"
    check {[regexp {<value>([^<]*)</value>} $item -> value]} "a marker of $rule without a value in $report"
    set xs {}
    foreach {pair x} [regexp -all -inline {[(;/](-?[0-9.]+),} $value] {
      lappend xs $x
    }
    check {[llength $xs]} "a marker of $rule without a point in $report: $value"
    lappend found [list $rule [tcl::mathfunc::min {*}$xs] $value]
  }
  return $found
}

# Run the deck once on every case side by side, and map its markers to the cases
proc wide_deck_cases {} {
  global wide_folder wide_deck_markers
  if {[info exists wide_deck_markers]} {
    return $wide_deck_markers
  }
  set gds [wide_case deck_cases]
  set offsets {}
  foreach line [split [string trim [slurp [file join $wide_folder deck_cases.txt]]] \n] {
    check {[llength $line] == 2 && [string is double [lindex $line 1]]} "unreadable line in deck_cases.txt: $line"
    dict set offsets [lindex $line 0] [lindex $line 1]
  }
  set markers [dict create]
  dict for {name offset} $offsets {
    dict set markers $name {}
  }
  foreach marker [wide_deck $gds deck_cases] {
    lassign $marker rule x value
    set owner {}
    dict for {name offset} $offsets {
      if {$x >= $offset - 30 && $x < $offset + 70} {
        set owner $name
      }
    }
    check {$owner ne ""} "a marker of $rule at x = $x um lies in no case: $value"
    dict lappend markers $owner $rule
  }
  set wide_deck_markers $markers
  return $markers
}

# The script's failing rules on a case against the deck's wide-line rules,
# and everything that the deck reports against the record
proc wide_agrees {name recorded} {
  lassign [wide_run [wide_case $name]] status output
  set script [lsort -unique [lmap {whole rule} [regexp -all -inline -line {^FAIL (\S+) on } $output] {set rule}]]
  check {($status != 0) == ([llength $script] > 0)} "the check's status $status does not match its FAIL lines:\n$output"
  set markers [wide_deck_cases]
  check {[dict exists $markers $name]} "the deck's layout holds no case $name"
  set deck [lsort -unique [dict get $markers $name]]
  set wide [lsearch -all -inline -regexp $deck {^(M[1-5]\.[ef]|TM2\.bR)$}]
  puts "  $name: script [expr {[llength $script] ? $script : {passes}}], deck [expr {[llength $deck] ? $deck : {clean}}]"
  check {$script eq $wide} "the script fails [list $script] and the deck reports [list $wide] on $name"
  check {$deck eq [lsort $recorded]} "the deck reports [list $deck] on $name, not the recorded [list $recorded]"
}

# The built cell passes; the Metal3 cover of the VC shield is wider than
# 0.39 um, so M3.e is live
test wide_built_cell {
  global wide_built
  check {[file exists $wide_built]} "$wide_built is missing; run make layout"
  lassign [wide_run $wide_built] status output
  check {$status == 0} "the check failed the built cell:\n$output"
  check {![regexp -line {^FAIL} $output]} "a rule failed:\n$output"
  foreach metal {Metal1 Metal2 Metal3 Metal4 Metal5} {
    wide_line $output "^margin $metal: .*"
  }
  lassign [wide_line $output {^ok M3\.e on Metal3: (\d+) parts wider than 0\.39 um, (\d+) neighbours? }] parts neighbours
  check {$parts > 0 && $neighbours > 0} "M3.e is not live in the built cell"
  if {![regexp -line {^margin TopMetal2: } $output]} {
    wide_line $output {^note TopMetal2 \(134/0\): not drawn in this layout, so TM2\.bR measures nothing$}
  }
  wide_line $output {^wide metal: every space beside a wide line holds on \d+ layers$}
}

# A Metal1 line of 0.31 um, 3 um long, with a neighbour of 0.2 um over a
# run of 1.01 um centred on it: space from y = 0.31 to 0.31 + space
test wide_m1_space {
  wide_held m1_wide_0220 M1.e [expr {0.53 - 0.31}] 0.22 1.01
  lassign [wide_refused m1_wide_0215 M1.e [expr {0.525 - 0.31}] 0.22 1.01] x y
  near $x 1.5 0.0005 "x of the M1.e space"
  near $y [expr {0.31 + 0.215 / 2}] 0.0011 "y of the M1.e space"
}

# An arm of the same polygon folded back over the line, across a notch,
# faces it from x = 3 - 1.01 to 3 um
test wide_m1_notch {
  lassign [wide_refused m1_notch_0215 M1.e 0.215 0.22 1.01] x y
  near $x [expr {3 - 1.01 / 2}] 0.0005 "x of the notch"
}

# Lines of exactly 0.3 um on Metal1 and 0.39 um on Metal2 are not wide, and
# take the normal least space of M1.b and M2.b; 0.395 um on Metal2 is wide
test wide_width_thresholds {
  set output [wide_passes m1_narrow_0180]
  wide_line $output {^ok M1\.e on Metal1: no part wider than 0\.3 um$}
  set output [wide_passes m2_narrow_0210]
  wide_line $output {^ok M2\.e on Metal2: no part wider than 0\.39 um$}
  wide_refused m2_wide_0210 M2.e [expr {0.605 - 0.395}] 0.24 1.01
}

test wide_m2_space {
  wide_held m2_wide_0240 M2.e 0.24 0.24 1.01
  wide_refused m2_wide_0235 M2.e 0.235 0.24 1.01
}

# A run counts when over 1 um: the kit asks for a projection of at least
# 1.001 um, so a run of exactly 1 um does not count and one of 1.001 um does
test wide_m2_run {
  set output [wide_passes m2_run_1000]
  wide_line $output {^ok M2\.e on Metal2: 1 part wider than 0\.39 um, no neighbour with a run over 1 um within 1\.2 um$}
  wide_refused m2_run_1001 M2.e 0.22 0.24 1.001
  wide_refused m2_run_1010 M2.e 0.22 0.24 1.01
}

# A Metal3 block of 10.01 by 12 um with a neighbour of 0.5 um over 10.01 um.
# A block of exactly 10 um, or a run of exactly 10 um, leaves M3.f out and
# the space of 0.595 um 0.355 um over the 0.24 um of M3.e
test wide_m3_ten {
  set output [wide_held m3_huge_0600 M3.f 0.6 0.6 10.01]
  wide_line $output {^ok M3\.e on Metal3: 2 parts wider than 0\.39 um, 1 neighbour .* least space 0\.600 um}
  wide_refused m3_huge_0595 M3.f 0.595 0.6 10.01
  set margin [format %.3f [expr {0.595 - 0.24}]]
  foreach name {m3_width_10 m3_run_10} {
    set output [wide_passes $name]
    wide_line $output "^margin Metal3: [wide_quote $margin] um by M3\\.e at .*, space 0\\.595 um against 0\\.24 um$"
  }
  wide_line [wide_passes m3_width_10] {^ok M3\.f on Metal3: no part wider than 10 um$}
  wide_line [wide_passes m3_run_10] {^ok M3\.f on Metal3: 1 part wider than 10 um, no neighbour with a run over 10 um within 1\.2 um$}
}

# A TopMetal2 line of 5.01 by 55 um with a neighbour of 2 um over 50.01 um,
# and the same under the inductor marker, which the kit leaves out
test wide_tm2 {
  set output [wide_held tm2_wide_5000 TM2.bR 5.0 5 50.01]
  check {![regexp -line {^note TopMetal2} $output]} "a drawn TopMetal2 was noted as absent:\n$output"
  lassign [wide_refused tm2_wide_4995 TM2.bR 4.995 5 50.01] x y
  near $x 27.5 0.0005 "x of the TM2.bR space"
  set output [wide_passes tm2_inductor_4995]
  wide_line $output {^ok TM2\.bR on TopMetal2: no part wider than 5 um outside the inductor marker 27/0$}
}

test wide_bad_input {
  global wide_folder
  lassign [wide_run [file join $wide_folder no_such.gds]] status output
  check {$status != 0} "a missing GDS passed:\n$output"
  wide_line $output {^FAIL wide metal: cannot read .*no_such\.gds}
  set garbled [file join $wide_folder garbled.gds]
  spit $garbled "this is not a GDS file\n"
  lassign [wide_run $garbled] status output
  check {$status != 0} "a garbled GDS passed:\n$output"
  wide_line $output {^FAIL wide metal: cannot read .*garbled\.gds}
  set output [wide_fails no_metal3]
  wide_line $output {^FAIL wide metal: layer Metal3 \(30/0\) is missing$}
}

# The script's layers and figures against the kit's deck and its rule values
test wide_figures_from_kit {
  global wide_script wide_kit
  set values [slurp [file join $wide_kit rule_decks sg13g2_tech_default.json]]
  set layers [slurp [file join $wide_kit rule_decks layers_def.drc]]
  set figures [exec [wide_python] $wide_script --figures]
  set count 0
  foreach {whole rule metal layer width run space} [regexp -all -inline -line \
      {^figure (\S+) (\S+) (\d+/\d+): wider than (\S+) um, run over (\S+) um, space (\S+) um$} $figures] {
    set key [string map {. _} [regsub {^M[2-5]\.} $rule {Mn.}]]
    foreach {suffix value} [list "" $space _w $width _cr $run] {
      check {[regexp "\"$key$suffix\": (\[0-9.\]+)" $values -> kit]} "the kit sets no $key$suffix"
      check {$kit == $value} "$rule: $key$suffix is $kit in the kit, $value in the script"
    }
    lassign [split $layer /] number datatype
    check {[regexp -line "^[string tolower $metal]_drw = get_polygons\\($number, $datatype\\)$" $layers]} \
      "$metal is not $layer in the kit's layers_def.drc"
    incr count
  }
  check {$count == 11} "$count rules in the script's figures, not 11:\n$figures"
  check {[regexp -line {^figure none TopMetal1 126/0$} $figures]} "TopMetal1 is not listed:\n$figures"
  check {[regexp -line {^topmetal1_drw = get_polygons\(126, 0\)$} $layers]} "TopMetal1 is not 126/0 in the kit"
  check {[regexp -line {^figure inductor 27/0$} $figures] && [regexp -line {^ind_drw = get_polygons\(27, 0\)$} $layers]} \
    "the inductor marker is not 27/0 in both"
  puts "  $count rules agree with sg13g2_tech_default.json and layers_def.drc"
}

# The kit's deck on the 0.215 um Metal1 case reports M1.e alone, with the
# same space
test wide_deck_same_layout {
  set markers [wide_deck [wide_case m1_wide_0215] m1_wide_0215]
  set rules [lsort -unique [lmap marker $markers {lindex $marker 0}]]
  puts "  the deck reports: $rules"
  check {$rules eq {M1.e}} "the deck reports $rules on m1_wide_0215, not M1.e alone"
  set value [lindex $markers 0 2]
  check {[regexp {\(([-0-9.]+),([-0-9.]+);[-0-9.]+,[-0-9.]+\)/\([-0-9.]+,([-0-9.]+);} $value -> x y other]} \
    "unreadable marker: $value"
  puts "  marker: $value"
  near [expr {abs($y - $other)}] 0.215 0.0005 "the deck's M1.e space"
}

# Every case against the deck, run once on all of them side by side, with
# the rules that the deck reported when these tests were written. The run
# of 1.001 um is off the kit's drawing grid of 5 nm, which the deck reports
# beside M2.e.
set wide_recorded {
  m1_wide_0220 {} m1_wide_0215 M1.e m1_narrow_0180 {} m1_notch_0215 M1.e
  m2_narrow_0210 {} m2_wide_0210 M2.e m2_wide_0240 {} m2_wide_0235 M2.e
  m2_run_1000 {} m2_run_1001 {M2.e metal2_drw_Offgrid} m2_run_1010 M2.e
  m3_huge_0600 {} m3_huge_0595 M3.f m3_width_10 {} m3_run_10 {}
  tm2_wide_5000 {} tm2_wide_4995 TM2.bR tm2_inductor_4995 {}
}
foreach {wide_name wide_rules} $wide_recorded {
  test wide_deck_$wide_name [list wide_agrees $wide_name $wide_rules]
}

# Every drawn case is in the record
test wide_deck_every_case {
  global wide_folder wide_recorded
  wide_case m1_wide_0220
  set drawn [lmap line [split [string trim [slurp [file join $wide_folder deck_cases.txt]]] \n] {lindex $line 0}]
  check {[lsort $drawn] eq [lsort [dict keys $wide_recorded]]} \
    "the deck's layout holds [lsort $drawn], the record [lsort [dict keys $wide_recorded]]"
}
