# Square-law fit and gm ratio tests

puts "square-law fit and gm ratio"

set fit_devices {sg13_hv_nmos sg13_hv_pmos}

# Tolerances of the hand reading against the fit
set fit_kprime_tolerance 0.1
set fit_vth_tolerance 0.02

# Read one row of the stored square-law table as a dict of column to value
proc squarelaw_row {device corner l_um vsb_v vov_min} {
  global cases
  set path [file join $cases squarelaw.csv]
  set columns {}
  foreach line [split [slurp $path] \n] {
    if {$line eq {} || [string match "#*" $line]} {
      continue
    }
    set values [split $line ,]
    if {$columns eq {}} {
      set columns $values
      continue
    }
    lassign $values name corner_name length vsb minimum
    if {$name eq $device && $corner_name eq $corner && abs($length - $l_um) < 1e-9
        && abs($vsb - $vsb_v) < 1e-9 && abs($minimum - $vov_min) < 1e-9} {
      set row [dict create]
      foreach column $columns value $values {
        dict set row $column $value
      }
      return $row
    }
  }
  error "$path: no fit of $device at $corner, L = $l_um um, Vsb = $vsb_v V from $vov_min V"
}

# Read k' and Vth off the tangent of sqrt(Id) in the middle of a window
proc fit_hand {device l_um vsb_v vov_min} {
  set fit [squarelaw_row $device tt_27 $l_um $vsb_v $vov_min]
  set middle [expr {[dict get $fit vth_v] + ([dict get $fit vov_min_v] + [dict get $fit vov_max_v]) / 2}]
  set vgs [expr {round($middle / 0.05) * 0.05}]
  set row [stored_row $device tt_27 $l_um $vsb_v $vgs]
  set id [dict get $row id_per_um]
  set gm [expr {[dict get $row gm_id] * $id}]
  set kprime [expr {2 * $l_um * $gm ** 2 / (4 * $id)}]
  set vth [expr {$vgs - 2 * $id / $gm}]
  return [dict create vgs $vgs kprime $kprime vth $vth fit $fit]
}

test fit_hand_reading {
  global fit_devices fit_kprime_tolerance fit_vth_tolerance
  foreach {device l_um vov_min} {sg13_hv_nmos 2 0.5 sg13_hv_nmos 1 0.1 sg13_hv_pmos 1 0.1} {
    set hand [fit_hand $device $l_um 0 $vov_min]
    set fit [dict get $hand fit]
    set kprime [dict get $fit kprime_a_per_v2]
    set kprime_difference [expr {[dict get $hand kprime] / $kprime - 1}]
    set vth_difference [expr {[dict get $hand vth] - [dict get $fit vth_v]}]
    puts [format "  %s L = %g um, window from %g V, Vgs = %.2f V: k' hand %.4g, fit %.4g, difference %+.1f %% (tolerance %g %%)" \
      $device $l_um $vov_min [dict get $hand vgs] [dict get $hand kprime] $kprime \
      [expr {100 * $kprime_difference}] [expr {100 * $fit_kprime_tolerance}]]
    puts [format "    Vth hand %.4f V, fit %.4f V, difference %+.1f mV (tolerance %g mV)" \
      [dict get $hand vth] [dict get $fit vth_v] [expr {1e3 * $vth_difference}] [expr {1e3 * $fit_vth_tolerance}]]
    check {abs($kprime_difference) <= $fit_kprime_tolerance} "$device L = $l_um: k' differs by [expr {100 * $kprime_difference}] %"
    check {abs($vth_difference) <= $fit_vth_tolerance} "$device L = $l_um: Vth differs by $vth_difference V"

    # Check that a factor of 2 or the other device's fit would fail
    check {abs([dict get $hand kprime] / (2 * $kprime) - 1) > $fit_kprime_tolerance} "$device: k'/2 would pass"
    check {abs([dict get $hand kprime] / $kprime / 2 - 1) > $fit_kprime_tolerance} "$device: 2 k' would pass"
    set other [lindex [lsearch -all -inline -exact -not $fit_devices $device] 0]
    set swapped [dict get [squarelaw_row $other tt_27 $l_um 0 $vov_min] kprime_a_per_v2]
    puts [format "    %s fit at the same point: k' %.4g" $other $swapped]
    check {abs([dict get $hand kprime] / $swapped - 1) > $fit_kprime_tolerance} "$device: the $other fit would pass"
  }
}

# Copy the stored tables into a folder of their own
proc fit_folder {name} {
  global work cases
  set folder [file join $work $name]
  file mkdir $folder
  foreach path [glob -directory [file join $cases tables] *.csv] {
    file copy -force $path $folder
  }
  return $folder
}

test fit_reproduces_stored {
  global cases
  set folder [fit_folder fit_copy]
  set out [file join $folder squarelaw.csv]
  lassign [umami_gm fit --tables $folder --out $out] status output
  puts "  [lindex [split $output \n] end]"
  check {$status == 0} "fit failed with status $status: $output"
  lassign [umami_gm compare [file join $cases squarelaw.csv] $out] status output
  puts "  $output"
  check {$status == 0} "compare failed with status $status"
}

test fit_refuses_missing_table {
  set folder [fit_folder fit_missing]
  file delete [file join $folder sg13_hv_nmos_ff_125.csv]
  set out [file join $folder squarelaw.csv]
  lassign [umami_gm fit --tables $folder --out $out] status output
  puts "  status $status: $output"
  check {$status == 1} "status $status"
  check {[string match "*sg13_hv_nmos_ff_125.csv: no such file*" $output]} "reason is '$output'"
  check {![file exists $out]} "$out was written"
}

test fit_refuses_wrong_device {
  global cases
  set folder [fit_folder fit_wrong_device]
  file copy -force [file join $cases tables sg13_hv_nmos_tt_27.csv] [file join $folder sg13_hv_pmos_tt_27.csv]
  set out [file join $folder squarelaw.csv]
  lassign [umami_gm fit --tables $folder --out $out] status output
  puts "  status $status: $output"
  check {$status == 1} "status $status"
  check {[string match "*sg13_hv_pmos_tt_27.csv: the header names sg13_hv_nmos*" $output]} "reason is '$output'"
  check {![file exists $out]} "$out was written"
}

# Read gm at one gate voltage of nmos tt_27, L = 2 um, Vsb = 0 by hand
proc fit_gm {vgs} {
  set row [stored_row sg13_hv_nmos tt_27 2 0 $vgs]
  return [expr {[dict get $row gm_id] * [dict get $row id_per_um]}]
}

proc fit_ratio {from to} {
  global cases
  lassign [umami_gm ratio --tables [file join $cases tables] sg13_hv_nmos tt_27 2 0 $from $to] status output
  check {$status == 0} "ratio $from $to: status $status: $output"
  check {[regexp {^gm_ratio = (\S+)$} $output -> ratio]} "ratio $from $to printed '$output'"
  return $ratio
}

test ratio_both_orders {
  set rising [fit_ratio 1.3 1.9]
  set falling [fit_ratio 1.9 1.3]
  set hand [expr {[fit_gm 1.9] / [fit_gm 1.3]}]
  set product [expr {$rising * $falling}]
  puts "  1.3 to 1.9 V: $rising, 1.9 to 1.3 V: $falling, product $product, hand $hand"
  check {$rising > 1} "gm falls from 1.3 V to 1.9 V: $rising"
  near $product 1 1e-4 "product of the two orders"
  near $rising $hand [expr {1e-4 * $hand}] "ratio from 1.3 V to 1.9 V"
}

# Interpolate gm at 1.33 V, 0.6 of the way from the 1.3 V row to the 1.35 V row
test ratio_interpolation {
  set ratio [fit_ratio 1.3 1.33]
  set gm [expr {0.4 * [fit_gm 1.3] + 0.6 * [fit_gm 1.35]}]
  set hand [expr {$gm / [fit_gm 1.3]}]
  set nearest [expr {[fit_gm 1.35] / [fit_gm 1.3]}]
  puts "  1.3 to 1.33 V: $ratio, hand $hand, next row alone $nearest"
  near $ratio $hand [expr {1e-4 * $hand}] "ratio from 1.3 V to 1.33 V"
}

test ratio_refuses_outside {
  global cases
  foreach {from to reason} {1.3 3.35 "is outside 0 to 3.3 V" -0.05 1.3 "is outside 0 to 3.3 V" 1.3 1.3V "is not a number"} {
    lassign [umami_gm ratio --tables [file join $cases tables] sg13_hv_nmos tt_27 2 0 $from $to] status output
    puts "  $from to $to, status $status: $output"
    check {$status == 1} "$from to $to: status $status"
    check {[string match "*Vgs '*' $reason*" $output]} "$from to $to: reason is '$output'"
  }
}
