# Monte Carlo study of PSRR

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib umami]
package require csv

namespace eval monte_carlo {
  variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read the psrr_db of every sample from the values.csv of one corner's run,
# in the order of the samples
proc monte_carlo::read_values {path corner expected} {
  variable number
  if {![file isfile $path] || ![file readable $path]} {
    error "$path is missing or unreadable"
  }
  set handle [open $path]
  set lines [split [string trimright [read $handle] \n] \n]
  close $handle
  if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "$path:1: header is '[lindex $lines 0]', not row,where,value,unit,netlist"
  }

  # Index each value by its sample
  set samples [dict create]
  set line_number 1
  foreach line [lrange $lines 1 end] {
    incr line_number
    set where "$path:$line_number"
    if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
      error "$where: cannot read '$line'"
    }
    lassign $fields row place value unit netlist
    if {$row ne "psrr"} {
      error "$where: row '$row', not psrr"
    }
    if {![regexp {^(\S+) sample ([0-9]+)$} $place -> name sample] || $name ne $corner} {
      error "$where: '$place' is no sample of $corner"
    }
    set sample [scan $sample %d]
    if {$netlist ne "layout"} {
      error "$where: sample $sample ran on the $netlist netlist, not after extraction"
    }
    if {$value eq ""} {
      error "$where: sample $sample has no psrr_db"
    }
    if {![regexp $number $value]} {
      error "$where: sample $sample has psrr_db '$value', not a number"
    }
    if {[dict exists $samples $sample]} {
      error "$where: sample $sample appears twice"
    }
    dict set samples $sample [expr {double($value)}]
  }

  # Require samples 1 to the expected count, each once
  if {[dict size $samples] != $expected} {
    error "$path holds [dict size $samples] samples of $corner, not $expected"
  }
  set values {}
  for {set sample 1} {$sample <= $expected} {incr sample} {
    if {![dict exists $samples $sample]} {
      error "$path has no sample $sample of $corner"
    }
    lappend values [dict get $samples $sample]
  }
  return $values
}

# Take the least, mean, sample standard deviation and count under the limit
proc monte_carlo::summary {values limit} {
  set count [llength $values]
  if {$count < 2} {
    error "$count values are too few for a standard deviation"
  }
  set least [lindex $values 0]
  set sum 0.0
  set under 0
  foreach value $values {
    if {$value < $least} {
      set least $value
    }
    set sum [expr {$sum + $value}]
    if {$value < $limit} {
      incr under
    }
  }
  set mean [expr {$sum / $count}]
  set squares 0.0
  foreach value $values {
    set squares [expr {$squares + ($value - $mean) ** 2}]
  }
  set deviation [expr {sqrt($squares / ($count - 1))}]
  return [dict create samples $count least $least mean $mean deviation $deviation under $under]
}

# Count the values in each bin of a given width from low
proc monte_carlo::histogram {values low width bins} {
  set counts [lrepeat $bins 0]
  foreach value $values {
    set bin [expr {int(floor(($value - $low) / $width))}]
    if {$bin < 0 || $bin >= $bins} {
      error "value $value lies outside the bins from $low to [expr {$low + $bins * $width}]"
    }
    lset counts $bin [expr {[lindex $counts $bin] + 1}]
  }
  return $counts
}

# Run the study unless a test sources this file
if {[info exists ::monte_carlo_library]} {
  return
}

package require umami::limits
package require sha256

set samples 500
set out [file join $root build monte_carlo]
set limits_file [file join $root signoff transconductor.limits.toml]
set deck [file join $root build netlist psrr_tb.spice]
set gds [file join $root build layout transconductor.gds]
set extracted [file join $root build extracted transconductor.spice]
set bin_width 0.5

proc report {message} {
  puts "monte_carlo: $message"
  flush stdout
}

proc refuse {message} {
  puts stderr "monte_carlo: $message"
  exit 1
}

proc slurp {path} {
  if {![file isfile $path]} {
    return ""
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

proc spit {path text} {
  set handle [open $path w]
  puts -nonewline $handle $text
  close $handle
}

if {[llength $argv]} {
  refuse "usage: tclsh benches/monte_carlo.tcl (takes no arguments)"
}

# Find gnuplot and its PNG terminal before the long run
if {[auto_execok gnuplot] eq ""} {
  refuse "gnuplot is missing; install Debian's gnuplot-nox (make mc installs it)"
}
if {[catch {exec gnuplot -e "set terminal" 2>@1} terminals]} {
  refuse "gnuplot did not list its terminals: $terminals"
}

# Prefer libgd's png terminal, whose files come out near half the size of
# pngcairo's antialiased ones
set terminal ""
foreach name {png pngcairo} {
  if {[regexp -line "^\\s*$name\\s" $terminals]} {
    set terminal $name
    break
  }
}
if {$terminal eq ""} {
  refuse "gnuplot offers neither the pngcairo nor the png terminal"
}
if {[auto_execok signoff] eq ""} {
  refuse "signoff is not on the PATH"
}

# Check the bench and the layout
foreach path [list $deck $gds $extracted] {
  if {![file isfile $path]} {
    refuse "$path is missing; run make netlists extract"
  }
}

# Read the corners and the limit of the psrr row
if {[catch {
  set corners [dict keys [umami::limits::corners $limits_file]]
  set rows [umami::limits::rows $limits_file]
  set limit [umami::limits::bound $rows psrr min $limits_file]
} message]} {
  refuse $message
}
if {[dict get $rows psrr figure] ne "psrr.psrr_db"} {
  refuse "the psrr row reads [dict get $rows psrr figure], not psrr.psrr_db"
}

# Name the run
cd $root
if {[catch {exec git rev-parse --short HEAD} commit]} {
  refuse "git cannot name the commit: $commit"
}
set run "make mc on commit $commit"
if {[catch {exec git status --porcelain} changes]} {
  refuse "git cannot read the working tree: $changes"
}
if {$changes ne ""} {
  append run ", with the working tree as it stood"
}

# Fingerprint the inputs, so that a rebuild during the run is caught
proc fingerprint {} {
  global deck gds
  return [list [sha2::sha256 -hex -filename $deck] [sha2::sha256 -hex -filename $gds]]
}
set inputs [fingerprint]

file delete -force $out
file mkdir [file join $out runs]
report "$samples samples of psrr at [llength $corners] corners, $run"
report "signoff spreads the samples of each corner over [exec nproc] cores"

# Run each corner in its own folder, one after the other, because signoff
# already spreads the samples over every core it is given
set started [clock milliseconds]
set results [dict create]
foreach corner $corners {
  set begun [clock milliseconds]
  set folder [file join $out runs $corner]
  set log [file join $out runs $corner.log]
  report "$corner: running $samples samples"
  set status [catch {exec signoff sim signoff/transconductor.toml psrr --corner $corner --samples $samples \
    --out $folder >& $log} message options]
  set text [slurp $log]
  if {$status} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
      refuse "$corner: signoff sim failed ($message); see $log"
    }
  }

  # Fail on any failed sample, and take the values from the run's table
  if {[regexp -line {^psrr .*: (\d+ of \d+ runs failed.*)$} $text -> broken]} {
    refuse "$corner: $broken"
  }
  if {![regexp -line {^Not a sign-off\. Extracted netlists} $text]} {
    refuse "$corner: signoff did not simulate the extracted netlist; see $log"
  }
  if {[catch {monte_carlo::read_values [file join $folder spec values.csv] $corner $samples} values]} {
    refuse "$corner: $values"
  }
  set figures [monte_carlo::summary $values $limit]
  dict set results $corner [dict create values $values figures $figures]
  report [format "%s: %d of %d samples, least %.2f dB, mean %.2f dB, standard deviation %.2f dB, %d under %g dB, %.0f s" \
    $corner [dict get $figures samples] $samples [dict get $figures least] [dict get $figures mean] \
    [dict get $figures deviation] [dict get $figures under] $limit [expr {([clock milliseconds] - $begun) / 1000.0}]]

  if {[fingerprint] ne $inputs} {
    refuse "$deck or $gds changed during the run; run make mc again"
  }
}

# Write every value
set table "corner,sample,psrr_db\n"
dict for {corner result} $results {
  set sample 0
  foreach value [dict get $result values] {
    append table "$corner,[incr sample],$value\n"
  }
}
spit [file join $out psrr.csv] $table

# Write the summary
lassign $inputs deck_sum gds_sum
set text "PSRR at 10 MHz, least over the VC range, over $samples fixed-seed mismatch samples at each corner after extraction, from $run.\n\n"
append text "| Corner | Samples | Least (dB) | Mean (dB) | Standard deviation (dB) | Under $limit dB |\n"
append text "|---|---|---|---|---|---|\n"
dict for {corner result} $results {
  set figures [dict get $result figures]
  append text [format "| %s | %d | %.2f | %.2f | %.2f | %d |\n" $corner [dict get $figures samples] \
    [dict get $figures least] [dict get $figures mean] [dict get $figures deviation] [dict get $figures under]]
}
append text "\nThe bench is build/netlist/psrr_tb.spice (sha256 $deck_sum) and the layout build/layout/transconductor.gds (sha256 $gds_sum).\n"
spit [file join $out summary.md] $text

# Bin every corner on one scale
set every {}
dict for {corner result} $results {
  lappend every {*}[dict get $result values]
}
set low [expr {floor([tcl::mathfunc::min {*}$every] / $bin_width) * $bin_width}]
set high [expr {(floor([tcl::mathfunc::max {*}$every] / $bin_width) + 1) * $bin_width}]
set bins [expr {int(round(($high - $low) / $bin_width))}]
set columns {}
dict for {corner result} $results {
  lappend columns [monte_carlo::histogram [dict get $result values] $low $bin_width $bins]
}
set data "# bin centre (dB) and count at [join [dict keys $results] {, }]\n"
for {set bin 0} {$bin < $bins} {incr bin} {
  append data [format %.3f [expr {$low + ($bin + 0.5) * $bin_width}]]
  foreach column $columns {
    append data " [lindex $column $bin]"
  }
  append data \n
}
spit [file join $out histogram.dat] $data

# Plot one panel per corner, with the limit in view
set picture [file join $out psrr.png]
set left [expr {min($low, floor($limit) - 1)}]
set script "set terminal $terminal noenhanced size 1000,1150\nset output '$picture'\n"
append script "set multiplot layout 4,2 title \"PSRR at 10 MHz, $samples mismatch samples per corner, after extraction\\n$run\"\n"
append script "set style fill solid 0.6 border -1\nset boxwidth $bin_width\nset xrange \[$left:$high\]\nset yrange \[0:*\]\n"
append script "set xlabel 'psrr_db (dB)'\nset ylabel 'samples'\nunset key\n"
append script "set arrow 1 from $limit, graph 0 to $limit, graph 1 nohead dashtype 2 lc rgb '#c00000'\n"
set column 1
dict for {corner result} $results {
  incr column
  set figures [dict get $result figures]
  append script "set title '$corner'\n"
  append script [format "set label 1 \"least %.2f dB\\nmean %.2f dB\\nstandard deviation %.2f dB\\n%d under %g dB\" at graph 0.03, graph 0.9\n" \
    [dict get $figures least] [dict get $figures mean] [dict get $figures deviation] [dict get $figures under] $limit]
  append script "plot '[file join $out histogram.dat]' using 1:$column with boxes lc rgb '#4472a8'\n"
}
append script "unset multiplot\n"
set plot_script [file join $out psrr.gp]
spit $plot_script $script
if {[catch {exec gnuplot $plot_script 2>@1} message]} {
  refuse "gnuplot failed on $plot_script: $message"
}
if {![file isfile $picture] || [file size $picture] == 0} {
  refuse "gnuplot wrote no $picture"
}
if {[file size $picture] >= 150000} {
  refuse "$picture is [file size $picture] bytes, over 150 kB"
}

puts -nonewline $text
report "wrote $out/psrr.csv, summary.md and psrr.png ([file size $picture] bytes) in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
