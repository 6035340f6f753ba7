# Latch-up measure tests

puts "latchup measure"

set latchup_script [file join $root rules latchup.py]
set latchup_built [file join $root build layout transconductor.gds]
set latchup_folder [file join $work latchup_cases]
set latchup_deck_folder [file join $work latchup_deck]

proc latchup_python {} {
  if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    return $::env(PYTHON_EXE)
  }
  return python3
}

# Draw the small layouts once and name one
proc latchup_case {name} {
  global latchup_folder cases
  if {![file exists [file join $latchup_folder inside.gds]]} {
    puts "  drawing the small layouts into $latchup_folder"
    exec [latchup_python] [file join $cases latchup_cases.py] $latchup_folder
  }
  set gds [file join $latchup_folder $name.gds]
  check {[file exists $gds]} "latchup_cases.py drew no $name.gds"
  return $gds
}

# Run the measure and return its status and output
proc latchup_run {gds} {
  global latchup_script
  set status [catch {exec [latchup_python] $latchup_script $gds 2>@1} output]
  regsub {\nchild process exited abnormally$} $output {} output
  return [list $status $output]
}

# Expect a line and return its figures
proc latchup_line {output pattern} {
  set match [regexp -inline -line -- $pattern $output]
  check {[llength $match]} "no line matches '$pattern' in:\n$output"
  puts "  [lindex $match 0]"
  return [lrange $match 1 end]
}

# Expect a small layout to pass with its worst line
proc latchup_passes {name pattern} {
  lassign [latchup_run [latchup_case $name]] status output
  check {$status == 0} "the measure failed $name:\n$output"
  latchup_line $output {^ok latchup LU\.b: .*$}
  return [latchup_line $output $pattern]
}

# Expect the measure to fail with a line
proc latchup_refuses {gds pattern} {
  lassign [latchup_run $gds] status output
  check {$status != 0} "the measure passed [file tail $gds]:\n$output"
  latchup_line $output $pattern
  return $output
}

# Write a number as the measure prints it, ready for a pattern
proc latchup_um {value} {
  return [string map {. \\.} [format %.3f $value]]
}

# Run the kit's DRC deck, as its default run, on a small layout and
# return its markers as rule and shape pairs
proc latchup_deck {name} {
  global latchup_deck_folder
  check {[info exists ::env(PDK_ROOT)]} "PDK_ROOT is not set; run the tests through make"
  set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc ihp-sg13g2.drc]
  check {[file exists $deck]} "the kit's DRC deck is missing: $deck"
  set gds [latchup_case $name]
  file mkdir $latchup_deck_folder
  set report [file join $latchup_deck_folder $name.lyrdb]
  file delete $report
  set status [catch {
    exec klayout -b -r $deck -rd input=$gds -rd report=$report -rd topcell=latchup \
      -rd log=[file join $latchup_deck_folder $name.log] 2>@1
  } output]
  check {$status == 0} "the kit's deck failed on $name: [string range $output end-800 end]"
  check {[regexp {KLayout DRC run for tables '[^']*' completed} $output]} \
    "the kit's deck stopped early on $name: [string range $output end-800 end]"
  check {[file exists $report]} "the kit's deck wrote no report on $name"
  set text [slurp $report]
  check {[regexp {<name>LU\.b</name>} $text]} "the kit's deck ran no rule LU.b on $name"

  # Read the markers item by item
  set markers {}
  foreach item [lrange [split [string map {<item> \x01} $text] \x01] 1 end] {
    check {[regexp {<category>'?([^<']+)'?</category>} $item -> rule]} "a marker of the deck on $name has no rule"
    regexp {<value>([^<]*)</value>} $item -> shape
    lappend markers $rule $shape
  }
  puts "  deck on $name: [expr {[llength $markers] ? [join $markers { }] : {no marker}}]"
  return $markers
}

test latchup_built_cell {
  global latchup_built
  check {[file exists $latchup_built]} "$latchup_built is missing; run make layout"
  lassign [latchup_run $latchup_built] status output
  check {$status == 0} "the measure failed the built cell:\n$output"
  latchup_line $output {^ties: .*}
  lassign [latchup_line $output {^worst: ([0-9.]+) um at .*}] distance
  lassign [latchup_line $output {^ok latchup LU\.b: (\d+) N\+ areas within 20 um of a tie, worst ([0-9.]+) um$}] count worst
  check {$count > 0 && $worst == $distance && $worst <= 20} "the built cell reads $count areas, worst $worst um"
  check {![regexp -line {^FAIL} $output]} "an area failed:\n$output"
}

# A tie from (-1, -1) to (0, 0) and an N+ area from (5, 0) to (16, y): the
# far corner lies sqrt(16^2 + y^2) from the tie's corner at the origin, the
# near corner 5 um from it, so a measure of the nearest point passes both.
# The n-well tap 30 um away must be left out.
test latchup_far_corner {
  set inside [expr {hypot(16, 11.985)}]
  set outside [expr {hypot(16, 12.015)}]
  puts "  hand: [format %.4f $inside] and [format %.4f $outside] um"
  latchup_passes inside "^worst: [latchup_um $inside] um at \\(16\\.000, 11\\.985\\), area \\(5\\.000, 0\\.000\\)-\\(16\\.000, 11\\.985\\)$"
  lassign [latchup_run [latchup_case inside]] status output
  latchup_line $output {^areas: measuring 1 N\+ area to within 0\.1 nm$}
  set output [latchup_refuses [latchup_case outside] "^FAIL area \\(5\\.000, 0\\.000\\)-\\(16\\.000, 12\\.015\\): [latchup_um $outside] um from its point \\(16\\.000, 12\\.015\\) to the nearest tie, over 20 um$"]
  latchup_line $output {^FAIL latchup LU\.b: 1 N\+ area of 1 farther than 20 um from a tie$}
}

# The far corner at (16, 12) lies exactly 20 um from the tie
test latchup_on_limit {
  latchup_passes on_limit {^worst: 20\.000 um at \(16\.000, 12\.000\)}
}

# A tie from (-0.5, -0.5) to (0.5, 0.5) with an area on each side, the one
# to 12 um reaching sqrt(11.5^2 + 2.5^2) from the tie's corner
test latchup_worst_area_order {
  set far [latchup_um [expr {hypot(11.5, 2.5)}]]
  latchup_passes far_first "^worst: $far um at \\(-12\\.000, 3\\.000\\), area \\(-12\\.000, 0\\.000\\)-\\(-5\\.000, 3\\.000\\)$"
  latchup_passes far_second "^worst: $far um at \\(12\\.000, 3\\.000\\), area \\(5\\.000, 0\\.000\\)-\\(12\\.000, 3\\.000\\)$"
}

# An area from (0, 0) to (4, 3) with one tie 1 um from it and one 10 um
# from it, on either side: sqrt(5^2 + 2^2) from the near tie's top corner
test latchup_nearest_tie_order {
  set near [latchup_um [expr {hypot(5, 2)}]]
  latchup_passes near_tie_first "^worst: $near um at \\(4\\.000, 3\\.000\\)"
  latchup_passes near_tie_second "^worst: $near um at \\(0\\.000, 3\\.000\\)"
}

# An L whose far arm is its lower or its upper rectangle, the arm's end
# sqrt(15^2 + 2^2) from the tie's corner at the origin
test latchup_worst_piece_order {
  set far [latchup_um [expr {hypot(15, 2)}]]
  latchup_passes arm_lower "^worst: $far um at \\(15\\.000, 2\\.000\\), area \\(5\\.000, 0\\.000\\)-\\(15\\.000, 8\\.000\\)$"
  latchup_passes arm_upper "^worst: $far um at \\(2\\.000, 15\\.000\\), area \\(0\\.000, 5\\.000\\)-\\(8\\.000, 15\\.000\\)$"
}

# The area from (5, 0) to (10, 3) between the tie at the origin and a
# second tie from (11, 0) to (12, 1): the farthest point lies on the top edge
# where both ties are equally far, x^2 + 3^2 = (11 - x)^2 + 2^2, so
# x = 116 / 22, and at no corner
test latchup_between_two_ties {
  set x [expr {116.0 / 22}]
  set far [expr {hypot($x, 3)}]
  puts "  hand: [format %.4f $far] um at x = [format %.4f $x]"
  latchup_passes beside_tied "^worst: [latchup_um $far] um at \\([latchup_um $x], 3\\.000\\)"
}

# The second piece without a contact, or with a contact but no path to the
# label, does not count: the far corner (10, 3) is sqrt(10^2 + 3^2) from the tie
test latchup_untied {
  set far [latchup_um [expr {hypot(10, 3)}]]
  foreach name {beside_no_contact beside_no_label} {
    lassign [latchup_run [latchup_case $name]] status output
    check {$status == 0} "the measure failed $name:\n$output"
    latchup_line $output {^ties: 1 p\+ piece tied to VSS through Cont and Metal1, 1 rectangle, box \(-1\.000, -1\.000\)-\(0\.000, 0\.000\)$}
    latchup_line $output {^untied: 1 p\+ piece outside NWell with no path to VSS, not counted: \(11\.000, 0\.000\)-\(12\.000, 1\.000\)$}
    latchup_line $output "^worst: $far um at \\(10\\.000, 3\\.000\\)"
  }
}

# A gate from x = 7 to 8 um splits the area into source and drain
test latchup_gate_split {
  set far [latchup_um [expr {hypot(10, 3)}]]
  lassign [latchup_run [latchup_case gate]] status output
  check {$status == 0} "the measure failed the gate case:\n$output"
  latchup_line $output {^areas: measuring 2 N\+ areas .*$}
  latchup_line $output "^worst: $far um at \\(10\\.000, 3\\.000\\), area \\(8\\.000, 0\\.000\\)-\\(10\\.000, 3\\.000\\)$"
}

test latchup_bad_input {
  global latchup_folder
  latchup_refuses [file join $latchup_folder no_such.gds] {^FAIL latchup: cannot read .*$}

  # Cut a GDS in half, and write one that is text
  set whole [open [latchup_case inside] rb]
  set bytes [read $whole]
  close $whole
  set cut [file join $latchup_folder truncated.gds]
  set handle [open $cut wb]
  puts -nonewline $handle [string range $bytes 0 [expr {[string length $bytes] / 2}]]
  close $handle
  latchup_refuses $cut {^FAIL latchup: cannot read .*$}
  set text [file join $latchup_folder text.gds]
  spit $text "not a layout\n"
  latchup_refuses $text {^FAIL latchup: cannot read .*$}

  latchup_refuses [latchup_case no_psd] {^FAIL latchup: layer pSD \(14/0\) is missing$}
  latchup_refuses [latchup_case no_label] {^FAIL latchup: no label VSS.*$}
  latchup_refuses [latchup_case label_off_metal] {^FAIL latchup: the label VSS at \(-3\.000, -3\.000\) lies on no Metal1 shape$}
  latchup_refuses [latchup_case slanted] {^FAIL latchup: the N\+ area \(12\.000, 0\.000\)-\(15\.000, 2\.000\) is not Manhattan near .*$}
  latchup_refuses [latchup_case no_tie] {^FAIL latchup: no substrate tie: none of 1 p\+ piece outside NWell reaches the VSS label .*$}
}

# An area from (22, 0) to (25, 3), wholly past 20 um: the far corner is
# sqrt(25^2 + 3^2) from the tie, and the kit's deck flags it as LU.b
test latchup_deck_far_away {
  set far [latchup_um [expr {hypot(25, 3)}]]
  latchup_refuses [latchup_case far_away] "^FAIL area \\(22\\.000, 0\\.000\\)-\\(25\\.000, 3\\.000\\): $far um .*$"
  set markers [latchup_deck far_away]
  check {$markers eq {LU.b {polygon: (22,0;22,3;25,3;25,0)}}} "the deck gave $markers, not LU.b on the area alone"
}

# The area whose far corner lies 20.009 um from the tie
test latchup_deck_far_corner {
  latchup_refuses [latchup_case outside] {^FAIL area \(5\.000, 0\.000\)-\(16\.000, 12\.015\): 20\.009 um .*$}
  set markers [latchup_deck outside]
  check {[lsearch -exact $markers LU.b] >= 0} "the deck flags no LU.b on the area that the measure fails"
}

# The far area with a p+ piece that has no contact 1 um right of it
test latchup_deck_untied {
  latchup_refuses [latchup_case far_untied_beside] {^FAIL area \(22\.000, 0\.000\)-\(25\.000, 3\.000\): 25\.179 um .*$}
  set markers [latchup_deck far_untied_beside]
  check {[lsearch -exact $markers LU.b] >= 0} "the deck flags no LU.b on the area that the measure fails"
}

# An area from (19.85, 8.1) to (20, 8.25), wholly past 20 um: its near
# corner lies sqrt(19.85^2 + 8.1^2) from the tie and its far corner
# sqrt(20^2 + 8.25^2). The deck grows the tie by 0.5 um forty times with
# octagon corners, whose corner at (20, 8.319) lies 21.661 um from the tie.
test latchup_deck_octagon {
  set near [expr {hypot(19.85, 8.1)}]
  set far [expr {hypot(20, 8.25)}]
  puts "  hand: near corner [format %.3f $near] um, far corner [format %.3f $far] um"
  latchup_refuses [latchup_case octagon] "^FAIL area \\(19\\.850, 8\\.100\\)-\\(20\\.000, 8\\.250\\): [latchup_um $far] um .*$"
  set markers [latchup_deck octagon]
  check {[lsearch -exact $markers LU.b] >= 0} "the deck flags no LU.b on an area wholly [format %.3f $near] um and more from the tie"
}

# Run measure on one literal case of tests/cases/latchup_measure.py and return its status and line
proc latchup_measure {name} {
  global cases
  set status [catch {exec [latchup_python] [file join $cases latchup_measure.py] $name 2>@1} output]
  regsub {\nchild process exited abnormally$} $output {} output
  puts "  $output"
  return [list $status $output]
}

# Read the bounds, the verdict and the count of splits of a measured case
proc latchup_bounds {output} {
  check {[regexp {low (\S+) high (\S+) at .* (passes|fails) after (\d+) splits of at most (\d+)$} $output -> \
    low high verdict splits most]} "no bounds in '$output'"
  return [list $low $high $verdict $splits $most]
}

# A 60 x 10 area between ties that end at x = 0 and x = 100 lies 50 from them at its middle.
# With a tolerance of 5, a limit of 50.5 lies inside the first gap that closes under 5, so the
# bounds must close further until the upper one is under the limit.
test latchup_measure_limit_inside {
  lassign [latchup_measure ends_50.5] status output
  check {$status == 0} "measure stopped: $output"
  lassign [latchup_bounds $output] low high verdict
  check {$high <= 50.5} "the upper bound $high is over the limit of 50.5, though no point lies farther than 50"
  check {$low <= 50.0 && $high >= 50.0} "the bounds $low and $high do not hold the distance 50"
  check {$verdict eq "passes"} "the area $verdict"
}

test latchup_measure_limit_outside {
  lassign [latchup_measure ends_49.5] status output
  check {$status == 0} "measure stopped: $output"
  lassign [latchup_bounds $output] low high verdict
  check {$low > 49.5} "the lower bound $low does not settle the area past the limit of 49.5"
  check {$verdict eq "fails"} "the area $verdict, though its middle lies 50 from both ties"
}

# A 4000 x 2 strip with ties ending at x = 0 and starting at x = 5000 lies farthest at
# x = 2500, 2500 from both; splitting across its length finds that in 3 splits.
test latchup_measure_strip {
  lassign [latchup_measure strip] status output
  check {$status == 0} "measure stopped on the strip: $output"
  lassign [latchup_bounds $output] low high verdict splits most
  near $low 2500 1e-6 "the lower bound"
  near $high 2500 1e-6 "the upper bound"
  check {$splits <= $most / 1000} "the strip took $splits splits, not well inside the limit of $most"
}

# An area 10 um long on the ridge between two ties at exactly 20 um settles inside the limit of splits
test latchup_measure_ridge_inside {
  lassign [latchup_measure ridge_10um] status output
  check {$status == 0} "measure stopped on the 10 um ridge: $output"
  lassign [latchup_bounds $output] low high verdict splits most
  check {$splits < $most} "the ridge took $splits splits of at most $most"
  check {$low <= 20000 && $high >= 20000 && $high - $low <= 0.001} "the bounds $low and $high do not settle on 20 um"
}

# The same ridge 100 um long needs more splits than the limit, so the verdict is undecided
test latchup_measure_undecided {
  lassign [latchup_measure ridge_100um] status output
  check {$status != 0} "measure settled a case that needs more splits than its limit: $output"
  check {[regexp {error undecided: .* within (\d+) splits .* after (\d+) splits of at most (\d+)$} $output -> \
    told splits most]} "no undecided error in '$output'"
  check {$told == $most && $splits == $most} "measure stopped after $splits splits, not at its limit of $most"
}
