# Sizer tests

puts "sizer"

package require umami::size
package require umami::schematic

set design_file [file join $root design transconductor.tcl]

# Write a copy of the design file with one line replaced, and return its path
proc design_variant {name pattern replacement} {
  global design_file work
  set text [slurp $design_file]
  check {[regsub -line $pattern $text $replacement text]} "no line of the design file matches $pattern"
  set path [file join $work size_$name design.tcl]
  spit $path $text
  return $path
}

# Line number of the first line that matches
proc line_of {path pattern} {
  set number 0
  foreach line [split [slurp $path] \n] {
    incr number
    if {[regexp $pattern $line]} {
      return $number
    }
  }
  error "$path: no line matches $pattern"
}

# A refused design file stops the sizer with its file, line and reason
proc design_refused {name path line reason} {
  lassign [umami_gm size --out [file join [file dirname $path] out] $path] status output
  puts "  $name: [lindex [split $output \n] end]"
  check {$status == 1} "$name: exit status $status, not 1"
  check {[string first "umami-gm: $path:$line: $reason" $output] >= 0} "$name: the output does not say '$path:$line: $reason'"
  check {![file exists [file join [file dirname $path] out]]} "$name: an output folder was written"
}

test size_design_clean {
  global design_file
  set design [umami::design::read $design_file]
  check {[dict get $design vc_range_v] eq {1.3 1.9}} "the VC range reads [dict get $design vc_range_v]"
  check {[dict get $design i0_ua] == 25} "I0 reads [dict get $design i0_ua]"
}

test size_design_missing_key {
  set path [design_variant missing {^vcm_v .*\n} {}]
  set last [llength [split [string trimright [slurp $path] \n] \n]]
  design_refused missing $path $last "no vcm_v line"
}

test size_design_garbled_number {
  set path [design_variant garbled {^i0_ua 25$} {i0_ua 2.5.0}]
  design_refused garbled $path [line_of $path {^i0_ua}] "i0_ua value '2.5.0' is not a number"
}

test size_design_swapped_range {
  set path [design_variant swapped {^vc_range_v 1.3 1.9$} {vc_range_v 1.9 1.3}]
  design_refused swapped $path [line_of $path {^vc_range_v}] "VC range 1.9 to 1.3 V does not rise"
}

test size_design_unknown_key {
  set path [design_variant unknown {^vcm_v 1.6$} "vcm_v 1.6\nvcm 1.6"]
  design_refused unknown $path [line_of $path {^vcm 1.6}] "unknown key 'vcm'"
}

test size_design_repeated_key {
  set path [design_variant repeated {^cload_ff 50$} "cload_ff 50\ncload_ff 60"]
  design_refused repeated $path [line_of $path {^cload_ff 60}] "cload_ff is set twice, first on line [line_of $path {^cload_ff 50}]"
}

test size_design_missing_file {
  global work
  set path [file join $work size_none design.tcl]
  lassign [umami_gm size $path] status output
  check {$status == 1 && [string first "$path: no such file" $output] >= 0} "a missing design file gave $status: $output"
}

test size_design_margin_percent {
  set path [design_variant percent {^supply_margin_pct 20$} {supply_margin_pct 100}]
  design_refused percent $path [line_of $path {^supply_margin_pct}] "supply_margin_pct value 100 is not a percentage from 0 to under 100"
}

test size_design_range_at_vdd {
  set path [design_variant at_vdd {^vc_range_v 1.3 1.9$} {vc_range_v 1.3 3.3}]
  design_refused at_vdd $path [line_of $path {^vc_range_v}] "VC range top 3.3 V is not below VDD"
}

# Write a copy of the limits with one line replaced, and return its path
proc limits_variant {name pattern replacement} {
  global root work
  set text [slurp [file join $root signoff transconductor.limits.toml]]
  check {[regsub -line $pattern $text $replacement text]} "no line of the limits matches $pattern"
  set path [file join $work size_$name limits.toml]
  spit $path $text
  return $path
}

# A refused limits file stops the sizer with its reason and writes no output
proc limits_refused {name path reason} {
  global design_file
  set out [file join [file dirname $path] out]
  lassign [umami_gm size --limits $path --out $out $design_file] status output
  puts "  $name: [lindex [split $output \n] end]"
  check {$status == 1} "$name: exit status $status, not 1"
  check {[string first "umami-gm: $reason" $output] >= 0} "$name: the output does not say '$reason'"
  check {![file exists $out]} "$name: an output folder was written"
}

test size_limits_garbled_bound {
  set path [limits_variant garbled_bound {^max = 500$} {max = 5OO}]
  limits_refused garbled_bound $path "$path:[line_of $path {^max = 5OO$}]: max is '5OO', not a number"
}

test size_limits_missing_bound {
  set path [limits_variant missing_bound {^max = 500\n} {}]
  limits_refused missing_bound $path "$path: no max of spec row supply_current"
}

# A key set twice in one block is refused at its second line, even when the second value reads well
test size_limits_repeated_key {
  set path [limits_variant repeated_key {^max = 500$} "max = 5OO\nmax = 500"]
  limits_refused repeated_key $path "$path:[expr {[line_of $path {^max = 5OO$}] + 1}]: max is set twice in the spec block of line"
  set path [limits_variant repeated_vdd {^vdd = 3.3$} "vdd = 3.3\nvdd = 3.3"]
  limits_refused repeated_vdd $path "$path:[expr {[line_of $path {^vdd = 3.3$}] + 1}]: vdd is set twice in the corner block of line"
}

# Width of M1 for k1 = 100 uA/V^2 at tt_27, L = 2 um, against the stored fit
# (k' = 110.36 uA/V^2 in the window 0.5 to 1.4 V): W = 2 k1 L / k' = 3.6245 um
test size_width_hand {
  global cases
  set fits [umami::size::read_fit [file join $cases squarelaw.csv] {tt_27 tt_m40 tt_125 ss_m40 ss_125 ff_m40 ff_125}]
  set width [umami::size::width_for_k $fits tt_27 2 100e-6]
  set hand [expr {2 * 100e-6 * 2 / 110.36e-6}]
  puts [format "  W = %.4f um, hand %.4f um" $width $hand]
  near $width $hand 1e-3 "W of M1"
  set width [umami::size::width_for_k $fits tt_27 4 100e-6]
  near $width [expr {2 * 100e-6 * 4 / [dict get [umami::size::m1_fit $fits tt_27 4] kprime]}] 1e-3 "W of M1 at L = 4 um"
}

test size_least_both_orders {
  foreach values {{tt_27 1.9 ff_125 1.7} {ff_125 1.7 tt_27 1.9}} {
    check {[umami::size::least $values] eq {ff_125 1.7}} "least of $values is [umami::size::least $values]"
    check {[umami::size::greatest $values] eq {tt_27 1.9}} "greatest of $values is [umami::size::greatest $values]"
  }
  check {[catch {umami::size::least {}}]} "the least of no values did not fail"
}

# A tie goes to the first corner in the order given
test size_least_ties {
  foreach values {{tt_27 1.7 ff_125 1.7} {ff_125 1.7 tt_27 1.7}} {
    set first [list [lindex $values 0] 1.7]
    check {[umami::size::least $values] eq $first} "least of $values is [umami::size::least $values]"
    check {[umami::size::greatest $values] eq $first} "greatest of $values is [umami::size::greatest $values]"
  }
}

# Rows of the check with every figure well inside its guard band
proc judge_rows {changes} {
  set row {m9 0.2 m6 0.5 m3 0.3 m12 0.2 m1_overdrive 0.4 m1_margin 1 steering 2 supply_ua 300 ratio 1.8 pole_mhz 400 k35_root 0.7}
  set rows [dict create]
  foreach corner {tt_27 ff_125} {
    dict set rows $corner $row
  }
  foreach {corner figure value} $changes {
    dict set rows $corner $figure $value
  }
  return $rows
}

proc judge_design {} {
  global design_file
  set design [umami::design::read $design_file]
  dict set design ratio_limit 1.4
  dict set design ratio_guard 1.68
  dict set design supply_limit_ua 500
  dict set design supply_guard_ua 400
  dict set design pole_limit_mhz 50
  return $design
}

test size_ratio_least_both_orders {
  set design [judge_design]
  foreach rows [list [judge_rows {tt_27 ratio 1.5 ff_125 ratio 1.3}] \
    [dict create ff_125 [dict get [judge_rows {ff_125 ratio 1.3}] ff_125] tt_27 [dict get [judge_rows {tt_27 ratio 1.5}] tt_27]]] {
    set result [umami::size::judge $design $rows]
    set stop [lindex [dict get $result stops] 0]
    check {[lrange $stop 0 1] eq {ratio ff_125}} "the ratio check stopped on '$stop'"
  }
}

test size_judge_just_past_limits {
  set design [judge_design]
  foreach {figure inside outside guard} {
    ratio 1.401 1.399 1.68
    supply_ua 499.9 500.1 400
    pole_mhz 50.1 49.9 150
    m9 0.001 -0.001 0.05
    m12 0.001 -0.001 0.1
    m1_overdrive 0.001 -0.001 0.3
    steering 1.001 0.999 1.5
  } {
    set result [umami::size::judge $design [judge_rows [list ff_125 $figure $outside]]]
    check {[lrange [lindex [dict get $result stops] 0] 0 1] eq [list $figure ff_125]} \
      "$figure at $outside did not stop the sizer: [dict get $result stops]"
    set result [umami::size::judge $design [judge_rows [list ff_125 $figure $inside]]]
    check {[dict get $result stops] eq {}} "$figure at $inside stopped the sizer: [dict get $result stops]"
    check {[llength [dict get $result misses]] == 1 && [string match "*at ff_125*$guard" [lindex [dict get $result misses] 0]]} \
      "$figure at $inside is not listed as a missed guard band: [dict get $result misses]"
  }
  set result [umami::size::judge $design [judge_rows {}]]
  check {[dict get $result stops] eq {} && [dict get $result misses] eq {}} "clean rows gave [dict get $result stops] [dict get $result misses]"
}

# A figure exactly at its limit holds the line and misses the guard band
test size_judge_at_limits {
  set design [judge_design]
  foreach {figure limit} {ratio 1.4 supply_ua 500 pole_mhz 50 m9 0 m6 0 m3 0 m12 0 m1_overdrive 0 m1_margin 0 steering 1} {
    set result [umami::size::judge $design [judge_rows [list ff_125 $figure $limit]]]
    check {[dict get $result stops] eq {}} "$figure at its limit $limit stopped the sizer: [dict get $result stops]"
    check {[llength [dict get $result misses]] == 1} "$figure at its limit $limit is not listed as a missed guard band"
  }
}

# The headroom lines of M6, M3 and M1 against their own guard bands
test size_judge_headroom_lines {
  set design [judge_design]
  foreach {figure inside outside guard} {
    m6 0.25 -0.001 0.2
    m3 0.15 -0.001 0.1
    m1_margin 0.35 -0.001 0.3
  } {
    set result [umami::size::judge $design [judge_rows [list ff_125 $figure $outside]]]
    check {[lrange [lindex [dict get $result stops] 0] 0 1] eq [list $figure ff_125]} \
      "$figure at $outside did not stop the sizer: [dict get $result stops]"
    set result [umami::size::judge $design [judge_rows [list ff_125 $figure $inside]]]
    check {[dict get $result stops] eq {}} "$figure at $inside stopped the sizer: [dict get $result stops]"
    check {[llength [dict get $result misses]] == 0} "$figure at $inside missed a guard band: [dict get $result misses]"
    set result [umami::size::judge $design [judge_rows [list ff_125 $figure [expr {$guard - 0.001}]]]]
    check {[llength [dict get $result misses]] == 1 && [string match "*at ff_125*$guard" [lindex [dict get $result misses] 0]]} \
      "$figure just under $guard is not listed as a missed guard band: [dict get $result misses]"
  }
}

# A supply limit of 100 uA cannot be met: the sizer names the budget and corner and writes nothing
test size_supply_limit_stops {
  global root work design_file
  set limits [slurp [file join $root signoff transconductor.limits.toml]]
  check {[regsub {(name = "supply_current"\nfigure = "supply.idd_ua"\nmax = )500} $limits {\1100} limits]} "no supply row in the limits"
  set path [file join $work size_stop limits.toml]
  spit $path $limits
  set out [file join $work size_stop out]
  file mkdir $out
  spit [file join $out transconductor.sizes.csv] "old sizes\n"
  set before [lmap name {transconductor.sch tune_tb.sch op_tb.sch} {sha2::sha256 -hex [slurp [file join $root xschem $name]]}]
  lassign [umami_gm size --limits $path --out $out $design_file] status output
  set after [lmap name {transconductor.sch tune_tb.sch op_tb.sch} {sha2::sha256 -hex [slurp [file join $root xschem $name]]}]
  puts "  [lindex [split $output \n] end]"
  check {$status == 1} "exit status $status, not 1"
  check {[regexp {budget supply_ua broken at ff_m40: supply at rest \(uA\) is [0-9.]+, over 100} $output]} "the budget and corner are not named"
  check {$before eq $after} "the schematics changed"
  check {[glob -nocomplain -tails -directory $out *] eq {transconductor.sizes.csv}} "outputs were written: [glob -nocomplain -tails -directory $out *]"
  check {[slurp [file join $out transconductor.sizes.csv]] eq "old sizes\n"} "the old sizes were overwritten"
}

# Run the sizer once into its own folder for the tests below
proc sized {} {
  global work design_file sized_folder
  if {![info exists sized_folder]} {
    set sized_folder [file join $work size_run]
    lassign [umami_gm size --out $sized_folder $design_file] status output
    check {$status == 0} "the sizer failed: $output"
  }
  return $sized_folder
}

test size_output_equals_committed {
  global root
  set folder [sized]
  foreach {built committed} {
    transconductor.sch xschem/transconductor.sch
    tune_tb.sch xschem/tune_tb.sch
    op_tb.sch xschem/op_tb.sch
    supply_tb.sch xschem/supply_tb.sch
    psrr_tb.sch xschem/psrr_tb.sch
    thd_tb.sch xschem/thd_tb.sch
    transconductor.sizes.csv design/transconductor.sizes.csv
    transconductor.report.md design/transconductor.report.md
  } {
    check {[slurp [file join $folder $built]] eq [slurp [file join $root $committed]]} "$committed differs from the sizer's $built"
  }
}

test size_matched_groups_even {
  set folder [sized]
  set groups [dict create]
  foreach line [lrange [split [string trim [slurp [file join $folder transconductor.sizes.csv]]] \n] 3 end] {
    lassign [split $line ,] device model w l ng finger group
    check {$ng % 2 == 0} "$device has $ng fingers"
    near [expr {$w / $ng}] $finger 1e-9 "finger width of $device"
    dict lappend groups $group [list $w $l $ng]
  }
  dict for {group sizes} $groups {
    check {[llength [lsort -unique $sizes]] == 1} "group $group differs: $sizes"
  }
  check {[dict size $groups] == 6} "[dict size $groups] groups"
}

# A patched copy of the sizer's cell with M6 and M7 halved is refused by the layout script
test size_unmatched_copy_refused {
  global root work
  set folder [sized]
  set copy [file join $work size_unmatched transconductor.sch]
  set sizes [slurp [file join $folder transconductor.sizes.csv]]
  check {[regexp -line {^M6,[^,]+,([0-9.]+),} $sizes -> width]} "no M6 in the sizes"
  set half [expr {$width / 2.0}]
  umami::schematic::write [file join $folder transconductor.sch] $copy [list [list M6 w ${half}u] [list M7 w ${half}u]]
  set netlist [file join $work size_unmatched transconductor.spice]
  exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] --tcl {set undo_type memory} \
    --tcl {set top_is_subckt 1} -o [file dirname $netlist] -N [file tail $netlist] $copy 2>@1
  lassign [layout_run size_unmatched $netlist] status gds log
  check {$status != 0 && ![file exists $gds]} "the layout script drew the unmatched copy"
  check {[string match "*matched devices differ*M6*" $log]} "the log does not name M6: [string range $log end-400 end]"
  puts "  refused: [lindex [regexp -inline -line {.*matched devices differ.*} $log] 0]"
}

# Read one corner's row of the committed sizing report as a dict of figure to value
proc report_row {corner} {
  global root
  set figures {m9 m6 m3 m12 m1_overdrive m1_margin steering supply_ua ratio pole_mhz k35_root}
  foreach line [split [slurp [file join $root design transconductor.report.md]] \n] {
    set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
    if {[lindex $cells 0] eq $corner} {
      check {[llength $cells] == [llength $figures] + 1} "the report row of $corner has [llength $cells] cells"
      set row [dict create]
      foreach figure $figures value [lrange $cells 1 end] {
        dict set row $figure $value
      }
      return $row
    }
  }
  error "the report has no row for $corner"
}

# VC range of the committed sizes
proc sized_range {} {
  global root
  set text [slurp [file join $root design transconductor.sizes.csv]]
  check {[regexp -line {^# vc_range_v: ([0-9.]+) ([0-9.]+)$} $text -> bottom top]} "the sizes name no VC range"
  return [list $bottom $top]
}

# Operating point of the sized cell at tt_27 in ngspice, with the bare pole from the model's capacitances
proc pole_deck {vc} {
  global root work
  set path [file join $work size_pole_$vc pole.spice]
  set netlist [file join $root build netlist transconductor.spice]
  set cap {(@n.x1.DEVICE.MODEL[cgs] + @n.x1.DEVICE.MODEL[cgsol])}
  set junction {(@n.x1.DEVICE.MODEL[cjSIDE] + @n.x1.DEVICE.MODEL[cbSIDE])}
  set cgs5 [string map {DEVICE xm5 MODEL nsg13_hv_nmos} $cap]
  set cgs1 [string map {DEVICE xm1 MODEL nsg13_hv_nmos} $cap]
  set csb5 [string map {DEVICE xm5 MODEL nsg13_hv_nmos SIDE s} $junction]
  set cdb5 [string map {DEVICE xm5 MODEL nsg13_hv_nmos SIDE d} $junction]
  set cdb9 [string map {DEVICE xm9 MODEL nsg13_hv_nmos SIDE d} $junction]
  set cdb3 [string map {DEVICE xm3 MODEL nsg13_hv_pmos SIDE d} $junction]
  spit $path "* bare pole of the sized cell
.lib cornerMOShv.lib mos_tt
.temp 27
.include $netlist
VDD vdd 0 3.3
VP inp 0 1.6
VN inn 0 1.6
VC vc 0 $vc
IB vdd v0 25u
RLP vdd outp 2k
RLN vdd outn 2k
X1 inp inn outp outn vc v0 vdd 0 transconductor
.control
op
let node = $cgs5 + 0.5 * (2 * $csb5 + $cdb9) + 2 * ($cgs1 + $cdb3 + $cdb5)
let pole_mhz = @n.x1.xm5.nsg13_hv_nmos\[gm\] / node / (2 * pi) / 1e6
echo pole_mhz = \$&pole_mhz
.endc
.end
"
  return $path
}

# The report's figures at tt_27 against the operating-point bench and an ngspice operating point
test size_second_simulation {
  global root work
  set row [report_row tt_27]
  set out [file join $work size_margins]
  if {[catch {exec [info nameofexecutable] [file join $root benches margins.tcl] -out $out tt_27 2>@1} output]} {
    error "the margins run failed: [string range $output end-600 end]"
  }
  set bench {}
  foreach line [split [slurp [file join $out margins.md]] \n] {
    set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
    if {[lindex $cells 0] eq "tt_27"} {
      set bench $cells
    }
  }
  check {[llength $bench] == 11} "the margins table has no full row for tt_27"
  lassign $bench corner m12 m9 steering m3 m1_vgt m1_vds supply imbalance k35_least k35_greatest
  puts "  tt_27 sizer against bench: M9 [dict get $row m9] / $m9 V, M12 [dict get $row m12] / $m12 V,\
    steering [dict get $row steering] / $steering, supply [dict get $row supply_ua] / $supply uA,\
    M1 overdrive [dict get $row m1_overdrive] / $m1_vgt V, sqrt(k3/k5) [dict get $row k35_root] / $k35_least"
  near [dict get $row m9] $m9 0.03 "M9 margin of the sizer"
  near [dict get $row m1_overdrive] $m1_vgt 0.02 "M1 overdrive of the sizer"
  near [expr {[dict get $row steering] / $steering}] 1 0.03 "steering margin of the sizer over the bench's"
  near [expr {[dict get $row supply_ua] / $supply}] 1 0.03 "supply of the sizer over the bench's"
  near [expr {[dict get $row k35_root] / $k35_least}] 1 0.05 "sqrt(k3/k5) of the sizer over the bench's"
  check {[dict get $row m12] <= $m12 && [dict get $row m12] >= $m12 - 0.1} "M12 margin of the sizer [dict get $row m12] V is not within 0.1 V under the bench's $m12 V"

  # Bare pole, the least of both ends of the range at rest. The tables take Cdb9 at their
  # own Vds of 1.65 V, 21 % under the model's at M9's 0.3 V, and gm5 reads 4 % high, so the
  # tolerance is 8 %: a factor of 2 on the group of M1, M3 and M5 or a lost Cgs1 moves it 20 % or more.
  set kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
  set poles {}
  foreach vc [sized_range] {
    set figures [umami::bench::run [pole_deck $vc] [file join $work size_pole_$vc run] pole_mhz $kit_init]
    lappend poles [dict get $figures pole_mhz]
  }
  set pole [tcl::mathfunc::min {*}$poles]
  puts [format "  bare pole at tt_27: sizer %s MHz, ngspice operating point %.1f MHz" [dict get $row pole_mhz] $pole]
  near [expr {[dict get $row pole_mhz] / $pole}] 1 0.08 "bare pole of the sizer over the operating point's"
}

# The sizer's ratio for the cell against the tune bench on the schematic at ff_125, the corner
# of least ratio. A bare M1 with the tables' 4 um fingers reads 1.796 there against 1.712 for the cell.
test size_ratio_against_bench {
  global root work
  set row [report_row ff_125]
  set deck [slurp [file join $root build netlist tune_tb.spice]]
  check {[regsub -line {^\.lib cornerMOShv\.lib mos_tt$} $deck ".lib cornerMOShv.lib mos_ff\n.temp 125" deck]} \
    "tune_tb.spice has no corner section to set"
  regsub {\n\.end\s*$} $deck "\n.param vdd=3.3\n.end\n" deck
  set path [file join $work size_ratio tune_tb.spice]
  spit $path $deck
  set kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
  set figures [umami::bench::run $path [file join $work size_ratio run] gm_ratio $kit_init]
  puts [format "  ff_125: ratio of the sizer %s, tune bench %.4f" [dict get $row ratio] [dict get $figures gm_ratio]]
  near [dict get $row ratio] [dict get $figures gm_ratio] 0.06 "ratio of the sizer at ff_125"
}

# gm of a bare M1 (L = 2 um, Vds = 3 V) at 1.8 V over 1.2 V, drawn with 1 um and with 4 um fingers
proc finger_ratios {process temperature} {
  global work
  set kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
  set name size_fingers_${process}_$temperature
  set path [file join $work $name fingers.spice]
  spit $path "* M1 with narrow and wide fingers
.lib cornerMOShv.lib mos_$process
.temp $temperature
VD d 0 3.0
VG g 0 1.2
XN d g 0 0 sg13_hv_nmos w=2u l=2u ng=2
XW d g 0 0 sg13_hv_nmos w=8u l=2u ng=2
.control
op
let narrow = @n.xn.nsg13_hv_nmos\[gm\]
let wide = @n.xw.nsg13_hv_nmos\[gm\]
alter vg dc = 1.8
op
let narrow_ratio = @n.xn.nsg13_hv_nmos\[gm\] / op1.narrow
let wide_ratio = @n.xw.nsg13_hv_nmos\[gm\] / op1.wide
echo narrow_ratio = \$&narrow_ratio
echo wide_ratio = \$&wide_ratio
.endc
.end
"
  return [umami::bench::run $path [file join $work $name run] {narrow_ratio wide_ratio} $kit_init]
}

# The tables' 4 um fingers overstate the ratio of M1's 1 um fingers, least at ff_125
test size_finger_width_ratio {
  foreach {process temperature least most} {ff 125 0.02 0.08 ss -40 0.15 0.3} {
    set figures [finger_ratios $process $temperature]
    set difference [expr {[dict get $figures wide_ratio] - [dict get $figures narrow_ratio]}]
    puts [format "  %s %s C: ratio %.3f with 1 um fingers, %.3f with 4 um fingers" $process $temperature \
      [dict get $figures narrow_ratio] [dict get $figures wide_ratio]]
    check {$difference > $least && $difference < $most} "the fingers change the ratio by $difference at $process $temperature"
  }
}

# Load the stored tables once for the tests that solve the cell
proc stored_tables {} {
  global cases tables_loaded
  if {![info exists tables_loaded]} {
    umami::cell::load [umami::fit::read_tables [file join $cases tables]]
    set tables_loaded 1
  }
}

# Sizes of the committed cell as a dict of group lead to w, l and ng
proc committed_sizes {} {
  global root
  set sizes [dict create]
  foreach line [lrange [split [string trim [slurp [file join $root design transconductor.sizes.csv]]] \n] 3 end] {
    lassign [split $line ,] device model w l ng finger group
    if {$device eq [lindex [split $group /] 0]} {
      dict set sizes $device [dict create w $w l $l ng $ng]
    }
  }
  return $sizes
}

proc limit_corners {} {
  global root
  return [dict keys [umami::limits::corners [file join $root signoff transconductor.limits.toml]]]
}

# At VC = 1.2 V the M9 margin takes 12 tail fingers, so a limit of 12 is reached and one of 8 is not
test size_tails_most_fingers {
  global design_file
  stored_tables
  set design [umami::design::read $design_file]
  dict set design fingers_most 12
  set trial [umami::size::size_tails [committed_sizes] $design [limit_corners] {1.2 1.8}]
  check {$trial ne {}} "no tail of up to 12 fingers holds the M9 margin"
  puts "  at most 12 fingers: M9 [dict get $trial M9 ng], M0 [dict get $trial M0 ng]"
  check {[dict get $trial M9 ng] == 12 && [dict get $trial M0 ng] == 6} "the tails are [dict get $trial M9] and [dict get $trial M0]"
  dict set design fingers_most 8
  check {[umami::size::size_tails [committed_sizes] $design [limit_corners] {1.2 1.8}] eq {}} "a tail of up to 8 fingers was sized"
}

# With 4 fingers M12 keeps 0.076 V at VC = 1.2 V and 0.059 V at 1.8 V, so a 0.07 V
# margin takes 6 fingers at the top of the range
test size_mirror_top_of_range {
  global design_file
  stored_tables
  set design [umami::design::read $design_file]
  dict set design m12_margin_v 0.07
  set trial [umami::size::size_mirror [committed_sizes] $design [limit_corners] {1.2 1.8}]
  puts "  M12 margin 0.07 V: M11 [dict get $trial M11 ng] fingers"
  check {[dict get $trial M11 ng] == 6} "the mirror has [dict get $trial M11 ng] fingers, not 6"
}

# With a guard band out of reach the sizer keeps the placement of greatest least ratio
test size_fallback_greatest_ratio {
  global design_file cases
  stored_tables
  set design [umami::design::read $design_file]
  dict set design ratio_guard 10
  dict set design supply_guard_ua 400
  dict set design vc_steps 1
  set corners {tt_27 ff_125}
  set chosen [umami::size::choose $design $corners [umami::size::read_fit [file join $cases squarelaw.csv] [limit_corners]]]
  set ratios {}
  set kept {}
  foreach line [dict get $chosen log] {
    if {[regexp {^VC ([0-9.]+) to ([0-9.]+) V, M1 L = ([0-9.]+) um, \d+ fingers: least ratio ([0-9.]+)} $line -> bottom top length ratio]} {
      lappend ratios [list $ratio $bottom $top $length]
    }
    regexp {kept the greatest least ratio ([0-9.]+)$} $line -> kept
  }
  check {[llength $ratios] >= 2} "fewer than two placements were tried: [dict get $chosen log]"
  lassign [lindex [lsort -real -decreasing -index 0 $ratios] 0] ratio bottom top length
  puts "  [llength $ratios] placements, greatest least ratio $ratio at VC $bottom to $top V, L = $length um; kept $kept"
  check {$kept eq $ratio} "kept the least ratio '$kept', not the greatest $ratio"
  set range [dict get $chosen range]
  check {abs([lindex $range 0] - $bottom) < 1e-6 && abs([lindex $range 1] - $top) < 1e-6} "the kept range is $range"
  check {[dict get $chosen sizes M1 l] == $length} "the kept M1 has L = [dict get $chosen sizes M1 l] um"
}

# A current just over the one at Vgs = 3.3 V is refused, and one just under is solved
test size_gate_beyond_tables {
  stored_tables
  set top [umami::cell::current sg13_hv_nmos tt_27 1 0 3.3 3.3]
  set vgs [umami::cell::gate sg13_hv_nmos tt_27 1 0 [expr {0.99 * $top}] gate]
  check {$vgs > 3.2 && $vgs < 3.3} "the gate for 0.99 of the top current is $vgs V"
  set status [catch {umami::cell::gate sg13_hv_nmos tt_27 1 0 [expr {1.01 * $top}] gate} message options]
  check {$status == 1 && [dict get $options -errorcode] eq {UMAMI INPUT}} "1.01 of the top current gave $status: $message"
  check {[string match "*cannot carry*" $message]} "wrong reason: $message"
  puts "  refused: $message"
}

# A report with a broken budget lists it and never claims every guard band met
test size_report_broken {
  set design [judge_design]
  dict set design name design/transconductor.tcl
  set result [umami::size::judge $design [judge_rows {ff_125 supply_ua 510}]]
  set text [umami::size::report_text $design {} {1.2 1.8} {} [dict set result rows [judge_rows {ff_125 supply_ua 510}]]]
  check {[string match "*broken at ff_125: supply at rest (uA) is 510, over 500*" $text]} "the report does not list the broken supply"
  check {![string match "*Every guard band*" $text]} "the report claims every guard band met"
}
