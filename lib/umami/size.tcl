# Sizer of the transconductor

package require umami::limits
package require umami::table
package require umami::design
package require umami::fit
package require umami::cell
package provide umami::size 0.1

namespace eval umami::size {
  namespace export run least greatest width_for_k

  variable root [file normalize [file join [file dirname [info script]] .. ..]]

  # Devices of each group, the group's lead first, with their kit device
  variable groups {
    M1 {devices {M1 M2} model sg13_hv_nmos}
    M3 {devices {M3 M4} model sg13_hv_pmos}
    M5 {devices {M5 M6 M7 M8} model sg13_hv_nmos}
    M9 {devices {M9 M10} model sg13_hv_nmos}
    M0 {devices {M0} model sg13_hv_nmos}
    M11 {devices {M11 M12} model sg13_hv_pmos}
  }

  # Square-law window of M1 over the VC range
  variable m1_window {0.5 1.4}
}

interp alias {} umami::size::refuse {} umami::refuse

# Stop on a broken budget
proc umami::size::broken {budget corner reason} {
  return -code error -errorcode {UMAMI BUDGET} "budget $budget broken at $corner: $reason"
}

# Least or greatest value of a dict of corner to value, as a corner and its value;
# a tie goes to the corner given first
proc umami::size::extreme {values sense} {
  if {![dict size $values]} {
    return -code error "no values to pick the [expr {$sense eq "<" ? "least" : "greatest"}] from"
  }
  set found {}
  dict for {corner value} $values {
    if {$found eq {} || [tcl::mathop::$sense $value [lindex $found 1]]} {
      set found [list $corner $value]
    }
  }
  return $found
}

proc umami::size::least {values} {
  return [extreme $values <]
}

proc umami::size::greatest {values} {
  return [extreme $values >]
}

# Read the square-law fits as a dict keyed by device, corner, length, Vsb and window
proc umami::size::read_fit {path corners} {
  set table [umami::table::read $path $corners]
  if {[dict get $table kind] ne "squarelaw"} {
    refuse $path "a [dict get $table kind] table, not a square-law table"
  }
  set fits [dict create]
  foreach row [dict get $table rows] {
    lassign $row device corner l vsb low high kprime vth
    dict set fits [list $device $corner [expr {double($l)}] [expr {double($vsb)}] [expr {double($low)}] [expr {double($high)}]] \
      [dict create kprime $kprime vth $vth]
  }
  return $fits
}

# One fit of M1's window at Vsb = 0
proc umami::size::m1_fit {fits corner l} {
  variable m1_window
  lassign $m1_window low high
  set key [list sg13_hv_nmos $corner [expr {double($l)}] 0.0 [expr {double($low)}] [expr {double($high)}]]
  if {![dict exists $fits $key]} {
    refuse "square-law fit" "no fit of sg13_hv_nmos at $corner, L = $l um, Vsb = 0 V, window $low to $high V"
  }
  return [dict get $fits $key]
}

# Width in um that gives k (A/V^2, Id = k Vov^2) at one corner from the fit
proc umami::size::width_for_k {fits corner l k} {
  set kprime [dict get [m1_fit $fits $corner $l] kprime]
  return [expr {2.0 * $k * $l / $kprime}]
}

# Key of the design file for one group, M0 taking those of the tails
proc umami::size::design_key {group what} {
  if {$group eq "M0"} {
    set group M9
  }
  return [string tolower $group]_$what
}

# Width of a group from its finger count
proc umami::size::with_fingers {sizes group fingers design} {
  set unit [dict get $design [design_key $group finger_um]]
  dict set sizes $group ng $fingers
  dict set sizes $group w [expr {$fingers * $unit}]
  return $sizes
}

# Gate voltage and overdrive of the input pair at rest, with T found by repeated passes
proc umami::size::pair_rest {corner sizes design} {
  set current [expr {[dict get $design i0_ua] * 1e-6}]
  set w [dict get $sizes M3 w]
  set l [dict get $sizes M3 l]
  set vdd [dict get $design vdd_v]
  set t [expr {[dict get $design vcm_v] + 1.0}]
  for {set pass 0} {$pass < 20} {incr pass} {
    set vsb [expr {min(1.2, $vdd - $t)}]
    set vsg [umami::cell::gate sg13_hv_pmos $corner $l $vsb [expr {$current / $w}] 1.65]
    set t [expr {[dict get $design vcm_v] + $vsg}]
  }
  set vth [umami::cell::look sg13_hv_pmos $corner $l $vsb $vsg vth_v]
  set gm_id [umami::cell::look sg13_hv_pmos $corner $l $vsb $vsg gm_id]
  return [dict create vsg $vsg vov [expr {$vsg - $vth}] gm_id $gm_id t $t]
}

# gm/id of the diode M5 at rest, its source below VC by its own Vgs
proc umami::size::diode_rest {corner sizes design vc} {
  set current [expr {[dict get $design i0_ua] * 1e-6}]
  set w [dict get $sizes M5 w]
  set l [dict get $sizes M5 l]
  set source 0.3
  for {set pass 0} {$pass < 20} {incr pass} {
    set vgs [umami::cell::gate sg13_hv_nmos $corner $l $source [expr {$current / $w}] gate]
    set source [expr {max(0.0, min(1.2, $vc - $vgs))}]
  }
  return [umami::cell::look sg13_hv_nmos $corner $l $source $vgs gm_id]
}

# Conditions of the cell solver
proc umami::size::conditions {design} {
  return [dict create vdd [dict get $design vdd_v] vcm [dict get $design vcm_v] \
    i0 [expr {[dict get $design i0_ua] * 1e-6}] rload [dict get $design rload_ohm]]
}

# Solve the cell at every corner at both ends of a range, at rest and at full input
proc umami::size::solve_range {corners sizes design range} {
  set conditions [conditions $design]
  set peak [dict get $design vin_peak_v]
  set points [dict create]
  foreach corner $corners {
    foreach end {bottom top} vc $range {
      foreach input [list 0 $peak -$peak] {
        dict set points $corner $end $input [umami::cell::solve $corner $sizes $conditions $vc $input]
      }
    }
  }
  return $points
}

# Tuning ratio of the cell at rest, Gm at the top over Gm at the bottom
proc umami::size::ratio {points corner} {
  return [expr {[dict get $points $corner top 0 gm] / [dict get $points $corner bottom 0 gm]}]
}

# Least of one figure over the ends and inputs of a corner
proc umami::size::worst {points corner figure {ends {bottom top}}} {
  set values {}
  foreach end $ends {
    dict for {input point} [dict get $points $corner $end] {
      lappend values [dict get $point $figure]
    }
  }
  return [tcl::mathfunc::min {*}$values]
}

# Size the cell: returns the sizes, the VC range and the log of choices
proc umami::size::choose {design corners fits} {
  set log {}
  set most [dict get $design fingers_most]
  set step [dict get $design vc_step_v]
  lassign [dict get $design vc_range_v] bottom top
  set typical [lindex $corners 0]

  # Fixed lengths and first finger counts
  set sizes [dict create]
  foreach group {M3 M5 M9 M0 M11} {
    dict set sizes $group l [dict get $design [design_key $group length_um]]
  }
  dict set sizes M1 l [dict get $design m1_length_least_um]
  foreach group {M1 M3 M5} {
    set sizes [with_fingers $sizes $group 2 $design]
  }
  set sizes [with_fingers $sizes M9 8 $design]
  set sizes [with_fingers $sizes M0 4 $design]
  set sizes [with_fingers $sizes M11 8 $design]

  # Input pair: the lowest Vov3 whose least steering margin reaches the target
  set target [dict get $design steering_target]
  set peak [dict get $design vin_peak_v]
  set chosen 2
  for {set fingers 2} {$fingers <= $most} {incr fingers 2} {
    set trial [with_fingers $sizes M3 $fingers $design]
    set margins [dict create]
    foreach corner $corners {
      dict set margins $corner [expr {sqrt(2) * [dict get [pair_rest $corner $trial $design] vov] / $peak}]
    }
    lassign [least $margins] corner margin
    if {$margin < $target} {
      break
    }
    set chosen $fingers
    set steering [list $corner $margin]
  }
  set sizes [with_fingers $sizes M3 $chosen $design]
  if {[info exists steering]} {
    lappend log [format "input pair: %d fingers, least steering margin %.3f at %s against the target %g" \
      $chosen [lindex $steering 1] [lindex $steering 0] $target]
  } else {
    lappend log "input pair: 2 fingers, under the steering target $target at every count"
  }

  # Lower pairs: sqrt(k3/k5) from gm/id at equal currents, nearest the target
  set wanted [dict get $design k35_root]
  set middle [expr {($bottom + $top) / 2.0}]
  set pair_gm_id [dict get [pair_rest $typical $sizes $design] gm_id]
  set best {}
  for {set fingers 2} {$fingers <= $most} {incr fingers 2} {
    set trial [with_fingers $sizes M5 $fingers $design]
    set root [expr {$pair_gm_id / [diode_rest $typical $trial $design $middle]}]
    if {$best eq {} || abs($root - $wanted) < abs([lindex $best 1] - $wanted) - 1e-12} {
      set best [list $fingers $root]
    }
  }
  lassign $best fingers root
  set sizes [with_fingers $sizes M5 $fingers $design]
  lappend log [format "lower pairs M5 to M8: %d fingers, sqrt(k3/k5) %.3f at %s against %g" $fingers $root $typical $wanted]

  # Place the range and choose L1 and k1; the lower cell of each range is kept for every L1
  set lengths [lmap l [umami::cell::lengths sg13_hv_nmos $typical] {
    expr {$l >= [dict get $design m1_length_least_um] - 1e-9 ? $l : [continue]}
  }]
  set guard [dict get $design ratio_guard]
  set conditions [conditions $design]
  set lower [dict create]
  set fallback {}
  set spent {}
  set placed {}
  foreach length $lengths {
    dict set sizes M1 l $length
    for {set shift 0} {$shift <= [dict get $design vc_steps]} {incr shift} {
      set range [list [expr {$bottom - $shift * $step}] [expr {$top - $shift * $step}]]
      if {![dict exists $lower $shift]} {
        set trial [size_tails $sizes $design $corners $range]
        if {$trial eq {}} {
          dict set lower $shift {}
          lappend log [format "VC %.2f to %.2f V: no tail of up to %d fingers keeps the M9 margin" {*}$range [dict get $design fingers_most]]
        } else {
          lappend log [format "VC %.2f to %.2f V: M9, M10 %d fingers, M0 %d" {*}$range [dict get $trial M9 ng] [dict get $trial M0 ng]]
          dict set lower $shift [list $trial [solve_range $corners $trial $design $range]]
        }
      }
      if {[dict get $lower $shift] eq {}} {
        break
      }
      lassign [dict get $lower $shift] trial points
      dict set trial M1 [dict get $sizes M1]
      set points [with_output $points $trial $conditions]
      if {[worst_overdrive $points $corners] < [dict get $design m1_overdrive_v]} {
        lappend log [format "VC %.2f to %.2f V, M1 L = %g um: overdrive at full input under %g V, no lower range tried" \
          {*}$range $length [dict get $design m1_overdrive_v]]
        break
      }
      lassign [size_m1 $trial $design $corners $fits $points log] trial supply
      if {$supply > [dict get $design supply_guard_ua] * 1e-6} {
        lappend log [format "M1 L = %g um: the fewest fingers draw %.1f uA, over the guard band; a longer M1 is tried" \
          $length [expr {$supply * 1e6}]]
        if {$spent eq {} || $supply < [lindex $spent 2]} {
          set spent [list $trial $range $supply]
        }
        break
      }
      set points [with_output $points $trial $conditions]
      set ratios [dict create]
      foreach corner $corners {
        dict set ratios $corner [ratio $points $corner]
      }
      lassign [least $ratios] corner value
      lappend log [format "VC %.2f to %.2f V, M1 L = %g um, %d fingers: least ratio %.3f at %s" \
        {*}$range $length [dict get $trial M1 ng] $value $corner]
      if {$fallback eq {} || $value > [lindex $fallback 2]} {
        set fallback [list $trial $range $value]
      }
      if {$value >= $guard} {
        set placed [list $trial $range $value]
        break
      }
    }
    if {$placed ne {}} {
      break
    }
  }
  if {$placed eq {} && $fallback ne {}} {
    set placed $fallback
    lappend log [format "no placement reaches the ratio guard band %g; kept the greatest least ratio %.3f" $guard [lindex $placed 2]]
  }
  if {$placed eq {} && $spent ne {}} {
    set placed $spent
    lappend log [format "no M1 meets the supply guard band; kept the least supply, %.1f uA" [expr {[lindex $placed 2] * 1e6}]]
  }
  if {$placed eq {}} {
    broken m9 [lindex $corners 0] "no VC range keeps the tails and M1 in their margins"
  }
  lassign $placed sizes range

  # Mirror of the input-pair tail at its own margin
  set sizes [size_mirror $sizes $design $corners $range]
  return [dict create sizes $sizes range $range log $log]
}

# Least M1 overdrive over the corners at the bottom of the range
proc umami::size::worst_overdrive {points corners} {
  set values [lmap corner $corners {worst $points $corner m1_overdrive bottom}]
  return [tcl::mathfunc::min {*}$values]
}

# Tails: the fewest fingers, in steps of 4 so that M0 keeps an even count, that hold the M9 margin
proc umami::size::size_tails {sizes design corners range} {
  for {set fingers 4} {$fingers <= [dict get $design fingers_most]} {incr fingers 4} {
    set trial [with_fingers $sizes M9 $fingers $design]
    set trial [with_fingers $trial M0 [expr {$fingers / 2}] $design]
    if {[holds $trial $design $corners [lindex $range 0] m9 [dict get $design m9_margin_v]]} {
      return $trial
    }
  }
  return {}
}

# Test one margin at every corner at one VC with the full input either way
proc umami::size::holds {sizes design corners vc figure margin} {
  set conditions [conditions $design]
  set peak [dict get $design vin_peak_v]
  foreach corner $corners {
    foreach input [list $peak -$peak] {
      if {[dict get [umami::cell::solve $corner $sizes $conditions $vc $input] $figure] < $margin} {
        return 0
      }
    }
  }
  return 1
}

# M1: L1 is given; k1 from the supply guard band at each corner by the fit, the least width kept
proc umami::size::size_m1 {sizes design corners fits points logName} {
  upvar 1 $logName log
  set guard [expr {[dict get $design supply_guard_ua] * 1e-6}]
  set l [dict get $sizes M1 l]
  set unit [dict get $design m1_finger_um]
  set widths [dict create]
  foreach corner $corners {
    set point [dict get $points $corner top 0]
    set rest [expr {[dict get $point supply] - [dict get $point i1] - [dict get $point i2]}]
    set fit [m1_fit $fits $corner $l]
    set overdrive [expr {[dict get $point x] - [dict get $fit vth]}]
    set k [expr {max(0.0, ($guard - $rest) / 2.0) / $overdrive ** 2}]
    dict set widths $corner [width_for_k $fits $corner $l $k]
  }
  lassign [least $widths] corner width
  set fingers [expr {max(2, 2 * int(floor($width / $unit / 2.0 + 1e-9)))}]

  # Check the supply from the tables and step down where the fit was too generous
  while {1} {
    set trial [with_fingers $sizes M1 $fingers $design]
    set supplies [dict create]
    foreach corner $corners {
      dict set supplies $corner [supply_at $corner $trial $design [dict get $points $corner top 0]]
    }
    lassign [greatest $supplies] worst_corner supply
    if {$supply <= $guard || $fingers <= 2} {
      break
    }
    incr fingers -2
  }
  lappend log [format "M1 L = %g um: k1 from the fit at %s gives %.2f um, %d fingers; supply %.1f uA at %s" \
    $l $corner $width $fingers [expr {$supply * 1e6}] $worst_corner]
  return [list $trial $supply]
}

# Recompute M1 and M2 on every solved point
proc umami::size::with_output {points sizes conditions} {
  dict for {corner ends} $points {
    dict for {end inputs} $ends {
      dict for {input point} $inputs {
        dict set points $corner $end $input [umami::cell::output $point $sizes $conditions]
      }
    }
  }
  return $points
}

# Supply current at rest with another M1, from a solved point of the same lower cell
proc umami::size::supply_at {corner sizes design point} {
  set vdd [dict get $design vdd_v]
  set rload [dict get $design rload_ohm]
  set l [dict get $sizes M1 l]
  set w [dict get $sizes M1 w]
  set rest [expr {[dict get $point supply] - [dict get $point i1] - [dict get $point i2]}]
  set i1 [umami::cell::load_current $corner $l $w [dict get $point x] $vdd $rload]
  set i2 [umami::cell::load_current $corner $l $w [dict get $point y] $vdd $rload]
  return [expr {$rest + $i1 + $i2}]
}

# Mirror M11, M12: the fewest even fingers that hold the M12 margin at the top of the range
proc umami::size::size_mirror {sizes design corners range} {
  set most [dict get $design fingers_most]
  for {set fingers 2} {$fingers <= $most} {incr fingers 2} {
    set trial [with_fingers $sizes M11 $fingers $design]
    if {[holds $trial $design $corners [lindex $range 1] m12 [dict get $design m12_margin_v]]} {
      return $trial
    }
  }
  return [with_fingers $sizes M11 $most $design]
}

# Lines of the check: figure, the side that fails, the line itself, the guard band's key
proc umami::size::lines {design} {
  return [list \
    m9 {min 0 m9_margin_v "M9, M10 Vds - Vdsat (V)"} \
    m6 {min 0 m6_margin_v "M6, M7 Vds - Vdsat (V)"} \
    m3 {min 0 m3_margin_v "M3, M4 Vsd - Vsdsat (V)"} \
    m12 {min 0 m12_margin_v "M12 Vsd - Vsdsat (V)"} \
    m1_overdrive {min 0 m1_overdrive_v "M1, M2 Vgs - Vth at the bottom (V)"} \
    m1_margin {min 0 m1_margin_v "M1, M2 Vds - Vov at the top (V)"} \
    steering {min 1 steering_least "steering margin sqrt(2) Vov3 / Vin"} \
    supply_ua {max supply_limit_ua supply_guard_ua "supply at rest (uA)"} \
    ratio {min ratio_limit ratio_guard "tuning ratio"} \
    pole_mhz {min pole_limit_mhz pole_least_mhz "bare pole (MHz)"}]
}

# Check every line at every corner from the tables
proc umami::size::check {design corners sizes range} {
  set points [solve_range $corners $sizes $design $range]
  set peak [dict get $design vin_peak_v]
  set rows [dict create]
  foreach corner $corners {
    set row [dict create]
    foreach figure {m9 m6 m3 m12 m1_margin} {
      dict set row $figure [worst $points $corner $figure]
    }
    dict set row m1_overdrive [worst $points $corner m1_overdrive bottom]
    dict set row steering [expr {min([dict get $points $corner bottom 0 steering_v], \
      [dict get $points $corner top 0 steering_v]) / $peak}]
    dict set row supply_ua [expr {1e6 * max([dict get $points $corner bottom 0 supply], \
      [dict get $points $corner top 0 supply])}]
    dict set row ratio [ratio $points $corner]
    dict set row pole_mhz [expr {1e-6 * min([dict get $points $corner bottom 0 pole_hz], \
      [dict get $points $corner top 0 pole_hz])}]
    dict set row k35_root [expr {[dict get $points $corner bottom 0 gm3] / [dict get $points $corner bottom 0 gm5]}]
    dict set rows $corner $row
  }
  return [judge $design $rows]
}

# Sort the rows of the check into broken lines and missed guard bands
proc umami::size::judge {design rows} {
  set stops {}
  set misses {}
  dict for {figure line} [lines $design] {
    lassign $line side limit guard label
    if {![string is double -strict $limit]} {
      set limit [dict get $design $limit]
    }
    set guard [dict get $design $guard]
    set values [dict map {corner row} $rows {dict get $row $figure}]
    if {$side eq "min"} {
      lassign [least $values] corner value
      if {$value < $limit} {
        lappend stops [list $figure $corner [format "%s is %.4g, under %g" $label $value $limit]]
      } elseif {$value < $guard} {
        lappend misses [format "%s: %.4g at %s, under the guard band %g" $label $value $corner $guard]
      }
    } else {
      lassign [greatest $values] corner value
      if {$value > $limit} {
        lappend stops [list $figure $corner [format "%s is %.4g, over %g" $label $value $limit]]
      } elseif {$value > $guard} {
        lappend misses [format "%s: %.4g at %s, over the guard band %g" $label $value $corner $guard]
      }
    }
  }
  return [dict create rows $rows stops $stops misses $misses]
}

# Lay out the sizes as CSV, one row a device
proc umami::size::sizes_text {design sizes range} {
  variable groups
  set text "# Generated by umami-gm size from [dict get $design name]; rebuild it with that command instead of editing it\n"
  append text [format "# vc_range_v: %.3f %.3f\n" {*}$range]
  append text "device,model,w_um,l_um,ng,finger_um,group\n"
  foreach group {M1 M3 M5 M9 M0 M11} {
    set lead [lindex [dict get $groups $group devices] 0]
    foreach device [dict get $groups $group devices] {
      set size [dict get $sizes $group]
      append text [format "%s,%s,%g,%g,%d,%g,%s\n" $device [dict get $groups $group model] \
        [dict get $size w] [dict get $size l] [dict get $size ng] \
        [expr {[dict get $size w] / [dict get $size ng]}] [join [dict get $groups $group devices] /]]
    }
  }
  return $text
}

# Lay out the report of the check as Markdown
proc umami::size::report_text {design sizes range log result} {
  set text "<!-- Generated by umami-gm size from [dict get $design name]; rebuild it with that command instead of editing it -->\n"
  append text "# Sizing report\n\n"
  append text [format "VC range %.2f V to %.2f V, VCM %g V, I0 %g uA, peak input %g V, loads %g ohm.\n\n" \
    {*}$range [dict get $design vcm_v] [dict get $design i0_ua] [dict get $design vin_peak_v] [dict get $design rload_ohm]]
  append text "## Choices\n\n"
  foreach line $log {
    append text "- $line\n"
  }
  append text "\n## Check at every corner\n\n"
  append text "Figures come from the device tables. Margins are the least over both ends of the VC range, at rest and at full input either way.\n\n"
  set figures {m9 m6 m3 m12 m1_overdrive m1_margin steering supply_ua ratio pole_mhz k35_root}
  set lines [lines $design]
  set header "| Corner |"
  set rule "|---|"
  foreach figure $figures {
    if {[dict exists $lines $figure]} {
      append header " [lindex [dict get $lines $figure] 3] |"
    } else {
      append header " sqrt(k3/k5) |"
    }
    append rule "---|"
  }
  append text "$header\n$rule\n"
  dict for {corner row} [dict get $result rows] {
    append text "| $corner |"
    foreach figure $figures {
      set value [dict get $row $figure]
      switch -- $figure {
        supply_ua - pole_mhz {
          append text [format " %.1f |" $value]
        }
        default {
          append text [format " %.3f |" $value]
        }
      }
    }
    append text "\n"
  }
  if {[llength [dict get $result stops]]} {
    append text "\n## Broken budgets\n\n"
    foreach stop [dict get $result stops] {
      lassign $stop figure corner reason
      append text "- broken at $corner: $reason\n"
    }
  }
  append text "\n## Guard bands\n\n"
  if {[llength [dict get $result misses]]} {
    foreach miss [dict get $result misses] {
      append text "- missed: $miss\n"
    }
  } elseif {![llength [dict get $result stops]]} {
    append text "Every guard band of [dict get $design name] is met at every corner.\n"
  } else {
    append text "No other guard band is missed.\n"
  }
  return $text
}

# Read the design, size the cell, check it and write the outputs
proc umami::size::run {options} {
  variable root
  variable groups
  set options [dict merge [dict create \
    tables [file join $root tests cases tables] \
    fit [file join $root tests cases squarelaw.csv] \
    limits [file join $root signoff transconductor.limits.toml] \
    out [file join $root build design] \
    schematics [file join $root xschem] \
    install 0] $options]
  set path [dict get $options design]
  set design [umami::design::read $path]
  dict set design name [file join [file tail [file dirname $path]] [file tail $path]]

  # Limits of the specification and the design's guard bands over them
  set limits [dict get $options limits]
  set corners [umami::limits::corners $limits]
  dict for {corner values} $corners {
    if {abs([dict get $values vdd] - [dict get $design vdd_v]) > 1e-9} {
      umami::limits::refuse $path [dict get $design lines vdd_v] \
        "vdd_v [dict get $design vdd_v] V differs from [dict get $values vdd] V of corner $corner in $limits"
    }
  }
  set rows [umami::limits::rows $limits]
  dict set design ratio_limit [umami::limits::bound $rows gm_tuning_ratio min $limits]
  dict set design supply_limit_ua [umami::limits::bound $rows supply_current max $limits]
  dict set design pole_limit_mhz [umami::limits::bound $rows bandwidth min $limits]
  dict set design ratio_guard [expr {[dict get $design ratio_limit] * (1 + [dict get $design ratio_margin_pct] / 100.0)}]
  dict set design supply_guard_ua [expr {[dict get $design supply_limit_ua] * (1 - [dict get $design supply_margin_pct] / 100.0)}]

  # Tables and fit
  set names [dict keys $corners]
  set tables [umami::fit::read_tables [dict get $options tables]]
  umami::cell::load $tables
  set fits [read_fit [dict get $options fit] $names]
  foreach group {m3 m5 m9 m11} {
    set l [dict get $design ${group}_length_um]
    if {[expr {double($l)}] ni [umami::cell::lengths [dict get $groups [string toupper $group] model] [lindex $names 0]]} {
      umami::limits::refuse $path [dict get $design lines ${group}_length_um] "${group}_length_um $l um is not a length of the tables"
    }
  }
  puts "size: read [dict size $tables] devices at [llength $names] corners"

  # Size and check
  set chosen [choose $design $names $fits]
  set sizes [dict get $chosen sizes]
  set range [dict get $chosen range]
  foreach line [dict get $chosen log] {
    puts "size: $line"
  }
  set result [check $design $names $sizes $range]
  set report [report_text $design $sizes $range [dict get $chosen log] $result]
  puts -nonewline $report
  if {[llength [dict get $result stops]]} {
    lassign [lindex [dict get $result stops] 0] figure corner reason
    broken $figure $corner "$reason; nothing was written"
  }

  # Write the outputs, the schematics last
  set out [dict get $options out]
  set schematics [dict get $options schematics]
  umami::table::write [file join $out transconductor.sizes.csv] [sizes_text $design $sizes $range]
  umami::table::write [file join $out transconductor.report.md] $report
  package require umami::schematic
  set edits {}
  foreach group {M1 M3 M5 M9 M0 M11} {
    set size [dict get $sizes $group]
    foreach device [dict get $groups $group devices] {
      lappend edits [list $device w [format %gu [dict get $size w]]] \
        [list $device l [format %gu [dict get $size l]]] \
        [list $device ng [dict get $size ng]]
    }
  }
  umami::schematic::write [file join $schematics transconductor.sch] [file join $out transconductor.sch] $edits
  set block [conditions_text $design $range]
  set benches {tune_tb op_tb supply_tb psrr_tb thd_tb}
  foreach bench $benches {
    umami::schematic::write [file join $schematics $bench.sch] [file join $out $bench.sch] \
      [list [list CONDITIONS value $block]]
  }
  puts "size: wrote [file join $out transconductor.sch], [join [lmap bench $benches {string cat $bench .sch}] {, }], transconductor.sizes.csv and transconductor.report.md"

  # Copy over the sources only when asked
  if {[dict get $options install]} {
    foreach name [concat transconductor.sch [lmap bench $benches {string cat $bench .sch}]] {
      file copy -force [file join $out $name] [file join $schematics $name]
    }
    foreach name {transconductor.sizes.csv transconductor.report.md} {
      file copy -force [file join $out $name] [file join [file dirname $path] $name]
    }
    puts "size: installed the schematics in $schematics and the sizes and report in [file dirname $path]"
  }
  return $result
}

# Parameter block of the benches
proc umami::size::conditions_text {design range} {
  return [format "* Operating conditions, written by umami-gm size from %s\n.param vcm=%g ibias=%gu vc_bottom=%g vc_top=%g vin_peak=%g rload=%g cload=%gf\n.csparam vc_bottom={vc_bottom}\n.csparam vc_top={vc_top}\n.csparam vin_peak={vin_peak}" \
    [dict get $design name] [dict get $design vcm_v] [dict get $design i0_ua] {*}$range \
    [dict get $design vin_peak_v] [dict get $design rload_ohm] [dict get $design cload_ff]]
}
