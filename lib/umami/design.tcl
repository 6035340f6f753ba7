# Design file reader

package require umami::limits
package provide umami::design 0.1

namespace eval umami::design {
  namespace export read

  # Keys of a design file, each with its count of values and its kind
  variable keys {
    vdd_v {1 positive}
    vcm_v {1 positive}
    vc_range_v {2 positive}
    i0_ua {1 positive}
    vin_peak_v {1 positive}
    rload_ohm {1 positive}
    cload_ff {1 positive}
    ratio_margin_pct {1 fraction}
    supply_margin_pct {1 fraction}
    pole_least_mhz {1 positive}
    steering_least {1 positive}
    m9_margin_v {1 positive}
    m6_margin_v {1 positive}
    m3_margin_v {1 positive}
    m12_margin_v {1 positive}
    m1_overdrive_v {1 positive}
    m1_margin_v {1 positive}
    steering_target {1 positive}
    k35_root {1 positive}
    vc_step_v {1 positive}
    vc_steps {1 count}
    m1_length_least_um {1 positive}
    fingers_most {1 count}
    m1_finger_um {1 positive}
    m3_finger_um {1 positive}
    m5_finger_um {1 positive}
    m9_finger_um {1 positive}
    m11_finger_um {1 positive}
    m3_length_um {1 positive}
    m5_length_um {1 positive}
    m9_length_um {1 positive}
    m11_length_um {1 positive}
  }
}

interp alias {} umami::design::refuse {} umami::limits::refuse

# Read a design file as a dict of key to value, a list for a key of several values
proc umami::design::read {path} {
  variable keys
  set lines [umami::limits::lines $path]
  set design [dict create]
  set where [dict create]
  set command {}
  set number 0
  set start 0
  foreach line $lines {
    incr number
    if {$command eq {}} {
      set start $number
      if {[regexp {^\s*(#.*)?$} $line]} {
        continue
      }
    }
    append command $line \n
    if {![info complete $command]} {
      continue
    }

    # Check one command: a known key, once, with its values
    if {[catch {set words [lrange $command 0 end]}]} {
      refuse $path $start "cannot read the line as words"
    }
    set command {}
    set key [lindex $words 0]
    set values [lrange $words 1 end]
    if {![dict exists $keys $key]} {
      refuse $path $start "unknown key '$key'"
    }
    if {[dict exists $design $key]} {
      refuse $path $start "$key is set twice, first on line [dict get $where $key]"
    }
    lassign [dict get $keys $key] count kind
    if {[llength $values] != $count} {
      refuse $path $start "$key takes $count value[expr {$count == 1 ? {} : {s}}], found [llength $values]"
    }
    foreach value $values {
      if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        refuse $path $start "$key value '$value' is not a number"
      }
      switch -- $kind {
        positive {
          if {$value <= 0} {
            refuse $path $start "$key value $value is not above 0"
          }
        }
        fraction {
          if {$value < 0 || $value >= 100} {
            refuse $path $start "$key value $value is not a percentage from 0 to under 100"
          }
        }
        count {
          if {![string is integer -strict $value] || $value < 1} {
            refuse $path $start "$key value $value is not a whole number above 0"
          }
        }
      }
    }
    if {$count == 1} {
      set values [lindex $values 0]
    }
    dict set design $key $values
    dict set where $key $start
  }
  if {$command ne {}} {
    refuse $path $start "unbalanced braces or quotes from here to the end"
  }

  # Check the keys together, a missing one at the last line
  if {[lindex $lines end] eq {}} {
    incr number -1
  }
  foreach key [dict keys $keys] {
    if {![dict exists $design $key]} {
      refuse $path $number "no $key line"
    }
  }
  lassign [dict get $design vc_range_v] bottom top
  if {$bottom >= $top} {
    refuse $path [dict get $where vc_range_v] "VC range $bottom to $top V does not rise"
  }
  if {$top >= [dict get $design vdd_v]} {
    refuse $path [dict get $where vc_range_v] "VC range top $top V is not below VDD"
  }
  if {[dict get $design vcm_v] >= [dict get $design vdd_v]} {
    refuse $path [dict get $where vcm_v] "VCM [dict get $design vcm_v] V is not below VDD"
  }
  dict set design lines $where
  dict set design path $path
  return $design
}
