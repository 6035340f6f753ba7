# ngspice runner tests

puts "ngspice runner"

package require umami::jobs

# Folders of a few jobs with a deck each
proc job_folders {name count deck} {
  global work
  set jobs {}
  for {set index 1} {$index <= $count} {incr index} {
    set folder [file join $work $name job$index]
    file delete -force $folder
    file mkdir $folder
    spit [file join $folder deck.spice] $deck
    lappend jobs [dict create name job$index folder $folder]
  }
  return $jobs
}

# A stand-in ngspice on the PATH counts the runs that are alive when each one starts
test jobs_limit_held {
  global work
  set bin [file join $work jobs_limit bin]
  file mkdir $bin
  set counter [file join $work jobs_limit running]
  file delete -force $counter
  file mkdir $counter
  spit [file join $bin ngspice] [string map [list @COUNTER@ $counter] {#!/bin/sh
mkdir "@COUNTER@/$$"
ls "@COUNTER@" | wc -l >> "@COUNTER@.counts"
sleep 1
rmdir "@COUNTER@/$$"
echo done
}]
  file attributes [file join $bin ngspice] -permissions 0755
  file delete -force $counter.counts
  set saved $::env(PATH)
  set ::env(PATH) "$bin:$saved"
  try {
    set outcomes [umami::jobs::run [job_folders jobs_limit 4 "* stand-in\n"] 2 jobs]
  } finally {
    set ::env(PATH) $saved
  }
  set counts [lmap count [split [string trim [slurp $counter.counts]] \n] {string trim $count}]
  puts "  alive at each start: $counts"
  check {[llength $counts] == 4} "[llength $counts] runs started"
  check {[tcl::mathfunc::max {*}$counts] == 2} "[tcl::mathfunc::max {*}$counts] runs alive at once with a limit of 2"
  dict for {name outcome} $outcomes {
    check {[lindex $outcome 0] eq "finished"} "$name: $outcome"
  }
}

# A deck that ngspice cannot read is a failed run, and its log is kept
test jobs_failed_run {
  set jobs [job_folders jobs_failed 1 "* fails\n.include /nonexistent/missing.spice\nr1 a 0 1k\n.op\n.end\n"]
  set outcomes [umami::jobs::run $jobs 1 jobs]
  set outcome [dict get $outcomes job1]
  check {[lindex $outcome 0] eq "failed"} "outcome $outcome"
  set folder [dict get [lindex $jobs 0] folder]
  check {[file exists [file join $folder ngspice.out]]} "no ngspice.out"
  check {[string match "*missing.spice*" [slurp [file join $folder ngspice.err]]]} "ngspice.err names no missing file"
}
