# Monte Carlo study tests

puts "monte carlo summary"

set monte_carlo_library 1
source [file join $root benches monte_carlo.tcl]
unset monte_carlo_library

set mc_case [file join $cases monte_carlo_values.csv]

# Write the case with one line replaced, or dropped for an empty replacement
proc mc_variant {name old new} {
  global mc_case work
  set text [slurp $mc_case]
  set line "psrr,tt_27 sample $old\n"
  check {[string first $line $text] >= 0} "the case has no line '$line'"
  set path [file join $work mc_$name.csv]
  spit $path [string map [list $line [expr {$new eq {} ? {} : "$new\n"}]] $text]
  return $path
}

# Read a variant and return the reason it was refused
proc mc_refused {path expected what} {
  if {![catch {monte_carlo::read_values $path tt_27 $expected} message]} {
    error "$what was read: $message"
  }
  puts "  refused: $message"
  return $message
}

# Hand values of the case, in sample order 39, 34, 35, 37, 35: mean 180 / 5 = 36,
# deviations 3, -2, -1, 1, -1 with squares summing to 16, so 16 / 4 = 4 and the
# standard deviation is 2; only 34 lies under 35, the two at 35 do not
test mc_hand_case {
  global mc_case
  set values [monte_carlo::read_values $mc_case tt_27 5]
  check {$values eq {39.0 34.0 35.0 37.0 35.0}} "values in sample order are '$values'"
  set figures [monte_carlo::summary $values 35]
  puts "  figures: $figures"
  check {[dict get $figures samples] == 5} "[dict get $figures samples] samples, not 5"
  near [dict get $figures least] 34 1e-12 "least"
  near [dict get $figures mean] 36 1e-12 "mean"
  near [dict get $figures deviation] 2 1e-12 "standard deviation"
  check {[dict get $figures under] == 1} "[dict get $figures under] under 35 dB, not 1"
}

# Two values 36 and 40 against 38: least 36, mean 38, standard deviation
# 4 / sqrt(2) = 2.8284271, one under, in either order
test mc_least_both_orders {
  foreach values {{36 40} {40 36}} {
    set figures [monte_carlo::summary $values 38]
    near [dict get $figures least] 36 1e-12 "least of $values"
    near [dict get $figures mean] 38 1e-12 "mean of $values"
    near [dict get $figures deviation] 2.8284271 1e-7 "standard deviation of $values"
    check {[dict get $figures under] == 1} "[dict get $figures under] of $values under 38"
  }
  check {[catch {monte_carlo::summary {36} 38}]} "one value was summed up"
}

test mc_missing_value {
  global work
  set message [mc_refused [mc_variant empty {4,37,dB,layout} {psrr,tt_27 sample 4,,dB,layout}] 5 "an empty value"]
  check {[string match "*:5: sample 4 has no psrr_db" $message]} "message '$message'"
  set message [mc_refused [mc_variant dropped {4,37,dB,layout} {}] 5 "a case without sample 4"]
  check {[string match "*holds 4 samples of tt_27, not 5" $message]} "message '$message'"
  set message [mc_refused [mc_variant short {4,37,dB,layout} {psrr,tt_27 sample 4,37,dB}] 5 "a line of four fields"]
  check {[string match "*:5: cannot read*" $message]} "message '$message'"
  set message [mc_refused [file join $work mc_no_such.csv] 5 "a missing file"]
  check {[string match "*is missing or unreadable" $message]} "message '$message'"
}

test mc_garbled_value {
  foreach value {3x7 nan inf 0x25 {37 dB}} {
    set path [mc_variant garbled {4,37,dB,layout} "psrr,tt_27 sample 4,$value,dB,layout"]
    set message [mc_refused $path 5 "psrr_db '$value'"]
    check {[string match "*:5: sample 4 has psrr_db '$value', not a number" $message]} "message '$message'"
  }
}

test mc_sample_count {
  global mc_case
  set message [mc_refused $mc_case 6 "five samples where six are expected"]
  check {[string match "*holds 5 samples of tt_27, not 6" $message]} "message '$message'"
  set message [mc_refused $mc_case 4 "five samples where four are expected"]
  check {[string match "*holds 5 samples of tt_27, not 4" $message]} "message '$message'"
  set message [mc_refused [mc_variant gap {5,35,dB,layout} {psrr,tt_27 sample 6,35,dB,layout}] 5 "samples 1 to 4 and 6"]
  check {[string match "*has no sample 5 of tt_27" $message]} "message '$message'"
  set message [mc_refused [mc_variant twice {5,35,dB,layout} {psrr,tt_27 sample 4,35,dB,layout}] 5 "sample 4 twice"]
  check {[string match "*:6: sample 4 appears twice" $message]} "message '$message'"
}

# A schematic run or another corner's run must not pass as this one
test mc_wrong_run {
  set message [mc_refused [mc_variant schematic {4,37,dB,layout} {psrr,tt_27 sample 4,37,dB,schematic}] 5 "a schematic sample"]
  check {[string match "*sample 4 ran on the schematic netlist, not after extraction" $message]} "message '$message'"
  set message [mc_refused [mc_variant corner {4,37,dB,layout} {psrr,tt_270 sample 4,37,dB,layout}] 5 "a sample of tt_270"]
  check {[string match "*'tt_270 sample 4' is no sample of tt_27" $message]} "message '$message'"
}

# Bins of 0.5 dB from 35: 35.0 and 35.4 in the first, 35.5 in the second,
# 36.99 in the fourth
test mc_histogram {
  set counts [monte_carlo::histogram {35.0 35.4 35.5 36.99} 35 0.5 4]
  check {$counts eq {2 1 0 1}} "counts are '$counts'"
  check {[catch {monte_carlo::histogram {34.9 35.0} 35 0.5 4}]} "a value under the bins was counted"
  check {[catch {monte_carlo::histogram {37.0} 35 0.5 4}]} "a value over the bins was counted"
}

# Without gnuplot the study stops before it runs anything
test mc_no_gnuplot {
  global root
  set status [catch {exec env PATH=/nonexistent [info nameofexecutable] [file join $root benches monte_carlo.tcl] 2>@1} output]
  regsub {\nchild process exited abnormally$} $output {} output
  puts "  $output"
  check {$status == 1} "the study did not fail without gnuplot: $output"
  check {[string match "*gnuplot is missing; install Debian's gnuplot-nox (make mc installs it)*" $output]} "output '$output'"
}
