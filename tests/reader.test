# Table reader on corrupted tables

puts "table reader on corrupted tables"

set reader_device [file join $cases tables sg13_hv_nmos_tt_27.csv]
set reader_squarelaw [file join $cases squarelaw.csv]

# Set one value of a data row, by line number and column index
proc reader_set {lines number column value} {
  set values [split [lindex $lines $number-1] ,]
  lset values $column $value
  return [lreplace $lines $number-1 $number-1 [join $values ,]]
}

# Check that a clean copy passes and the edited copy is refused at one line for one reason
# The edit is a lambda over the list of lines. A fresh checksum is written after it
# unless stamp is 0, so that the refusal under test is the one that fires.
proc reader_refused {name source edit line reason {stamp 1}} {
  global work
  set path [file join $work reader $name.csv]
  set clean [slurp $source]
  spit $path $clean
  lassign [umami_gm check $path] status output
  check {$status == 0} "the clean copy gave status $status: $output"

  set text "[join [apply $edit [split [string trimright $clean \n] \n]] \n]\n"
  if {$stamp} {
    set text [restamp $text]
  }
  spit $path $text
  lassign [umami_gm check $path] status output
  set expected "umami-gm: $path:$line: $reason"
  check {$status == 1 && $output eq $expected} "status $status, output '$output', expected status 1 and '$expected'"
  puts "  $name: $reason"
}

# Header of a device table
test reader_missing_key {
  reader_refused missing_key $reader_device {lines {lreplace $lines 6 6}} 16 "missing header key vds_v"
}

test reader_unknown_device {
  reader_refused unknown_device $reader_device {lines {lset lines 2 "# device: sg13_lv_nmos"}} 3 "unknown device sg13_lv_nmos"
}

test reader_unknown_corner {
  reader_refused unknown_corner $reader_device {lines {lset lines 3 "# corner: nokit_tt"}} 4 "unknown corner nokit_tt"
}

test reader_header_form {
  reader_refused header_form $reader_device {lines {lset lines 6 "# vds_v 1.65"}} 7 "header line is not '# key: value'"
}

test reader_header_number {
  reader_refused header_number $reader_device {lines {lset lines 5 "# temperature_c: 27C"}} 6 "temperature_c is '27C', not a finite number"
}

test reader_unknown_key {
  reader_refused unknown_key $reader_device {lines {linsert $lines 7 "# supply_v: 3.3"}} 8 "unknown header key supply_v"
}

test reader_key_twice {
  reader_refused key_twice $reader_device {lines {linsert $lines 7 "# vds_v: 1.65"}} 8 "header key vds_v given twice"
}

test reader_table_kind {
  reader_refused table_kind $reader_device {lines {lset lines 1 "# table: devices"}} 17 "no known table kind in the header"
}

# Column line and rows of a device table
test reader_column_line {
  set columns l_um,vsb_v,vgs_v,id_per_um,gm_id,gds_id,vth_v,cgs_per_um,cgd_per_um,csb_per_um,cdb_per_um
  set swapped l_um,vsb_v,vgs_v,id_per_um,gds_id,gm_id,vth_v,cgs_per_um,cgd_per_um,csb_per_um,cdb_per_um
  reader_refused column_line $reader_device [list lines [list lset lines 16 $swapped]] 17 \
    "columns are '$swapped', expected '$columns'"
}

test reader_column_count {
  reader_refused column_count $reader_device {lines {lset lines 19 [join [lrange [split [lindex $lines 19] ,] 0 end-1] ,]}} \
    20 "10 values, expected 11"
}

test reader_not_number {
  reader_refused not_number $reader_device {lines {reader_set $lines 20 4 nan}} 20 "gm_id is 'nan', not a finite number"
}

test reader_overflow {
  reader_refused overflow $reader_device {lines {reader_set $lines 20 7 1e400}} 20 "cgs_per_um is '1e400', not a finite number"
}

test reader_vgs_falls {
  reader_refused vgs_falls $reader_device {lines {reader_set $lines 20 2 0.04}} 20 "vgs_v 0.04 does not rise (previous row 0.05)"
}

test reader_vgs_repeats {
  reader_refused vgs_repeats $reader_device {lines {reader_set $lines 20 2 0.05}} 20 "vgs_v 0.05 does not rise (previous row 0.05)"
}

test reader_negative_current {
  reader_refused negative_current $reader_device {lines {reader_set $lines 18 3 -4.521e-14}} 18 "negative current id_per_um -4.521e-14"
}

test reader_no_rows {
  reader_refused no_rows $reader_device {lines {lrange $lines 0 16}} 17 "no data rows"
}

# Checksum of a device table
test reader_checksum {
  set edit {lines {reader_set $lines 18 4 25.034}}
  set lines [apply $edit [split [string trimright [slurp $reader_device] \n] \n]]
  set sum [data_sum "[join $lines \n]\n"]
  reader_refused checksum $reader_device $edit 16 "data checksum does not match the rows ($sum)" 0
}

# Rows of the square-law table
test reader_squarelaw_device {
  reader_refused squarelaw_device $reader_squarelaw {lines {reader_set $lines 9 0 sg13_lv_nmos}} 9 "unknown device sg13_lv_nmos"
}

test reader_squarelaw_corner {
  reader_refused squarelaw_corner $reader_squarelaw {lines {reader_set $lines 9 1 nokit_tt}} 9 "unknown corner nokit_tt"
}

test reader_missing_file {
  set path [file join $work reader missing_file.csv]
  spit $path [slurp $reader_device]
  lassign [umami_gm check $path] status output
  check {$status == 0} "the clean copy gave status $status: $output"
  file delete $path
  lassign [umami_gm check $path] status output
  check {$status == 1 && $output eq "umami-gm: $path: no such file"} "status $status, output '$output'"
}
