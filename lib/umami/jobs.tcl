# ngspice runs in their own folders

package require umami::limits
package provide umami::jobs 0.1

namespace eval umami::jobs {
  namespace export run kit
}

# Check that the environment names the kit of the limits and return its libs.tech folder
proc umami::jobs::kit {limits} {
  set kit [umami::limits::kit $limits]
  foreach name {PDK_ROOT PDK} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
      umami::refuse "environment" "$name is not set"
    }
  }
  if {$::env(PDK) ne $kit} {
    umami::refuse "environment" "PDK is $::env(PDK), but $limits names the kit $kit"
  }
  return [file join $::env(PDK_ROOT) $::env(PDK) libs.tech]
}

# Start one ngspice process on the deck of its folder. Its notes on stderr go to a file of their
# own, because in one pipe with stdout they can land inside a printed line.
proc umami::jobs::start {job} {
  variable state
  set name [dict get $job name]
  set here [pwd]
  cd [dict get $job folder]
  set status [catch {open |[list ngspice -b deck.spice 2> ngspice.err] r} channel]
  cd $here
  if {$status} {
    set state($name) [list failed "cannot start ngspice: $channel"]
    set state(log,$name) $channel
    incr state(done)
    return
  }
  fconfigure $channel -blocking 0
  set state($name) running
  set state(log,$name) {}
  fileevent $channel readable [list umami::jobs::collect $channel $name [clock milliseconds]]
}

proc umami::jobs::collect {channel name started} {
  variable state
  append state(log,$name) [read $channel]
  if {![eof $channel]} {
    return
  }
  fconfigure $channel -blocking 1
  if {[catch {close $channel} message]} {
    set state($name) [list failed [lindex [split $message \n] 0]]
  } else {
    set state($name) [list finished [expr {([clock milliseconds] - $started) / 1000.0}]]
  }
  incr state(done)
}

# Run the decks of the jobs, LIMIT at a time, and keep each output as FOLDER/ngspice.out
# beside FOLDER/ngspice.err.
# Return a dict of job name to its outcome (finished or failed) and detail.
proc umami::jobs::run {jobs limit label} {
  variable state
  array unset state
  set state(done) 0
  set total [llength $jobs]
  set waiting $jobs
  set running 0
  set reported 0
  while {$reported < $total} {
    while {[llength $waiting] && $running < $limit} {
      set waiting [lassign $waiting job]
      start $job
      incr running
    }
    while {$state(done) <= $reported} {
      vwait umami::jobs::state(done)
    }
    foreach job $jobs {
      set name [dict get $job name]
      if {[info exists state($name)] && [lindex $state($name) 0] in {finished failed}
          && ![info exists state(reported,$name)]} {
        set state(reported,$name) 1
        incr reported
        incr running -1
        lassign $state($name) outcome detail
        if {$outcome eq "finished"} {
          set detail "$detail s"
        }
        puts "$label: $reported/$total $name $outcome ($detail)"
        flush stdout
      }
    }
  }

  # Keep every log beside its deck
  set outcomes [dict create]
  foreach job $jobs {
    set name [dict get $job name]
    set handle [open [file join [dict get $job folder] ngspice.out] w]
    puts -nonewline $handle $state(log,$name)
    close $handle
    dict set outcomes $name $state($name)
  }
  return $outcomes
}
