# Post script of the tune bench

puts "tune bench post script"

set post_script [file join $root benches tune_post.tcl]
set committed_prediction [file join $root design transconductor.predicted.csv]

# Predicted Gm and bandwidth of the committed prediction at one corner, by VC point
proc committed_points {corner column} {
  global committed_prediction
  set points [dict create]
  set index [prediction_column $column]
  foreach line [split [slurp $committed_prediction] \n] {
    set values [split $line ,]
    if {[lindex $values 0] eq $corner && [lindex $values 1] eq "vc"} {
      dict set points [lindex $values 2] [lindex $values $index]
    }
  }
  return $points
}

# Index of a column of the committed prediction
proc prediction_column {column} {
  global committed_prediction
  set header [lsearch -inline -glob [split [slurp $committed_prediction] \n] "corner,*"]
  set index [lsearch -exact [split $header ,] $column]
  check {$index >= 0} "the committed prediction has no column $column"
  return $index
}

# Write a run.log of the tune bench with the given Gm and bandwidth by point
proc run_log {name gm bw {skip {}}} {
  global work
  set folder [file join $work post_$name]
  set text "Note: simulation of the tune bench\n"
  foreach point {1 2 3 4 5} {
    if {"gm_us_$point" ni $skip} {
      append text "gm_us_$point = [dict get $gm $point]\n"
    }
    append text "bw_mhz_$point = [dict get $bw $point]\n"
  }
  append text "gm_ratio = 1.9\n"
  spit [file join $folder run.log] $text
  return $folder
}

# Run the post script and return its status and output
proc post {folder corner {prediction {}}} {
  global post_script
  set saved [array get ::env SIGNOFF_*]
  set ::env(SIGNOFF_DIR) $folder
  set ::env(SIGNOFF_CORNER) $corner
  set words [list [info nameofexecutable] $post_script]
  if {$prediction ne {}} {
    lappend words $prediction
  }
  set status [catch {exec {*}$words 2>@1} output]
  array unset ::env SIGNOFF_*
  array set ::env $saved
  regsub {\nchild process exited abnormally$} $output {} output
  return [list $status $output]
}

proc printed {output name} {
  check {[regexp -line "^$name = (\\S+)\$" $output -> value]} "no $name in '$output'"
  return $value
}

# Scale some points of a dict of point to value
proc scaled {points changes} {
  foreach {point factor} $changes {
    dict set points $point [expr {[dict get $points $point] * $factor}]
  }
  return $points
}

# Errors of 5 % and 10 % at two points, in both orders, give 10 %; a bandwidth 20 % under the
# prediction gives 25 %, since the error is taken relative to the simulated figure
foreach {order changes} {first {2 1.05 4 1.1} second {2 1.1 4 1.05}} {
  test post_largest_${order}_order {
    set gm [committed_points tt_27 gm_us]
    set bw [committed_points tt_27 bw_mhz]
    set simulated_gm [dict map {point value} [scaled $gm $changes] {
      expr {[dict get $gm $point] ** 2 / $value}
    }]
    set folder [run_log largest_$order $simulated_gm [scaled $bw {3 0.8}]]
    lassign [post $folder tt_27] status output
    puts [join [lmap line [split $output \n] {string cat "  " $line}] \n]
    check {$status == 0} "status $status"
    near [printed $output gm_error_pct] 10 1e-3 gm_error_pct
    near [printed $output bw_error_pct] 25 1e-3 bw_error_pct
  }
}

# The last VC point counts as much as the others
test post_last_point {
  set gm [committed_points tt_27 gm_us]
  set simulated [dict replace $gm 5 [expr {[dict get $gm 5] / 1.1}]]
  set folder [run_log last_point $simulated [committed_points tt_27 bw_mhz]]
  lassign [post $folder tt_27] status output
  check {$status == 0} "status $status"
  near [printed $output gm_error_pct] 10 1e-3 gm_error_pct
  near [printed $output bw_error_pct] 0 1e-3 bw_error_pct
}

# Each corner reads its own rows: the tt_27 figures read at ss_125 show an error
test post_reads_own_corner {
  set folder [run_log own_corner [committed_points tt_27 gm_us] [committed_points tt_27 bw_mhz]]
  lassign [post $folder tt_27] status output
  check {$status == 0} "status $status"
  near [printed $output gm_error_pct] 0 1e-3 "gm_error_pct at tt_27"
  near [printed $output bw_error_pct] 0 1e-3 "bw_error_pct at tt_27"
  lassign [post $folder ss_125] status output
  check {$status == 0} "status $status"
  check {[printed $output gm_error_pct] > 5} "gm_error_pct at ss_125 is [printed $output gm_error_pct]"
}

# A dead cell reads as a bad figure
test post_dead_cell {
  set zero [dict create 1 0 2 0 3 4.477e-4 4 4.477e-4 5 4.477e-4]
  set floor [dict create 1 1 2 1 3 1 4 1 5 1]
  lassign [post [run_log dead $zero $floor] tt_27] status output
  check {$status == 0} "status $status: $output"
  near [printed $output gm_error_pct] 1e9 1 gm_error_pct
  check {[printed $output bw_error_pct] > 1e4} "bw_error_pct is [printed $output bw_error_pct]"
}

test post_missing_corner {
  global committed_prediction work
  set lines [lsearch -all -inline -not -glob [split [slurp $committed_prediction] \n] "tt_27,*"]
  set path [file join $work post_missing_corner transconductor.predicted.csv]
  spit $path [restamp [join $lines \n]]
  set folder [run_log missing_corner_run [committed_points tt_27 gm_us] [committed_points tt_27 bw_mhz]]
  lassign [post $folder tt_27 $path] status output
  check {$status == 1} "status $status"
  check {[string match "*$path: no prediction at corner tt_27*" $output]} "reason is '$output'"
}

test post_missing_point {
  global committed_prediction work
  set lines [lsearch -all -inline -not -glob [split [slurp $committed_prediction] \n] "tt_27,vc,4,*"]
  set path [file join $work post_missing_point transconductor.predicted.csv]
  spit $path [restamp [join $lines \n]]
  set folder [run_log missing_point_run [committed_points tt_27 gm_us] [committed_points tt_27 bw_mhz]]
  lassign [post $folder tt_27 $path] status output
  check {$status == 1} "status $status"
  check {[string match "*$path: no VC point 4 at corner tt_27*" $output]} "reason is '$output'"
}

test post_garbled_prediction {
  global committed_prediction work
  set pattern "^(tt_27,vc,3,(\[^,\]*,){[expr {[prediction_column gm_us] - 3}]})\[^,\]*,"
  set garbled [restamp [regsub -line $pattern [slurp $committed_prediction] {\18x.3,}]]
  set unstamped [regsub -line $pattern [slurp $committed_prediction] {\183.1,}]
  set folder [run_log garbled_run [committed_points tt_27 gm_us] [committed_points tt_27 bw_mhz]]
  foreach {name edited reason} [list \
      garbled $garbled "gm_us is '8x.3', not a finite number" \
      unstamped $unstamped "data checksum does not match the rows"] {
    set path [file join $work post_$name transconductor.predicted.csv]
    spit $path $edited
    lassign [post $folder tt_27 $path] status output
    check {$status == 1} "$name: status $status"
    check {[string match "*$path:*: $reason*" $output]} "$name: reason is '$output'"
  }
}

test post_missing_gm {
  set folder [run_log missing_gm [committed_points tt_27 gm_us] [committed_points tt_27 bw_mhz] gm_us_3]
  lassign [post $folder tt_27] status output
  check {$status == 1} "status $status"
  check {[string match "*run.log: figure gm_us_3 missing*" $output]} "reason is '$output'"
}

test post_missing_log {
  global work
  set folder [file join $work post_no_log]
  file mkdir $folder
  lassign [post $folder tt_27] status output
  check {$status == 1} "status $status"
  check {[string match "*[file join $folder run.log]: no such file*" $output]} "reason is '$output'"
}

test post_no_corner {
  global post_script
  set saved [array get ::env SIGNOFF_*]
  array unset ::env SIGNOFF_*
  set ::env(SIGNOFF_DIR) [file join $work post_no_log]
  set status [catch {exec [info nameofexecutable] $post_script 2>@1} output]
  array unset ::env SIGNOFF_*
  array set ::env $saved
  check {$status == 1} "status $status"
  check {[string match "*SIGNOFF_CORNER is not set*" $output]} "reason is '$output'"
}
