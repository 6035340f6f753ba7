# Operating-point bench tests

puts "operating-point bench"

package require umami::netlist

set kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set ::env(PDK) ihp-sg13g2
set margin_figures {m12_margin_v m9_margin_v m3_margin_v m1_margin_v m1_vgt_v steering_margin idd_ua
  imbalance_pct k35_root_min k35_root_max}

# Run the op bench with its cell, corner and control lines edited
proc op_run {name args} {
  global root work kit_init margin_figures
  set options [dict merge [list -deck [file join $root build netlist op_tb.spice] -edit {} -extra {} -top {} \
    -process tt -vdd 3.3 -temp 27] $args]
  set deck [slurp [dict get $options -deck]]
  foreach {pattern replacement} [dict get $options -edit] {
    check {[regsub -line $pattern $deck $replacement deck]} "no line matches $pattern"
  }
  set process [dict get $options -process]
  check {[regsub -line {^\.lib cornerMOShv\.lib mos_tt$} $deck ".lib cornerMOShv.lib mos_$process" deck]} \
    "op_tb.spice has no corner section to set"
  set extra [dict get $options -extra]
  set deck [string map [list "\n.endc" "\n$extra\n.endc"] $deck]
  set tail "\n.param vdd=[dict get $options -vdd]\n.temp [dict get $options -temp]\n[dict get $options -top]\n.end\n"
  regsub {\n\.end\s*$} $deck $tail deck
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

# Control lines that print readings at rest at each VC point of the bench, numbered 1 and 2
proc at_rest {readings {range {}}} {
  if {$range eq {}} {
    set range [list [condition op_tb vc_bottom] [condition op_tb vc_top]]
  }
  set lines {}
  set point 0
  foreach vc $range {
    incr point
    lappend lines "alterparam vcontrol = $vc" "alterparam vdiff = 0" reset op
    foreach {name expression} $readings {
      lappend lines "let ${name}_$point = $expression" "echo ${name}_$point = \$&${name}_$point"
    }
  }
  return [join $lines \n]
}

# Output currents read as the drop across each 2 kohm load
set load_readings {
  load_p {(v(vdd) - v(outp)) / 2e3}
  load_n {(v(vdd) - v(outn)) / 2e3}
}

proc load_imbalance {figures} {
  set worst 0
  foreach point {1 2} {
    set p [dict get $figures load_p_$point]
    set n [dict get $figures load_n_$point]
    set worst [expr {max($worst, 100 * abs($p - $n) / (($p + $n) / 2))}]
  }
  return $worst
}

# Widen the drain of one square-law device
proc output_widened {device} {
  return [list "^(X${device}( \\S+){5}) w=2u" {\1 w=4u}]
}

test op_m12_hand {
  # Read the last point, VC = 1.9 V with 0.2 V differential to INN
  set figures [op_run op_hand -extra [join {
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
  global root
  set devices [umami::netlist::read_cell [file join $root build netlist transconductor.spice]]
  set narrow [format %gu [expr {[dict get $devices M9 w] * 2 / 3.0}]]
  set left [op_run op_narrow_m9 -edit [list {^(XM9( \S+){5}) w=\S+} "\\1 w=$narrow"]]
  set right [op_run op_narrow_m10 -edit [list {^(XM10( \S+){5}) w=\S+} "\\1 w=$narrow"]]
  set clean [op_run op_clean]
  near [dict get $left m9_margin_v] [dict get $right m9_margin_v] 2e-3 "least tail margin"
  check {abs([dict get $left m9_margin_v] - [dict get $clean m9_margin_v]) > 0.005} \
    "narrowing a tail did not move the least margin"
}

test op_imbalance_clean {
  set figures [op_run op_balance_clean -extra [at_rest $load_readings]]
  check {[dict get $figures imbalance_pct] < 1} "clean cell imbalance is [dict get $figures imbalance_pct] %"
  near [dict get $figures imbalance_pct] [load_imbalance $figures] 0.01 "imbalance against the loads"
}

# At equal Vgs a square-law device of twice the width carries twice the current: 100 (2 - 1) / 1.5 = 66.7 %
foreach device {M2 M1} {
  test op_imbalance_[string tolower $device]_wide {
    set figures [op_run op_wide_$device -edit [output_widened $device] -extra [at_rest $load_readings]]
    set imbalance [dict get $figures imbalance_pct]
    near $imbalance [load_imbalance $figures] 0.05 "imbalance against the loads"
    near $imbalance 66.7 5 "imbalance against the square-law estimate"
  }
}

# Run the VC points in the opposite order
set vc_reversed {{^foreach vcontrol \$&vc_bottom \$&vc_top$} {foreach vcontrol $\&vc_top $\&vc_bottom}}

test op_imbalance_reversed {
  set figures [op_run op_wide_M2_reversed -edit [concat [output_widened M2] $vc_reversed] -extra [at_rest $load_readings]]
  near [dict get $figures imbalance_pct] [load_imbalance $figures] 0.05 "imbalance against the loads"
}

# Copies of M3 and M5 outside the cell, at its node voltages through controlled sources, with the gate 1 mV either side
proc gm_replicas {} {
  global root
  set devices [umami::netlist::read_cell [file join $root build netlist transconductor.spice]]
  set lines {}
  foreach {device drain gate source bulk} {3 x1.x INP x1.t VDD 5 x1.x x1.x x1.s1 0} {
    set size [dict get $devices M$device]
    set model [dict get $size model]
    set parameters [format "w=%gu l=%gu ng=%d m=1" [dict get $size w] [dict get $size l] [dict get $size ng]]
    lappend lines "ER${device}D r${device}d 0 $drain 0 1" "ER${device}S r${device}s 0 $source 0 1" \
      "ER${device}B r${device}b 0 $bulk 0 1" "ER${device}G r${device}g 0 $gate 0 1"
    foreach {side offset} {u 1m l -1m} {
      lappend lines "VR${device}G$side r${device}g$side r${device}g $offset" \
        "VR${device}I$side r${device}d r${device}d$side 0" \
        "XR${device}$side r${device}d$side r${device}g$side r${device}s r${device}b $model $parameters"
    }
  }
  return [join $lines \n]
}

set replica_readings {
  gm3 {abs(i(vr3iu) - i(vr3il)) / 2e-3}
  gm5 {abs(i(vr5iu) - i(vr5il)) / 2e-3}
}

# Read gm3 / gm5 from the replicas, least and greatest
proc replica_ratios {figures} {
  set ratios {}
  foreach point {1 2} {
    lappend ratios [expr {[dict get $figures gm3_$point] / [dict get $figures gm5_$point]}]
  }
  return [list [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]]
}

foreach {order edit} [list forward {} reversed $vc_reversed] {
  test op_k35_root_replica_$order {
    set figures [op_run op_k35_$order -edit $edit -extra [at_rest $replica_readings] -top [gm_replicas]]
    lassign [replica_ratios $figures] least greatest
    check {$greatest - $least > 0.003} "the two points are too close to tell least from greatest: $least, $greatest"
    near [dict get $figures k35_root_min] $least 5e-4 "least gm3 / gm5 against the replicas"
    near [dict get $figures k35_root_max] $greatest 5e-4 "greatest gm3 / gm5 against the replicas"
    check {$least > 0.66 && $greatest < 0.70} "gm3 / gm5 spans $least to $greatest at tt and 27 C"
  }
}

# The input pair of the first sketch, 1.5/1 um, leaves the tail M12 out of saturation
test op_first_sketch_pair {
  set edit {}
  foreach device {M3 M4} {
    lappend edit "^(X${device}( \\S+){5}) w=\\S+ l=\\S+ ng=\\S+" {\1 w=1.5u l=1u ng=2}
  }
  set figures [op_run op_first_sketch -edit $edit]
  check {[dict get $figures m12_margin_v] < 0.02} "M12 keeps [dict get $figures m12_margin_v] V with the 1.5/1 um pair"
}

# M1 and M2 at 1.4/1 um draw about 530 uA at ff and -40 C over the first VC range, 1.3 V to 1.9 V;
# the supply is also summed branch by branch
test op_first_sketch_output_pair {
  set edit {{^(\.param .*)vc_bottom=\S+ vc_top=\S+} {\1vc_bottom=1.3 vc_top=1.9}}
  foreach device {M1 M2} {
    lappend edit "^(X${device}( \\S+){5}) w=2u l=2u" {\1 w=1.4u l=1u}
  }
  set readings [concat $load_readings {
    id11 {@n.x1.xm11.nsg13_hv_pmos[ids]}
    id12 {@n.x1.xm12.nsg13_hv_pmos[ids]}
  }]
  set figures [op_run op_first_sketch_output -edit $edit -process ff -temp -40 -extra [at_rest $readings {1.3 1.9}]]
  set summed 0
  foreach point {1 2} {
    set branches 25e-6
    foreach name {load_p load_n id11 id12} {
      set branches [expr {$branches + abs([dict get $figures ${name}_$point])}]
    }
    set summed [expr {max($summed, $branches * 1e6)}]
  }
  set idd [dict get $figures idd_ua]
  near $idd $summed [expr {0.01 * $summed}] "supply against the summed branches"
  near $idd 530 25 "supply with the 1.4/1 um output pair"
}

# M6 and M7 at half the width of M5 and M8 keep each pair equal, yet starve the tails at ss and 125 C
test op_m6m7_halved_ss_125 {
  set edit {}
  foreach device {M6 M7} {
    lappend edit "^(X${device}( \\S+){5}) w=\\S+ l=(\\S+) ng=(\\S+)" {\1 w=4u l=\3 ng=\4}
  }
  set clean [op_run op_ss_125_clean -process ss -temp 125]
  set halved [op_run op_m6m7_halved -edit $edit -process ss -temp 125]
  check {[dict get $clean m9_margin_v] > 0} "the clean cell leaves M9 and M10 with [dict get $clean m9_margin_v] V"
  check {[dict get $halved m9_margin_v] < 0} "M9 and M10 keep [dict get $halved m9_margin_v] V with M6 and M7 halved"
}

# The tails keep the 0.05 V margin of the design file at ss and 125 C
test op_m9_guard_ss_125 {
  set clean [op_run op_ss_125_guard -process ss -temp 125]
  check {[dict get $clean m9_margin_v] >= 0.05} "M9 and M10 keep [dict get $clean m9_margin_v] V, under the 0.05 V guard band"
}

# The VC ends and the peak input come from CONDITIONS alone.  The steering margin is read at rest,
# so halving the peak input doubles it exactly; with both VC ends at 1.6 V the least and greatest
# gm3 / gm5 come from the same point.
test op_conditions_block {
  set clean [op_run op_conditions_clean]
  set deck [bench_variant op_conditions_peak op_tb [list [list CONDITIONS value [conditions_with op_tb {vin_peak 0.1}]]]]
  set peak [op_run op_conditions_peak -deck $deck]
  near [dict get $peak steering_margin] [expr {2 * [dict get $clean steering_margin]}] 1e-4 "steering margin at 0.1 V peak"
  check {abs([dict get $peak m1_vgt_v] - [dict get $clean m1_vgt_v]) > 0.01} \
    "M1 overdrive at full input did not move with the peak input"
  set edits [list [list CONDITIONS value [conditions_with op_tb {vc_bottom 1.6 vc_top 1.6}]]]
  set middle [op_run op_conditions_middle -deck [bench_variant op_conditions_middle op_tb $edits]]
  check {[dict get $clean k35_root_max] - [dict get $clean k35_root_min] > 0.003} "the committed VC ends give one gm3 / gm5"
  near [dict get $middle k35_root_max] [dict get $middle k35_root_min] 1e-6 "gm3 / gm5 with both VC ends at 1.6 V"
  check {[dict get $middle k35_root_min] > [dict get $clean k35_root_min] && [dict get $middle k35_root_max] < [dict get $clean k35_root_max]} \
    "gm3 / gm5 at 1.6 V lies outside the committed span"
}
