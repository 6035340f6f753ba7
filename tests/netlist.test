# Netlist tests

puts "netlists"

test netlist_cell_subckt {
  set text [slurp [file join $root build netlist transconductor.spice]]
  set lines [regexp -all -inline -line {^\.subckt .*$} $text]
  check {[llength $lines] == 1} "expected one .subckt line, found [llength $lines]"
  check {[string trim [lindex $lines 0]] eq ".subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS"} \
    "cell header is '[lindex $lines 0]'"
  check {[regexp -line {^\.ends} $text]} "cell has no .ends"
}

test netlist_benches_top_level {
  foreach path [glob [file join $root build netlist *_tb.spice]] {
    set bench [file rootname [file tail $path]]
    set text [slurp $path]
    check {![regexp -line "^\\.subckt $bench\\M" $text]} "$bench is wrapped in a .subckt"
    check {[regexp -line {^x\S* .* transconductor\s*$} $text]} "$bench instantiates no transconductor at top level"
    set header [lindex [regexp -all -inline -line {^\.subckt \S+} $text] 0]
    check {$header eq {} || $header eq ".subckt transconductor"} "$bench defines $header"
  }
}
