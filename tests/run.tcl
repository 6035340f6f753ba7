# umami-gm tests

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib umami]
package require umami::bench
package require sha256

set cases [file join $root tests cases]
set work [file join $root build test]
file delete -force $work
file mkdir $work

set tune_figures {gm_ratio bw_change_pct bw_min_mhz gm_linearity_pct gm_sign}
set load_pole_hz [expr {1.0 / (2 * acos(-1) * 2e3 * 50e-15)}]

# Read the known misses
set misses [dict create]
set misses_file [file join $root tests misses]
if {[file exists $misses_file]} {
  set handle [open $misses_file]
  foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} {
      continue
    }
    dict set misses [lindex $line 0] [lrange $line 1 end]
  }
  close $handle
}

set passed 0
set ran {}
set failed 0
set missed 0

proc test {name body} {
  global passed failed missed misses ran
  lappend ran $name
  set status [catch {uplevel 1 $body} message]
  set listed [dict exists $misses $name]
  if {$status == 0 && !$listed} {
    puts "PASS $name"
    incr passed
  } elseif {$status == 0} {
    puts "FAIL $name: passes but is listed in tests/misses, so remove it from the list"
    incr failed
  } elseif {$listed} {
    puts "MISS $name: $message"
    incr missed
  } else {
    puts "FAIL $name: $message"
    incr failed
  }
}

proc check {condition text} {
  if {![uplevel 1 [list expr $condition]]} {
    error $text
  }
}

proc near {value expected tolerance what} {
  if {abs($value - $expected) > $tolerance} {
    error "$what is $value, expected $expected within $tolerance"
  }
}

proc slurp {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

proc spit {path text} {
  file mkdir [file dirname $path]
  set handle [open $path w]
  puts -nonewline $handle $text
  close $handle
}

# Run umami-gm and return its exit status and output
proc umami_gm {args} {
  global root
  set status [catch {exec [info nameofexecutable] [file join $root bin umami-gm] {*}$args 2>@1} output options]
  if {!$status} {
    return [list 0 $output]
  }
  set code [dict get $options -errorcode]
  if {[lindex $code 0] ne "CHILDSTATUS"} {
    error "umami-gm $args did not run: $output"
  }
  regsub {\nchild process exited abnormally$} $output {} output
  return [list [lindex $code 2] $output]
}

# Read one row of a stored device table as a dict of column to value
proc stored_row {device corner l_um vsb_v vgs_v} {
  global cases
  set path [file join $cases tables ${device}_$corner.csv]
  set columns {}
  foreach line [split [slurp $path] \n] {
    if {$line eq {} || [string match "#*" $line]} {
      continue
    }
    set values [split $line ,]
    if {$columns eq {}} {
      set columns $values
      continue
    }
    lassign $values length vsb vgs
    if {abs($length - $l_um) < 1e-9 && abs($vsb - $vsb_v) < 1e-9 && abs($vgs - $vgs_v) < 1e-9} {
      set row [dict create]
      foreach column $columns value $values {
        dict set row $column $value
      }
      return $row
    }
  }
  error "$path: no row at L = $l_um um, Vsb = $vsb_v V, Vgs = $vgs_v V"
}

# Take the checksum of the column line and rows of a table text
proc data_sum {text} {
  set lines [split [string trimright $text \n] \n]
  set first [lsearch -not -glob $lines "#*"]
  return [sha2::sha256 -hex "[join [lrange $lines $first end] \n]\n"]
}

# Write a fresh checksum into a table text
proc restamp {text} {
  set count [regsub -line {^# data_sha256: .*$} $text "# data_sha256: [data_sum $text]" text]
  check {$count == 1} "the table text has $count checksum lines"
  return $text
}

# Find the -3 dB point of two real poles
proc two_pole_hz {first second} {
  set a [expr {$first ** 2}]
  set b [expr {$second ** 2}]
  set sum [expr {1.0 / $a + 1.0 / $b}]
  set x [expr {(-$sum + sqrt($sum ** 2 + 4.0 / ($a * $b))) * $a * $b / 2}]
  return [expr {sqrt($x)}]
}

# Put a stand-in cell into a tune deck in place of the transistor cell
proc standin_deck {name {source {}}} {
  global root cases work
  set stock [expr {$source eq {}}]
  if {$stock} {
    set source [file join $root build netlist tune_tb.spice]
  }
  set deck [slurp $source]

  # Hold the committed bench to the VC range that the hand values of the stand-ins assume
  if {$stock} {
    check {[regsub -line {^(\.param .*)vc_bottom=\S+ vc_top=\S+} $deck {\1vc_bottom=1.3 vc_top=1.9} deck]} \
      "tune_tb.spice sets no VC range"
  }
  set cell [slurp [file join $cases $name.spice]]
  set start [string first "\n.subckt transconductor " $deck]
  set stop [string first "\n.ends" $deck $start]
  if {$start < 0 || $stop < 0} {
    error "tune_tb.spice holds no transconductor subcircuit to replace"
  }
  set deck [string replace $deck $start [expr {$stop + 5}] "\n$cell"]

  # Drop the models, which the stand-ins do not use, and set vdd,
  # which signoff sets in its own runs
  regsub -all -line {^\.lib .*$} $deck {} deck
  regsub {\n\.end\s*$} $deck "\n.param vdd=3.3\n.end\n" deck
  set path [file join $work $name tune_tb.spice]
  spit $path $deck
  return $path
}

# Write a copy of a bench with edited properties and netlist it as make does
proc bench_variant {name bench edits} {
  global root work
  package require umami::schematic
  set folder [file join $work $name]
  set copy [umami::schematic::write [file join $root xschem $bench.sch] [file join $folder $bench.sch] $edits]
  set deck [file join $folder $bench.spice]
  file delete $deck
  exec xschem -n -s -q -x -r --rcfile [file join $root xschem xschemrc] --tcl {set undo_type memory} \
    -o $folder -N [file tail $deck] $copy < /dev/null 2>@1
  check {[file isfile $deck] && [regexp -line {^\.end\s*$} [slurp $deck]]} "xschem wrote no netlist of $copy"
  return $deck
}

# Read the CONDITIONS block of a committed bench
proc conditions_value {bench} {
  global root
  package require umami::schematic
  set instances [umami::schematic::instances [file join $root xschem $bench.sch]]
  return [dict get $instances CONDITIONS properties value]
}

# Read one parameter of the CONDITIONS block of a committed bench
proc condition {bench name} {
  set value [conditions_value $bench]
  check {[regexp -line "^\\.param .*\\m$name=(\\S+)" $value -> number]} "CONDITIONS of $bench sets no $name"
  return $number
}

# Return the CONDITIONS block of a bench with some parameters set anew
proc conditions_with {bench changes} {
  set value [conditions_value $bench]
  foreach {name number} $changes {
    set count [regsub -line "^(\\.param .*\\m$name=)\\S+" $value "\\1$number" value]
    check {$count == 1} "CONDITIONS of $bench sets no $name"
  }
  return $value
}

proc tune {name} {
  global work tune_figures
  set deck [standin_deck $name]
  set figures [umami::bench::run $deck [file join $work $name run] $tune_figures]
  puts "  $name: $figures"
  return $figures
}

# Run the layout script on a netlist of the tests, into a GDS of its own
proc layout_run {name netlist {script ""}} {
  global root work
  if {$script eq ""} {
    set script [file join $root layout transconductor.tcl]
  }
  check {[info exists ::env(PDK_ROOT)]} "PDK_ROOT is not set; run the tests through make"
  set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
  check {[file exists $rc]} "the kit's magicrc is missing: $rc"
  set dir [file join $work layout_$name]
  file mkdir $dir
  set gds [file join $dir $name.gds]
  set ::env(LAYOUT_NETLIST) $netlist
  set ::env(LAYOUT_GDS) $gds
  set status [catch {
    exec -ignorestderr sh -c "cd '$dir' && magic -dnull -noconsole -rcfile '$rc' '$script' > magic.log 2>&1"
  }]
  unset ::env(LAYOUT_NETLIST) ::env(LAYOUT_GDS)
  set log [slurp [file join $dir magic.log]]
  return [list $status $gds $log]
}

# Run every test file, or those named on the command line
set files [lsort [glob [file join $root tests *.test]]]
if {[llength $argv]} {
  set files [lmap topic $argv {file join $root tests $topic.test}]
}
foreach path $files {
  if {![file isfile $path]} {
    puts "FAIL [file tail $path]: no such test file"
    incr failed
    continue
  }
  source $path
}

# Flag listed misses that name no test
if {![llength $argv]} {
  foreach name [dict keys $misses] {
    if {$name ni $ran} {
      puts "FAIL $name: listed in tests/misses but no test has that name"
      incr failed
    }
  }
}

# Print the summary
if {[dict size $misses]} {
  puts "known misses (tests/misses):"
  dict for {name reason} $misses {
    puts "  $name: $reason"
  }
}
puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
