# Wiring floor study tests

puts "wiring floor"

set wiring_floor_library 1
source [file join $root benches wiring_floor.tcl]
unset wiring_floor_library

# Hand sum of the case: X (A/D, A/G) to S 1.0 + 0.5 fF and to VSS 2.0 fF;
# the 4 fF between its own nodes stays out
test floor_hand_sum {
  global cases
  set capacitors [wiring_floor::read_capacitors [file join $cases floor_pieces.spice]]
  check {[llength $capacitors] == 5} "[llength $capacitors] capacitors read, not 5"
  lassign [wiring_floor::net_floor $capacitors X {{A/D} {A/G}}] nodes total
  check {$nodes eq {A/D A/G}} "nodes of X are '$nodes'"
  near $total 3.5 1e-9 "floor of X"
  lassign [wiring_floor::net_floor $capacitors S {{B/S}}] nodes total
  near $total 1.75 1e-9 "floor of S, with 250a read as 0.25 fF"
  lassign [wiring_floor::net_floor $capacitors XS {{A/.*} {B/S}}] nodes total
  near $total 2.25 1e-9 "floor of X and S taken as one net"
}

test floor_bad_input {
  global cases work
  if {![catch {wiring_floor::read_capacitors [file join $work no_such.spice]} message]} {
    error "a missing netlist was read"
  }
  check {[string match "*is missing*" $message]} "message '$message'"
  set garbled [file join $work floor_garbled.spice]
  spit $garbled "* garbled\nC0 A/D B/S 1.0q\n"
  if {![catch {wiring_floor::read_capacitors $garbled} message]} {
    error "a garbled capacitor was read"
  }
  check {[string match "*:2: cannot read capacitor*" $message]} "message '$message'"
  spit $garbled "* negative\nC0 A/D B/S -1f\n"
  check {[catch {wiring_floor::read_capacitors $garbled}]} "a negative capacitor was read"
  set capacitors [wiring_floor::read_capacitors [file join $cases floor_pieces.spice]]
  if {![catch {wiring_floor::net_floor $capacitors X {{Q/.*}}} message]} {
    error "a net with no node was summed"
  }
  check {[string match "*net X has no node*" $message]} "message '$message'"
  puts "  refused: $message"
}

# The straps of the mirrored rows give X and Y the same floor
test floor_built_mirror {
  global root work
  set out [file join $work floor_run]
  set status [catch {exec tclsh [file join $root benches wiring_floor.tcl] -out $out 2>@1} output]
  check {$status == 0} "the study failed: $output"
  set floors [dict create]
  foreach {- net value} [regexp -all -inline -line {^wiring_floor: (\S+): ([0-9.]+) fF} $output] {
    dict set floors $net $value
  }
  puts "  floors: $floors"
  check {[dict size $floors] == 6} "[dict size $floors] nets, not 6"
  near [dict get $floors X] [dict get $floors Y] 1e-3 "floor of X against Y"
  near [dict get $floors OUTP] [dict get $floors OUTN] 1e-3 "floor of OUTP against OUTN"
  check {[dict get $floors X] > 3.5} "the floor of X is [dict get $floors X] fF, under the 3.5 fF budget"
}
