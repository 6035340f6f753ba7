# Makefile tests

puts "makefile"

# Run make in a folder with a clean make environment and return its status and output
proc make_run {dir args} {
  set saved [dict create]
  foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    if {[info exists ::env($name)]} {
      dict set saved $name $::env($name)
      unset ::env($name)
    }
  }
  set status [catch {exec make -C $dir {*}$args 2>@1} output]
  regsub {\nchild process exited abnormally$} $output {} output
  dict for {name value} $saved {
    set ::env($name) $value
  }
  return [list $status $output]
}

# Copy the Makefile and the sources of the cell and layout into a folder of their own
proc make_copy {name} {
  global root work
  set dir [file join $work $name]
  file delete -force $dir
  file mkdir $dir
  foreach path {Makefile xschem layout lib} {
    file copy [file join $root $path] [file join $dir $path]
  }
  lassign [make_run $dir build/netlist/transconductor.spice] status output
  check {$status == 0} "make could not write the cell netlist: $output"
  return $dir
}

test make_failed_marker_leaves_no_gds {
  set dir [make_copy make_failed]
  lassign [make_run $dir build/layout/transconductor.gds PYTHON=false] status output
  set gds [file join $dir build layout transconductor.gds]
  check {$status != 0} "make passed with a failing marker step"
  check {[string match "*\nfalse layout/thick_oxide.py *" $output]} "make stopped before the marker step: $output"
  check {![file exists $gds]} "a GDS was left after the marker step failed"
  puts "  refused: [lindex [regexp -all -inline -line {^make: \*\*\*.*$} $output] end]"
}

test make_marker_control {
  set dir [make_copy make_control]
  lassign [make_run $dir build/layout/transconductor.gds PYTHON=python3] status output
  check {$status == 0} "make failed: $output"
  check {[file size [file join $dir build layout transconductor.gds]] > 0} "no GDS was written"
}

# Break the layout script outside its catch, which Magic survives with status 0
test make_failed_layout_leaves_no_gds {
  set dir [make_copy make_stale]
  lassign [make_run $dir build/layout/transconductor.gds] status output
  check {$status == 0} "make failed on the clean copy: $output"
  set script [file join $dir layout transconductor.tcl]
  set text [slurp $script]
  check {[regsub -line {^# Floorplan bands} $text "no_such_command\n&" text]} "the layout script has no floorplan block"
  spit $script $text
  lassign [make_run $dir build/layout/transconductor.gds] status output
  check {$status != 0} "make passed with a broken layout script"
  check {![file exists [file join $dir build layout transconductor.gds]]} "the old GDS was left in place"
  puts "  refused: [lindex [regexp -all -inline -line {^.*was not written.*$} $output] end]"
}

# Put stand-ins for dpkg-query and apt-get first on the PATH. The stand-in dpkg-query reports
# the packages listed in the file installed as installed, and apt-get logs its arguments and
# adds the packages it is asked for unless it is told to fail.
proc packages_standins {name installed apt_works} {
  global work
  set dir [file join $work packages_$name]
  file delete -force $dir
  file mkdir $dir
  spit [file join $dir installed] [join $installed \n]\n
  set dpkg {#!/usr/bin/env bash
package="${@: -1}"
grep -qx "$package" 'DIR/installed' && { printf 'install ok installed'; exit 0; }
echo "dpkg-query: no packages found matching $package" >&2
exit 1
}
  set apt {#!/usr/bin/env bash
echo "$*" >> 'DIR/apt.log'
[ WORKS = 1 ] || { echo 'E: Unable to locate package' >&2; exit 100; }
for word in "$@"; do case $word in -*|install|update) ;; *) echo "$word" >> 'DIR/installed' ;; esac; done
}
  spit [file join $dir dpkg-query] [string map [list DIR $dir] $dpkg]
  spit [file join $dir apt-get] [string map [list DIR $dir WORKS $apt_works] $apt]
  file attributes [file join $dir dpkg-query] -permissions 0755
  file attributes [file join $dir apt-get] -permissions 0755
  return $dir
}

# Run the install script with the stand-ins and return its status, output and apt-get's log
proc packages_run {dir args} {
  global root
  set saved $::env(PATH)
  set ::env(PATH) "$dir:$saved"
  set status [catch {exec bash [file join $root bin install-packages] {*}$args 2>@1} output]
  set ::env(PATH) $saved
  regsub {\nchild process exited abnormally$} $output {} output
  set log [file join $dir apt.log]
  return [list $status $output [expr {[file exists $log] ? [slurp $log] : {}}]]
}

test make_packages_present {
  set dir [packages_standins present {tcllib tcllib-critcl} 1]
  lassign [packages_run $dir tcllib tcllib-critcl] status output log
  check {$status == 0} "the script failed with every package present: $output"
  check {$log eq {}} "apt-get was called with every package present: $log"
  puts "  $output"
}

test make_packages_installed {
  set dir [packages_standins installed {tcllib} 1]
  lassign [packages_run $dir tcllib tcllib-critcl gnuplot-nox] status output log
  check {$status == 0} "the script failed where apt-get installs: $output"
  check {[string match "*install -y -qq tcllib-critcl gnuplot-nox*" $log]} "apt-get was not asked for the two missing packages alone: $log"
}

test make_packages_cannot_install {
  set dir [packages_standins cannot {tcllib} 0]
  lassign [packages_run $dir tcllib tcllib-critcl] status output log
  check {$status != 0} "the script passed where apt-get cannot install: $output"
  check {[string match "*cannot install tcllib-critcl*" $output]} "the missing package is not named: $output"
  check {![string match "*cannot install tcllib\n*" "$output\n"]} "the present package is named as missing: $output"
  check {[string match "*update*" $log]} "the package lists were not read again after the first try failed: $log"
  puts "  refused: [lindex [split $output \n] end]"
}

test make_packages_none_named {
  set dir [packages_standins none {} 1]
  lassign [packages_run $dir] status output log
  check {$status != 0} "the script passed with no package named: $output"
}
