# Square-law fit of the device tables

package require umami::limits
package require umami::table
package provide umami::fit 0.1

namespace eval umami::fit {
  namespace export run squarelaw gm_ratio read_tables

  variable root [file normalize [file join [file dirname [info script]] .. ..]]

  # Overdrive windows: pairs and mirrors, then M1 and M2 over the VC range
  variable windows {{0.1 0.5} {0.5 1.4}}
}

interp alias {} umami::fit::refuse {} umami::refuse

# Least-squares line through the points
proc umami::fit::line {xs ys} {
  set count [llength $xs]
  set sx 0.0
  set sy 0.0
  foreach x $xs y $ys {
    set sx [expr {$sx + $x}]
    set sy [expr {$sy + $y}]
  }
  set mx [expr {$sx / $count}]
  set my [expr {$sy / $count}]
  set sxx 0.0
  set sxy 0.0
  foreach x $xs y $ys {
    set sxx [expr {$sxx + ($x - $mx) ** 2}]
    set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
  }
  set slope [expr {$sxy / $sxx}]
  return [list $slope [expr {$my - $slope * $mx}]]
}

# Fit k' and Vth over one overdrive window, the window following the fitted Vth
proc umami::fit::squarelaw {table l_um vsb_v vov_min vov_max} {
  lassign [umami::table::curve $table $l_um $vsb_v id_per_um] vgs currents
  lassign [umami::table::curve $table $l_um $vsb_v vth_v] vgs thresholds
  set where "[dict get $table path]: L = $l_um um, Vsb = $vsb_v V, window $vov_min to $vov_max V"

  # Start from the model's threshold where the window opens
  set vth [lindex $thresholds end]
  foreach gate $vgs threshold $thresholds {
    if {$gate - $threshold >= $vov_min} {
      set vth $threshold
      break
    }
  }
  set chosen {}
  for {set pass 0} {$pass < 20} {incr pass} {
    set indices {}
    set index 0
    foreach gate $vgs {
      set overdrive [expr {$gate - $vth}]
      if {$overdrive >= $vov_min - 1e-9 && $overdrive <= $vov_max + 1e-9} {
        lappend indices $index
      }
      incr index
    }
    if {[llength $indices] < 3} {
      refuse $where "[llength $indices] points in the window"
    }
    if {$indices eq $chosen} {
      break
    }
    set chosen $indices
    set xs [lmap index $chosen {lindex $vgs $index}]
    set ys [lmap index $chosen {expr {sqrt([lindex $currents $index])}}]
    lassign [line $xs $ys] slope intercept
    if {$slope <= 0} {
      refuse $where "sqrt(Id) does not rise with Vgs"
    }
    set vth [expr {-$intercept / $slope}]
  }
  if {$indices ne $chosen} {
    refuse $where "the window did not settle in 20 passes"
  }

  # Id/W = (k'/2)(1/L)(Vgs - Vth)^2 with W and L in um
  set kprime [expr {2.0 * $l_um * $slope ** 2}]
  set error 0.0
  foreach index $chosen {
    set model [expr {$kprime / (2.0 * $l_um) * ([lindex $vgs $index] - $vth) ** 2}]
    set current [lindex $currents $index]
    set error [expr {max($error, abs($model - $current) / $current)}]
  }
  return [dict create kprime $kprime vth $vth error $error points [llength $chosen]]
}

# gm at VGS_TO over gm at VGS_FROM, read from the gm columns
proc umami::fit::gm_ratio {table l_um vsb_v vgs_from vgs_to} {
  lassign [umami::table::curve $table $l_um $vsb_v id_per_um] vgs currents
  lassign [umami::table::curve $table $l_um $vsb_v gm_id] vgs ratios
  set gm [lmap current $currents ratio $ratios {expr {$current * $ratio}}]
  set values {}
  foreach gate [list $vgs_from $vgs_to] {
    if {![umami::table::number $gate]} {
      refuse [dict get $table path] "Vgs '$gate' is not a number"
    }
    if {$gate < [lindex $vgs 0] || $gate > [lindex $vgs end]} {
      refuse [dict get $table path] "Vgs '$gate' is outside [lindex $vgs 0] to [lindex $vgs end] V"
    }

    # Interpolate between the two nearest rows
    set index 0
    while {$index < [llength $vgs] - 2 && [lindex $vgs [expr {$index + 1}]] < $gate} {
      incr index
    }
    set low [lindex $vgs $index]
    set high [lindex $vgs [expr {$index + 1}]]
    set share [expr {($gate - $low) / ($high - $low)}]
    lappend values [expr {[lindex $gm $index] * (1 - $share) + [lindex $gm [expr {$index + 1}]] * $share}]
  }
  lassign $values from to
  if {$from <= 0} {
    refuse [dict get $table path] "gm is $from at Vgs = $vgs_from V"
  }
  return [expr {$to / $from}]
}

# Read the table of every device and corner of the specification
proc umami::fit::read_tables {folder} {
  variable root
  set limits [file join $root signoff transconductor.limits.toml]
  set corners [dict keys [umami::limits::corners $limits]]
  set tables [dict create]
  foreach device $umami::table::devices {
    foreach corner $corners {
      set path [file join $folder ${device}_$corner.csv]
      set table [umami::table::read $path $corners]
      set header [dict get $table header]
      if {[dict get $table kind] ne "device"} {
        refuse $path "a [dict get $table kind] table, not a device table"
      }
      if {[dict get $header device] ne $device || [dict get $header corner] ne $corner} {
        refuse $path "the header names [dict get $header device] at [dict get $header corner]"
      }
      dict set tables $device $corner $table
    }
  }
  return $tables
}

# Fit every device, corner, length and Vsb, and write the square-law table
proc umami::fit::run {options} {
  variable root
  variable windows
  set options [dict merge [dict create tables [file join $root build tables] out {} command {umami-gm fit}] $options]
  set folder [dict get $options tables]
  set out [dict get $options out]
  if {$out eq {}} {
    set out [file join $folder squarelaw.csv]
  }
  set tables [read_tables $folder]

  # One fit per length, Vsb and window
  set rows {}
  set total [expr {[dict size $tables] * [dict size [lindex [dict values $tables] 0]]}]
  set done 0
  dict for {device corners} $tables {
    dict for {corner table} $corners {
      set bias {}
      foreach row [dict get $table rows] {
        set point [lrange $row 0 1]
        if {$point ni $bias} {
          lappend bias $point
        }
      }
      foreach point $bias {
        lassign $point l_um vsb_v
        foreach window $windows {
          lassign $window vov_min vov_max
          set fit [squarelaw $table $l_um $vsb_v $vov_min $vov_max]
          lappend rows [list $device $corner $l_um $vsb_v $vov_min $vov_max \
            [format %.5g [dict get $fit kprime]] [format %.5g [dict get $fit vth]] \
            [format %.5g [dict get $fit error]] [dict get $fit points]]
        }
      }
      incr done
      puts "fit: $done/$total $device $corner"
      flush stdout
    }
  }

  set header [dict create \
    devices [join [dict keys $tables] " "] \
    corners [join [dict keys [lindex [dict values $tables] 0]] " "] \
    windows [join [lmap window $windows {join $window " to "}] ", "] \
    command [dict get $options command]]
  umami::table::write $out [umami::table::format squarelaw $header $rows]
  puts "fit: wrote [llength $rows] fits to $out"
  return $out
}
