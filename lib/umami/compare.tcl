# Tolerant comparison of stored and rebuilt tables

package require umami::table
package provide umami::compare 0.1

namespace eval umami::compare {
  namespace export files folders run

  variable relative 1e-3

  # Absolute floors near zero, by column
  variable floors {
    l_um 1e-9 vsb_v 1e-9 vgs_v 1e-9 vov_min_v 1e-9 vov_max_v 1e-9
    id_per_um 1e-15 gm_id 1e-6 gds_id 1e-6 vth_v 1e-6
    cgs_per_um 1e-21 cgd_per_um 1e-21 csb_per_um 1e-21 cdb_per_um 1e-21
    kprime_a_per_v2 1e-9
    ibias_ua 1e-9 vc_v 1e-9 v0_v 1e-6 id1_ua 1e-6 k1_ua_per_v2 1e-6 vth1_v 1e-6 k35_root 1e-6 x_gain 1e-6
    gm_us 1e-6 gm5_us 1e-6 gm1_us 1e-6
    cgs5_ff 1e-4 csb5_ff 1e-4 cdb9_ff 1e-4 cgs1_ff 1e-4 cdb3_ff 1e-4 cdb5_ff 1e-4
    cgd3_ff 1e-4 cgd1_ff 1e-4 cdb1_ff 1e-4
    bare_pole_mhz 1e-6 x_pole_mhz 1e-6 out_pole_mhz 1e-6 bw_mhz 1e-6 bw_unwired_mhz 1e-6
  }

  # Columns held to an absolute tolerance alone, and columns held exactly
  variable absolute {fit_error 1e-3}
  variable exact {device corner points sweep point}

  # Header keys that may differ between machines
  variable free_keys {command ngspice data_sha256}
}

# Compare two tables and return the differences
proc umami::compare::files {stored new} {
  variable relative
  variable floors
  variable absolute
  variable exact
  variable free_keys
  set old [umami::table::read $stored]
  set fresh [umami::table::read $new]
  if {[dict get $old kind] ne [dict get $fresh kind]} {
    return [list "$new: a [dict get $fresh kind] table, $stored is a [dict get $old kind] table"]
  }

  # Header keys
  set differences {}
  dict for {key value} [dict get $old header] {
    if {$key in $free_keys} {
      continue
    }
    set other [dict get $fresh header $key]
    if {$other ne $value} {
      lappend differences "$new: header $key is '$other', $stored has '$value'"
    }
  }

  # Rows, value by value
  set old_rows [dict get $old rows]
  set new_rows [dict get $fresh rows]
  if {[llength $old_rows] != [llength $new_rows]} {
    lappend differences "$new: [llength $new_rows] rows, $stored has [llength $old_rows]"
    return $differences
  }
  set columns [dict get $old columns]
  foreach old_row $old_rows new_row $new_rows old_line [dict get $old row_lines] new_line [dict get $fresh row_lines] {
    foreach column $columns a $old_row b $new_row {
      if {$column in $exact} {
        set same [expr {$a eq $b}]
      } elseif {[dict exists $absolute $column]} {
        set same [expr {abs($a - $b) <= [dict get $absolute $column]}]
      } else {
        set allowed [expr {max($relative * max(abs($a), abs($b)), [dict get $floors $column])}]
        set same [expr {abs($a - $b) <= $allowed}]
      }
      if {!$same} {
        lappend differences "$new:$new_line: $column is $b, $stored:$old_line has $a"
      }
    }
  }
  return $differences
}

# Compare the tables of two folders, leaving out the square-law table
proc umami::compare::folders {stored new} {
  set differences {}
  set names {}
  foreach folder [list $stored $new] {
    if {![file isdirectory $folder]} {
      return -code error -errorcode {UMAMI INPUT} "$folder: no such folder"
    }
    set found [lsort [lmap path [glob -nocomplain -directory $folder *.csv] {file tail $path}]]
    lappend names [lsearch -all -inline -exact -not $found squarelaw.csv]
  }
  lassign $names old_names new_names
  foreach name $old_names {
    if {$name ni $new_names} {
      lappend differences "$new: no $name, which $stored holds"
    }
  }
  foreach name $new_names {
    if {$name ni $old_names} {
      lappend differences "$new: $name is extra, $stored has no such table"
    }
  }
  if {![llength $old_names]} {
    lappend differences "$stored: no tables"
  }
  foreach name $old_names {
    if {$name in $new_names} {
      lappend differences {*}[files [file join $stored $name] [file join $new $name]]
    }
  }
  return [list [llength $old_names] $differences]
}

# Compare two files or two folders and report
proc umami::compare::run {stored new} {
  if {[file isdirectory $stored] || [file isdirectory $new]} {
    lassign [folders $stored $new] count differences
  } else {
    set count 1
    set differences [files $stored $new]
  }
  foreach difference [lrange $differences 0 19] {
    puts $difference
  }
  if {[llength $differences] > 20} {
    puts "... and [expr {[llength $differences] - 20}] more"
  }
  if {[llength $differences]} {
    set count [llength $differences]
    set noun [expr {$count == 1 ? "difference" : "differences"}]
    return -code error -errorcode {UMAMI COMPARE} "compare: $count $noun between $stored and $new"
  }
  puts "compare: $new matches $stored ($count [expr {$count == 1 ? {table} : {tables}}])"
}
