# Layout proof tests, on the built cell and on edited copies of it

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
proc proof_run {gds} {
  global proof_script
  set status [catch {exec [python_exe] $proof_script $gds 2>@1} output]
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
proc proof_refuses {gds pattern} {
  lassign [proof_run $gds] status output
  check {$status != 0} "the proof passed [file tail $gds]"
  check {[regexp -line -- $pattern $output]} "no line matches '$pattern' in:\n$output"
  puts "  refused: [lindex [regexp -inline -line -- $pattern $output] 0]"
}

test proof_built_cell {
  global built_gds
  check {[file exists $built_gds]} "$built_gds is missing; run make layout"
  lassign [proof_run $built_gds] status output
  check {$status == 0} "the proof failed the built cell:\n$output"
  foreach {kind count} {centroids 5 dummies 10 mirror 5 pins 2 routing 1} {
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
  lassign [proof_run [proof_edit mirror_Metal4 add 50/0 M9_lower M0_lower]] status output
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
  proof_refuses [proof_edit inp_right label INP 0.005 0] {^FAIL pins INP at \(-15\.065, 34\.000\) and INN}
  proof_refuses [proof_edit inn_right label INN 0.005 0] {^FAIL pins INP .* and INN at \(15\.075, 34\.000\)}
  proof_refuses [proof_edit outn_up label OUTN 0 0.005] {^FAIL pins OUTP .* and OUTN at \(15\.070, 16\.005\)}
}

# VC is labelled 0.2 um from the left edge; 0.3 um further in it stands on
# the 0.5 um reach, and 1 um further in it fails
test proof_pin_at_edge {
  lassign [proof_run [proof_edit vc_inside label VC 0.3 0]] status output
  check {$status == 0} "VC 0.5 um from the edge failed:\n$output"
  proof_refuses [proof_edit vc_in label VC 1.0 0] {^FAIL pins VC at \(-14\.070, 20\.800\) stands 1\.200 um}
}

# The inner edge of the tie frame is at x = -14.29 um
test proof_routing_inside_frame {
  lassign [proof_run [proof_edit metal4_inside box 50/0 -14.29 5 -14.09 5.6]] status output
  check {$status == 0} "Metal4 on the inner edge of the frame failed:\n$output"
  proof_refuses [proof_edit metal4_over box 50/0 -14.295 5 -14.09 5.6] \
    {^FAIL routing Metal4 reaches over the tie frame, 0\.0030 um2 near \(-14\.293, 5\.300\)}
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

# Hand sum of the Activ frame. Width: the tail row (two dummies of
# 0.34 + 1 + 0.34 um, two halves of M9 and M10 of 0.68 + 6 x 1 + 5 x 0.38 um,
# half of M0 of 0.68 + 3 x 1 + 2 x 0.38 um, two dummy gaps of 0.21 um and two
# device gaps of 1.1 um) and on each side a 0.5 um gap and a 0.36 um bar.
# Height: a bar, four nmos rows (W + 0.18 um of poly below, 0.37 um of gate
# contact above) each with two 0.5 um gaps and a bar, 1.0 um to the n-well,
# 0.62 um of well and the n+ bar, then two pmos rows of W (their gate
# contact lies in the well margin) each with two gaps and a bar.
test proof_frame_hand_sum {
  global built_gds
  set dummy [expr {0.34 + 1 + 0.34}]
  set m9 [expr {0.68 + 6 * 1 + 5 * 0.38}]
  set m0 [expr {0.68 + 3 * 1 + 2 * 0.38}]
  set tail [expr {2 * $dummy + 2 * $m9 + $m0 + 2 * 0.21 + 2 * 1.1}]
  set width [expr {$tail + 2 * (0.5 + 0.36)}]
  set row_step [expr {0.5 + 0.5 + 0.36}]
  set height [expr {0.36 + 2 * (6 + 0.55 + $row_step) + 2 * (4 + 0.55 + $row_step) \
    + 1.0 + 0.62 + 0.36 + 2 * (6 + $row_step)}]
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
