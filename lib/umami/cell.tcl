# Operating point of the cell from the device tables

package require umami::limits
package require umami::table
package provide umami::cell 0.1

namespace eval umami::cell {
  namespace export load look current gate solve output

  # Curves by device, corner, length and Vsb, and the Vds of the tables
  variable curves
  array set curves {}
  variable vds_table {}
  variable vsb_points {}
  variable temperatures {}
  variable step 0.05
  variable columns {id_per_um gm_id gds_id vth_v cgs_per_um cgd_per_um csb_per_um cdb_per_um}
}

interp alias {} umami::cell::refuse {} umami::refuse

# Index the tables of every device and corner for fast lookup
proc umami::cell::load {tables} {
  variable curves
  variable temperatures
  variable vds_table
  variable vsb_points
  variable step
  variable columns
  array unset curves
  set vds_table {}
  set vsb_points {}
  dict for {device corners} $tables {
    dict for {corner table} $corners {
      set path [dict get $table path]
      dict set temperatures $corner [dict get $table header temperature_c]
      set vds [dict get $table header vds_v]
      if {$vds_table ne {} && abs($vds - $vds_table) > 1e-9} {
        refuse $path "Vds $vds V differs from $vds_table V of the other tables"
      }
      set vds_table $vds
      set positions [lmap column $columns {lsearch -exact [dict get $table columns] $column}]
      foreach row [dict get $table rows] {
        lassign $row l vsb vgs
        set key [list $device $corner [expr {double($l)}] [expr {double($vsb)}]]
        set expected [expr {[info exists curves($key)] ? [llength $curves($key)] : 0}]
        if {abs($vgs - $expected * $step) > 1e-6} {
          refuse $path "Vgs $vgs V is off the $step V grid from 0 at L = $l um, Vsb = $vsb V"
        }
        if {![info exists curves($key)]} {
          set curves($key) {}
        }
        lappend curves($key) $vgs
        foreach column $columns position $positions {
          lappend curves($key,$column) [lindex $row $position]
        }
        if {[expr {double($vsb)}] ni $vsb_points} {
          lappend vsb_points [expr {double($vsb)}]
        }
      }
    }
  }
  set vsb_points [lsort -real $vsb_points]
}

# Lengths of a device in the tables
proc umami::cell::lengths {device corner} {
  variable curves
  set found {}
  foreach key [array names curves [list $device $corner *]] {
    if {[string match *,* $key]} {
      continue
    }
    set l [lindex $key 2]
    if {$l ni $found} {
      lappend found $l
    }
  }
  return [lsort -real $found]
}

# Interpolate one column along Vgs on one curve
proc umami::cell::along {key vgs column} {
  variable curves
  variable step
  set values $curves($key,$column)
  set last [expr {[llength $values] - 1}]
  if {$vgs < 0 || $vgs > $last * $step + 1e-9} {
    refuse "tables" "Vgs $vgs V is outside the tables at [lrange $key 0 1], L = [lindex $key 2] um"
  }
  set index [expr {min(int($vgs / $step), $last - 1)}]
  set share [expr {$vgs / $step - $index}]
  set low [lindex $values $index]
  set high [lindex $values $index+1]

  # Interpolate the current in its square root, which is near linear in strong inversion
  if {$column eq "id_per_um" && $low > 0 && $high > 0} {
    return [expr {(sqrt($low) * (1 - $share) + sqrt($high) * $share) ** 2}]
  }
  return [expr {$low * (1 - $share) + $high * $share}]
}

# Find the two Vsb points of the tables around a Vsb, and the share of the upper one
proc umami::cell::bracket {device corner vsb} {
  variable vsb_points
  if {$vsb < [lindex $vsb_points 0] - 1e-9 || $vsb > [lindex $vsb_points end] + 1e-9} {
    refuse "tables" "Vsb $vsb V of $device at $corner is outside [lindex $vsb_points 0] to [lindex $vsb_points end] V"
  }
  set index 0
  while {$index < [llength $vsb_points] - 2 && [lindex $vsb_points $index+1] < $vsb} {
    incr index
  }
  set low [lindex $vsb_points $index]
  set high [lindex $vsb_points $index+1]
  return [list $low $high [expr {($vsb - $low) / ($high - $low)}]]
}

# Read a column at any Vgs and Vsb, between the Vsb points of the tables
proc umami::cell::look {device corner l vsb vgs column} {
  variable curves
  set l [expr {double($l)}]
  lassign [bracket $device $corner $vsb] low high share
  foreach point [list $low $high] {
    if {![info exists curves([list $device $corner $l $point])]} {
      refuse "tables" "no curve of $device at $corner, L = $l um, Vsb = $point V"
    }
  }
  set first [along [list $device $corner $l $low] $vgs $column]
  set second [along [list $device $corner $l $high] $vgs $column]
  return [expr {$first * (1 - $share) + $second * $share}]
}

# Current per um of width at a Vds of its own, corrected from the tables' Vds by gds/id
proc umami::cell::current {device corner l vsb vgs vds} {
  variable curves
  variable vds_table
  set l [expr {double($l)}]
  lassign [bracket $device $corner $vsb] low high across

  # Interpolate along Vgs on both curves
  set result 0.0
  foreach point [list $low $high] weight [list [expr {1 - $across}] $across] {
    set key [list $device $corner $l $point]
    if {![info exists curves($key)]} {
      refuse "tables" "no curve of $device at $corner, L = $l um, Vsb = $point V"
    }
    set id [along $key $vgs id_per_um]
    set slope [along $key $vgs gds_id]
    set result [expr {$result + $weight * $id * max(0.0, 1 + $slope * ($vds - $vds_table))}]
  }
  return $result
}

# Gate voltage that carries a current per um; a Vds of "gate" makes a diode
proc umami::cell::gate {device corner l vsb id vds} {
  set low 0.0
  set high 3.3
  set top [current $device $corner $l $vsb $high [expr {$vds eq "gate" ? $high : $vds}]]
  if {$id <= 0 || $id > $top} {
    refuse "tables" [format "%s at %s, L = %g um, Vsb = %.3f V cannot carry %.4g A/um" \
      $device $corner $l $vsb $id]
  }
  for {set pass 0} {$pass < 26} {incr pass} {
    set middle [expr {($low + $high) / 2}]
    set drain [expr {$vds eq "gate" ? $middle : $vds}]
    if {[current $device $corner $l $vsb $middle $drain] < $id} {
      set low $middle
    } else {
      set high $middle
    }
  }
  return [expr {($low + $high) / 2}]
}

# Saturation voltage, sqrt(Vov^2 + (4 kT/q)^2), which runs from 4 kT/q near
# threshold to the overdrive of the square law in strong inversion
proc umami::cell::vdsat {device corner l vsb vgs} {
  variable temperatures
  set thermal [expr {1.380649e-23 * ([dict get $temperatures $corner] + 273.15) / 1.602176634e-19}]
  set overdrive [expr {max(0.0, $vgs - [look $device $corner $l $vsb $vgs vth_v])}]
  return [expr {sqrt($overdrive ** 2 + (4 * $thermal) ** 2)}]
}

# Source voltage S of a device whose gate and drain are fixed and whose bulk is VSS
proc umami::cell::source {corner l w vg vd id} {
  set low 0.0
  set high [expr {min($vg, 1.2)}]
  if {[current sg13_hv_nmos $corner $l $low $vg [expr {$vd - $low}]] * $w < $id} {
    refuse "tables" [format "%s: the device on VC cannot carry %.4g A with its source at 0 V" $corner $id]
  }
  for {set pass 0} {$pass < 26} {incr pass} {
    set middle [expr {($low + $high) / 2}]
    if {[current sg13_hv_nmos $corner $l $middle [expr {$vg - $middle}] [expr {$vd - $middle}]] * $w > $id} {
      set low $middle
    } else {
      set high $middle
    }
  }
  return [expr {($low + $high) / 2}]
}

# Drain current of a square-law device into its load
proc umami::cell::load_current {corner l w vgs vdd rload} {
  set low 0.0
  set high [expr {$vdd / $rload}]
  for {set pass 0} {$pass < 26} {incr pass} {
    set middle [expr {($low + $high) / 2}]
    if {[current sg13_hv_nmos $corner $l 0 $vgs [expr {$vdd - $rload * $middle}]] * $w > $middle} {
      set low $middle
    } else {
      set high $middle
    }
  }
  return [expr {($low + $high) / 2}]
}

# Solve the cell at one corner, VC and differential input, from the tables
#
# SIZES holds w and l in um of M0, M1, M3, M5, M9 and M11 for their groups.
# CONDITIONS holds vdd, vcm, i0 (A), rload (ohm). The result holds the node
# voltages, the currents and the figures that the headroom lines need.
proc umami::cell::solve {corner sizes conditions vc vin} {
  set n sg13_hv_nmos
  set p sg13_hv_pmos
  foreach group {M0 M1 M3 M5 M9 M11} {
    set w$group [dict get $sizes $group w]
    set l$group [dict get $sizes $group l]
  }
  foreach key {vdd vcm i0 rload} {
    set $key [dict get $conditions $key]
  }
  set vinp [expr {$vcm + $vin / 2.0}]
  set vinn [expr {$vcm - $vin / 2.0}]

  # Bias diode
  set v0 [gate $n $corner $lM0 0 [expr {$i0 / $wM0}] gate]

  # Start from the ideal currents
  set tail [expr {$i0 * $wM9 / $wM0}]
  set i12 $tail
  set s1 0.3
  set s2 0.3
  set x $vc
  set y $vc
  set d [expr {$vdd - 1.0}]
  set t [expr {$vcm + 1.0}]
  for {set pass 0} {$pass < 60} {incr pass} {
    set tail1 [expr {$wM9 * [current $n $corner $lM9 0 $v0 $s1]}]
    set tail2 [expr {$wM9 * [current $n $corner $lM9 0 $v0 $s2]}]

    # Common source of the input pair
    set low [expr {max($vinp, $vinn)}]
    set high $vdd
    for {set step 0} {$step < 26} {incr step} {
      set t [expr {($low + $high) / 2}]
      set vsb3 [expr {$vdd - $t}]
      set i3 [expr {$wM3 * [current $p $corner $lM3 $vsb3 [expr {$t - $vinp}] [expr {$t - $x}]]}]
      set i4 [expr {$wM3 * [current $p $corner $lM3 $vsb3 [expr {$t - $vinn}] [expr {$t - $y}]]}]
      if {$i3 + $i4 > $i12} {
        set high $t
      } else {
        set low $t
      }
    }

    # Lower pairs and nodes X and Y
    set i6 [expr {$tail1 - $i3}]
    set i7 [expr {$tail2 - $i4}]
    if {$i6 <= 0 || $i7 <= 0} {
      refuse "tables" [format "%s: the input pair takes the whole tail at VC = %.3f V, input %.3f V" $corner $vc $vin]
    }
    set s1 [source $corner $lM5 $wM5 $vc $d $i6]
    set s2 [source $corner $lM5 $wM5 $vc $d $i7]
    set x [expr {$s1 + [gate $n $corner $lM5 $s1 [expr {$i3 / $wM5}] gate]}]
    set y [expr {$s2 + [gate $n $corner $lM5 $s2 [expr {$i4 / $wM5}] gate]}]

    # Mirror of the input-pair tail, averaged because the loop gain is -1
    set i11 [expr {$i6 + $i7}]
    set vsg11 [gate $p $corner $lM11 0 [expr {$i11 / $wM11}] gate]
    set d [expr {$vdd - $vsg11}]
    set next [expr {$wM11 * [current $p $corner $lM11 0 $vsg11 [expr {$vdd - $t}]]}]
    set change [expr {abs($next - $i12) / $i12}]
    set i12 [expr {($i12 + $next) / 2}]
    if {$pass > 2 && $change < 1e-6} {
      break
    }
  }
  if {$change >= 1e-6} {
    refuse "tables" [format "%s: the operating point did not settle in %d passes at VC = %.3f V" $corner $pass $vc]
  }

  # Small-signal values of the lower cell
  set vgs3 [expr {$t - $vinp}]
  set vgs5 [expr {$x - $s1}]
  set vgs6 [expr {$vc - $s1}]
  set vsb3 [expr {$vdd - $t}]
  set gm3 [expr {[look $p $corner $lM3 $vsb3 $vgs3 gm_id] * $i3}]
  set gm5 [expr {[look $n $corner $lM5 $s1 $vgs5 gm_id] * $i3}]
  set gm6 [expr {[look $n $corner $lM5 $s1 $vgs6 gm_id] * $i6}]

  # Capacitance of node X in the terms of the pole of the cell, without M1
  set cgs5 [expr {$wM5 * [look $n $corner $lM5 $s1 $vgs5 cgs_per_um]}]
  set csb5 [expr {$wM5 * [look $n $corner $lM5 $s1 $vgs5 csb_per_um]}]
  set cdb5 [expr {$wM5 * [look $n $corner $lM5 $s1 $vgs5 cdb_per_um]}]
  set cdb9 [expr {$wM9 * [look $n $corner $lM9 0 $v0 cdb_per_um]}]
  set cdb3 [expr {$wM3 * [look $p $corner $lM3 $vsb3 $vgs3 cdb_per_um]}]
  set lower [expr {$cgs5 + 0.5 * (2 * $csb5 + $cdb9) + 2 * ($cdb3 + $cdb5)}]

  # Headroom figures of the lower cell
  set vsg4 [expr {$t - $vinn}]
  set m9 [expr {min($s1, $s2) - [vdsat $n $corner $lM9 0 $v0]}]
  set m6 [expr {min($d - $s1 - [vdsat $n $corner $lM5 $s1 $vgs6], \
    $d - $s2 - [vdsat $n $corner $lM5 $s2 [expr {$vc - $s2}]])}]
  set m3 [expr {min($t - $x - [vdsat $p $corner $lM3 $vsb3 $vgs3], \
    $t - $y - [vdsat $p $corner $lM3 $vsb3 $vsg4])}]
  set m12 [expr {$vdd - $t - [vdsat $p $corner $lM11 0 $vsg11]}]
  set vth3 [look $p $corner $lM3 $vsb3 $vgs3 vth_v]
  set steering [expr {sqrt(2) * ($vgs3 - $vth3)}]

  set point [dict create corner $corner vc $vc vin $vin v0 $v0 t $t x $x y $y s1 $s1 s2 $s2 d $d \
    i3 $i3 i4 $i4 i6 $i6 i7 $i7 i11 $i11 i12 $i12 \
    vgs3 $vgs3 vsg11 $vsg11 vov3 [expr {$vgs3 - $vth3}] gm3 $gm3 gm5 $gm5 gm6 $gm6 \
    lower_f $lower m9 $m9 m6 $m6 m3 $m3 m12 $m12 steering_v $steering]
  return [output $point $sizes $conditions]
}

# Add M1 and M2 to a solved lower cell: their currents, Gm, supply, pole and margins
proc umami::cell::output {point sizes conditions} {
  set n sg13_hv_nmos
  set corner [dict get $point corner]
  set w [dict get $sizes M1 w]
  set l [dict get $sizes M1 l]
  foreach key {vdd i0 rload} {
    set $key [dict get $conditions $key]
  }
  foreach key {x y gm3 gm5 gm6 i11 i12 lower_f} {
    set $key [dict get $point $key]
  }

  # Square-law pair into the loads
  set i1 [load_current $corner $l $w $x $vdd $rload]
  set i2 [load_current $corner $l $w $y $vdd $rload]
  set gm1 [expr {[look $n $corner $l 0 $x gm_id] * $i1}]
  set gds1 [expr {[look $n $corner $l 0 $x gds_id] * $i1}]
  set gm [expr {$gm1 * $gm3 * (1 / $gm5 + 1 / $gm6) / (1 + $gds1 * $rload)}]

  # Pole of node X
  set cgs1 [expr {$w * [look $n $corner $l 0 $x cgs_per_um]}]
  set node [expr {$lower_f + 2 * $cgs1}]
  set pole [expr {$gm5 / $node / (2 * acos(-1))}]

  # Margins of M1 and M2
  set vth1 [look $n $corner $l 0 $x vth_v]
  set vth2 [look $n $corner $l 0 $y vth_v]
  set m1_overdrive [expr {min($x - $vth1, $y - $vth2)}]
  set m1_margin [expr {min($vdd - $rload * $i1 - ($x - $vth1), $vdd - $rload * $i2 - ($y - $vth2))}]
  set supply [expr {$i0 + $i11 + $i12 + $i1 + $i2}]

  return [dict merge $point [dict create i1 $i1 i2 $i2 gm1 $gm1 gds1 $gds1 gm $gm \
    node_f $node pole_hz $pole m1_overdrive $m1_overdrive m1_margin $m1_margin supply $supply]]
}
