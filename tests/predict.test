# Prediction tests

puts "prediction"

package require umami::predict
package require umami::table

set ::env(PDK) ihp-sg13g2
set predicted_path [file join $root design transconductor.predicted.csv]
set pieces_case [file join $cases extracted_pieces.spice]
set wiring_case [file join $cases extracted_wiring.spice]
set devices_case [file join $cases extracted_devices.spice]
set fingers_case [file join $cases extracted_fingers.spice]
set fingers_cell [file join $cases fingers_cell.spice]

# Wiring of the whole sized cell that signoff reported for the layout of tests/cases/extracted_wiring.spice
# (signoff run on the layout of commit 9b086ef, figure transconductor.wiring_fF = 138.20591)
set signoff_wiring_ff 138.2059

# Read the rows of a prediction as dicts of column to value
proc prediction_rows {path} {
  set table [umami::table::read $path]
  set rows {}
  foreach row [dict get $table rows] {
    set values [dict create]
    foreach column [dict get $table columns] value $row {
      dict set values $column $value
    }
    lappend rows $values
  }
  return $rows
}

proc prediction_row {path corner sweep point} {
  foreach row [prediction_rows $path] {
    if {[dict get $row corner] eq $corner && [dict get $row sweep] eq $sweep && [dict get $row point] == $point} {
      return $row
    }
  }
  error "$path: no row $corner $sweep $point"
}

# Read the wiring of the header of a prediction
proc prediction_wiring {path} {
  set table [umami::table::read $path]
  set wires [dict create]
  foreach pair [split [dict get $table header wiring_ff] ,] {
    lassign [string trim $pair] net value
    dict set wires $net $value
  }
  return $wires
}

# Run a proc that must refuse and return its message
proc refusal {script} {
  set status [catch {uplevel 1 $script} message options]
  check {$status == 1} "no refusal"
  check {[lindex [dict get $options -errorcode] 0] eq "UMAMI"} "stopped for another reason: $message"
  return $message
}

# Hand sums over the capacitors of the trimmed extraction, in fF
test predict_wiring_hand {
  global pieces_case
  set wires [umami::predict::wiring $pieces_case]
  puts "  $wires"
  set hand {X 1.899748 Y 0.618655 S1 1.941835 S2 0.01915 OUTP 0.90262 OUTN 1.320187 total 5.583928}
  dict for {net value} $hand {
    near [dict get $wires $net] $value 1e-6 "wiring of $net"
  }
}

# The schematic's names in upper case find the same wiring
test predict_wiring_any_case {
  global pieces_case work
  set text [string map {x__ X__ y__ Y__ s1__ S1__ s2__ S2__ OUTP__ outp__ OUTN__ outn__} [slurp $pieces_case]]
  set path [file join $work wiring_case extracted.spice]
  spit $path $text
  set wires [umami::predict::wiring $path]
  near [dict get $wires X] 1.899748 1e-6 "wiring of X"
  near [dict get $wires OUTN] 1.320187 1e-6 "wiring of OUTN"
}

# A capacitor between two pieces of X adds to the total and to no net
test predict_wiring_same_net {
  global pieces_case work
  set text [string map [list ".ends" "Cw900 x__a_n5494_172n3 x__a_n5494_172t3 1e-15\n.ends"] [slurp $pieces_case]]
  set path [file join $work wiring_same extracted.spice]
  spit $path $text
  set wires [umami::predict::wiring $path]
  near [dict get $wires X] 1.899748 1e-6 "wiring of X"
  near [dict get $wires total] 6.583928 1e-6 "total wiring"
}

test predict_wiring_missing_net {
  global pieces_case work
  set lines [lsearch -all -inline -not -glob [split [slurp $pieces_case] \n] "*s2__*"]
  set path [file join $work wiring_missing extracted.spice]
  spit $path [join $lines \n]
  set message [refusal {umami::predict::wiring $path}]
  check {$message eq "$path: net S2 has no capacitor"} "reason is '$message'"
}

test predict_wiring_garbled_value {
  global pieces_case work
  set text [string map {3.755e-18 3.755q} [slurp $pieces_case]]
  set path [file join $work wiring_garbled extracted.spice]
  spit $path $text
  set message [refusal {umami::predict::wiring $path}]
  check {[string match "$path:6: capacitor Cw5 has the value '3.755q'" $message]} "reason is '$message'"
}

test predict_wiring_negative_value {
  global pieces_case work
  set text [string map {" 3.755e-18" " -3.755e-18"} [slurp $pieces_case]]
  set path [file join $work wiring_negative extracted.spice]
  spit $path $text
  set message [refusal {umami::predict::wiring $path}]
  check {$message eq "$path:6: capacitor Cw5 has the value '-3.755e-18'"} "reason is '$message'"
}

test predict_wiring_missing_file {
  global work
  set path [file join $work no_such extracted.spice]
  set message [refusal {umami::predict::wiring $path}]
  check {$message eq "$path: no such file"} "reason is '$message'"
}

# Every capacitor of the real extraction against the figure signoff reported
test predict_wiring_total_signoff {
  global wiring_case signoff_wiring_ff
  set wires [umami::predict::wiring $wiring_case]
  puts "  $wires"
  near [dict get $wires total] $signoff_wiring_ff 0.001 "total wiring"
  foreach net {X Y S1 S2 OUTP OUTN} {
    check {[dict get $wires $net] > 1} "$net carries [dict get $wires $net] fF"
  }

  # A sum on the schematic's names, in their case, finds nothing on the internal nets
  foreach net {X Y S1 S2} {
    set named [regexp -all -line "^C\\S+ (\\S+ )?${net}(__\\S*)? " [slurp $wiring_case]]
    check {$named == 0} "$named capacitors name $net in its schematic case"
  }
}

# Drawn areas of M1, M5 and M9 summed by hand over the fingers of the case, in pF and um:
#   M5: X18 (x, x, s1) and X21 (s1, x, x) give 1.36 + 1.36 = 2.72 on either side, pd 8.68 + 8.68 = 17.36
#   M1: X8 (VSS, x, OUTP) runs the other way; 0.34 + 0.34 = 0.68, pd 2.68 + 2.68 = 5.36
#   M9 at S1: X14 and X67 give their ad 2.04, X46 and X66 their as 2.04, the other eight 1.14;
#   ad 4 x 2.04 + 8 x 1.14 = 17.28, pd 4 x 12.68 + 8 x 6.38 = 101.76; at VSS as 12 x 1.14 = 13.68, ps 12 x 6.38 = 76.56
set fingers_hand {
  M5 {as 2.72 ad 2.72 ps 17.36 pd 17.36}
  M1 {as 0.68 ad 0.68 ps 5.36 pd 5.36}
  M9 {as 13.68 ad 17.28 ps 76.56 pd 101.76}
}

# Hold drawn areas to the hand sums
proc areas_match {areas hand} {
  dict for {device values} $hand {
    dict for {key value} $values {
      set scale [expr {$key in {as ad} ? 1e12 : 1e6}]
      near [expr {[dict get $areas $device $key] * $scale}] $value 1e-9 "$key of $device"
    }
  }
}

# Read the cell of the case
proc fingers_devices {{text {}}} {
  global fingers_cell work
  set path $fingers_cell
  if {$text ne {}} {
    set path [file join $work fingers_cell [string range [sha2::sha256 -hex $text] 0 7].spice]
    spit $path $text
  }
  return [umami::netlist::read_cell $path]
}

test predict_areas_hand {
  global fingers_case fingers_hand
  set areas [umami::predict::areas $fingers_case [fingers_devices]]
  puts "  $areas"
  areas_match $areas $fingers_hand
  foreach device {M5 M1 M9} count {2 2 12} {
    check {[dict get $areas $device fingers] == $count} "$device has [dict get $areas $device fingers] fingers"
  }
}

# The fingers of M9 written the other way, drain for source with ad for as, give the same sums.
# Four of them carry unequal ad and as, two written each way in the case.
test predict_areas_swapped_both_orders {
  global fingers_case fingers_hand work
  set lines {}
  set flipped 0
  foreach line [split [slurp $fingers_case] \n] {
    if {[regexp {^(X\d+) (\S+) (V0__\S+) (\S+) (\S+ \S+) ad=(\S+) pd=(\S+) as=(\S+) ps=(\S+) (.*)$} $line -> \
        finger drain gate source rest ad pd as ps tail]} {
      set line "$finger $source $gate $drain $rest ad=$as pd=$ps as=$ad ps=$pd $tail"
      incr flipped
    }
    lappend lines $line
  }
  check {$flipped == 12} "$flipped fingers of M9 flipped"
  set path [file join $work areas_flipped extracted.spice]
  spit $path [join $lines \n]
  set areas [umami::predict::areas $path [fingers_devices]]
  areas_match $areas $fingers_hand

  # Taking ad as the drain's whichever way a finger runs would miss by 1.8 pF on M9
  set unswapped [expr {2 * 2.04 + 10 * 1.14}]
  check {abs($unswapped - 17.28) > 1} "a finger left unswapped would pass"
}

test predict_areas_no_finger {
  global fingers_case work
  set lines [lsearch -all -inline -not -regexp [split [slurp $fingers_case] \n] {^X(18|21) }]
  set path [file join $work areas_no_finger extracted.spice]
  spit $path [join $lines \n]
  set message [refusal {umami::predict::areas $path [fingers_devices]}]
  check {$message eq "$path: device M5 of the cell has no finger"} "reason is '$message'"
}

test predict_areas_unmatched_finger {
  global fingers_case work
  set text [slurp $fingers_case]
  check {[regsub -line {^(X18 \S+) x__a_n1890_3336t4 } $text {\1 VC__label6xt3 } text] == 1} "no finger X18"
  set path [file join $work areas_unmatched extracted.spice]
  spit $path $text
  set message [refusal {umami::predict::areas $path [fingers_devices]}]
  check {$message eq "$path:4: finger X18 (sg13_hv_nmos, drain x, gate vc, source s1) matches no device of the cell"} \
    "reason is '$message'"
}

test predict_areas_garbled_value {
  global fingers_case work
  foreach {name value} {garbled 1.36q negative -1.36p} {
    set text [slurp $fingers_case]
    check {[regsub -line {^(X21 .* )ad=1.36p } $text "\\1ad=$value " text] == 1} "no finger X21"
    set path [file join $work areas_$name extracted.spice]
    spit $path $text
    set message [refusal {umami::predict::areas $path [fingers_devices]}]
    check {$message eq "$path:5: finger X21 has ad '$value'"} "$name: reason is '$message'"
  }
}

test predict_areas_finger_count {
  global fingers_case work
  set lines [lsearch -all -inline -not -regexp [split [slurp $fingers_case] \n] {^X78 }]
  set path [file join $work areas_count extracted.spice]
  spit $path [join $lines \n]
  set message [refusal {umami::predict::areas $path [fingers_devices]}]
  check {$message eq "$path: device M9 has 11 fingers, but the cell gives it ng 12 and m 1"} "reason is '$message'"
}

# The two dummies of the case, every terminal on VSS or on VDD, belong to no device. The same
# line with its gate on X is no dummy and is refused, so no finger is left out for its supply
# nets alone.
test predict_areas_dummy {
  global fingers_case work
  set areas [umami::predict::areas $fingers_case [fingers_devices]]
  check {[dict keys $areas] eq {M5 M9 M1}} "areas of [dict keys $areas]"
  check {[regexp -all -line {^X(1|11) } [slurp $fingers_case]] == 2} "the case lost its dummies"
  set text [slurp $fingers_case]
  check {[regsub -line {^(X1 \S+) VSS__label1xt76 } $text {\1 x__dummy } text] == 1} "no dummy X1"
  set path [file join $work areas_dummy extracted.spice]
  spit $path $text
  set message [refusal {umami::predict::areas $path [fingers_devices]}]
  check {[string match "$path:20: finger X1 (sg13_hv_nmos, drain vss, gate x, source vss) matches no device*" $message]} \
    "reason is '$message'"
}

# A device of m = 2 takes half of its fingers' sums, because the model multiplies by m
test predict_areas_multiplier {
  global fingers_case fingers_cell
  set text [string map {"w=8u l=1u ng=2 m=1" "w=4u l=1u ng=1 m=2"} [slurp $fingers_cell]]
  set areas [umami::predict::areas $fingers_case [fingers_devices $text]]
  near [expr {[dict get $areas M5 ad] * 1e12}] 1.36 1e-9 "ad of M5"
  near [expr {[dict get $areas M5 pd] * 1e6}] 8.68 1e-9 "pd of M5"
}

# Pick the row of one VC point from the rows of a prediction
proc vc_row {rows point} {
  foreach row $rows {
    if {[dict get $row sweep] eq "vc" && [dict get $row point] == $point} {
      return $row
    }
  }
  error "no row of VC point $point"
}

# One pF more of drawn AD on M5 raises Cdb5 by the bottom junction of the tt card, worked here
# from the PSP juncap parameters of the kit (a hand calculation, not a second simulation):
#   dC = dAD CJORBOT (1 + V(X) / VBIRBOT)^-PBOT
# at V(X) of each VC point at tt_27, with X on the drain and the bulk at 0. The card gives its
# junction figures at TRJ = 21 C and the run is at 27 C, which moves them by well under the
# tolerance of 2 %; AD taken twice or half would miss by 50 % or more. Cdb3 at X and the other
# capacitances of the formulas stay as they were.
test predict_drawn_cdb5_hand {
  global work devices_case
  set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
  set parameters [slurp [file join $models sg13g2_moshv_parm.lib]]
  set start [string first ".model sg13g2_hv_nmos_psp " $parameters]
  check {$start >= 0} "the kit holds no card sg13g2_hv_nmos_psp"
  set card [string range $parameters $start [string first "\n.model" $parameters [expr {$start + 1}]]]
  set number {[0-9.]+(?:[eE][-+]?[0-9]+)?}
  check {[regexp "\\mcjorbot\\s*=\\s*'($number)\\*sg13g2_hv_nmos_cjorbot'" $card -> cjorbot]} "no cjorbot in the card"
  check {[regexp "\\mvbirbot\\s*=\\s*($number)" $card -> vbirbot]} "no vbirbot in the card"
  check {[regexp "\\mpbot\\s*=\\s*($number)" $card -> pbot]} "no pbot in the card"
  set corners [slurp [file join $models cornerMOShv.lib]]
  check {[regexp {\n\.LIB mos_tt\n(.*?)\n\.ENDL mos_tt\n} $corners -> typical]} "no section mos_tt in cornerMOShv.lib"
  check {[regexp "sg13g2_hv_nmos_cjorbot\\s*=\\s*($number)" $typical -> scale]} "mos_tt sets no cjorbot"
  puts "  tt card: cjorbot $cjorbot x $scale F/m2, vbirbot $vbirbot V, pbot $pbot"

  # Raise ad of X18, a finger of M5 with its drain on X, by 1 pF
  set text [slurp $devices_case]
  check {[regsub -line {^(X18 x__\S+ x__\S+ s1__\S+ \S+ sg13_hv_nmos ad=)1\.36p } $text {\12.36p } text] == 1} \
    "no finger X18 of M5 in the case"
  set wider [file join $work cdb5_wider extracted.spice]
  spit $wider $text
  set rows [dict create]
  foreach {label path drawn} [list drawn $devices_case 2.72 wider $wider 3.72] {
    set out [file join $work cdb5_$label]
    lassign [umami_gm predict --jobs 1 --out $out --extracted $path tt_27] status output
    check {$status == 0} "$label: status $status: $output"
    check {[string match "*predict: M5 drawn as 2.72, ad $drawn um2, ps 17.36, pd 17.36 um; model as 2.72, ad 1.52 um2*" $output]} \
      "$label: predict reports no drawn ad $drawn pF of M5: $output"
    dict set rows $label [prediction_rows [file join $out transconductor.predicted.csv]]
  }
  set log [file join $work cdb5_drawn predict tt_27 ngspice.out]
  foreach point {1 2 3 4 5} {
    set x [dict get [umami::bench::figures [slurp $log] [list vc${point}_x_v] $log] vc${point}_x_v]
    set hand [expr {1e-12 * $cjorbot * $scale * (1 + $x / $vbirbot) ** -$pbot * 1e15}]
    set before [vc_row [dict get $rows drawn] $point]
    set after [vc_row [dict get $rows wider] $point]
    set moved [expr {[dict get $after cdb5_ff] - [dict get $before cdb5_ff]}]
    puts [format "  VC point %d: V(X) %.4f V, Cdb5 %.4f to %.4f fF, moved %.4f fF, by hand %.4f fF" $point $x \
      [dict get $before cdb5_ff] [dict get $after cdb5_ff] $moved $hand]
    near $moved $hand [expr {0.02 * $hand}] "Cdb5 moved at VC point $point"
    foreach column {cgs5_ff csb5_ff cdb9_ff cgs1_ff cdb3_ff cgd3_ff cgd1_ff cdb1_ff bw_unwired_mhz} {
      set value [dict get $before $column]
      near [dict get $after $column] $value [expr {1e-4 * abs($value)}] "$column at VC point $point"
    }
    check {[dict get $after bw_mhz] < [dict get $before bw_mhz]} "more Cdb5 does not lower bw_mhz at VC point $point"
  }
}

# The poles of literal values, worked by hand:
#   eq. 5: 20 + 0.5 (2 x 6 + 12) + 2 (10 + 1.5 + 1) = 57 fF
#   X: 57 + 2 (2 + 0.5 (1 + 100 uS x 2 kohm) + (10 + 12) / 2) + 0.5 (8 + 6) / 2 = 87.7 fF
#   output: 50 + 0.25 + 0.5 + (4 + 2) / 2 = 53.75 fF
test predict_poles_hand {
  set femto {cgs5 20 csb5 6 cdb9 12 cgs1 10 cdb3 1.5 cdb5 1 cgd3 2 cgd1 0.5 cdb1 0.25}
  set wires {X 10 Y 12 S1 8 S2 6 OUTP 4 OUTN 2}
  set poles [umami::predict::poles 200e-6 100e-6 $femto $wires 2000 50]
  near [dict get $poles c_eq5] 57 1e-9 "eq. 5 capacitance"
  near [dict get $poles c_x] 87.7 1e-9 "X capacitance"
  near [dict get $poles c_out] 53.75 1e-9 "output capacitance"
  near [expr {[dict get $poles bare] / 1e6}] 558.4384 1e-3 "bare pole (MHz)"
  near [expr {[dict get $poles x] / 1e6}] 362.9531 1e-3 "X pole (MHz)"
  near [expr {[dict get $poles out] / 1e6}] 1480.5111 1e-3 "output pole (MHz)"
  near [expr {[dict get $poles bandwidth] / 1e6}] 343.8734 1e-3 "bandwidth (MHz)"
}

# One fF more on each capacitance moves the node it sits on by its weight
test predict_poles_node_weights {
  set femto {cgs5 20 csb5 6 cdb9 12 cgs1 10 cdb3 1.5 cdb5 1 cgd3 2 cgd1 0.5 cdb1 0.25}
  set wires {X 10 Y 12 S1 8 S2 6 OUTP 4 OUTN 2}
  set base [umami::predict::poles 200e-6 100e-6 $femto $wires 2000 50]
  set weights {
    cgs5 {1 0} csb5 {1 0} cdb9 {0.5 0} cgs1 {2 0} cdb3 {2 0} cdb5 {2 0} cgd3 {2 0}
    cgd1 {2.4 1} cdb1 {0 1}
  }
  dict for {name weight} $weights {
    set more [dict replace $femto $name [expr {[dict get $femto $name] + 1}]]
    set moved [umami::predict::poles 200e-6 100e-6 $more $wires 2000 50]
    near [expr {[dict get $moved c_x] - [dict get $base c_x]}] [lindex $weight 0] 1e-9 "X weight of $name"
    near [expr {[dict get $moved c_out] - [dict get $base c_out]}] [lindex $weight 1] 1e-9 "output weight of $name"
  }
  set weights {X {1 0} Y {1 0} S1 {0.25 0} S2 {0.25 0} OUTP {0 0.5} OUTN {0 0.5}}
  dict for {name weight} $weights {
    set more [dict replace $wires $name [expr {[dict get $wires $name] + 1}]]
    set moved [umami::predict::poles 200e-6 100e-6 $femto $more 2000 50]
    near [expr {[dict get $moved c_x] - [dict get $base c_x]}] [lindex $weight 0] 1e-9 "X weight of wire $name"
    near [expr {[dict get $moved c_out] - [dict get $base c_out]}] [lindex $weight 1] 1e-9 "output weight of wire $name"
  }
}

# The committed bandwidth at tt_27 from its own capacitances, with the poles worked out here
test predict_committed_bandwidth_hand {
  global predicted_path
  set row [prediction_row $predicted_path tt_27 vc 1]
  set wires [prediction_wiring $predicted_path]
  dict with row {}
  set pi [expr {acos(-1)}]
  set eq5 [expr {$cgs5_ff + $csb5_ff + $cdb9_ff / 2 + 2 * ($cgs1_ff + $cdb3_ff + $cdb5_ff)}]
  set x_node [expr {$eq5 + 2 * $cgd3_ff + 2 * $cgd1_ff * (1 + $gm1_us * 1e-6 * 2000)
    + [dict get $wires X] + [dict get $wires Y] + ([dict get $wires S1] + [dict get $wires S2]) / 4}]
  set out_node [expr {50 + $cdb1_ff + $cgd1_ff + ([dict get $wires OUTP] + [dict get $wires OUTN]) / 2}]
  set x_pole [expr {$gm5_us * 1e-6 / (2 * $pi * $x_node * 1e-15)}]
  set out_pole [expr {1 / (2 * $pi * 2000 * $out_node * 1e-15)}]
  set bandwidth [expr {[two_pole_hz $x_pole $out_pole] / 1e6}]
  puts [format "  eq. 5 %.3f fF, X %.3f fF, output %.3f fF, X pole %.2f MHz, output pole %.2f MHz, bandwidth %.2f MHz" \
    $eq5 $x_node $out_node [expr {$x_pole / 1e6}] [expr {$out_pole / 1e6}] $bandwidth]
  near $bare_pole_mhz [expr {$gm5_us * 1e-6 / (2 * $pi * $eq5 * 1e-15) / 1e6}] [expr {1e-4 * $bare_pole_mhz}] bare_pole_mhz
  near $x_pole_mhz [expr {$x_pole / 1e6}] [expr {1e-4 * $x_pole_mhz}] x_pole_mhz
  near $out_pole_mhz [expr {$out_pole / 1e6}] [expr {1e-4 * $out_pole_mhz}] out_pole_mhz
  near $bw_mhz $bandwidth [expr {1e-4 * $bw_mhz}] bw_mhz
}

# Gm at one point, worked by hand: 4 x 51.686 uA/V2 x (1.2 - 0.57787) V x 0.65572 = 84.340 uS
test predict_gm_hand {
  near [expr {1e6 * [umami::predict::gm 51.686e-6 0.57787 1.2 0.65572]}] 84.3398 1e-3 "Gm (uS)"
}

# k1 and Vth1 through two drain currents of M1, by hand: at tt_27 the committed prediction stores
# 20.005 uA at VC = 1.2 V and 77.198 uA at 1.8 V, so sqrt(k1) = (8.78624 - 4.47269) / 0.6 = 7.18924 and
# k1 = 51.685 uA/V2, Vth1 = 1.2 - 4.47269 / 7.18924 = 0.57786 V
test predict_chord_hand {
  global predicted_path
  set low [prediction_row $predicted_path tt_27 vc 1]
  set high [prediction_row $predicted_path tt_27 vc 5]
  check {[dict get $low id1_ua] == 20.005 && [dict get $high id1_ua] == 77.198} \
    "the stored currents are [dict get $low id1_ua] and [dict get $high id1_ua] uA, not those worked by hand here"
  lassign [umami::predict::chord 1.2 20.005e-6 1.8 77.198e-6] k1 vth1
  near [expr {$k1 * 1e6}] 51.685 1e-3 "k1 (uA/V2)"
  near $vth1 0.57786 1e-5 "Vth1 (V)"
  near [dict get $low k1_ua_per_v2] 51.685 2e-3 "stored k1 (uA/V2)"
  near [dict get $low vth1_v] 0.57786 2e-5 "stored Vth1 (V)"
}

# Every row of each corner carries the chord through the stored currents at both ends of the VC range
test predict_committed_chord {
  global predicted_path
  foreach corner {tt_27 tt_m40 tt_125 ss_m40 ss_125 ff_m40 ff_125} {
    set low [prediction_row $predicted_path $corner vc 1]
    set high [prediction_row $predicted_path $corner vc 5]
    set slope [expr {(sqrt([dict get $high id1_ua]) - sqrt([dict get $low id1_ua])) / ([dict get $high vc_v] - [dict get $low vc_v])}]
    set k1 [expr {$slope ** 2}]
    set vth1 [expr {[dict get $low vc_v] - sqrt([dict get $low id1_ua]) / $slope}]
    foreach row [prediction_rows $predicted_path] {
      if {[dict get $row corner] ne $corner} {
        continue
      }
      near [dict get $row k1_ua_per_v2] $k1 [expr {2e-4 * $k1}] "k1 at $corner"
      near [dict get $row vth1_v] $vth1 1e-4 "Vth1 at $corner"
    }
    puts [format "  %s: k1 %.3f uA/V2, Vth1 %.4f V from %s and %s uA" $corner $k1 $vth1 \
      [dict get $low id1_ua] [dict get $high id1_ua]]
  }
}

test predict_chord_refusals {
  foreach {low high reason} {
    20e-6 20e-6 "not a rising current"
    30e-6 20e-6 "not a rising current"
    0 20e-6 "not a rising current"
    -1e-9 20e-6 "not a rising current"
  } {
    set message [refusal {umami::predict::chord 1.2 $low 1.8 $high}]
    check {[string match "*$reason*" $message]} "currents $low and $high: '$message'"
  }
  set message [refusal {umami::predict::chord 1.8 20e-6 1.2 30e-6}]
  check {[string match "*not a rising current*" $message]} "falling VC: '$message'"

  # A law through nearly equal currents, or through leakage, puts Vth1 outside 0 to VC bottom
  foreach {low high} {20e-6 20.0001e-6 1e-15 2e-15} {
    set message [refusal {umami::predict::chord 1.2 $low 1.8 $high}]
    check {[string match "*puts Vth1 at * V, outside 0 to 1.2 V*" $message]} "currents $low and $high: '$message'"
  }

  # Laws of 50 uA/V2 with Vth1 just inside and just outside each end
  foreach {vth1 refused} {-0.01 1 0.01 0 1.199 0} {
    set low [expr {50e-6 * (1.2 - $vth1) ** 2}]
    set high [expr {50e-6 * (1.8 - $vth1) ** 2}]
    set status [catch {umami::predict::chord 1.2 $low 1.8 $high} result]
    check {$status == $refused} "Vth1 of $vth1 V: status $status, $result"
    if {!$refused} {
      near [lindex $result 1] $vth1 1e-9 "Vth1 back from the law"
    }
  }
}

# The miss of a square law over the VC points, the worst taken with the larger miss in either place
test predict_fit_miss_both_orders {
  set fit {50e-6 0.6}
  set vcs {1.2 1.35 1.5 1.65 1.8}
  set exact [lmap vc $vcs {expr {50e-6 * ($vc - 0.6) ** 2}}]
  lassign [umami::predict::fit_miss $fit $vcs $exact] miss
  near $miss 0 1e-12 "miss of an exact law"
  foreach {second fourth worst at} {1.01 1.02 0.02 1.65 1.02 1.01 0.02 1.35} {
    set bent [lreplace $exact 1 1 [expr {[lindex $exact 1] * $second}]]
    set bent [lreplace $bent 3 3 [expr {[lindex $bent 3] * $fourth}]]
    lassign [umami::predict::fit_miss $fit $vcs $bent] miss vc
    near $miss [expr {1 - 1 / (1 + $worst)}] 1e-9 "miss with the points moved by $second and $fourth"
    check {$vc == $at} "the worst miss is placed at $vc V, not $at V"
  }
}

# The committed range misses M1's law by 0.489 % at tt_27 (VC = 1.5 V): a limit of 0.5 % passes it, 0.48 % fails it
test predict_fit_miss_limit {
  global work devices_case
  set saved $umami::predict::fit_miss_most
  try {
    foreach {most refused} {0.005 0 0.0048 1} {
      set umami::predict::fit_miss_most $most
      set out [file join $work predict_fit_miss_$most]
      set status [catch {umami::predict::run [dict create out $out extracted $devices_case corners tt_27]} message]
      check {$status == $refused} "limit $most: status $status, $message"
      if {$refused} {
        puts "  refused: [lindex [split $message \n] end]"
        check {[string match "*tt_27: M1's current at VC = 1.5 V lies 0.49 % off its square law*" $message]} "reason '$message'"
        check {![file exists [file join $out transconductor.predicted.csv]]} "a prediction was written"
      }
    }
  } finally {
    set umami::predict::fit_miss_most $saved
  }
}

# Gm of the committed rows is eq. 4 with the gain from the input to X
test predict_committed_gm {
  global predicted_path
  foreach row [prediction_rows $predicted_path] {
    dict with row {}
    near $gm_us [expr {4 * $k1_ua_per_v2 * ($vc_v - $vth1_v) * $x_gain}] [expr {2e-4 * $gm_us}] "Gm at $corner $sweep $point"
    check {$x_gain < $k35_root && $x_gain > 0.9 * $k35_root} "x_gain $x_gain against gm3/gm5 $k35_root at $corner $sweep $point"
  }
}

# X gain of literal conductances, by hand: diode 192 uS, source node 233.5 uS,
# (1 + 232 / 233.5) / 192 uS = 10383.2 ohm, 65 uS x 10383.2 / (1 + 1 uS x 10383.2) = 0.66797
test predict_x_gain_hand {
  set op {M3 {gm 130e-6 gds 1e-6} M5 {gm 190e-6 gmb 40e-6 gds 2e-6} M6 {gm 185e-6 gmb 39e-6 gds 1.5e-6} M9 {gds 8e-6}}
  near [umami::predict::x_gain $op] 0.667973 1e-5 "x_gain"

  # Without output conductances and with equal body effects it is gm3/gm5
  set ideal {M3 {gm 130e-6 gds 0} M5 {gm 190e-6 gmb 40e-6 gds 0} M6 {gm 190e-6 gmb 40e-6 gds 0} M9 {gds 0}}
  near [umami::predict::x_gain $ideal] [expr {130.0 / 190}] 1e-9 "x_gain of the ideal half circuit"

  # Each conductance alone lowers it
  foreach {device output} {M3 gds M5 gds M6 gds M9 gds} {
    set more [dict replace $ideal $device [dict replace [dict get $ideal $device] $output 5e-6]]
    check {[umami::predict::x_gain $more] < 130.0 / 190} "$output of $device does not lower the gain"
  }
}

# gX over gm3/gm5 just inside and outside 0.8 and 1.02. With no other conductance it is 1 / (1 + 2 gds3 / gm5),
# 0.79 at gds3 = 25.25 uS and 0.81 at 22.28 uS with gm5 = 190 uS. With gds of 0 it is
# (1 + (gm5 + gmb5) / (gm6 + gmb6)) / 2, 1.03 at gmb6 = 26.98 uS and 1.01 at 35.49 uS with gmb5 = 40 uS.
test predict_x_gain_refusals {
  set ideal {M3 {gm 130e-6 gds 0} M5 {gm 190e-6 gmb 40e-6 gds 0} M6 {gm 190e-6 gmb 40e-6 gds 0} M9 {gds 0}}
  foreach {device output value refused} {M3 gds 25.25e-6 1 M3 gds 22.28e-6 0 M6 gmb 26.98e-6 1 M6 gmb 35.49e-6 0} {
    set op [dict replace $ideal $device [dict replace [dict get $ideal $device] $output $value]]
    set status [catch {umami::predict::x_gain $op} result options]
    check {$status == $refused} "$output of $device at $value: status $status, $result"
    if {$refused} {
      check {[lindex [dict get $options -errorcode] 0] eq "UMAMI" && [string match "*of gm3/gm5, outside 0.8 to 1.02*" $result]} \
        "$output of $device at $value: '$result'"
    }
  }
  set message [refusal {umami::predict::x_gain [dict replace $ideal M5 {gm 0 gmb 0 gds 1e-6}]}]
  check {[string match "*gm of M3, M5 and M6 is 0.00013, 0 and 0.00019 S, not all above 0*" $message]} "M5 off: '$message'"
}

# The X gain of the committed row at tt_27 and VC = 1.2 V against an AC run of the schematic's cell
# at 1 MHz, where gm3/gm5 alone reads about 4 % high
test predict_x_gain_simulated {
  global root work predicted_path
  set row [prediction_row $predicted_path tt_27 vc 1]
  set conditions [umami::predict::conditions [file join $root build netlist tune_tb.spice]]
  set deck "* X gain at 1 MHz\n.lib cornerMOShv.lib mos_tt\n.temp 27\n"
  append deck ".include [file join $root build netlist transconductor.spice]\n"
  append deck "x1 INP INN OUTP OUTN VC V0 VDD 0 transconductor\n"
  append deck "IB VDD V0 [dict get $conditions ibias]\nRLP VDD OUTP [dict get $conditions rload]\n"
  append deck "RLN VDD OUTN [dict get $conditions rload]\nVDD VDD 0 3.3\nVVC VC 0 [dict get $row vc_v]\n"
  append deck "VP INP 0 dc [dict get $conditions vcm] ac 0.5\nVN INN 0 dc [dict get $conditions vcm] ac -0.5\n"
  append deck ".control\nac lin 1 1e6 1e6\nlet gain_x = mag(v(x1.x))\necho gain_x = \$&gain_x\n"
  append deck "let gain_y = mag(v(x1.y))\necho gain_y = \$&gain_y\n.endc\n.end\n"
  set path [file join $work x_gain tt_27.spice]
  spit $path $deck
  set kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
  set figures [umami::bench::run $path [file join $work x_gain run] {gain_x gain_y} $kit_init]
  puts [format "  X gain simulated %.5f, Y %.5f, predicted %.5f, gm3/gm5 %.5f" [dict get $figures gain_x] \
    [dict get $figures gain_y] [dict get $row x_gain] [dict get $row k35_root]]
  near [dict get $row x_gain] [dict get $figures gain_x] [expr {2e-3 * [dict get $figures gain_x]}] "x_gain"
  near [dict get $figures gain_y] [dict get $figures gain_x] [expr {1e-4 * [dict get $figures gain_x]}] "Y gain"
  check {[dict get $row k35_root] > 1.02 * [dict get $figures gain_x]} "gm3/gm5 alone would pass as the X gain"
}

# An operating-point output that the model lacks makes ngspice say Error and keep the vector it had,
# so the run must fail rather than take the figure before it
test predict_ngspice_error_fails {
  global work devices_case
  set saved $umami::predict::outputs
  dict set umami::predict::outputs M6 {gm gmbs gds}
  try {
    set message [refusal {umami::predict::run [dict create out [file join $work predict_ngspice_error] \
      extracted $devices_case corners tt_27]}]
  } finally {
    set umami::predict::outputs $saved
  }
  puts "  refused: [lindex [split $message \n] end]"
  check {[string match "*tt_27:*gmbs*" $message]} "the failure does not name the output: $message"
  check {![file exists [file join $work predict_ngspice_error transconductor.predicted.csv]]} "a prediction was written"
}

# A command that ngspice skips with an Error, such as an alterparam of a parameter the deck lacks,
# leaves every figure printed from the point before it, so the run must fail on the Error
test predict_ngspice_said_error {
  global work devices_case
  rename umami::predict::deck umami::predict::deck_clean
  proc umami::predict::deck {args} {
    return [string map [list ".control\n" ".control\nalterparam nosuch = 1\n"] [umami::predict::deck_clean {*}$args]]
  }
  try {
    set message [refusal {umami::predict::run [dict create out [file join $work predict_said_error] \
      extracted $devices_case corners tt_27]}]
  } finally {
    rename umami::predict::deck {}
    rename umami::predict::deck_clean umami::predict::deck
  }
  puts "  refused: [lindex [split $message \n] end]"
  check {[string match "*tt_27: ngspice said 'Error: parameter 'nosuch' not found*" $message]} "the failure does not quote ngspice: $message"
  check {![file exists [file join $work predict_said_error transconductor.predicted.csv]]} "a prediction was written"
}

# Extra capacitance at X and Y, at S1 and S2, and at the outputs of the schematic, against the weights
# of the prediction: the bandwidth of the tune bench at the first VC point at tt_27 moves by the ratio
# that the prediction gives, and a weight of 1 on X or on S1 would miss it
test predict_weights_simulated {
  global root work devices_case
  # Take the capacitances of the schematic's own areas, as the bench simulates the schematic:
  # the rows of a prediction take the drawn areas, and its schematic instance prints its own
  set out [file join $work weights_predict]
  lassign [umami_gm predict --jobs 1 --out $out --extracted $devices_case tt_27] status output
  check {$status == 0} "predict: status $status: $output"
  set log [file join $out predict tt_27 ngspice.out]
  set names {}
  dict for {device outputs} $umami::predict::outputs {
    foreach output $outputs {
      lappend names [umami::predict::figure vc1 $device $output schematic]
    }
  }
  set op [umami::predict::operating_point [umami::bench::figures [slurp $log] $names $log] vc1 schematic]
  set femto [umami::predict::capacitances $op]
  set gm5 [dict get $op M5 gm]
  set gm1 [dict get $op M1 gm]
  set bare {X 0 Y 0 S1 0 S2 0 OUTP 0 OUTN 0}
  set base_pole [dict get [umami::predict::poles $gm5 $gm1 $femto $bare 2000 50] bandwidth]
  set deck [slurp [file join $root build netlist tune_tb.spice]]
  check {[regexp -line {vc_bottom=1.2 } $deck]} "tune_tb.spice does not start VC at 1.2 V as the first point of the prediction does"
  set kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
  set simulated [dict create]
  foreach {name nets} {none {} x {X Y} s {S1 S2} out {OUTP OUTN}} {
    set extra {}
    foreach net $nets {
      append extra "CW$net $net VSS 10f\n"
    }
    # Add the capacitors inside the cell, whose .ends follows the harness's
    set start [string first "\n.subckt transconductor " $deck]
    set stop [string first "\n.ends" $deck $start]
    check {$start >= 0 && $stop > $start} "tune_tb.spice holds no subcircuit transconductor"
    set text "[string range $deck 0 $stop]$extra[string range $deck [expr {$stop + 1}] end]"
    regsub {\n\.end\s*$} $text "\n.param vdd=3.3\n.end\n" text
    set path [file join $work weights_$name tune_tb.spice]
    spit $path $text
    dict set simulated $name [dict get [umami::bench::run $path [file join $work weights_$name run] bw_mhz_1 $kit_init] bw_mhz_1]
  }
  foreach {name wires wrong} {
    x {X 10 Y 10 S1 0 S2 0 OUTP 0 OUTN 0} {X 5 Y 5 S1 0 S2 0 OUTP 0 OUTN 0}
    s {X 0 Y 0 S1 10 S2 10 OUTP 0 OUTN 0} {X 0 Y 0 S1 20 S2 20 OUTP 0 OUTN 0}
    out {X 0 Y 0 S1 0 S2 0 OUTP 10 OUTN 10} {X 0 Y 0 S1 0 S2 0 OUTP 20 OUTN 20}
  } {
    set ratio [expr {[dict get $simulated $name] / [dict get $simulated none]}]
    set predicted [expr {[dict get [umami::predict::poles $gm5 $gm1 $femto $wires 2000 50] bandwidth] / $base_pole}]
    set wrong_ratio [expr {[dict get [umami::predict::poles $gm5 $gm1 $femto $wrong 2000 50] bandwidth] / $base_pole}]
    puts [format "  10 fF at %s: simulated ratio %.4f, predicted %.4f, with the weight halved or doubled %.4f" \
      $name $ratio $predicted $wrong_ratio]
    near $ratio $predicted 0.01 "bandwidth ratio with 10 fF at $name"
    check {abs($ratio - $wrong_ratio) > 0.02} "a wrong weight at $name would pass"
  }
}

# A fresh run at tt_27 and ff_125 on the stored wiring case agrees with the committed rows.
# ngspice writes notes on stderr at ff_125, which must not fail the run.
test predict_run_two_corners {
  global root work predicted_path devices_case
  set out [file join $work predict_two_corners]
  set schematic [file join $root build netlist transconductor.spice]
  set schematic_sum [sha2::sha256 -hex [slurp $schematic]]
  lassign [umami_gm predict --jobs 2 --out $out --extracted $devices_case tt_27 ff_125] status output
  puts [join [lmap line [split $output \n] {string cat "  " $line}] \n]
  check {$status == 0} "status $status"
  set fresh [prediction_rows [file join $out transconductor.predicted.csv]]
  check {[llength $fresh] == 16} "[llength $fresh] rows"
  foreach corner {tt_27 ff_125} {
    set init [slurp [file join $out predict $corner .spiceinit]]
    check {[string match "*set num_threads=1*" $init]} ".spiceinit of $corner sets no single thread"
  }

  # The wiring of every net of the case on one line, and the drawn areas of the four devices
  check {[regexp -line {^predict: wiring of every net \(fF\): (.*)$} $output -> every]} "no wiring of every net"
  set listed [lsort [lmap pair [split $every ,] {lindex [string trim $pair] 0}]]
  check {$listed eq [lsort {VSS V0 d VDD s2 x s1 y t INN INP VC OUTN OUTP}]} "wiring of the nets $listed"
  foreach device {M1 M3 M5 M9} {
    check {[regexp -line "^predict: $device drawn as \\S+, ad \\S+ um2, ps \\S+, pd \\S+ um; model as " $output]} \
      "no drawn areas of $device"
  }

  # Every device line of the run's own cell carries its drawn areas, and the schematic's netlist is as it was
  foreach corner {tt_27 ff_125} {
    set lines [regexp -all -inline -line {^XM\S+ .*$} [slurp [file join $out predict $corner drawn.spice]]]
    check {[llength $lines] == 13} "$corner: [llength $lines] device lines in drawn.spice"
    foreach line $lines {
      check {[regexp { as=\S+ ad=\S+ ps=\S+ pd=\S+$} $line]} "$corner: no drawn areas on '$line'"
    }
  }
  check {[sha2::sha256 -hex [slurp $schematic]] eq $schematic_sum} "predict changed $schematic"

  # The wiring and the drawn areas of the case belong to a layout that the committed prediction
  # may no longer hold, so only the columns that neither enters are held to it
  foreach row $fresh {
    set stored [prediction_row $predicted_path [dict get $row corner] [dict get $row sweep] [dict get $row point]]
    foreach column {v0_v gm_us gm5_us cgs5_ff cgs1_ff cgd3_ff cgd1_ff bw_unwired_mhz} {
      set value [dict get $row $column]
      near $value [dict get $stored $column] [expr {2e-3 * abs($value)}] "$column of [dict get $row sweep] [dict get $row point]"
    }
    check {[dict get $row bw_mhz] < [dict get $row bw_unwired_mhz]} \
      "the wiring does not lower the bandwidth of [dict get $row sweep] [dict get $row point]"
  }

  # Bias sweep at mid VC: half, whole and twice the bias, the pole rising with it
  set sweep [lmap row $fresh {if {[dict get $row sweep] ne "bias" || [dict get $row corner] ne "tt_27"} continue; set row}]
  check {[lmap row $sweep {dict get $row ibias_ua}] eq {12.5 25 50}} "bias points [lmap row $sweep {dict get $row ibias_ua}]"
  lassign [lmap row $sweep {dict get $row bw_mhz}] low middle high
  check {$low < $middle && $middle < $high} "bandwidth $low, $middle, $high MHz does not rise with the bias"
  lassign [lmap row $sweep {dict get $row v0_v}] low middle high
  check {$low < $middle && $middle < $high} "V0 $low, $middle, $high V does not rise with the bias"
}

test predict_refuses_kit {
  global work wiring_case
  set out [file join $work predict_nokit]
  set saved $::env(PDK)
  set ::env(PDK) nokit
  try {
    lassign [umami_gm predict --out $out --extracted $wiring_case tt_27] status output
  } finally {
    set ::env(PDK) $saved
  }
  check {$status == 1} "status $status"
  check {[string match "*environment: PDK is nokit*ihp-sg13g2*" $output]} "reason is '$output'"
  check {![file exists $out]} "$out was written"
}

test predict_refuses_missing_extraction {
  global work
  set out [file join $work predict_no_extraction]
  set missing [file join $work no_such extracted.spice]
  lassign [umami_gm predict --out $out --extracted $missing] status output
  check {$status == 1} "status $status"
  check {[string match "*$missing: no such file*" $output]} "reason is '$output'"
  check {![file exists $out]} "$out was written"
}

test predict_install_needs_every_corner {
  global work wiring_case predicted_path
  set before [file mtime $predicted_path]
  lassign [umami_gm predict --install --out [file join $work predict_install] --extracted $wiring_case tt_27] status output
  check {$status == 1} "status $status"
  check {[string match "*--install writes the committed prediction, which holds every corner*" $output]} "reason is '$output'"
  check {[file mtime $predicted_path] == $before} "the committed prediction was touched"
}

test predict_conditions_refused {
  global root work
  set text [slurp [file join $root build netlist tune_tb.spice]]
  foreach {name edit reason} {
    no_cload {regsub { cload=\S+} $text {} text} "no .param cload"
    twice {regsub {(\.param vcm=\S+)} $text "\\1 vcm=1.7" text} "vcm is set twice"
    falling {regsub {vc_top=\S+} $text {vc_top=1.1} text} "VC range 1.2 to 1.1 V does not rise"
  } {
    eval $edit
    set path [file join $work conditions_$name tune_tb.spice]
    spit $path $text
    set message [refusal {umami::predict::conditions $path}]
    check {[string match "$path*: $reason" $message]} "$name: reason is '$message'"
    set text [slurp [file join $root build netlist tune_tb.spice]]
  }
}

# SPICE keeps no case, so .PARAM reads as .param
test predict_conditions_upper_case {
  global root work
  set text [regsub -line {^\.param } [slurp [file join $root build netlist tune_tb.spice]] {.PARAM }]
  set path [file join $work conditions_upper tune_tb.spice]
  spit $path $text
  set conditions [umami::predict::conditions $path]
  near [dict get $conditions vcm] 1.6 1e-12 vcm
  near [dict get $conditions cload] 50e-15 1e-21 cload
}

# The reader and compare on a prediction
test predict_reader_corner {
  global predicted_path work
  set text [restamp [regsub -line {^tt_27,vc,1,} [slurp $predicted_path] {xx_27,vc,1,}]]
  set path [file join $work prediction_corner transconductor.predicted.csv]
  spit $path $text
  set message [refusal {umami::table::read $path}]
  check {[string match "$path:*: unknown corner xx_27" $message]} "reason is '$message'"
}

test predict_reader_sweep {
  global predicted_path work
  set text [restamp [regsub -line {^tt_27,vc,1,} [slurp $predicted_path] {tt_27,ac,1,}]]
  set path [file join $work prediction_sweep transconductor.predicted.csv]
  spit $path $text
  set message [refusal {umami::table::read $path}]
  check {[string match "$path:*: unknown sweep ac" $message]} "reason is '$message'"
}

# 2e-3 on any one number of a row fails the comparison, so no floor is set too wide
test predict_compare_every_column {
  global predicted_path work
  package require umami::compare
  set lines [split [slurp $predicted_path] \n]
  set index [lsearch -glob $lines "ss_125,vc,3,*"]
  set columns [split [lindex $lines [lsearch -glob $lines "corner,*"]] ,]
  set values [split [lindex $lines $index] ,]
  set path [file join $work prediction_column transconductor.predicted.csv]
  set caught 0
  foreach column [lrange $columns 3 end] value [lrange $values 3 end] {
    set moved [lreplace $values [lsearch -exact $columns $column] [lsearch -exact $columns $column] \
      [format %.6g [expr {$value * 1.002}]]]
    spit $path [restamp [join [lreplace $lines $index $index [join $moved ,]] \n]]
    set differences [umami::compare::files $predicted_path $path]
    check {[llength $differences] == 1} "$column moved by 2e-3 gives [llength $differences] differences"
    incr caught
  }
  check {$caught == [llength $columns] - 3} "$caught columns tried"
}

test predict_compare_tolerance {
  global predicted_path work
  set row [prediction_row $predicted_path ss_125 vc 3]
  set gm [dict get $row gm_us]
  foreach {name scale status} {digit 1.0001 0 over 1.002 1} {
    set text [slurp $predicted_path]
    set moved [format %.5g [expr {$gm * $scale}]]
    check {[regsub -line "^(ss_125,vc,3,(\[^,\]*,){8})$gm," $text "\\1$moved," text] == 1} "no Gm of ss_125 point 3"
    set path [file join $work prediction_$name transconductor.predicted.csv]
    spit $path [restamp $text]
    lassign [umami_gm compare $predicted_path $path] got output
    check {$got == $status} "$name: status $got: $output"
  }
}

# The study's errors from saved runs of known figures: Gm 10 % under the prediction, the
# extracted bandwidth 25 % over it and the schematic's 5 % under its unwired figure
test predict_study_saved_runs {
  global root work predicted_path
  set from [file join $work study_runs]
  foreach {view bw_column gm_scale bw_scale} {extracted bw_mhz 1.1 0.8 schematic bw_unwired_mhz 1.1 1.05} {
    set pairs {}
    foreach point {1 2 3 4 5} {
      set row [prediction_row $predicted_path tt_27 vc $point]
      lappend pairs "gm_us_$point=[expr {[dict get $row gm_us] / $gm_scale}]" \
        "bw_mhz_$point=[expr {[dict get $row $bw_column] / $bw_scale}]"
    }
    spit [file join $from tt_27.$view.txt] "tune tt_27: [join $pairs {, }]\nrow bandwidth, met\n"
  }
  set out [file join $work study_out]
  set status [catch {exec [info nameofexecutable] [file join $root benches prediction_study.tcl] \
    -from $from -out $out tt_27 2>@1} output]
  check {$status == 0} "status $status: $output"
  set text [slurp [file join $out prediction.md]]
  check {[regexp -line {^\| tt_27 \| ([^|]+) \| ([^|]+) \| ([^|]+) \| ([^|]+) \| ([^|]+) \|$} $text -> \
    gm_schematic gm_extracted bw_schematic bw_extracted bare]} "no summary row in $text"
  puts "  tt_27: Gm $gm_schematic, $gm_extracted %, bandwidth $bw_schematic, $bw_extracted %, eq. 5 $bare %"
  check {[string trim $gm_schematic] eq "+10.0" && [string trim $gm_extracted] eq "+10.0"} "Gm errors $gm_schematic, $gm_extracted"
  check {[string trim $bw_schematic] eq "+5.0"} "schematic bandwidth error $bw_schematic"
  check {[string trim $bw_extracted] eq "-20.0"} "extracted bandwidth error $bw_extracted"
}
