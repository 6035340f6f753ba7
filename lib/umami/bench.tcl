# Bench runner

package provide umami::bench 0.1

namespace eval umami::bench {
  namespace export run figures
}

# Run a deck in its own folder and return its figures as a dict
proc umami::bench::run {deck folder names {spiceinit {}}} {
  if {![file isfile $deck]} {
    error "$deck: no such deck"
  }
  file mkdir $folder
  set copy [file join $folder [file tail $deck]]
  file copy -force $deck $copy

  # Start from the PDK spiceinit, one thread per run
  set text {}
  if {$spiceinit ne {}} {
    set handle [open $spiceinit]
    set text [read $handle]
    close $handle
  }
  set init [open [file join $folder .spiceinit] w]
  puts $init $text
  puts $init "set num_threads=1"
  close $init

  # Keep stderr apart, so that its notes never land inside a printed figure
  set log [file join $folder ngspice.out]
  set here [pwd]
  cd $folder
  set status [catch {exec ngspice -b [file tail $deck] > ngspice.out 2> ngspice.err} message]
  cd $here
  set handle [open $log]
  set text [read $handle]
  close $handle
  if {$status} {
    error "$deck: ngspice failed ([string trim [lindex [split $message \n] 0]]), see $log and ngspice.err"
  }
  return [figures $text $names $deck]
}

# Pick 'name = number' lines out of ngspice output
proc umami::bench::figures {text names source} {
  set found [dict create]
  set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
  foreach line [split $text \n] {
    if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
      continue
    }
    if {$name ni $names} {
      continue
    }
    if {![regexp "^${number}\$" $value]} {
      error "$source: figure $name is not a number: '$value'"
    }
    if {[dict exists $found $name]} {
      error "$source: figure $name printed twice"
    }
    dict set found $name $value
  }

  # Require every figure
  foreach name $names {
    if {![dict exists $found $name]} {
      error "$source: figure $name missing"
    }
  }
  return $found
}
