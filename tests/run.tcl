# umami-gm tests

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib umami]
package require umami::bench

set cases [file join $root tests cases]
set work [file join $root build test]
file delete -force $work
file mkdir $work

set tune_figures {gm_ratio bw_change_pct bw_min_mhz gm_linearity_pct gm_sign}
set load_pole_hz [expr {1.0 / (2 * acos(-1) * 2e3 * 50e-15)}]

# read the list of known misses
set misses [dict create]
set misses_file [file join $root tests misses]
if {[file exists $misses_file]} {
  set handle [open $misses_file]
  foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} {
      continue
    }
    dict set misses [lindex $line 0] [lrange $line 1 end]
  }
  close $handle
}

set passed 0
set failed 0
set missed 0

proc test {name body} {
  global passed failed missed misses
  set status [catch {uplevel 1 $body} message]
  set listed [dict exists $misses $name]
  if {$status == 0 && !$listed} {
    puts "PASS $name"
    incr passed
  } elseif {$status == 0} {
    puts "FAIL $name: passes but is listed in tests/misses, so remove it from the list"
    incr failed
  } elseif {$listed} {
    puts "MISS $name: $message"
    incr missed
  } else {
    puts "FAIL $name: $message"
    incr failed
  }
}

proc check {condition text} {
  if {![uplevel 1 [list expr $condition]]} {
    error $text
  }
}

proc near {value expected tolerance what} {
  if {abs($value - $expected) > $tolerance} {
    error "$what is $value, expected $expected within $tolerance"
  }
}

proc slurp {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

proc spit {path text} {
  file mkdir [file dirname $path]
  set handle [open $path w]
  puts -nonewline $handle $text
  close $handle
}

# -3 dB point of two real poles
proc two_pole_hz {first second} {
  set a [expr {$first ** 2}]
  set b [expr {$second ** 2}]
  set sum [expr {1.0 / $a + 1.0 / $b}]
  set x [expr {(-$sum + sqrt($sum ** 2 + 4.0 / ($a * $b))) * $a * $b / 2}]
  return [expr {sqrt($x)}]
}

# Put a stand-in cell into the tune deck in place of the transistor cell
proc standin_deck {name} {
  global root cases work
  set deck [slurp [file join $root build netlist tune_tb.spice]]
  set cell [slurp [file join $cases $name.spice]]
  set start [string first "\n.subckt transconductor " $deck]
  set stop [string first "\n.ends" $deck $start]
  if {$start < 0 || $stop < 0} {
    error "tune_tb.spice holds no transconductor subcircuit to replace"
  }
  set deck [string replace $deck $start [expr {$stop + 5}] "\n$cell"]

  # the stand-ins need no models, and signoff sets vdd in its own runs
  regsub -all -line {^\.lib .*$} $deck {} deck
  regsub {\n\.end\s*$} $deck "\n.param vdd=3.3\n.end\n" deck
  set path [file join $work $name tune_tb.spice]
  spit $path $deck
  return $path
}

proc tune {name} {
  global work tune_figures
  set deck [standin_deck $name]
  set figures [umami::bench::run $deck [file join $work $name run] $tune_figures]
  puts "  $name: $figures"
  return $figures
}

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
    set header [lindex [regexp -all -inline -line {^\.subckt \S+} $text] 0]
    check {$header eq {} || $header eq ".subckt transconductor"} "$bench defines $header"
  }
}

puts "tune bench on stand-in cells"

test tune_bandwidth_hand {
  set figures [tune standin_pole]
  set expected [expr {[two_pole_hz 500e6 $load_pole_hz] / 1e6}]
  near [dict get $figures bw_min_mhz] $expected [expr {0.02 * $expected}] bw_min_mhz
  near [dict get $figures gm_ratio] [expr {1.4 / 0.8}] 0.01 gm_ratio
  near [dict get $figures bw_change_pct] 0 0.2 bw_change_pct
  near [dict get $figures gm_linearity_pct] 0 0.05 gm_linearity_pct
  check {[dict get $figures gm_sign] == 1} "gm_sign is [dict get $figures gm_sign]"
}

test tune_no_fall {
  set figures [tune standin_rising]
  near [dict get $figures bw_min_mhz] 1 1e-6 bw_min_mhz
  near [dict get $figures bw_change_pct] 100 1e-6 bw_change_pct
  near [dict get $figures gm_ratio] 1 0.01 gm_ratio
}

test tune_under_floor {
  set figures [tune standin_dead]
  near [dict get $figures bw_min_mhz] 1 1e-6 bw_min_mhz
  near [dict get $figures bw_change_pct] 100 1e-6 bw_change_pct
  near [dict get $figures gm_ratio] 0 1e-9 gm_ratio
  near [dict get $figures gm_linearity_pct] 100 1e-6 gm_linearity_pct
}

test tune_swapped_inputs {
  set figures [tune standin_swapped]
  check {[dict get $figures gm_sign] == -1} "gm_sign is [dict get $figures gm_sign]"
}

test tune_linearity_hand {
  # points 1.1, 1.025, 1, 1.025, 1.1 about a flat line at 1.05
  set figures [tune standin_bowed]
  near [dict get $figures gm_linearity_pct] [expr {100 * 0.05 / 1.05}] 0.05 gm_linearity_pct
}

foreach order {rising falling} {
  test tune_bw_change_$order {
    set figures [tune standin_pole_$order]
    set low [two_pole_hz 500e6 $load_pole_hz]
    set high [two_pole_hz 1e9 $load_pole_hz]
    near [dict get $figures bw_change_pct] [expr {100 * ($high - $low) / $low}] 0.5 bw_change_pct
    near [dict get $figures bw_min_mhz] [expr {$low / 1e6}] [expr {0.02 * $low / 1e6}] bw_min_mhz
  }
}

puts "operating-point bench"

set kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set ::env(PDK) ihp-sg13g2
set margin_figures {m12_margin_v m9_margin_v m3_margin_v m1_margin_v m1_vgt_v steering_margin idd_ua}

# Run the op bench at tt and 27 C with its cell and control lines edited
proc op_run {name {cell_edit {}} {extra {}}} {
  global root work kit_init margin_figures
  set deck [slurp [file join $root build netlist op_tb.spice]]
  foreach {pattern replacement} $cell_edit {
    check {[regsub -line $pattern $deck $replacement deck]} "no line matches $pattern"
  }
  set deck [string map [list "\n.endc" "\n$extra\n.endc"] $deck]
  regsub {\n\.end\s*$} $deck "\n.param vdd=3.3\n.temp 27\n.end\n" deck
  set path [file join $work $name op_tb.spice]
  spit $path $deck
  set names $margin_figures
  foreach line [split $extra \n] {
    if {[regexp {^echo (\w+) =} $line -> figure]} {
      lappend names $figure
    }
  }
  set figures [umami::bench::run $path [file join $work $name run] $names $kit_init]
  puts "  $name: $figures"
  return $figures
}

test op_m12_hand {
  # the last point is VC = 1.9 V and 0.2 V differential to INN
  set figures [op_run op_hand {} [join {
    {let vsd12_nodes = 3.3 - v(x1.t)}
    {let vsd12_model = @n.x1.xm12.nsg13_hv_pmos[vds]}
    {let vdsat12 = @n.x1.xm12.nsg13_hv_pmos[vdss]}
    {let vov12 = @n.x1.xm12.nsg13_hv_pmos[vgt]}
    {echo vsd12_nodes = $&vsd12_nodes}
    {echo vsd12_model = $&vsd12_model}
    {echo vdsat12 = $&vdsat12}
    {echo vov12 = $&vov12}
  } \n]]
  near [dict get $figures vsd12_model] [dict get $figures vsd12_nodes] 1e-3 "Vsd of M12"
  set vov [dict get $figures vov12]
  set vdsat [dict get $figures vdsat12]
  check {$vdsat > $vov / 1.6 && $vdsat < $vov} "Vdsat of M12 is $vdsat V for an overdrive of $vov V"
  check {[dict get $figures m12_margin_v] <= [dict get $figures vsd12_model] - $vdsat + 1e-6} \
    "M12 margin [dict get $figures m12_margin_v] exceeds that of the last point"
}

# Narrow one tail of M9 and M10 and then the other; the least margin must not depend on which
test op_tail_both_orders {
  set left [op_run op_narrow_m9 {{^(XM9( \S+){5}) w=24u} {\1 w=16u}}]
  set right [op_run op_narrow_m10 {{^(XM10( \S+){5}) w=24u} {\1 w=16u}}]
  set clean [op_run op_clean]
  near [dict get $left m9_margin_v] [dict get $right m9_margin_v] 2e-3 "least tail margin"
  check {abs([dict get $left m9_margin_v] - [dict get $clean m9_margin_v]) > 0.005} \
    "narrowing a tail did not move the least margin"
}

puts "bench runner on bad decks"

test runner_missing_deck {
  set status [catch {umami::bench::run [file join $work nothing.spice] [file join $work nothing] $tune_figures} message]
  check {$status == 1} "a missing deck gave figures"
  check {[string match "*no such deck*" $message]} "wrong reason: $message"
}

test runner_truncated_deck {
  set text [slurp [standin_deck standin_pole]]
  set path [file join $work truncated tune_tb.spice]
  spit $path [string range $text 0 [expr {[string first "let gm_ratio = 0" $text] - 1}]]
  set status [catch {umami::bench::run $path [file join $work truncated run] $tune_figures} message]
  check {$status == 1} "a truncated deck gave figures"
  puts "  refused: $message"
}

test runner_missing_figure {
  set text [slurp [standin_deck standin_pole]]
  regsub -line {^echo gm_sign = .*$} $text {} text
  set path [file join $work unprinted tune_tb.spice]
  spit $path $text
  set status [catch {umami::bench::run $path [file join $work unprinted run] $tune_figures} message]
  check {$status == 1} "a deck that prints no gm_sign gave figures"
  check {[string match "*gm_sign missing*" $message]} "wrong reason: $message"
}

test runner_garbled_figure {
  set status [catch {umami::bench::figures "gm_ratio = 1.7\ngm_sign = 1x\n" {gm_ratio gm_sign} garbled} message]
  check {$status == 1} "a garbled figure was read"
  check {[string match "*not a number*" $message]} "wrong reason: $message"
}

test runner_garbled_deck {
  set text [slurp [standin_deck standin_pole]]
  regsub -line {^RLP .*$} $text {RLP net1 OUTP two_kohm} text
  set path [file join $work garbled tune_tb.spice]
  spit $path $text
  set status [catch {umami::bench::run $path [file join $work garbled run] $tune_figures} message]
  check {$status == 1} "a garbled deck gave figures"
  puts "  refused: $message"
}

puts "interpolator clock shape"

# Square clocks pass monotonic yet jump; the step ratio bound of 2 must tell them apart
set interp_figures {step_mean_deg step_largest_deg step_least_deg step_ratio span_deg}

proc interp_run {shape square} {
  global cases work interp_figures
  set text [slurp [file join $cases interp_clocks.spice]]
  check {[regsub -line {square=0} $text "square=$square" text]} "interp_clocks.spice has no square switch"
  set path [file join $work interp_$shape interp_clocks.spice]
  spit $path $text
  set figures [umami::bench::run $path [file join $work interp_$shape run] $interp_figures]
  puts "  $shape: $figures"
  return $figures
}

test interp_sine_even_steps {
  set interp_sine [interp_run sine 0]
  set span [expr {(atan(1.8) - atan(1 / 1.8)) * 180 / acos(-1)}]
  near [dict get $interp_sine span_deg] $span 0.1 "sine span"
  check {[dict get $interp_sine step_least_deg] > 0} "a sine step is not positive"
  check {[dict get $interp_sine step_ratio] <= 2} "sine step ratio [dict get $interp_sine step_ratio]"
}

test interp_square_caught_by_step_ratio {
  set interp_square [interp_run square 1]
  check {[dict get $interp_square step_least_deg] > 0} "square clocks are not monotonic here"
  check {[dict get $interp_square step_ratio] > 2} "square step ratio [dict get $interp_square step_ratio]"
  near [dict get $interp_square step_largest_deg] 78.5 1.0 "square largest step"
}

puts "layout script inputs"

# Run the layout script on a netlist of the tests, into a GDS of its own
proc layout_run {name netlist} {
  global root work
  set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
  set rc [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
  check {[file exists $rc]} "the kit's magicrc is missing: $rc"
  set dir [file join $work layout_$name]
  file mkdir $dir
  set gds [file join $dir $name.gds]
  set ::env(LAYOUT_NETLIST) $netlist
  set ::env(LAYOUT_GDS) $gds
  set status [catch {
    exec -ignorestderr sh -c "cd '$dir' && magic -dnull -noconsole -rcfile '$rc' '[file join $root layout transconductor.tcl]' > magic.log 2>&1"
  }]
  unset ::env(LAYOUT_NETLIST) ::env(LAYOUT_GDS)
  set log [slurp [file join $dir magic.log]]
  return [list $status $gds $log]
}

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

puts "thick-oxide marker"

proc marker_run {args} {
  global root
  set status [catch {exec python3 [file join $root layout thick_oxide.py] {*}$args 2>@1} output]
  return [list $status $output]
}

proc marker_case {kind} {
  global cases work
  set path [file join $work marker_$kind.gds]
  file mkdir $work
  exec python3 [file join $cases marker_gds.py] write $kind $path
  return $path
}

test marker_two_become_one {
  global cases
  set path [marker_case two]
  check {[exec python3 [file join $cases marker_gds.py] count $path] == 2} "the case does not start with two markers"
  lassign [marker_run $path] status output
  check {$status == 0} "thick_oxide.py failed: $output"
  set count [exec python3 [file join $cases marker_gds.py] count $path]
  check {$count == 1} "the marker is $count polygons after the script"
}

test marker_none_fails {
  lassign [marker_run [marker_case none]] status output
  check {$status != 0} "a GDS without ThickGateOx passed"
  check {[string match "*no ThickGateOx*" $output]} "wrong reason: $output"
}

test marker_missing_file_fails {
  global work
  lassign [marker_run [file join $work no_such.gds]] status output
  check {$status != 0} "a missing GDS passed"
}

test marker_garbled_file_fails {
  global work
  set path [file join $work garbled.gds]
  spit $path "this is not a GDS file\n"
  lassign [marker_run $path] status output
  check {$status != 0} "a garbled GDS passed"
}

# report
if {[dict size $misses]} {
  puts "known misses (tests/misses):"
  dict for {name reason} $misses {
    puts "  $name: $reason"
  }
}
puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
