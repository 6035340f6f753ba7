# Matched groups

# Each procedure gives the lower row of its group, left to right, as
# clusters of devices with a dummy at each end. The upper row is the mirror
# image of the lower about x = 0. A centred group gives one cluster, and a
# group placed beside it gives one cluster on each side, so its two devices
# still mirror onto each other.

# Tail sinks: M9 M0 M10 over M10 M0 M9
proc group_tail {} {
  return {centre {dummy M9 M0 M10 dummy}}
}

# Quad: M5 M6 M7 M8 over M8 M7 M6 M5, opened at the axis for the shielded
# VC run between the rows
proc group_quad {} {
  return {centre {dummy M5 M6 shield M7 M8 dummy}}
}

# Output pair beside the quad: M1 M2 over M2 M1
proc group_output {} {
  return {left {dummy M1} right {M2 dummy}}
}

# Input pair: M3 M4 over M4 M3
proc group_input {} {
  return {centre {dummy M3 M4 dummy}}
}

# Tail mirror beside the input pair: M11 M12 over M12 M11
proc group_mirror {} {
  return {left {dummy M11} right {M12 dummy}}
}

# List the slots of a band's lower row, left to right
proc band_slots {groups} {
  set left {}
  set centre {}
  set right {}
  foreach group $groups {
    set clusters [group_$group]
    foreach side {left centre right} {
      if {[dict exists $clusters $side]} {
        lappend $side [dict get $clusters $side]
      }
    }
  }
  if {[llength $centre] != 1} {
    error "band of groups '$groups' has [llength $centre] centred groups, not one"
  }
  set clusters [concat $left $centre [lreverse $right]]

  # Give each dummy the device beside it, and each slot the gap to its left
  set slots {}
  foreach cluster $clusters {
    set opened [lsearch -all -exact $cluster shield]
    set cluster [lsearch -all -inline -not -exact $cluster shield]
    set opened [lmap place $opened {expr {$place - [lsearch $opened $place]}}]
    set count [llength $cluster]
    for {set index 0} {$index < $count} {incr index} {
      set name [lindex $cluster $index]
      if {$index == 0} {
        set gap [expr {[llength $slots] ? "cluster" : ""}]
      } elseif {$index in $opened} {
        set gap shield
      } elseif {$name eq "dummy" || [lindex $cluster [expr {$index - 1}]] eq "dummy"} {
        set gap dummy
      } else {
        set gap device
      }
      if {$name eq "dummy"} {
        set beside [lindex $cluster [expr {$index == 0 ? 1 : $index - 1}]]
        if {$beside eq "" || $beside eq "dummy"} {
          error "a dummy in '$cluster' has no device beside it"
        }
        lappend slots [dict create kind dummy device $beside gap $gap]
      } else {
        lappend slots [dict create kind device device $name gap $gap]
      }
    }
  }
  return $slots
}
