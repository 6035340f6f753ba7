# umami-gm xschem setup

# kit setup
if {![info exists ::env(PDK)] || $::env(PDK) ne {ihp-sg13g2}} {
  set ::env(PDK) ihp-sg13g2
}
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_dir [file normalize [file dirname [info script]]/../build/netlist]
