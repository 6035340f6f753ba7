# Schematic writer tests

puts "schematic writer"

package require umami::schematic
package require umami::netlist

set cell_schematic [file join $root xschem transconductor.sch]

# Ask xschem itself for instance properties of a schematic
proc xschem_values {path pairs} {
  global root work
  set answer [file join $work xschem_values.txt]
  set script [file join $work xschem_values.tcl]
  file delete $answer
  set lines [list [list xschem load $path] {set values {}}]
  foreach {instance property} $pairs {
    lappend lines "lappend values \[xschem getprop instance [list $instance] [list $property]\]"
  }
  lappend lines "set handle \[open [list $answer] w\]" {puts -nonewline $handle $values} {close $handle} {exit 0}
  spit $script [join $lines \n]
  exec xschem -q -x -r --rcfile [file join $root xschem xschemrc] --script $script < /dev/null 2>@1
  check {[file isfile $answer]} "xschem did not answer for $path"
  return [slurp $answer]
}

# Run the writer with another program in place of xschem
proc with_command {command body} {
  set saved $umami::schematic::command
  set umami::schematic::command $command
  try {
    uplevel 1 $body
  } finally {
    set umami::schematic::command $saved
  }
}

# Expect a refusal whose message matches a pattern
proc refused {script pattern} {
  set status [catch {uplevel 1 $script} message options]
  check {$status == 1} "was not refused"
  set code [dict get $options -errorcode]
  check {$code eq {UMAMI INPUT}} "refused with error code '$code': $message"
  check {[string match $pattern $message]} "wrong reason: $message"
  puts "  refused: $message"
}

# Leave a target of known text and check that a refused write kept it
proc old_target {name} {
  global work
  set path [file join $work $name old.sch]
  spit $path "old text\n"
  return $path
}

proc target_kept {path} {
  check {[slurp $path] eq "old text\n"} "$path was replaced"
  set strays [glob -nocomplain -directory [file dirname $path] -types {f hidden} *]
  check {$strays eq {}} "temporary files were left: $strays"
}

test schematic_sizes {
  set copy [file join $work schematic_sizes transconductor.sch]
  umami::schematic::write $cell_schematic $copy {{M1 w 3.5u} {M1 l 1.5u} {M1 ng 4}}
  set saved [umami::schematic::instances $copy]
  foreach {property value} {w 3.5u l 1.5u ng 4} {
    set read [dict get $saved M1 properties $property]
    check {$read eq $value} "M1 $property reads '$read'"
  }
  check {[dict get $saved M2 properties w] eq "2u"} "M2 w moved to [dict get $saved M2 properties w]"
  check {[xschem_values $copy {M1 w M1 l M1 ng}] eq {3.5u 1.5u 4}} "xschem reads other sizes of M1"

  # Netlist the copy as make does
  set folder [file dirname $copy]
  exec xschem -n -s -q -x -r --rcfile [file join $root xschem xschemrc] --tcl {set undo_type memory} \
    --tcl {set top_is_subckt 1} -o $folder -N transconductor.spice $copy < /dev/null 2>@1
  set devices [umami::netlist::read_cell [file join $folder transconductor.spice]]
  set m1 [dict get $devices M1]
  check {[dict get $m1 w] == 3.5 && [dict get $m1 l] == 1.5 && [dict get $m1 ng] == 4} "the netlist gives M1 $m1"
  check {[dict get $devices M2 w] == 2} "the netlist gives M2 [dict get $devices M2]"
  puts "  M1 in the copy's netlist: $m1"
}

test schematic_missing_instance {
  set target [old_target schematic_missing_instance]
  refused {umami::schematic::write $cell_schematic $target {{M1 w 3u} {M99 w 3u}}} "*: no instance M99"
  target_kept $target
}

# A property in the wrong case would be added beside the one the netlist reads
test schematic_missing_property {
  set target [old_target schematic_missing_property]
  refused {umami::schematic::write $cell_schematic $target {{M1 W 3u}}} "*: M1 has no property W"
  target_kept $target
}

test schematic_missing_source {
  set target [old_target schematic_missing_source]
  refused {umami::schematic::write [file join $work no_such.sch] $target {{M1 w 3u}}} "*no_such.sch: no such schematic"
  target_kept $target
}

test schematic_garbled_source {
  set source [file join $work schematic_garbled.sch]
  spit $source [string map {"lab=VSS\}" "lab=VSS"} [slurp $cell_schematic]]
  set target [old_target schematic_garbled_source]
  refused {umami::schematic::write $source $target {{M1 w 3u}}} "*schematic_garbled.sch: a brace is not closed*"
  target_kept $target
}

test schematic_set_twice {
  set target [old_target schematic_set_twice]
  refused {umami::schematic::write $cell_schematic $target {{M1 w 3u} {M1 w 4u}}} "*: M1 w is set twice"
  target_kept $target
}

test schematic_xschem_fails {
  set target [old_target schematic_xschem_fails]
  with_command false {
    refused {umami::schematic::write $cell_schematic $target {{M1 w 3u}}} "*: xschem failed*"
  }
  target_kept $target
}

test schematic_xschem_writes_nothing {
  set target [old_target schematic_xschem_writes_nothing]
  with_command true {
    refused {umami::schematic::write $cell_schematic $target {{M1 w 3u}}} "*: xschem wrote nothing*"
  }
  target_kept $target
}

test schematic_edit_skipped {
  set target [old_target schematic_edit_skipped]
  with_command [list [info nameofexecutable] [file join $cases xschem_skips.tcl]] {
    refused {umami::schematic::write $cell_schematic $target {{M1 w 3u}}} "*: M1 w was not saved as asked"
  }
  target_kept $target
}

test schematic_code_block {
  set code [join {
    {* a "quoted" word, an 'apostrophe' and {braces}}
    {.param x={y} z=\{w\}}
    {.control}
    {  echo "{$&x}" back\slash \\" [expr 1] ;}
    {.endc}
  } \n]
  set copy [file join $work schematic_code_block tune_tb.sch]
  umami::schematic::write [file join $root xschem tune_tb.sch] $copy [list [list TUNE value $code]]
  set saved [umami::schematic::instances $copy]
  check {[dict get $saved TUNE properties value] eq $code} "the code reads back as:\n[dict get $saved TUNE properties value]"
  lassign [xschem_values $copy {TUNE value}] tune
  check {$tune eq $code} "xschem reads the code back as:\n$tune"

  # Read a braced value back from the harness, where the loads are drawn
  set harness [file join $work schematic_code_block harness.sch]
  umami::schematic::write [file join $root xschem harness.sch] $harness {{RLP value {{rload}}}}
  lassign [xschem_values $harness {RLP value}] rlp
  check {$rlp eq "{rload}"} "xschem reads RLP as '$rlp'"
  puts "  [llength [split $code \n]] lines of code read back unchanged"
}

# A schematic that xschem saved comes back byte for byte, with no edits or with edits to the present values
test schematic_resave_identical {
  set first [file join $work schematic_resave first.sch]
  set second [file join $work schematic_resave second.sch]
  set third [file join $work schematic_resave third.sch]
  umami::schematic::write $cell_schematic $first {}
  umami::schematic::write $first $second {}
  check {[slurp $first] eq [slurp $second]} "a second save without edits differs"
  set present [dict get [umami::schematic::instances $first] M1 properties]
  set edits [lmap property {w l ng} {list M1 $property [dict get $present $property]}]
  umami::schematic::write $second $third $edits
  check {[slurp $first] eq [slurp $third]} "a save with the present sizes differs"
}

# The committed schematics are in the form that xschem saves
foreach name {transconductor tune_tb op_tb supply_tb psrr_tb thd_tb harness} {
  test schematic_committed_$name {
    set committed [file join $root xschem $name.sch]
    set copy [file join $work schematic_committed $name.sch]
    umami::schematic::write $committed $copy {}
    set changed {}
    set number 0
    foreach old [split [slurp $committed] \n] new [split [slurp $copy] \n] {
      incr number
      if {$old ne $new} {
        lappend changed "line $number '$old' becomes '$new'"
      }
    }
    check {![llength $changed]} "xschem rewrites [llength $changed] lines of $name.sch, first [lindex $changed 0]"
  }
}
