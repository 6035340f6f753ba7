# Layout proof tests

puts "layout proof"

set built_gds [file join $root build layout transconductor.gds]
set proof_script [file join $root rules layout_proof.py]
set edit_script [file join $cases layout_edit.py]

proc python_exe {} {
  if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    return $::env(PYTHON_EXE)
  }
  return python3
}

# Run the proof and return its status and output
proc proof_run {gds args} {
  global proof_script
  set status [catch {exec [python_exe] $proof_script $gds {*}$args 2>@1} output]
  regsub {\nchild process exited abnormally$} $output {} output
  return [list $status $output]
}

# Write an edited copy of the built cell
proc proof_edit {name edit args} {
  global built_gds edit_script work
  check {[file exists $built_gds]} "$built_gds is missing; run make layout"
  set gds [file join $work proof $name.gds]
  file mkdir [file dirname $gds]
  exec [python_exe] $edit_script $built_gds $gds $edit {*}$args
  return $gds
}

# Expect the proof to fail with a line that matches a pattern
proc proof_refuses {gds pattern args} {
  lassign [proof_run $gds {*}$args] status output
  check {$status != 0} "the proof passed [file tail $gds]"
  check {[regexp -line -- $pattern $output]} "no line matches '$pattern' in:\n$output"
  puts "  refused: [lindex [regexp -inline -line -- $pattern $output] 0]"
}

test proof_built_cell {
  global built_gds
  check {[file exists $built_gds]} "$built_gds is missing; run make layout"
  lassign [proof_run $built_gds] status output
  check {$status == 0} "the proof failed the built cell:\n$output"
  foreach {kind count} {centroids 5 dummies 10 mirror 5 pins 2 routing 1 ring 1 nring 1 shield 3} {
    set found [llength [regexp -all -inline -line "^ok $kind .*" $output]]
    check {$found == $count} "$found '$kind' proofs passed, not $count:\n$output"
  }
  check {![regexp -line {^FAIL} $output]} "a proof failed:\n$output"
  puts "  [lindex [split [string trim $output] \n] end]"
}

# Half of M5 moved 0.03 um moves its centroid 0.015 um, past the 0.01 um
# tolerance; at 0.02 um it stands exactly on the tolerance
test proof_centroid_past_tolerance {
  proof_refuses [proof_edit m5_right move M5_lower 0.03 0] \
    {^FAIL centroids quad: 0\.0150 um at most, between M5 and M6}
  proof_refuses [proof_edit m8_left move M8_upper -0.03 0] \
    {^FAIL centroids quad: 0\.0150 um at most, between M5 and M8}
  proof_refuses [proof_edit m10_up move M10_upper 0 0.03] \
    {^FAIL centroids tail: 0\.0150 um at most, between M9 and M10}
  lassign [proof_run [proof_edit m5_inside move M5_lower 0.02 0]] status output
  check {[regexp -line {^ok centroids quad: 0\.0100 um at most} $output]} \
    "a centroid on the tolerance failed:\n$output"
  check {[regexp -line {^FAIL mirror quad: } $output]} "the moved half kept the quad mirrored:\n$output"
}

# A square on one layer in the lower tail row alone breaks the mirror on that layer
test proof_mirror_every_layer {
  set layers {Activ 1/0 GatPoly 5/0 Cont 6/0 pSD 14/0 Metal1 8/0 Via1 19/0 Metal2 10/0 \
    Via2 29/0 Metal3 30/0 NWell 31/0}
  foreach {name spec} $layers {
    proof_refuses [proof_edit mirror_$name add $spec M9_lower M0_lower] \
      "^FAIL mirror tail: $name differs by 0\\.0400 um2"
  }
  proof_refuses [proof_edit mirror_ThickGateOx cut 44/0 M9_lower M0_lower] \
    {^FAIL mirror tail: ThickGateOx differs by 0\.0400 um2}
}

# The same square on Metal4, which the routing draws, is not compared
test proof_mirror_routing_layer {
  lassign [proof_run [proof_edit mirror_Metal4 add 50/0 M9_lower M0_lower] --only mirror,routing] status output
  check {$status == 0} "a Metal4 square failed the proof:\n$output"
}

test proof_dummy_missing {
  proof_refuses [proof_edit no_left_dummy delete dummy_tail_lower_1] \
    {^FAIL dummies group tail lower: no dummy left of M9_lower}
  proof_refuses [proof_edit no_right_dummy delete dummy_quad_upper_3] \
    {^FAIL dummies group quad upper: M1_upper, not a dummy, stands right of M5_upper}
  proof_refuses [proof_edit no_outer_dummy delete dummy_pmos_upper_8] \
    {^FAIL dummies group mirror upper: no dummy left of M12_upper}
}

# A pin label moved by one grid step, either way or up, leaves its pair unmirrored
test proof_pins_mirrored {
  proof_refuses [proof_edit inp_right label INP 0.005 0] {^FAIL pins INP at \(-16\.575, 35\.200\) and INN}
  proof_refuses [proof_edit inn_right label INN 0.005 0] {^FAIL pins INP .* and INN at \(16\.585, 35\.200\)}
  proof_refuses [proof_edit outn_up label OUTN 0 0.005] {^FAIL pins OUTP .* and OUTN at \(16\.580, 16\.605\)}
}

# VC is labelled 0.2 um from the left edge; 0.3 um further in it stands on
# VC is labelled at x = -16.63 um, 0.42 um from the cell's left edge (the
# thick-oxide marker at -17.05 um); 0.08 um further in it stands on the
# 0.5 um reach, and 1 um further in it fails
test proof_pin_at_edge {
  lassign [proof_run [proof_edit vc_inside label VC 0.08 0] --only pins] status output
  check {$status == 0} "VC 0.5 um from the edge failed:\n$output"
  proof_refuses [proof_edit vc_in label VC 1.0 0] {^FAIL pins VC at \(-15\.630, 22\.780\) stands 1\.420 um}
}

# The inner edge of the substrate ring is at x = -16.42 um
test proof_routing_inside_frame {
  lassign [proof_run [proof_edit metal4_inside box 50/0 -16.42 5 -16.22 5.6] --only routing] status output
  check {$status == 0} "Metal4 on the inner edge of the frame failed:\n$output"
  proof_refuses [proof_edit metal4_over box 50/0 -16.425 5 -16.22 5.6] \
    {^FAIL routing Metal4 reaches over the tie frame, 0\.0030 um2 near \(-16\.423, 5\.300\)}
}

# The tail's left dummy given the quad dummy's cell has a finger of 4 um, not 6 um
test proof_dummy_wrong_size {
  proof_refuses [proof_edit dummy_narrow recell dummy_tail_lower_1 dummy_quad_lower_3] \
    {^FAIL dummies group tail lower: dummy dummy_tail_lower_1 left of M9_lower has 1 fingers of \(1000, 4000\), not one of \(1000, 6000\)}
}

# The end dummies belong to the rows that the mirror proof compares
test proof_mirror_takes_dummies {
  proof_refuses [proof_edit dummy_metal1 add 8/0 dummy_tail_lower_1 dummy_tail_lower_1] \
    {^FAIL mirror tail: Metal1 differs by 0\.0400 um2}
}

# Hand sum of the Activ frame, the outside of the substrate ring. Width: the
# tail row (two dummies of 0.34 + 1 + 0.34 um, two halves of M9 and M10 of
# 0.68 + 6 x 1 + 5 x 0.38 um, half of M0 of 0.68 + 3 x 1 + 2 x 0.38 um, two
# dummy gaps of 0.21 um and two device gaps of 1.1 um), on each side a 0.65 um
# gap and a 0.36 um bar, then 0.62 um of n-well, 1.0 um to the ring and the
# 0.36 um ring. Height: a bar, four nmos rows (W + 0.18 um of poly below,
# 0.37 um of gate contact above) each with two 0.65 um gaps and a bar, 1.0 um
# to the n-well, 0.62 um of well and the n+ bar, two pmos rows of W (their
# gate contact lies in the well margin) each with two gaps and a bar, then
# 0.62 um of well, 1.0 um and the ring's top bar.
test proof_frame_hand_sum {
  global built_gds
  set dummy [expr {0.34 + 1 + 0.34}]
  set m9 [expr {0.68 + 6 * 1 + 5 * 0.38}]
  set m0 [expr {0.68 + 3 * 1 + 2 * 0.38}]
  set tail [expr {2 * $dummy + 2 * $m9 + $m0 + 2 * 0.21 + 2 * 1.1}]
  set width [expr {$tail + 2 * (0.65 + 0.36) + 2 * (0.62 + 1.0 + 0.36)}]
  set row_step [expr {0.65 + 0.65 + 0.36}]
  set height [expr {0.36 + 2 * (6 + 0.55 + $row_step) + 2 * (4 + 0.55 + $row_step) \
    + 1.0 + 0.62 + 0.36 + 2 * (6 + $row_step) + 0.62 + 1.0 + 0.36}]
  lassign [proof_run $built_gds] status output
  check {[regexp {Activ frame ([0-9.]+) um by ([0-9.]+) um} $output -> found_width found_height]} \
    "the proof printed no frame:\n$output"
  puts "  frame $found_width by $found_height um, hand sum [format %.3f $width] by [format %.3f $height] um"
  near $found_width $width 0.001 "frame width"
  near $found_height $height 0.001 "frame height"
}

test proof_device_missing {
  proof_refuses [proof_edit no_m9 delete M9_upper] {^FAIL layout proof: group tail: M9 has no instance M9_upper}
}

test proof_bad_input {
  global work
  proof_refuses [file join $work proof no_such.gds] {^FAIL layout proof: cannot read}
  proof_refuses [proof_edit truncated truncate] {^FAIL layout proof: cannot read}
  proof_refuses [proof_edit no_metal2 droplayer 10/0] {^FAIL layout proof: layer Metal2 \(10/0\) is missing}
}

# The gate strap started 0.1 um right of the first column instead of left
# of it, a slip that DRC and LVS both pass, breaks every mirror on Metal3
test proof_gate_strap_slip {
  global root work
  set tree [file join $work proof_slip]
  file delete -force $tree
  file mkdir $tree
  file copy [file join $root layout] [file join $root lib] $tree
  set script [file join $tree layout transconductor.tcl]
  set text [slurp $script]
  set count [regsub {paint_rect m3 \[expr \{\$column0 - 0\.1\}\]} $text {paint_rect m3 [expr {$column0 + 0.1}]} text]
  check {$count == 1} "the gate strap was found $count times in the layout script"
  spit $script $text
  lassign [layout_run proof_slip [file join $root build netlist transconductor.spice] $script] status gds log
  check {$status == 0} "the slipped script failed: [string range $log end-800 end]"
  proof_refuses $gds {^FAIL mirror quad: .*Metal3 differs}
}

# Small layouts of tests/cases/proof_cases.py, drawn once into the work folder
set small_folder [file join $work proof_cases]
set small_netlist [file join $cases proof_cell.spice]

# Draw the cases once and name one
proc small_case {name} {
  global small_folder cases
  if {![file exists [file join $small_folder clean.gds]]} {
    puts "  drawing the small layouts into $small_folder"
    exec [python_exe] [file join $cases proof_cases.py] $small_folder
  }
  set gds [file join $small_folder $name.gds]
  check {[file exists $gds]} "proof_cases.py drew no $name.gds"
  return $gds
}

# Run the ring, shield and pin proofs on a small layout
proc small_run {name args} {
  global small_netlist
  set options [list --netlist $small_netlist --only ring,nring,shield,pins]
  return [proof_run [small_case $name] {*}$options {*}$args]
}

# Expect a small layout to fail with a line
proc small_refuses {name pattern args} {
  global small_netlist
  proof_refuses [small_case $name] $pattern --netlist $small_netlist --only ring,nring,shield,pins {*}$args
}

# Expect a line of a passing proof and return its figures
proc small_line {output pattern} {
  set line [lindex [regexp -inline -line -- $pattern $output] 0]
  check {$line ne ""} "no line matches '$pattern' in:\n$output"
  puts "  $line"
  return [lrange [regexp -inline -line -- $pattern $output] 1 end]
}

# The clean case: a p+ ring with four NMOS gates (M6, M7, the dummy and one
# more) and the two PMOS gates inside, a VC line of 12.75 by 0.3 um with two
# gate-contact bars of 0.5 by 0.55 um below it, and 10 edges, three of them
# ending in a concave corner. VDD and VSS are labelled at x = 0, 10 um from
# either side, which the pin-edge check must leave alone.
test proof_small_clean {
  lassign [small_run clean] status output
  check {$status == 0} "the clean case failed:\n$output"
  check {[regexp -all -line {^ok pins } $output] == 2} "the pin pairs did not pass:\n$output"
  small_line $output {^ok ring p\+: one loop, box \(-10\.000, 0\.000\)-\(10\.000, 20\.000\) um, 1 hole, 6 gates inside, tied to VSS$}
  small_line $output {^ok nring n\+: 1 polygon, box \(-5\.500, 14\.000\)-\(5\.500, 18\.500\) um, 1 hole, 2 PMOS gates inside, tied to VDD$}
  small_line $output {^ok shield gates: 2 gate-contact boxes on the poly of VC at \(-2\.000, 5\.150\), \(2\.000, 5\.150\), ng of M6 \+ M7 = 1 \+ 1 = 2 in proof_cell\.spice; VC pin box at \(-10\.500, 6\.000\)$}
  lassign [small_line $output {^ok shield edges: VC Metal2 ([0-9.]+) um2, (\d+) edges .* (\d+) concave corners allowed 0\.3 um; uncovered ([0-9.]+) um$}] \
    area edges concave uncovered
  near $area [expr {12.75 * 0.3 + 2 * 0.5 * 0.55}] 0.0001 "VC Metal2 area"
  check {$edges == 10 && $concave == 3} "$edges edges and $concave concave corners, not 10 and 3"
  near $uncovered 0 0.0005 "uncovered length"
  small_line $output {^ok shield cover: VSS Metal3 covers VC Metal2 grown by 0\.3 um outside 3 exempt boxes$}
  check {![regexp -line {^FAIL} $output]} "a proof failed:\n$output"
}

# The left bar of Activ cut by one grid step leaves the ring without a hole
test proof_ring_gap {
  small_refuses ring_gap {^FAIL ring p\+: open, no hole; closing it by 0\.5 um fills \(-10\.000, 10\.000\)-\(-9\.640, 10\.005\); 6 gates of 6 outside its holes}
  lassign [small_run ring_gap] status output
  check {[regexp -line {^ok nring n\+} $output]} "the ring gap failed the n+ ring:\n$output"
}

# An NMOS with its Activ 0.5 um right of the ring's outer edge at x = 10 um
# and its 1 um gate from x = 10.8 um
test proof_ring_device_outside {
  small_refuses device_outside {^FAIL ring p\+: 1 gate of 7 outside its holes: \(10\.800, 2\.000\)-\(11\.800, 4\.000\)$}
}

# A ring without contacts, whose Metal1 alone still carries VSS
test proof_ring_untied {
  small_refuses ring_untied {^FAIL ring p\+: its net carries no label VSS \(labels: none\), ring box \(-10\.000, 0\.000\)-\(10\.000, 20\.000\)$}
  lassign [small_run ring_untied] status output
  check {[regexp -line {^ok shield edges: .* uncovered 0\.000 um$} $output]} "the untied ring opened the shield:\n$output"
}

# A PMOS in a well of its own beside the n+ ring, and an n+ ring without contacts
test proof_nring {
  small_refuses pmos_outside {^FAIL nring n\+: 1 PMOS gate of 3 outside its holes: \(7\.300, 15\.200\)-\(8\.300, 17\.200\)$}
  small_refuses nring_untied {^FAIL nring n\+: its net carries no label VDD \(labels: none\), ring box \(-5\.500, 14\.000\)-\(5\.500, 18\.500\)$}
}

# With the south lines gone, the south edge of VC is open from 0.3 um past
# the pin (x = -10.2) to 0.3 um before the concave corner at M6 (x = -2.55),
# and between the concave corners of the two bars (x = -1.45 to 1.45); the
# dummy's VSS Metal2 1 um below does not stand in
test proof_shield_one_side {
  set length [format %.3f [expr {(-2.55 + 10.2) + 2 * 1.45}]]
  puts "  hand: $length um uncovered"
  small_refuses shield_one_side "^FAIL shield edges: .* uncovered [string map {. \\.} $length] um in 2 stretches: 7\\.650 um \\(-2\\.550, 5\\.850\\)-\\(-10\\.200, 5\\.850\\) on an edge running west, facing south; 2\\.900 um"
}

# The north line at 0.3 um passes; at 0.305 um the whole north edge from
# x = -10.2 um to the convex corner at x = 2.25 um is open
test proof_shield_reach {
  lassign [small_run shield_at_reach] status output
  check {$status == 0} "the north line at 0.3 um failed:\n$output"
  small_line $output {^ok shield edges: .* uncovered 0\.000 um$}
  set length [format %.3f [expr {2.25 + 10.2}]]
  puts "  hand: $length um uncovered"
  small_refuses shield_past_reach "^FAIL shield edges: .* uncovered [string map {. \\.} $length] um in 1 stretch: $length um \\(-10\\.200, 6\\.150\\)-\\(2\\.250, 6\\.150\\) on an edge running east, facing north$"
}

# A cut of 0.21 um in the south line centred on the dummy at x = -4.5 um,
# whose VSS Metal2 stands 1 um below VC
test proof_shield_cut_beside_dummy {
  set left [format %.3f [expr {-4.5 - 0.21 / 2}]]
  set right [format %.3f [expr {-4.5 + 0.21 / 2}]]
  puts "  hand: 0.210 um from $right to $left at y = 5.850"
  small_refuses shield_cut "^FAIL shield edges: .* uncovered 0\\.210 um in 1 stretch: 0\\.210 um \\($right, 5\\.850\\)-\\($left, 5\\.850\\) on an edge running west, facing south$"
}

# A convex corner gets no allowance: the north line ending at x = 2.0 um
# leaves the last 0.25 um of the north edge open
test proof_shield_convex_end {
  small_refuses convex_end {^FAIL shield edges: .* uncovered 0\.250 um in 1 stretch: 0\.250 um \(2\.000, 6\.150\)-\(2\.250, 6\.150\) on an edge running east, facing north$}
}

# A slot of 0.2 um across the Metal3 cover leaves 0.2 um by the VC line
# grown by 0.3 um on each side
test proof_cover_cut {
  set area [format %.4f [expr {0.2 * (0.3 + 2 * 0.3)}]]
  puts "  hand: $area um2 uncovered"
  small_refuses cover_cut "^FAIL shield cover: [string map {. \\.} $area] um2 of VC Metal2 grown by 0\\.3 um lies outside VSS Metal3 and the exempt boxes: \\(-7\\.100, 5\\.550\\)-\\(-6\\.900, 6\\.450\\)$"
  lassign [small_run cover_cut] status output
  check {[regexp -line {^ok shield edges: } $output]} "the Metal3 slot failed the edge proof:\n$output"
}

# The run from the line at y = 6.15 um up to the upper row's gate bar at
# y = 7.4 um, 0.3 um allowed at each concave end: the west side is faced by
# the north line up to y = 6.7 um, the east side by VSS up to y = 6.4 um
test proof_shield_rows {
  set west [expr {7.4 - 0.3 - 6.7}]
  set east [expr {7.4 - 0.3 - 6.4}]
  set length [format %.3f [expr {$west + $east}]]
  puts "  hand: [format %.3f $west] + [format %.3f $east] = $length um uncovered"
  small_refuses rows "^FAIL shield edges: .* uncovered [string map {. \\.} $length] um in 2 stretches: 0\\.400 um \\(1\\.850, 6\\.700\\)-\\(1\\.850, 7\\.100\\) on an edge running north, facing west; 0\\.700 um \\(2\\.150, 7\\.100\\)-\\(2\\.150, 6\\.400\\) on an edge running south, facing east$"
  lassign [small_run rows] status output
  check {[regexp -line {^ok shield cover: } $output]} "the rows case failed the cover:\n$output"
}

# An L bend and a T junction pass through the concave-corner allowance
test proof_shield_bend_tee {
  lassign [small_run bend] status output
  check {$status == 0} "the bend failed:\n$output"
  lassign [small_line $output {^ok shield edges: VC Metal2 ([0-9.]+) um2, 14 edges .* (\d+) concave corners allowed 0\.3 um; uncovered 0\.000 um$}] \
    area concave
  near $area [expr {3.5 * 0.3 + 2.3 * 0.3 + 9.55 * 0.3 - 2 * 0.09 + 2 * 0.5 * 0.55}] 0.0001 "bend area"
  check {$concave == 5} "the bend has $concave concave corners, not 5"
  lassign [small_run tee] status output
  check {$status == 0} "the tee failed:\n$output"
  lassign [small_line $output {^ok shield edges: VC Metal2 ([0-9.]+) um2, 14 edges .* (\d+) concave corners allowed 0\.3 um; uncovered 0\.000 um$}] \
    area concave
  near $area [expr {10.65 * 0.3 + 2.3 * 0.3 + 4.5 * 0.3 - 2 * 0.09 + 2 * 0.5 * 0.55}] 0.0001 "tee area"
  check {$concave == 5} "the tee has $concave concave corners, not 5"
}

# Labels that are not found
test proof_label_missing {
  small_refuses no_vc_label {^FAIL shield: no label VC on any metal text layer$}
  small_refuses no_vc_label {^FAIL pins VC: a port of the cell with no label on any metal text layer$}
  small_refuses no_vss_label {^FAIL ring p\+: its net carries no label VSS}
  small_refuses no_vss_label {^FAIL shield: no label VSS on any metal text layer$}
  small_refuses no_vss_label {^FAIL pins VSS: a port of the cell with no label on any metal text layer$}
}

# The clean case against netlists with 3 fingers of M6 and M7, an unreadable
# ng and no M7
test proof_gate_count {
  global small_netlist work
  set stock [slurp $small_netlist]
  set variants {}
  foreach {variant from to} {fingers_3 {(XM7 .* ng=)1} {\12} garbled {(XM7 .* ng=)1} {\1two} no_m7 {XM7 [^\n]*\n} {}} {
    set edited $stock
    check {[regsub -line $from $edited $to edited] == 1} "the netlist case has no line to edit for $variant"
    set copy [file join $work proof_netlists $variant.spice]
    spit $copy $edited
    dict set variants $variant $copy
  }
  small_refuses clean {^FAIL shield gates: 2 gate-contact boxes on the poly of VC at .*, but ng of M6 \+ M7 = 1 \+ 2 = 3 in fingers_3\.spice$} \
    --netlist [dict get $variants fingers_3]
  small_refuses clean {^FAIL shield gates: 2 gate-contact boxes .*, but cannot read ng and m of M7 in garbled\.spice} \
    --netlist [dict get $variants garbled]
  small_refuses clean {^FAIL shield gates: 2 gate-contact boxes .*, but the netlist no_m7\.spice has no device M7$} \
    --netlist [dict get $variants no_m7]
  proof_refuses [small_case clean] {^FAIL layout proof: cannot read the netlist} \
    --netlist [file join $work proof_netlists no_such.spice] --only shield
}

# --only runs the named proofs alone and refuses an unknown name
test proof_only {
  global small_netlist
  lassign [proof_run [small_case clean] --netlist $small_netlist --only ring] status output
  check {$status == 0} "the ring alone failed:\n$output"
  check {[regexp -all -line {^(ok|FAIL) } $output] == 1} "--only ring ran more than the ring:\n$output"
  puts "  [lindex [split [string trim $output] \n] end]"
  proof_refuses [small_case clean] {^FAIL layout proof: no proof named rings; the proofs are ring, nring} --only ring,rings
}
