# Interpolator rule cases

puts "interpolator rule cases"

set interp_figures {step_mean_deg step_largest_deg step_least_deg step_ratio span_deg
  dnl_largest monotonic mismatch_spread mismatch_largest}

# Set parameters of the clock deck and run it
proc interp_run {name settings} {
  global cases work interp_figures
  set text [slurp [file join $cases interp_clocks.spice]]
  dict for {key value} $settings {
    set count [regsub -all -line "\\m${key}=\\S+" $text "${key}=$value" text]
    check {$count == 1} "interp_clocks.spice sets $key $count times"
  }
  set path [file join $work interp_$name interp_clocks.spice]
  spit $path $text
  set figures [umami::bench::run $path [file join $work interp_$name run] $interp_figures]
  puts "  $name ($settings): $figures"
  return $figures
}

# Read a bound of a row of the specification
proc spec_bound {name key} {
  global root
  set text [slurp [file join $root signoff transconductor.limits.toml]]
  foreach block [lrange [split [string map {{[[} \x01} $text] \x01] 1 end] {
    if {[regexp -line "^name = \"$name\"\$" $block]
        && [regexp -line "^$key = (\\S+)\$" $block -> value]} {
      check {[string is double -strict $value]} "$name $key is not a number: $value"
      return $value
    }
  }
  error "transconductor.limits.toml has no $key for $name"
}

# Find each code's phase without the load pole, by bisection
# The clock command gives the I clock at an angle in radians; Q is the same clock 90 degrees later.
proc interp_static {ratio clock} {
  set low [expr {atan(1.0 / $ratio)}]
  set high [expr {atan($ratio)}]
  set phases {}
  for {set code 0} {$code < 16} {incr code} {
    set phi [expr {$low + $code * ($high - $low) / 15}]
    set weight_a [expr {sqrt($ratio / tan($phi))}]
    set weight_b [expr {sqrt($ratio * tan($phi))}]
    set left 0.0
    set right [expr {acos(-1) / 2}]
    for {set pass 0} {$pass < 60} {incr pass} {
      set middle [expr {($left + $right) / 2}]
      set sum [expr {$weight_a * [{*}$clock $middle] + $weight_b * [{*}$clock [expr {$middle - acos(-1) / 2}]]}]
      if {$sum < 0} {
        set left $middle
      } else {
        set right $middle
      }
    }
    lappend phases [expr {$left * 180 / acos(-1)}]
  }

  # steps between codes
  set steps {}
  foreach before [lrange $phases 0 end-1] after [lrange $phases 1 end] {
    lappend steps [expr {$after - $before}]
  }
  set mean [expr {[tcl::mathop::+ {*}$steps] / 15.0}]
  return [dict create step_ratio [expr {[tcl::mathfunc::max {*}$steps] / $mean}] \
      span_deg [expr {[lindex $phases end] - [lindex $phases 0]}]]
}

# Shape a clock as a trapezoid
proc trapezoid_clock {edge_over_period angle} {
  set ramp [expr {2 / acos(-1) * asin(sin($angle)) / (2 * $edge_over_period)}]
  return [expr {max(-1.0, min(1.0, $ramp))}]
}

# Pass a sine clock through the square-law pair
proc pair_clock {amp vsw angle} {
  set x [expr {max(-1.0, min(1.0, $amp * sin($angle) / $vsw))}]
  return [expr {$vsw / sqrt(2) * $x * sqrt(2 - $x * $x)}]
}

# Square clocks pass monotonic yet jump; the step ratio bound of 2 must tell them apart
test interp_sine_even_steps {
  set sine [interp_run sine {}]
  set span [expr {(atan(1.8) - atan(1 / 1.8)) * 180 / acos(-1)}]
  near [dict get $sine span_deg] $span 0.1 "sine span"
  check {[dict get $sine step_least_deg] > 0} "a sine step is not positive"
  check {[dict get $sine step_ratio] <= 2} "sine step ratio [dict get $sine step_ratio]"
}

test interp_square_caught_by_step_ratio {
  set square [interp_run square {clock 1}]
  check {[dict get $square step_least_deg] > 0} "square clocks are not monotonic here"
  check {[dict get $square step_ratio] > 2} "square step ratio [dict get $square step_ratio]"
  near [dict get $square step_largest_deg] 78.5 1.0 "square largest step"
}

# Slow edges interpolate, fast edges jump like square clocks
test interp_trapezoid_edges {
  set slow [interp_run edge_10n {clock 2 edge 10n}]
  set hand [interp_static 1.8 {trapezoid_clock 0.25}]
  puts "  edge_10n without the load pole: $hand"
  near [dict get $slow step_ratio] [dict get $hand step_ratio] 0.03 "10 ns edge step ratio"
  near [dict get $slow span_deg] [dict get $hand span_deg] 0.2 "10 ns edge span"
  check {[dict get $slow step_ratio] > 1.1} "10 ns edges read as even as sines"

  set fast [interp_run edge_1n {clock 2 edge 1n}]
  check {[dict get $fast step_least_deg] > 0} "1 ns edges are not monotonic here"
  check {[dict get $fast step_ratio] > 2} "1 ns edge step ratio [dict get $fast step_ratio]"
  check {[dict get $fast step_largest_deg] > 60} "1 ns edges show no jump"
}

# A pair that steers its whole tail at 0.2 V bends the steps as the clocks reach it
test interp_amplitude_near_full_switching {
  set nominal [interp_run pair_200mv {pair 1 vsw 0.2 amp 0.2}]
  set hand [interp_static 1.8 {pair_clock 0.2 0.2}]
  puts "  pair_200mv without the load pole: $hand"
  near [dict get $nominal step_ratio] [dict get $hand step_ratio] 0.02 "0.2 V peak step ratio"
  check {[dict get $nominal step_ratio] > 1.05} "0.2 V peak reads as a linear cell"
  check {[dict get $nominal step_ratio] <= 2} "0.2 V peak step ratio [dict get $nominal step_ratio]"

  set high [interp_run pair_300mv {pair 1 vsw 0.2 amp 0.3}]
  check {[dict get $high step_ratio] > 2} "0.3 V peak step ratio [dict get $high step_ratio]"
}

# Plain ngspice draws the mismatch again at every reset, and setseed holds it
# Seed 3 is the first of seeds 1 to 12 whose redrawn sweep has a negative step (5 of the 12 do).
test interp_mismatch_redrawn_at_reset {
  set redrawn [interp_run mismatch_redrawn {sigma 0.02 seed 3 hold 0}]
  check {[dict get $redrawn mismatch_spread] > 0.01} "the mismatch was not drawn again"
  check {[dict get $redrawn monotonic] == 0} "seed 3 gives no negative step"
  check {[dict get $redrawn step_least_deg] < 0} "least step [dict get $redrawn step_least_deg]"
}

test interp_mismatch_held_by_setseed {
  set held [interp_run mismatch_held {sigma 0.02 seed 3 hold 1}]
  check {[dict get $held mismatch_spread] == 0} "the mismatch moved between codes"
  check {[dict get $held mismatch_largest] > 0.005} "no mismatch was drawn"
  check {[dict get $held monotonic] == 1} "a held mismatch gives a negative step"
}

# A ratio of 1 says nothing about the span, so the span floor comes from the least tuning ratio
test interp_span_gives_scale {
  set least_ratio [spec_bound gm_tuning_ratio min]
  set floor [expr {(atan($least_ratio) - atan(1.0 / $least_ratio)) * 180 / acos(-1)}]
  puts "  span floor at R = $least_ratio: $floor"
  near $floor 18.92 0.01 "span floor"

  set flat [interp_run ratio_1p01 {ratio 1.01}]
  set span [expr {(atan(1.01) - atan(1 / 1.01)) * 180 / acos(-1)}]
  near [dict get $flat span_deg] $span 0.05 "R = 1.01 span"
  check {[dict get $flat step_ratio] <= 2} "R = 1.01 step ratio [dict get $flat step_ratio]"
  check {[dict get $flat span_deg] < $floor} "R = 1.01 passes the span floor"

  set least [interp_run ratio_least [list ratio $least_ratio]]
  near [dict get $least span_deg] $floor 0.1 "least ratio span"
}

# Step at T/1000 and at 10 ns
test interp_time_step_moves_dnl {
  set fine [interp_run step_40p {step 40p}]
  set coarse [interp_run step_10n {step 10n}]
  set moved [expr {[dict get $coarse dnl_largest] - [dict get $fine dnl_largest]}]
  puts "  DNL moved by $moved"
  check {[dict get $fine dnl_largest] < 0.01} "40 ps DNL [dict get $fine dnl_largest]"
  check {$moved > 0.5} "a 10 ns step moved the DNL by $moved only"
}

test interp_unknown_setting_fails {
  check {[catch {interp_run nokey {nosuch 1}}]} "an unknown deck parameter was accepted"
}

test interp_missing_spec_bound_fails {
  check {[catch {spec_bound nosuch_row min}]} "a missing row gave a bound"
  check {[catch {spec_bound gm_tuning_ratio max}]} "a missing key gave a bound"
}
