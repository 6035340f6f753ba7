# Thick-oxide marker tests

puts "thick-oxide marker"

proc marker_run {args} {
  global root
  set status [catch {exec python3 [file join $root layout thick_oxide.py] {*}$args 2>@1} output]
  return [list $status $output]
}

proc marker_case {kind} {
  global cases work
  set path [file join $work marker_$kind.gds]
  file mkdir $work
  exec python3 [file join $cases marker_gds.py] write $kind $path
  return $path
}

test marker_two_become_one {
  global cases
  set path [marker_case two]
  check {[exec python3 [file join $cases marker_gds.py] count $path] == 2} "the case does not start with two markers"
  lassign [marker_run $path] status output
  check {$status == 0} "thick_oxide.py failed: $output"
  set count [exec python3 [file join $cases marker_gds.py] count $path]
  check {$count == 1} "the marker is $count polygons after the script"
}

test marker_none_fails {
  lassign [marker_run [marker_case none]] status output
  check {$status != 0} "a GDS without ThickGateOx passed"
  check {[string match "*no ThickGateOx*" $output]} "wrong reason: $output"
}

test marker_missing_file_fails {
  global work
  lassign [marker_run [file join $work no_such.gds]] status output
  check {$status != 0} "a missing GDS passed"
}

test marker_garbled_file_fails {
  global work
  set path [file join $work garbled.gds]
  spit $path "this is not a GDS file\n"
  lassign [marker_run $path] status output
  check {$status != 0} "a garbled GDS passed"
}
