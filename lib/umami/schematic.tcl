# Schematic writer

package provide umami::schematic 0.1
package require umami::limits

namespace eval umami::schematic {
  namespace export write instances properties
  variable root [file normalize [file join [file dirname [info script]] .. ..]]
  variable rcfile [file join $root xschem xschemrc]
  variable command xschem
}

# Split the text of a schematic into records of fields
proc umami::schematic::records {text} {
  set records {}
  set fields {}
  set length [string length $text]
  set i 0
  while {$i < $length} {
    set char [string index $text $i]

    # End the record at a newline outside braces
    if {$char eq "\n"} {
      if {[llength $fields]} {
        lappend records $fields
        set fields {}
      }
      incr i
      continue
    }
    if {[string is space $char]} {
      incr i
      continue
    }

    # Read a braced field, where a backslash takes the next character as it is
    if {$char eq "\{"} {
      set field {}
      incr i
      while 1 {
        if {$i >= $length} {
          error "a brace is not closed by the end of the file"
        }
        set char [string index $text $i]
        if {$char eq "\\"} {
          incr i
          append field [string index $text $i]
        } elseif {$char eq "\}"} {
          break
        } else {
          append field $char
        }
        incr i
      }
      incr i
      lappend fields $field
      continue
    }

    # Read a bare word
    regexp -start $i {\S+} $text word
    lappend fields $word
    incr i [string length $word]
  }
  if {[llength $fields]} {
    lappend records $fields
  }
  return $records
}

# Read a property string as xschem does, into a dict of name to value
proc umami::schematic::properties {text} {
  set result [dict create]
  set length [string length $text]
  set i 0
  while 1 {
    while {$i < $length && [string is space [string index $text $i]]} {
      incr i
    }
    if {$i >= $length} {
      break
    }
    regexp -start $i {[^=\s]*} $text name
    incr i [string length $name]
    if {[string index $text $i] ne "="} {
      dict set result $name {}
      continue
    }
    incr i

    # Read a quoted or a bare value, where a backslash takes the next character
    set quoted [expr {[string index $text $i] eq "\""}]
    if {$quoted} {
      incr i
    }
    set value {}
    while {$i < $length} {
      set char [string index $text $i]
      if {$char eq "\\"} {
        incr i
        append value [string index $text $i]
      } elseif {$quoted && $char eq "\""} {
        incr i
        break
      } elseif {!$quoted && [string is space $char]} {
        break
      } else {
        append value $char
      }
      incr i
    }
    dict set result $name $value
  }
  return $result
}

# Read the instances of a schematic as a dict of name to symbol and properties
proc umami::schematic::instances {path} {
  if {![file isfile $path]} {
    umami::refuse $path "no such schematic"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  if {[catch {records $text} records]} {
    umami::refuse $path $records
  }
  set found [dict create]
  foreach fields $records {
    if {[lindex $fields 0] ne "C"} {
      continue
    }
    if {[llength $fields] != 7} {
      umami::refuse $path "an instance line of [llength $fields] fields: [string range $fields 0 80]"
    }
    set properties [properties [lindex $fields 6]]
    if {![dict exists $properties name]} {
      umami::refuse $path "an instance of [lindex $fields 1] has no name"
    }
    set name [dict get $properties name]
    if {[dict exists $found $name]} {
      umami::refuse $path "instance $name is named twice"
    }
    dict set found $name [dict create symbol [lindex $fields 1] properties $properties]
  }
  return $found
}

# Quote a value for xschem setprop, which reads a backslash and a double quote as escapes
proc umami::schematic::escape {value} {
  return [string map [list \\ \\\\ \" \\\"] $value]
}

# Copy a schematic, setting instance properties through xschem
proc umami::schematic::write {source target edits} {
  variable rcfile
  variable command
  set source [file normalize $source]
  set target [file normalize $target]

  # Check the edits against the source
  set present [instances $source]
  set asked [dict create]
  foreach edit $edits {
    if {[llength $edit] != 3} {
      umami::refuse $source "an edit is not instance, property and value: '$edit'"
    }
    lassign $edit instance property value
    if {![dict exists $present $instance]} {
      umami::refuse $source "no instance $instance"
    }
    if {$property eq "name" || ![regexp {^\w+$} $property]} {
      umami::refuse $source "$instance: property '$property' cannot be set"
    }
    if {![dict exists $present $instance properties $property]} {
      umami::refuse $source "$instance has no property $property"
    }
    if {[dict exists $asked $instance $property]} {
      umami::refuse $source "$instance $property is set twice"
    }
    dict set asked $instance $property $value
  }

  # Write the xschem script beside the target
  set folder [file dirname $target]
  file mkdir $folder
  if {[info exists ::env(HOME)]} {
    file mkdir [file join $::env(HOME) .xschem]
  }
  set stem [file join $folder .[file rootname [file tail $target]].[pid]]
  set script $stem.tcl
  set partial $stem.sch
  set lines [list [list xschem load $source]]
  dict for {instance values} $asked {
    dict for {property value} $values {
      lappend lines [list xschem setprop instance $instance $property [escape $value] fast]
    }
  }
  lappend lines [list xschem saveas $partial schematic]

  # Exit non-zero on an error, which xschem would otherwise only print
  set handle [open $script w]
  puts $handle [list set body [join $lines \n]]
  puts $handle {if {[catch $body message]} {
  puts stderr "xschem script: $message"
  exit 1
}
exit 0}
  close $handle

  # Run xschem without X and keep its output for a refusal
  file delete $partial
  set status [catch {exec {*}$command -q -x -r --rcfile $rcfile --script $script < /dev/null 2>@1} output]
  file delete $script

  # Check the run and the copy, and drop the copy on any refusal
  try {
    set reason [lsearch -inline -glob [split $output \n] "xschem script: *"]
    if {$reason eq {}} {
      set reason [string trim $output]
    }
    set output [expr {$reason eq {} ? {} : ": $reason"}]
    if {$status} {
      umami::refuse $target "xschem failed$output"
    }
    if {![file isfile $partial] || [file size $partial] == 0} {
      umami::refuse $target "xschem wrote nothing$output"
    }
    if {[catch {instances $partial} saved]} {
      umami::refuse $target "the saved copy cannot be read: $saved"
    }
    if {[lsort [dict keys $saved]] ne [lsort [dict keys $present]]} {
      umami::refuse $target "the saved copy holds other instances than $source"
    }
    dict for {instance values} $asked {
      dict for {property value} $values {
        set properties [dict get $saved $instance properties]
        if {![dict exists $properties $property] || [dict get $properties $property] ne $value} {
          umami::refuse $target "$instance $property was not saved as asked"
        }
      }
    }
  } on error {message options} {
    file delete $partial
    return -options $options $message
  }
  file rename -force $partial $target
  return $target
}
