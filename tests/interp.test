# Interpolator clock tests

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
