package ifneeded umami::bench 0.1 [list source [file join $dir bench.tcl]]
package ifneeded umami::netlist 0.1 [list source [file join $dir netlist.tcl]]
