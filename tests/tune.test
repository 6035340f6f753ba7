# Tune bench tests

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
  # Fit points 1.1, 1.025, 1, 1.025, 1.1 to a flat line at 1.05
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

# Gm negative at one end of the VC range and positive at the other, in both orders
foreach {case first last} {standin_sign_change -25 50 standin_sign_change_mirror 50 -25} {
  test tune_$case {
    set figures [tune $case]
    check {[dict get $figures gm_sign] == -1} "gm_sign is [dict get $figures gm_sign]"
    near [dict get $figures gm_ratio] [expr {abs(double($last) / $first)}] 0.01 gm_ratio
  }
}

# The VC range and the loads come from CONDITIONS alone: with VC from 1.0 V to 1.9 V and 100 fF loads
# the stand-in gives 125 uS/V (1.0 - 0.5) = 62.5 uS at the first point, against 125 uS/V (VC - 0.5)
# at the first point of the bench as committed
test tune_conditions_block {
  set value [conditions_with tune_tb {vc_bottom 1.0 vc_top 1.9 cload 100f}]
  set variant [bench_variant tune_conditions tune_tb [list [list CONDITIONS value $value]]]
  set names [concat $tune_figures gm_us_1 gm_us_5]
  set stock [umami::bench::run [standin_deck standin_pole [file join $root build netlist tune_tb.spice]] \
    [file join $work tune_conditions stock] $names]
  set moved [umami::bench::run [standin_deck standin_pole $variant] [file join $work tune_conditions run] $names]
  puts "  committed: $stock"
  puts "  moved: $moved"
  set committed [expr {125 * ([condition tune_tb vc_bottom] - 0.5)}]
  near [dict get $stock gm_us_1] $committed 0.5 "gm at the first point of the committed bench"
  check {abs($committed - 62.5) > 5} "the committed bench already starts near 1.0 V"
  near [dict get $moved gm_us_1] 62.5 0.5 "gm at VC = 1.0 V"
  near [dict get $moved gm_us_5] 175 0.5 "gm at VC = 1.9 V"
  near [dict get $moved gm_ratio] [expr {1.4 / 0.5}] 0.01 gm_ratio
  set pole [expr {$load_pole_hz / 2}]
  set expected [expr {[two_pole_hz 500e6 $pole] / 1e6}]
  near [dict get $moved bw_min_mhz] $expected [expr {0.02 * $expected}] "bandwidth with 100 fF loads"
}
