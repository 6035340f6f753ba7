# Table compare

puts "umami-gm compare"

set compare_device [file join $cases tables sg13_hv_nmos_tt_27.csv]
set compare_squarelaw [file join $cases squarelaw.csv]

# Copy a table, change one value by an expression of $old and write a fresh checksum
proc compare_copy {name source {line 0} {column {}} {change {}}} {
  global work
  set path [file join $work compare $name [file tail $source]]
  set text [slurp $source]
  set old {}
  set new {}
  if {$line} {
    set lines [split [string trimright $text \n] \n]
    set columns [split [lindex $lines [lsearch -not -glob $lines "#*"]] ,]
    set index [lsearch -exact $columns $column]
    check {$index >= 0} "[file tail $source] has no column $column"
    set values [split [lindex $lines $line-1] ,]
    set old [lindex $values $index]
    set new [format %.10g [expr $change]]
    lset values $index $new
    lset lines $line-1 [join $values ,]
    set text [restamp "[join $lines \n]\n"]
  }
  spit $path $text
  return [list $path $old $new]
}

# Run compare and check its exit status and, when given, one line of its output
proc compare_expect {stored new status {line {}}} {
  lassign [umami_gm compare $stored $new] got output
  check {$got == $status} "compare gave status $got, expected $status: $output"
  if {$line ne {}} {
    check {$line in [split $output \n]} "compare output lacks '$line': $output"
  }
  puts "  [lindex [split $output \n] end]"
}

# Clean copies
test compare_itself {
  lassign [compare_copy itself $compare_device] path
  compare_expect $path $path 0 "compare: $path matches $path (1 table)"
  compare_expect $compare_device $path 0
}

test compare_folder {
  set folder [file join $work compare folder]
  file copy [file join $cases tables] $folder
  compare_expect [file join $cases tables] $folder 0 "compare: $folder matches [file join $cases tables] (14 tables)"
}

# Relative tolerance, on a value far from its floor
test compare_relative_fails {
  foreach scale {1.002 0.998 1.0011 0.9989} {
    lassign [compare_copy relative_$scale $compare_device 48 id_per_um "\$old * $scale"] path old new
    compare_expect $compare_device $path 1 "$path:48: id_per_um is $new, $compare_device:48 has $old"
  }
}

test compare_relative_passes {
  foreach scale {1.0009 0.9991} {
    lassign [compare_copy relative_$scale $compare_device 48 id_per_um "\$old * $scale"] path
    compare_expect $compare_device $path 0
  }
}

test compare_fifth_digit {
  lassign [compare_copy fifth_digit $compare_device 18 gm_id 25.034] path old
  check {$old eq "25.033"} "gm_id on line 18 is $old, not 25.033"
  compare_expect $compare_device $path 0
}

# Absolute tolerance of the fit error
test compare_fit_error_fails {
  foreach step {0.0011 -0.0011} {
    lassign [compare_copy fit_error_$step $compare_squarelaw 9 fit_error "\$old + $step"] path old new
    compare_expect $compare_squarelaw $path 1 "$path:9: fit_error is $new, $compare_squarelaw:9 has $old"
  }
}

test compare_fit_error_passes {
  foreach step {0.0009 -0.0009} {
    lassign [compare_copy fit_error_$step $compare_squarelaw 9 fit_error "\$old + $step"] path
    compare_expect $compare_squarelaw $path 0
  }
}

# Floor of id_per_um, 1e-15 A/um, on a leakage current of 4.5e-14 A/um
test compare_floor_fails {
  foreach step {1.1e-15 -1.1e-15} {
    lassign [compare_copy floor_$step $compare_device 18 id_per_um "\$old + $step"] path old new
    compare_expect $compare_device $path 1 "$path:18: id_per_um is $new, $compare_device:18 has $old"
  }
}

test compare_floor_passes {
  foreach step {0.9e-15 -0.9e-15} {
    lassign [compare_copy floor_$step $compare_device 18 id_per_um "\$old + $step"] path
    compare_expect $compare_device $path 0
  }
}

# Rows
test compare_missing_row {
  lassign [compare_copy missing_row $compare_device] path
  set lines [split [string trimright [slurp $path] \n] \n]
  spit $path [restamp "[join [lreplace $lines 47 47] \n]\n"]
  compare_expect $compare_device $path 1 "$path: 1339 rows, $compare_device has 1340"
}

test compare_extra_row {
  lassign [compare_copy extra_row $compare_device] path
  set lines [split [string trimright [slurp $path] \n] \n]
  spit $path [restamp "[join [lreplace $lines 47 47] \n]\n"]
  compare_expect $path $compare_device 1 "$compare_device: 1340 rows, $path has 1339"
}

test compare_garbled {
  lassign [compare_copy garbled $compare_device] path
  set text [string range [slurp $path] 0 end-40]
  spit $path $text
  set lines [split $text \n]
  set count [llength [split [lindex $lines end] ,]]
  compare_expect $compare_device $path 1 "umami-gm: $path:[llength $lines]: $count values, expected 11"
}

# Files of a folder
proc compare_tables {name tables} {
  global work cases
  set folder [file join $work compare $name]
  file mkdir $folder
  foreach table $tables {
    file copy [file join $cases tables $table] $folder
  }
  return $folder
}

test compare_missing_file {
  set stored [compare_tables missing_stored {sg13_hv_nmos_tt_27.csv sg13_hv_pmos_tt_27.csv}]
  set new [compare_tables missing_new {sg13_hv_nmos_tt_27.csv}]
  compare_expect $stored $new 1 "$new: no sg13_hv_pmos_tt_27.csv, which $stored holds"
}

test compare_extra_file {
  set stored [compare_tables extra_stored {sg13_hv_nmos_tt_27.csv}]
  set new [compare_tables extra_new {sg13_hv_nmos_tt_27.csv sg13_hv_pmos_tt_27.csv}]
  compare_expect $stored $new 1 "$new: sg13_hv_pmos_tt_27.csv is extra, $stored has no such table"
}

test compare_folder_squarelaw {
  set stored [compare_tables squarelaw_stored {sg13_hv_nmos_tt_27.csv}]
  set new [compare_tables squarelaw_new {sg13_hv_nmos_tt_27.csv}]
  file copy $compare_squarelaw $new
  compare_expect $stored $new 0 "compare: $new matches $stored (1 table)"
}

# Header keys
test compare_header_key {
  lassign [compare_copy header_key $compare_device] path
  set text [slurp $path]
  check {[regsub -line {^# temperature_c: 27$} $text {# temperature_c: 28} text] == 1} "no temperature_c line"
  spit $path $text
  compare_expect $compare_device $path 1 "$path: header temperature_c is '28', $compare_device has '27'"
}

test compare_command_line {
  lassign [compare_copy command_line $compare_device] path
  set text [slurp $path]
  check {[regsub -line {^# command: .*$} $text {# command: umami-gm tables --jobs 2 tt_27} text] == 1} "no command line"
  spit $path $text
  compare_expect $compare_device $path 0
}

# A change inside the tolerance gives a new checksum, which must not fail the compare
test compare_checksum_differs {
  lassign [compare_copy checksum_differs $compare_device 48 id_per_um {$old * 1.0005}] path
  set pattern {^# data_sha256: (.*)$}
  regexp -line $pattern [slurp $compare_device] -> stored_sum
  regexp -line $pattern [slurp $path] -> new_sum
  check {$stored_sum ne $new_sum} "the checksum did not change"
  compare_expect $compare_device $path 0
}
