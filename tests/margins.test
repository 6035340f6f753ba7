# Margins script tests

puts "margins over corners"

set margins_script [file join $root benches margins.tcl]

# Run the margins script and return its exit status and output
proc margins_run {script args} {
  set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
  regsub {\nchild process exited abnormally$} $output {} output
  return [list $status $output]
}

# Read a margins table as a dict of corner to column title to value
proc margins_table {path} {
  set rows [dict create]
  set titles {}
  foreach line [split [slurp $path] \n] {
    if {![string match "|*" $line] || [string match "|---*" $line]} {
      continue
    }
    set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    if {$titles eq {}} {
      set titles $cells
      continue
    }
    check {[llength $cells] == [llength $titles]} "row '$line' has [llength $cells] cells for [llength $titles] titles"
    set row [dict create]
    foreach title [lrange $titles 1 end] cell [lrange $cells 1 end] {
      check {[string is double -strict $cell]} "[lindex $cells 0]: '$title' is '$cell'"
      dict set row $title $cell
    }
    dict set rows [lindex $cells 0] $row
  }
  return $rows
}

# Copy the script and what it reads into a root of its own
proc margins_root {name} {
  global root work
  set copy [file join $work $name]
  foreach path {benches/margins.tcl lib/umami/bench.tcl lib/umami/limits.tcl lib/umami/pkgIndex.tcl signoff/transconductor.limits.toml} {
    file mkdir [file join $copy [file dirname $path]]
    file copy -force [file join $root $path] [file join $copy $path]
  }
  return $copy
}

# Supply current falls and M1 overdrive rises from -40 C to 125 C
test margins_temperature_sense {
  global margins_script
  set out [file join $work margins_hot_cold]
  lassign [margins_run $margins_script -out $out tt_m40 tt_125] status output
  check {$status == 0} "margins.tcl failed: $output"
  set table [margins_table [file join $out margins.md]]
  check {[dict keys $table] eq {tt_m40 tt_125}} "table rows are [dict keys $table]"
  set cold [dict get $table tt_m40]
  set hot [dict get $table tt_125]
  puts "  tt_m40: $cold"
  puts "  tt_125: $hot"
  set supply {Supply (uA)}
  set overdrive {M1, M2 Vgs - Vth at full input (V)}
  check {[dict get $cold $supply] - [dict get $hot $supply] > 50} \
    "supply is [dict get $cold $supply] uA cold and [dict get $hot $supply] uA hot"
  check {[dict get $hot $overdrive] - [dict get $cold $overdrive] > 0.05} \
    "M1 overdrive is [dict get $cold $overdrive] V cold and [dict get $hot $overdrive] V hot"
  foreach corner {tt_m40 tt_125} {
    set row [dict get $table $corner]
    check {[dict get $row {Output imbalance at rest (%)}] < 1} "$corner: imbalance [dict get $row {Output imbalance at rest (%)}] %"
    check {[dict get $row {sqrt(k3/k5) least}] <= [dict get $row {sqrt(k3/k5) greatest}]} "$corner: least sqrt(k3/k5) above greatest"
  }
}

test margins_all_corners {
  global margins_script
  set out [file join $work margins_all]
  lassign [margins_run $margins_script -out $out] status output
  check {$status == 0} "margins.tcl failed: $output"
  set table [margins_table [file join $out margins.md]]
  set expected {tt_27 tt_m40 tt_125 ss_m40 ss_125 ff_m40 ff_125}
  check {[dict keys $table] eq $expected} "table rows are [dict keys $table]"
}

test margins_unknown_corner {
  global margins_script
  set out [file join $work margins_unknown]
  lassign [margins_run $margins_script -out $out tt_27 nokit_corner] status output
  check {$status == 1} "an unknown corner gave status $status: $output"
  check {[string match "*unknown corner nokit_corner*" $output]} "wrong reason: $output"
  check {![file exists [file join $out margins.md]]} "a table was written"
  puts "  refused: $output"
}

test margins_missing_bench {
  set copy [margins_root margins_no_bench]
  lassign [margins_run [file join $copy benches margins.tcl] tt_27] status output
  check {$status == 1} "a missing op_tb.spice gave status $status: $output"
  check {[string match "*op_tb.spice is missing*" $output]} "wrong reason: $output"
}

test margins_garbled_corner {
  set copy [margins_root margins_garbled]
  set limits [file join $copy signoff transconductor.limits.toml]
  set text [slurp $limits]
  check {[regsub -line {^temp = 125$} $text {temp = hot} text]} "no corner at 125 C to garble"
  spit $limits $text
  file mkdir [file join $copy build netlist]
  file copy [file join $root build netlist op_tb.spice] [file join $copy build netlist op_tb.spice]
  lassign [margins_run [file join $copy benches margins.tcl] tt_27] status output
  check {$status == 1} "a garbled temperature gave status $status: $output"
  check {[string match "*temp is 'hot', not a number*" $output]} "wrong reason: $output"
}
