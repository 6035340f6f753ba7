# Stand-in xschem that saves the schematic it loaded without the edits

set script [lindex $argv [expr {[lsearch -exact $argv --script] + 1}]]

proc xschem {command args} {
  global loaded
  switch -- $command {
    load {
      set loaded [lindex $args 0]
    }
    setprop {}
    saveas {
      file copy -force $loaded [lindex $args 0]
    }
    default {
      error "the stand-in takes no '$command'"
    }
  }
}

source $script
