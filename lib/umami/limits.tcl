# Corners of the specification

package provide umami::limits 0.1

namespace eval umami::limits {
  namespace export corners kit select rows bound
}

# Stop on a refused input, naming where it is
proc umami::refuse {where reason} {
  return -code error -errorcode {UMAMI INPUT} "$where: $reason"
}

# Refuse at a line of a file, or at the file alone for line 0
proc umami::limits::refuse {path line reason} {
  if {$line == 0} {
    umami::refuse $path $reason
  }
  umami::refuse $path:$line $reason
}

proc umami::limits::lines {path} {
  if {![file isfile $path]} {
    refuse $path 0 "no such file"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return [split $text \n]
}

# Read the kit that the specification names
proc umami::limits::kit {path} {
  set number 0
  foreach line [lines $path] {
    incr number
    if {[regexp {^kit\s*=\s*"([^"]+)"\s*$} $line -> kit]} {
      return $kit
    }
  }
  refuse $path $number "no kit line"
}

# Read the blocks of one table kind as a list of dicts of key to value, with the
# block's line as line and the line of each key under lines
proc umami::limits::blocks {path table} {
  set blocks {}
  set block {}
  set number 0
  foreach line [concat [lines $path] {{[end]}}] {
    incr number

    # Close the block at the next table
    if {[string match {\[*} $line] && $block ne {}} {
      lappend blocks $block
      set block {}
    }
    if {[string trim $line] eq "\[\[$table\]\]"} {
      set block [dict create line $number lines {}]
      continue
    }
    if {$block ne {} && [regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
      if {[dict exists $block lines $key]} {
        refuse $path $number "$key is set twice in the $table block of line [dict get $block line]"
      }
      dict set block $key $value
      dict set block lines $key $number
    }
  }
  return $blocks
}

# Read the corners as a dict of name to process, vdd, temp and line
proc umami::limits::corners {path} {
  set corners [dict create]
  foreach corner [blocks $path corner] {

    # Check each value of the block
    dict for {key number} [dict get $corner lines] {
      set value [dict get $corner $key]
      switch -- $key {
        name {
          if {![regexp {^[a-z0-9_]+$} $value]} {
            refuse $path $number "corner name '$value' is not a plain name"
          }
        }
        process {
          if {![regexp {^[a-z]+$} $value]} {
            refuse $path $number "process is '$value'"
          }
        }
        vdd - temp {
          if {![string is double -strict $value]} {
            refuse $path $number "$key is '$value', not a number"
          }
        }
      }
    }
    foreach key {name process vdd temp} {
      if {![dict exists $corner $key]} {
        refuse $path [dict get $corner line] "corner block without a readable $key"
      }
    }
    set name [dict get $corner name]
    if {[dict exists $corners $name]} {
      refuse $path [dict get $corner line] "corner $name named twice"
    }
    dict set corners $name [dict filter $corner key name process vdd temp line]
  }
  if {[dict size $corners] == 0} {
    refuse $path [llength [lines $path]] "no corners"
  }
  return $corners
}

# Keep the corners named, all of them when none is, in the order of the limits
proc umami::limits::select {corners wanted} {
  foreach name $wanted {
    if {![dict exists $corners $name]} {
      umami::refuse "command line" "unknown corner $name; the limits name [join [dict keys $corners] {, }]"
    }
  }
  if {![llength $wanted]} {
    return $corners
  }
  return [dict filter $corners script {name corner} {expr {$name in $wanted}}]
}

# Read the bounds of the spec rows as a dict of name to figure, min, max and line
proc umami::limits::rows {path} {
  set rows [dict create]
  foreach row [blocks $path spec] {
    if {![dict exists $row name]} {
      refuse $path [dict get $row line] "spec block without a name"
    }
    foreach side {min max} {
      if {[dict exists $row $side] && ![string is double -strict [dict get $row $side]]} {
        refuse $path [dict get $row lines $side] "$side is '[dict get $row $side]', not a number"
      }
    }
    dict set rows [dict get $row name] [dict remove $row lines]
  }
  return $rows
}

# Read one bound of a spec row
proc umami::limits::bound {rows name side path} {
  if {![dict exists $rows $name $side]} {
    refuse $path 0 "no $side of spec row $name"
  }
  return [dict get $rows $name $side]
}
