# Wiring floor of the pole nets

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib umami]
package require umami::netlist

namespace eval wiring_floor {}

proc wiring_floor::report {message} {
  puts "wiring_floor: $message"
  flush stdout
}

proc wiring_floor::fail {message} {
  puts stderr "wiring_floor: $message"
  exit 1
}

# Read every capacitor of a SPICE netlist, in fF
proc wiring_floor::read_capacitors {spice} {
  if {![file readable $spice]} {
    error "$spice is missing"
  }
  set handle [open $spice]
  set text [read $handle]
  close $handle
  set capacitors {}
  set line_number 0
  foreach line [split $text \n] {
    incr line_number
    if {[string index $line 0] ne "C"} {
      continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 4 || [catch {umami::netlist::spice_value [lindex $fields 3]} farads] || $farads < 0} {
      error "$spice:$line_number: cannot read capacitor '$line'"
    }
    lappend capacitors [list [lindex $fields 1] [lindex $fields 2] [expr {$farads * 1e15}]]
  }
  return $capacitors
}

# Sum the capacitance from the nodes of a net, given by patterns, to every
# node outside it; return the nodes and the sum
proc wiring_floor::net_floor {capacitors net patterns} {
  set members [dict create]
  foreach capacitor $capacitors {
    foreach node [lrange $capacitor 0 1] {
      foreach pattern $patterns {
        if {[regexp "^$pattern\$" $node]} {
          dict set members $node 1
        }
      }
    }
  }
  if {![dict size $members]} {
    error "net $net has no node"
  }
  set total 0.0
  foreach capacitor $capacitors {
    lassign $capacitor a b value
    if {[dict exists $members $a] != [dict exists $members $b]} {
      set total [expr {$total + $value}]
    }
  }
  return [list [lsort [dict keys $members]] $total]
}

# Nodes of each pole net, by the generator's labels of the device halves
set nets {
  X {{M5_(lower|upper)/D[0-9]*} {M5_(lower|upper)/G} {M1_(lower|upper)/G} {M3_(lower|upper)/D[0-9]*}}
  Y {{M8_(lower|upper)/D[0-9]*} {M8_(lower|upper)/G} {M2_(lower|upper)/G} {M4_(lower|upper)/D[0-9]*}}
  S1 {{M5_(lower|upper)/S[0-9]*} {M6_(lower|upper)/S[0-9]*} {M9_(lower|upper)/D[0-9]*}}
  S2 {{M8_(lower|upper)/S[0-9]*} {M7_(lower|upper)/S[0-9]*} {M10_(lower|upper)/D[0-9]*}}
  OUTP {{M1_(lower|upper)/D[0-9]*}}
  OUTN {{M2_(lower|upper)/D[0-9]*}}
}

# Run the study unless a test sources this file
if {[info exists ::wiring_floor_library]} {
  return
}

set out [file join $root build wiring_floor]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-out"} {
  set out [file normalize [lindex $argv 1]]
} elseif {[llength $argv]} {
  puts stderr "usage: wiring_floor.tcl ?-out FOLDER?"
  exit 1
}

# Copy the layout script and stop it after the straps, so that the sum
# holds only what the devices and their straps carry before any route
set tree [file join $out tree]
file delete -force $out
file mkdir $tree
file copy [file join $root layout] [file join $root lib] $tree
file mkdir [file join $tree build netlist]
file copy [file join $root build netlist transconductor.spice] [file join $tree build netlist]
set script [file join $tree layout transconductor.tcl]
set handle [open $script]
set text [read $handle]
close $handle
set spice [file join $out straps.spice]
set stop "  select top cell\n  extract all\n  ext2spice cthresh 0\n  ext2spice -o $spice\n  write_gds"
set count [regsub {  set routes \[route_nets \$terminals \$frame\]\n  link_net_d \$routes\n  label_pins \$routes \$frame \$shield\n  write_gds} \
  $text $stop text]
if {$count != 1} {
  wiring_floor::fail "the routing steps of the layout script were not found"
}
set handle [open $script w]
puts -nonewline $handle $text
close $handle

# Draw and extract the copy
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set work [file join $tree build layout]
file mkdir $work
wiring_floor::report "drawing the straps alone in $work"
if {[catch {exec sh -c "cd '$work' && magic -dnull -noconsole -rcfile '$rc' '$script' > magic.log 2>&1"}] \
    || ![file exists $spice]} {
  wiring_floor::fail "Magic did not extract the copy; see [file join $work magic.log]"
}

# Read every capacitor and sum each pole net
if {[catch {wiring_floor::read_capacitors $spice} capacitors]} {
  wiring_floor::fail $capacitors
}
wiring_floor::report "read [llength $capacitors] capacitors from $spice"
set rows {}
foreach {net patterns} $nets {
  if {[catch {wiring_floor::net_floor $capacitors $net $patterns} result]} {
    wiring_floor::fail "$spice: $result"
  }
  lassign $result members total
  lappend rows [list $net $members $total]
  wiring_floor::report "$net: [format %.3f $total] fF on [llength $members] nodes"
}

# Write the table
set table [file join $out floor.md]
set handle [open $table w]
puts $handle "Capacitance of each pole net with the devices and straps drawn and no Metal4 or Metal5, from `make wiring-floor`."
puts $handle ""
puts $handle "| Net | Floor (fF) | Nodes |"
puts $handle "|---|---|---|"
foreach row $rows {
  lassign $row net members total
  puts $handle "| $net | [format %.3f $total] | [join $members {, }] |"
}
close $handle
wiring_floor::report "wrote $table"
