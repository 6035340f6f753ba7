# Supply, PSRR and THD bench tests

puts "supply, psrr and thd benches on stand-in cells"

set thd_post_script [file join $root benches thd_post.tcl]
set thd_figures {thd_window_1_pct thd_window_2_pct thd_settled thd_pct}

# Conditions that the hand figures of the stand-ins assume
set bench_conditions {vc_bottom 1.2 vc_top 1.8 ibias 25u vin_peak 0.2 rload 2000 cload 50f}

# Put a stand-in cell into a bench deck, with edits of the control text given as pattern and replacement
proc bench_deck {bench name {folder {}} {edits {}}} {
  global root cases work bench_conditions
  if {$folder eq {}} {
    set folder ${bench}_$name
  }
  set deck [slurp [file join $root build netlist $bench.spice]]

  # Hold the conditions to the hand figures
  foreach {parameter value} $bench_conditions {
    set count [regsub -all -line "^(\\.param .*\\m$parameter=)\\S+" $deck "\\1$value" deck]
    check {$count == 1} "$bench.spice sets $parameter $count times, not once"
  }

  # Edit the deck
  foreach {pattern replacement} $edits {
    set count [regsub -all $pattern $deck $replacement deck]
    check {$count > 0} "$bench.spice holds nothing that matches '$pattern'"
  }

  # Replace the cell
  set cell [slurp [file join $cases $name.spice]]
  set start [string first "\n.subckt transconductor " $deck]
  set stop [string first "\n.ends" $deck $start]
  if {$start < 0 || $stop < 0} {
    error "$bench.spice holds no transconductor subcircuit to replace"
  }
  set deck [string replace $deck $start [expr {$stop + 5}] "\n$cell"]

  # Drop the models and set vdd as signoff does
  regsub -all -line {^\.lib .*$} $deck {} deck
  check {[regsub {\n\.end\s*$} $deck "\n.param vdd=3.3\n.end\n" deck]} "$bench.spice has no .end line"
  set path [file join $work $folder $bench.spice]
  spit $path $deck
  return $path
}

proc bench_run {deck names} {
  set figures [umami::bench::run $deck [file join [file dirname $deck] run] $names]
  puts "  [file tail [file dirname $deck]]: $figures"
  return $figures
}

# Run a bench deck that must not give a figure
proc bench_missing {deck name} {
  set status [catch {umami::bench::run $deck [file join [file dirname $deck] run] [list $name]} message]
  puts "  [file tail [file dirname $deck]]: $message"
  check {$status == 1} "the deck gave $message"
  check {[string match "*figure $name missing" $message]} "the deck failed otherwise: $message"
}

# Run the thd deck, then its post script on the log as signoff does
proc thd_run {name {folder {}} {edits {}}} {
  global thd_post_script
  set deck [bench_deck thd_tb $name $folder $edits]
  set run [file join [file dirname $deck] run]
  umami::bench::run $deck $run {}
  set log [file join $run run.log]
  file copy -force [file join $run ngspice.out] $log

  set saved [array get ::env SIGNOFF_*]
  set ::env(SIGNOFF_DIR) $run
  set status [catch {exec [info nameofexecutable] $thd_post_script 2>@1} output]
  array unset ::env SIGNOFF_*
  array set ::env $saved
  regsub {\nchild process exited abnormally$} $output {} output
  puts "  [file tail [file dirname $deck]]: [string map {\n {, }} $output]"
  return [list $status $output $log]
}

# Read the figures that the post script printed
proc thd_printed {status output log} {
  global thd_figures
  check {$status == 0} "thd_post.tcl failed: $output"
  return [umami::bench::figures $output $thd_figures $log]
}

# Read the two fourier tables of a log, each a list of rows {harmonic frequency magnitude phase normalized_magnitude
# normalized_phase}
proc fourier_tables {log} {
  set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
  set row "^\\s*(\[0-9\]+)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s*\$"
  set tables {}
  foreach part [lrange [split [string map {"Fourier analysis for" \x01} [slurp $log]] \x01] 1 end] {
    set rows {}
    foreach line [split $part \n] {
      if {[regexp $row $line -> harmonic frequency magnitude phase normalized_magnitude normalized_phase]} {
        lappend rows [list $harmonic $frequency $magnitude $phase $normalized_magnitude $normalized_phase]
      }
    }
    set harmonics [lmap one $rows {lindex $one 0}]
    check {$harmonics eq {0 1 2 3 4 5 6 7 8 9}} "$log: a fourier table lists harmonics '$harmonics'"
    lappend tables $rows
  }
  check {[llength $tables] == 2} "$log: [llength $tables] fourier tables, not the two windows"
  return $tables
}

# Read one harmonic of every window in % of the fundamental
proc harmonic_pct {tables harmonic} {
  return [lmap rows $tables {expr {100 * [lindex $rows $harmonic 4]}}]
}

# Find THD and HD3 in % of a cubic and quadratic transfer driven by a sine of the given peak
proc thd_hand {linear square cube peak} {
  set fundamental [expr {$linear * $peak + 0.75 * $cube * $peak ** 3}]
  set second [expr {$square * $peak ** 2 / 2}]
  set third [expr {$cube * $peak ** 3 / 4}]
  return [list [expr {100 * hypot($second, $third) / abs($fundamental)}] [expr {100 * abs($third) / abs($fundamental)}]]
}

# Hold THD of both windows and the post script's figure to a hand value within 0.1 % of it
proc thd_agrees {figures thd} {
  set tolerance [expr {1e-3 * $thd}]
  near [dict get $figures thd_window_1_pct] $thd $tolerance thd_window_1_pct
  near [dict get $figures thd_window_2_pct] $thd $tolerance thd_window_2_pct
  near [dict get $figures thd_pct] $thd $tolerance thd_pct
  check {[dict get $figures thd_settled] == 1} "thd_settled is [dict get $figures thd_settled]"
}

# Hold one harmonic of both windows to a hand value within 0.1 % of it
proc harmonic_agrees {tables harmonic value} {
  foreach window {1 2} reading [harmonic_pct $tables $harmonic] {
    near $reading $value [expr {1e-3 * $value}] "HD$harmonic of window $window"
  }
}

# Supply current: 25 uA of bias, 100 uA sunk from the loads, and 100 uA to 140 uA in the cell, largest at the
# middle point of the five
set supply_hand_ua [expr {25 + 40 + 60 + 140}]

test supply_hand {
  set figures [bench_run [bench_deck supply_tb standin_supply] idd_ua]
  near [dict get $figures idd_ua] $supply_hand_ua 0.01 idd_ua
}

# Swapped outputs leave the sum of the two loads and so the supply current as they were
test supply_swapped_outputs {
  set figures [bench_run [bench_deck supply_tb standin_supply_swapped] idd_ua]
  near [dict get $figures idd_ua] $supply_hand_ua 0.01 idd_ua
}

# The least current over the five points reads 100 uA of the cell at an end, not 140 uA at the middle
test supply_least_point {
  set figures [bench_run [bench_deck supply_tb standin_supply supply_least_point {{vecmax\(idd\)} {vecmin(idd)}}] idd_ua]
  near [dict get $figures idd_ua] [expr {25 + 40 + 60 + 100}] 0.01 idd_ua
  check {[catch {near [dict get $figures idd_ua] $supply_hand_ua 0.01 idd_ua} message]} "the least current passes as the hand value"
  puts "  caught: $message"
}

test supply_missing_figure {
  bench_missing [bench_deck supply_tb standin_supply supply_missing_figure {{\necho idd_ua = [^\n]*} {}}] idd_ua
}

# PSRR: Gm of 100 uS against a coupling of 1 uS at the ends and 2 uS at the middle point
set psrr_hand_db [expr {20 * log10(100.0 / 2)}]

test psrr_hand {
  set figures [bench_run [bench_deck psrr_tb standin_psrr] psrr_db]
  near [dict get $figures psrr_db] $psrr_hand_db 0.1 psrr_db
}

test psrr_double_coupling {
  set figures [bench_run [bench_deck psrr_tb standin_psrr_double] psrr_db]
  near [dict get $figures psrr_db] [expr {20 * log10(100.0 / 4)}] 0.1 psrr_db
  near [expr {$psrr_hand_db - [dict get $figures psrr_db]}] [expr {20 * log10(2)}] 0.1 "fall of psrr_db"
}

# The psrr bench takes magnitudes, so a swap leaves psrr_db as it was and shows only in the tune bench's gm_sign
test psrr_swapped_outputs {
  set figures [bench_run [bench_deck psrr_tb standin_psrr_swapped] psrr_db]
  near [dict get $figures psrr_db] $psrr_hand_db 0.1 psrr_db
  set straight [tune standin_psrr]
  set swapped [tune standin_psrr_swapped]
  check {[dict get $straight gm_sign] == 1} "gm_sign of standin_psrr is [dict get $straight gm_sign]"
  check {[dict get $swapped gm_sign] == -1} "gm_sign of standin_psrr_swapped is [dict get $swapped gm_sign]"
}

# The largest PSRR over the three points reads 40 dB at an end, not the 34 dB at the middle
test psrr_largest_point {
  set figures [bench_run [bench_deck psrr_tb standin_psrr psrr_largest_point {{vecmin\(psrr\)} {vecmax(psrr)}}] psrr_db]
  near [dict get $figures psrr_db] 40 0.1 psrr_db
  check {[catch {near [dict get $figures psrr_db] $psrr_hand_db 0.1 psrr_db} message]} "the largest PSRR passes as the hand value"
  puts "  caught: $message"
}

test psrr_missing_figure {
  bench_missing [bench_deck psrr_tb standin_psrr psrr_missing_figure {{\necho psrr_db = [^\n]*} {}}] psrr_db
}

# THD: 100 uS, 6 uA/V^2 and -80 uA/V^3 at 0.2 V peak give 1.0246 % THD and 0.8197 % HD3
set thd_hand_figures [thd_hand 100e-6 6e-6 -80e-6 0.2]

test thd_hand {
  lassign [thd_run standin_thd] status output log
  set figures [thd_printed $status $output $log]
  lassign $thd_hand_figures thd hd3
  puts "  hand: THD $thd %, HD3 $hd3 %; log: HD3 [harmonic_pct [fourier_tables $log] 3] %"
  thd_agrees $figures $thd
  harmonic_agrees [fourier_tables $log] 3 $hd3

  # Check that the deck leaves the figures to its post script
  check {![regexp -line {^\s*thd\w*\s*=} [slurp $log]]} "thd_tb.spice prints a thd figure itself"
}

# Distortion at the second harmonic alone reads as THD, with nothing in the third
test thd_second_harmonic {
  lassign [thd_run standin_thd_second] status output log
  set figures [thd_printed $status $output $log]
  set tables [fourier_tables $log]
  set thd [lindex [thd_hand 100e-6 20e-6 0 0.2] 0]
  puts "  hand: THD and HD2 $thd %, HD3 0 %; log: HD2 [harmonic_pct $tables 2] %, HD3 [harmonic_pct $tables 3] %"
  thd_agrees $figures $thd
  harmonic_agrees $tables 2 $thd
  foreach window {1 2} reading [harmonic_pct $tables 3] {
    check {$reading < 1e-6} "HD3 of window $window is $reading %"
  }
}

# Swapped outputs turn every harmonic by 180 degrees, which THD and the post script's figures never show
test thd_swapped_outputs {
  lassign $thd_hand_figures thd hd3
  lassign [thd_run standin_thd_swapped] status output log
  thd_agrees [thd_printed $status $output $log] $thd
  set tables [fourier_tables $log]
  harmonic_agrees $tables 3 $hd3
  set straight_log [file join $work thd_tb_standin_thd run run.log]
  check {[file isfile $straight_log]} "thd_hand left no log of the straight cell to compare with"
  set straight [fourier_tables $straight_log]
  foreach window {1 2} rows $tables rows_straight $straight {
    set turn [expr {fmod([lindex $rows 1 3] - [lindex $rows_straight 1 3] + 720, 360)}]
    puts "  window $window: fundamental turned by $turn degrees"
    near $turn 180 0.1 "turn of the fundamental in window $window"
  }
}

# A fourier analysis at 2 MHz takes the second harmonic for the fundamental
test thd_wrong_fundamental {
  lassign [thd_run standin_thd thd_wrong_fundamental {{fourier 1e6 idiff} {fourier 2e6 idiff}}] status output log
  set figures [thd_printed $status $output $log]
  check {[catch {thd_agrees $figures [lindex $thd_hand_figures 0]} message]} "THD at 2 MHz passes as the hand value"
  puts "  caught: $message"
}

# Twice the input amplitude gives the hand figures at 0.4 V peak, over four times the HD3, which the check at
# 0.2 V peak fails
test thd_double_amplitude {
  lassign [thd_run standin_thd thd_double_amplitude {{sin_amp=\{vin_peak\}} {sin_amp={2 * vin_peak}}}] status output log
  set figures [thd_printed $status $output $log]
  set tables [fourier_tables $log]
  lassign [thd_hand 100e-6 6e-6 -80e-6 0.4] thd hd3
  puts "  hand at 0.4 V peak: THD $thd %, HD3 $hd3 %; log: HD3 [harmonic_pct $tables 3] %"
  thd_agrees $figures $thd
  harmonic_agrees $tables 3 $hd3
  check {[catch {thd_agrees $figures [lindex $thd_hand_figures 0]} message]} "THD at 0.4 V peak passes as the hand value"
  puts "  caught: $message"
  check {[catch {harmonic_agrees $tables 3 [lindex $thd_hand_figures 1]} message]} "HD3 at 0.4 V peak passes as the hand value"
  puts "  caught: $message"
}

# VC left at the bottom of the range scales the distortion terms by 0.7
test thd_vc_at_bottom {
  lassign [thd_run standin_thd thd_vc_at_bottom {{\nalter v\.xh\.vvc dc = \$&vc_mid} {}}] status output log
  set figures [thd_printed $status $output $log]
  thd_agrees $figures [lindex [thd_hand 100e-6 [expr {0.7 * 6e-6}] [expr {0.7 * -80e-6}] 0.2] 0]
  check {[catch {thd_agrees $figures [lindex $thd_hand_figures 0]} message]} "THD at VC = 1.2 V passes as the hand value"
  puts "  caught: $message"
}

# A deck with one fourier analysis leaves the post script without its second window
test thd_one_window {
  lassign [thd_run standin_thd thd_one_window {{(fourier 1e6 idiff\n.*)fourier 1e6 idiff\n} {\1}}] status output log
  check {$status != 0} "thd_post.tcl read one window as $output"
  check {[string match "*1 fourier analyses, not the two windows*" $output]} "thd_post.tcl failed otherwise: $output"
}
