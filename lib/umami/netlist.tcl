# Cell netlist reader

package provide umami::netlist 0.1

namespace eval umami::netlist {
  namespace export read_cell to_microns spice_value check_matched

  # Devices that must share w, l and ng
  variable matched_groups {{M1 M2} {M3 M4} {M5 M6 M7 M8} {M9 M10} {M11 M12}}
}

# Read a SPICE number such as 25u, 50f or 2.2meg
proc umami::netlist::spice_value {text} {
  set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
  set text [string tolower $text]
  if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number suffix]} {
    error "cannot read number '$text'"
  }
  set scale 1.0
  if {$suffix ne ""} {
    set scale [dict get $scales $suffix]
  }
  return [expr {$number * $scale}]
}

# Convert a SPICE length such as 24u or 500n to um
proc umami::netlist::to_microns {text} {
  if {[catch {spice_value $text} value]} {
    error "cannot read length '$text'"
  }
  return [expr {$value * 1e6}]
}

# Read the transistors of one subcircuit as a dict of dicts
proc umami::netlist::read_cell {path {cell transconductor}} {
  if {![file isfile $path]} {
    error "$path is missing; run make netlists first"
  }
  set handle [open $path r]
  set text [read $handle]
  close $handle

  # Join continuation lines
  set lines {}
  set number 0
  foreach line [split $text \n] {
    incr number
    if {[string match "+*" $line] && [llength $lines] > 0} {
      lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
    } else {
      lappend lines [list $number $line]
    }
  }

  set devices [dict create]
  set state before
  foreach entry $lines {
    lassign $entry number line
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$state eq "before"} {
      if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
        set state inside
      }
      continue
    }
    if {$first eq ".ends"} {
      set state after
      break
    }
    if {![string match {x*} $first]} {
      continue
    }

    # Split an instance line
    set where "$path:$number"
    set name [string range [lindex $words 0] 1 end]
    if {[llength $words] < 6} {
      error "$where: $name has [expr {[llength $words] - 1}] fields, not four nets and a model"
    }
    lassign [lrange $words 1 5] drain gate source bulk model
    set values [dict create m 1 ng 1]
    foreach word [lrange $words 6 end] {
      if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
        error "$where: $name: cannot read parameter '$word'"
      }
      dict set values [string tolower $key] $value
    }
    foreach key {w l} {
      if {![dict exists $values $key]} {
        error "$where: $name has no $key"
      }
    }
    if {[catch {
      set w [to_microns [dict get $values w]]
      set l [to_microns [dict get $values l]]
    } message]} {
      error "$where: $name: $message"
    }
    foreach key {ng m} {
      if {![string is integer -strict [dict get $values $key]] || [dict get $values $key] < 1} {
        error "$where: $name: $key is '[dict get $values $key]', not a whole number"
      }
    }
    if {[dict exists $devices $name]} {
      error "$where: $name appears twice"
    }
    dict set devices $name [dict create model $model line $number \
      drain $drain gate $gate source $source bulk $bulk \
      w $w l $l ng [dict get $values ng] m [dict get $values m]]
  }

  if {$state eq "before"} {
    error "$path: no .subckt $cell"
  }
  if {$state eq "inside"} {
    error "$path: .subckt $cell has no .ends"
  }
  return $devices
}

# Show a value as written, numbers without rounding noise
proc umami::netlist::shown {value} {
  if {[string is double -strict $value]} {
    return [format %g $value]
  }
  return $value
}

proc umami::netlist::same {first second} {
  if {$first eq $second} {
    return 1
  }
  return [expr {[string is double -strict $first] && [string is double -strict $second]
    && abs($first - $second) < 1e-6}]
}

# List every device of a matched group that differs from the rest of its group
proc umami::netlist::check_matched {devices {groups {}}} {
  variable matched_groups
  if {$groups eq {}} {
    set groups $matched_groups
  }
  set faults {}
  foreach group $groups {
    set present {}
    foreach name $group {
      if {[dict exists $devices $name]} {
        lappend present $name
      } else {
        lappend faults "$name of group [join $group /] is not in the netlist"
      }
    }

    foreach key {model w l ng m} {
      # Sort the devices by value
      set holders [dict create]
      foreach name $present {
        set value [dict get $devices $name $key]
        foreach seen [dict keys $holders] {
          if {[same $seen $value]} {
            set value $seen
            break
          }
        }
        dict lappend holders $value $name
      }
      if {[dict size $holders] < 2} {
        continue
      }

      # A value held by more than half the group is the reference. The first device
      # is not taken as the reference, so that an odd first device is the one named.
      set reference {}
      dict for {value names} $holders {
        if {2 * [llength $names] > [llength $present]} {
          set reference [list $value $names]
        }
      }
      if {$reference eq {}} {
        set listing [lmap name $present {string cat $name " " [shown [dict get $devices $name $key]]}]
        lappend faults "group [join $group /] differs in $key: [join $listing {, }]"
        continue
      }
      lassign $reference want others
      dict for {value names} $holders {
        if {$value eq $want} {
          continue
        }
        foreach name $names {
          lappend faults "$name differs from [join $others /] in $key ([shown $value] against [shown $want])"
        }
      }
    }
  }
  return $faults
}
