# Device table tests

puts "device tables"

package require umami::table

set ::env(PDK) ihp-sg13g2
set kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set tables_devices {sg13_hv_nmos sg13_hv_pmos}

# Tolerances of the second simulation, as fractions
set op_tolerances {id_per_um 0.01 gm_id 0.01 cgs_per_um 0.02}

# Read L = 1 um, Vsb = 0.4 V, Vgs = 1 V from a deck of its own
test tables_second_simulation {
  global cases work kit_init tables_devices op_tolerances
  set figures [dict create]
  foreach device $tables_devices {
    set deck [file join $cases op_$device.spice]
    dict set figures $device [umami::bench::run $deck [file join $work op_$device] \
      [dict keys $op_tolerances] $kit_init]
  }

  # Compare each deck with its own row, then with the other device's row
  foreach device $tables_devices other [lreverse $tables_devices] {
    set own [stored_row $device tt_27 1 0.4 1]
    set swapped [stored_row $other tt_27 1 0.4 1]
    dict for {name tolerance} $op_tolerances {
      set simulated [dict get $figures $device $name]
      set stored [dict get $own $name]
      set difference [expr {($simulated - $stored) / $stored}]
      puts [format "  %s %s: deck %.5g, table %.5g, difference %+.3f %% (tolerance %g %%)" \
        $device $name $simulated $stored [expr {100 * $difference}] [expr {100 * $tolerance}]]
      check {abs($difference) <= $tolerance} "$device $name differs from the table by [expr {100 * $difference}] %"
      check {abs($simulated / 2 - $stored) > $tolerance * $stored} "$device $name: half the value would pass"
      check {abs(2 * $simulated - $stored) > $tolerance * $stored} "$device $name: twice the value would pass"
      check {abs($simulated - [dict get $swapped $name]) > $tolerance * [dict get $swapped $name]} \
        "$device $name: the $other row would pass"
    }
  }
}

# Refuse a kit that the specification does not name
test tables_refuses_kit {
  global work
  set out [file join $work tables_nokit]
  set saved $::env(PDK)
  set ::env(PDK) nokit
  try {
    lassign [umami_gm tables --out $out tt_27] status output
  } finally {
    set ::env(PDK) $saved
  }
  puts "  status $status: $output"
  check {$status == 1} "status $status"
  check {[string match "*environment: PDK is nokit*ihp-sg13g2*" $output]} "reason is '$output'"
  check {![file exists $out]} "$out was written"
}

test tables_refuses_corner {
  global work
  set out [file join $work tables_corner]
  lassign [umami_gm tables --out $out tt_27 xx_27] status output
  puts "  status $status: $output"
  check {$status == 1} "status $status"
  check {[string match "*unknown corner xx_27*" $output]} "reason is '$output'"
  check {![file exists $out]} "$out was written"
}

test tables_refuses_jobs {
  global work
  set out [file join $work tables_jobs]
  foreach jobs {0 two} {
    lassign [umami_gm tables --jobs $jobs --out $out tt_27] status output
    puts "  --jobs $jobs, status $status: $output"
    check {$status == 1} "--jobs $jobs: status $status"
    check {[string match "*--jobs is '$jobs'*" $output]} "--jobs $jobs: reason is '$output'"
    check {![file exists $out]} "--jobs $jobs: $out was written"
  }
}

# Keep the old table when every ngspice run fails
test tables_keeps_old_on_failure {
  global work
  set bin [file join $work fake_ngspice]
  spit [file join $bin ngspice] "#!/bin/sh\nif \[ \"\$1\" = -v \]; then\n  echo ngspice-45\n  exit 0\nfi\nexit 1\n"
  file attributes [file join $bin ngspice] -permissions 0755
  set out [file join $work tables_failed]
  set old [file join $out sg13_hv_nmos_tt_27.csv]
  spit $old "old table\n"
  set saved $::env(PATH)
  set ::env(PATH) "$bin:$saved"
  try {
    lassign [umami_gm tables --out $out tt_27] status output
  } finally {
    set ::env(PATH) $saved
  }
  puts "  status $status: [lindex [split $output \n] end-2]"
  check {$status == 1} "status $status: $output"
  check {[string match "*2 of 2 runs failed*" $output]} "reason is '$output'"
  check {[slurp $old] eq "old table\n"} "the old table changed"
  check {![file exists [file join $out sg13_hv_pmos_tt_27.csv]]} "a pmos table was written"
  set left [glob -nocomplain -directory $out .*.tmp *.tmp]
  check {![llength $left]} "temporary files left: $left"
}

# Rebuild tt_27 and ff_m40 and compare them with the stored tables
test tables_rebuild_two_corners {
  global root work cases tables_devices
  set corners {tt_27 ff_m40}
  set out [file join $work tables_rebuilt]
  set stored [file join $work tables_rebuilt_stored]
  file mkdir $stored
  foreach device $tables_devices {
    foreach corner $corners {
      file copy -force [file join $cases tables ${device}_$corner.csv] $stored
    }
  }
  lassign [umami_gm tables --jobs 2 --out $out {*}$corners] status output
  puts [join [lmap line [split $output \n] {string cat "  " $line}] \n]
  check {$status == 0} "tables failed with status $status"
  lassign [umami_gm compare $stored $out] status output
  puts "  $output"
  check {$status == 0} "compare failed with status $status"

  # Report the largest difference of each column
  foreach device $tables_devices {
    foreach corner $corners {
      set old [umami::table::read [file join $stored ${device}_$corner.csv]]
      set new [umami::table::read [file join $out ${device}_$corner.csv]]
      set worst {}
      foreach column {id_per_um gm_id cgs_per_um} {
        set index [lsearch -exact [dict get $old columns] $column]
        set largest 0.0
        foreach a [dict get $old rows] b [dict get $new rows] {
          set x [lindex $a $index]
          set y [lindex $b $index]
          if {$x != 0} {
            set largest [expr {max($largest, abs($y - $x) / abs($x))}]
          }
        }
        lappend worst "$column [format %.2g $largest]"
      }
      puts "  $device $corner largest relative difference: [join $worst {, }]"
    }
  }
}

# Check that the stored tables follow temperature and process
test tables_corner_sense {
  global cases
  set fit [umami::table::read [file join $cases squarelaw.csv]]
  set vth [dict create]
  set kprime [dict create]
  foreach row [dict get $fit rows] {
    lassign $row device corner l_um vsb_v vov_min vov_max k threshold
    if {$l_um == 2 && $vsb_v == 0 && $vov_min == 0.5} {
      dict set vth $device $corner $threshold
      dict set kprime $device $corner $k
    }
  }
  foreach device {sg13_hv_nmos sg13_hv_pmos} {
    set threshold [dict get $vth $device]
    set k [dict get $kprime $device]
    puts "  $device L = 2 um: Vth $threshold"

    # Vth and k' fall with temperature
    foreach {cold hot} {tt_m40 tt_27 tt_27 tt_125 ss_m40 ss_125 ff_m40 ff_125} {
      check {[dict get $threshold $cold] - [dict get $threshold $hot] > 0.05} \
        "$device: Vth [dict get $threshold $cold] V at $cold against [dict get $threshold $hot] V at $hot"
      check {[dict get $k $cold] > 1.2 * [dict get $k $hot]} \
        "$device: k' [dict get $k $cold] at $cold against [dict get $k $hot] at $hot"
    }

    # Vth rises from fast to slow at each temperature
    foreach temperature {m40 125} {
      set fast [dict get $threshold ff_$temperature]
      set typical [dict get $threshold tt_$temperature]
      set slow [dict get $threshold ss_$temperature]
      check {$fast < $typical && $typical < $slow} "$device at $temperature: Vth ff $fast, tt $typical, ss $slow"
    }
  }
}

# Hold the study's ratios at ff_m40 to the ratio command and to the fitted Vth
test tables_study_ff_m40 {
  global root cases work
  set script [file join $root benches tables_study.tcl]
  set output [exec [info nameofexecutable] $script]
  set rows [regexp -all -inline -line {^\| ff_m40 \| ([0-9.]+) \| ([0-9.]+) \|$} $output]
  check {[llength $rows] == 3} "no single ff_m40 ratio row in:\n$output"
  lassign $rows line from_columns from_fit
  lassign [umami_gm ratio --tables [file join $cases tables] sg13_hv_nmos ff_m40 2 0 1.3 1.9] status ratio
  check {$status == 0} "ratio gave status $status: $ratio"
  regexp {gm_ratio = (\S+)} $ratio -> ratio
  set row [lsearch -inline -glob [split [slurp [file join $cases squarelaw.csv]] \n] "sg13_hv_nmos,ff_m40,2,0,0.5,1.4,*"]
  set vth [lindex [split $row ,] 7]
  set hand [expr {(1.9 - $vth) / (1.3 - $vth)}]
  puts "  ff_m40: columns $from_columns (ratio command $ratio), fit $from_fit (hand $hand from Vth $vth)"
  near $from_columns $ratio 0.0006 "ratio from the gm columns"
  near $from_fit $hand 0.0006 "ratio from the fit"

  # Refuse a folder without tables
  set status [catch {exec [info nameofexecutable] $script [file join $work no_tables] [file join $cases squarelaw.csv] 2>@1} message]
  puts "  refused: [lindex [split $message \n] 0]"
  check {$status == 1 && [string match "*no such file*" $message]} "a missing folder gave status $status: $message"
}

# Refuse, without waiting for ever, when no ngspice process can be started
test tables_start_failure {
  global root work
  set out [file join $work tables_no_start]
  set script [file join $work tables_no_start.tcl]
  spit $script [string map [list @ROOT@ $root @OUT@ $out] {
    lappend auto_path [file join @ROOT@ lib umami]
    package require umami::tables
    rename open real_open
    proc open {name args} {
      if {[string index $name 0] eq "|"} {
        error "couldn't execute \"ngspice\": no such file or directory"
      }
      real_open $name {*}$args
    }
    set status [catch {umami::tables::run {jobs 2 corners tt_27 out @OUT@ command test}} message options]
    puts "status $status [lrange [dict get $options -errorcode] 0 1]: [lindex [split $message \n] 0]"
  }]

  # A hang here is a failure, so the child gets a guard time
  set status [catch {exec timeout 120 [info nameofexecutable] $script 2>@1} output]
  puts [join [lmap line [split $output \n] {string cat "  " $line}] \n]
  check {$status == 0} "the child did not end cleanly: $output"
  check {[string match "*status 1 UMAMI RUN: tables: 2 of 2 runs failed, no table written*" $output]} "wrong reason: $output"
  check {![llength [glob -nocomplain -directory $out *.csv]]} "a table was written"
}
