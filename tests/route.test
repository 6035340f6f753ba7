# Router tests, in plain Tcl

puts "router"

source [file join $root layout route.tcl]
route::setup 0.005 0.6

# Expect a script to fail with a message that matches a pattern
proc route_fails {script pattern} {
  if {![catch {uplevel 1 $script} message]} {
    error "no error from: $script"
  }
  if {![string match $pattern $message]} {
    error "message '$message' does not match '$pattern'"
  }
  puts "  refused: $message"
}

proc trunk_group {name x1 x2 want} {
  return [dict create name $name hull [list $x1 $x2] span [expr {$x2 - $x1}] want $want]
}

proc column_wire {name x1 x2 y1 y2} {
  return [dict create name $name x1 $x1 x2 $x2 y1 $y1 y2 $y2]
}

test route_trunk_nearest {
  set trunks [route::assign_trunks [dict create A [trunk_group A 0 10 3.1]] 0 6]
  check {[dict get $trunks A] eq "3.000"} "trunk of A is at [dict get $trunks A], not 3.000"
  set trunks [route::assign_trunks [dict create A [trunk_group A 0 10 3.4]] 0 6]
  check {[dict get $trunks A] eq "3.600"} "trunk of A is at [dict get $trunks A], not 3.600"
  set trunks [route::assign_trunks [dict create A [trunk_group A 0 10 -5]] 1.2 6]
  check {[dict get $trunks A] eq "1.200"} "trunk of A is at [dict get $trunks A], not at the band floor 1.200"
}

test route_trunk_overlap {
  set groups [dict create A [trunk_group A 0 10 3.0] B [trunk_group B 5 8 3.0]]
  set trunks [route::assign_trunks $groups 0 6]
  puts "  overlapping groups: $trunks"
  check {[dict get $trunks A] eq "3.000"} "the wider group A lost its height: $trunks"
  set gap [expr {abs([dict get $trunks A] - [dict get $trunks B])}]
  check {$gap > 0.6 - 1e-9} "overlapping groups share a trunk: $trunks"
  check {abs([dict get $trunks B] - 3.0) < 0.6 + 1e-9} "B is not on the free height nearest 3.0: $trunks"
}

# The free height nearest 3.2 is 3.6, exactly one pitch above A
test route_trunk_nearest_free {
  set groups [dict create A [trunk_group A 0 10 3.0] B [trunk_group B 2 6 3.2]]
  set trunks [route::assign_trunks $groups 0 6]
  puts "  trunks: $trunks"
  check {[dict get $trunks B] eq "3.600"} "B is at [dict get $trunks B], not on the nearest free height 3.600"
}

# Hulls 0.59 apart are closer than the pitch, and 0.61 apart are not
test route_trunk_overlap_margin {
  set near [route::assign_trunks [dict create A [trunk_group A 0 2 3.0] B [trunk_group B 2.59 5 3.0]] 0 6]
  check {[dict get $near A] ne [dict get $near B]} "hulls 0.59 apart share a trunk: $near"
  set apart [route::assign_trunks [dict create A [trunk_group A 0 2 3.0] B [trunk_group B 2.61 5 3.0]] 0 6]
  check {[dict get $apart A] eq [dict get $apart B]} "hulls 0.61 apart were kept off one trunk: $apart"
}

test route_trunk_order {
  set wide [trunk_group A 0 10 3.0]
  set narrow [trunk_group B 2 6 3.2]
  set forward [route::assign_trunks [dict create A $wide B $narrow] 0 6]
  set backward [route::assign_trunks [dict create B $narrow A $wide] 0 6]
  puts "  forward $forward, backward $backward"
  foreach name {A B} {
    check {[dict get $forward $name] eq [dict get $backward $name]} \
      "$name moves with the input order: $forward against $backward"
  }
  check {[dict get $forward A] eq "3.000"} "the wider group A is not on its wanted height: $forward"
}

# A band of two heights holds two overlapping groups, not three
test route_trunk_no_room {
  set groups [dict create A [trunk_group A 0 10 0] B [trunk_group B 0 10 0]]
  set trunks [route::assign_trunks $groups 0 0.6]
  check {[lsort [dict values $trunks]] eq {0.000 0.600}} "two groups in two heights: $trunks"
  dict set groups C [trunk_group C 0 10 0]
  route_fails {route::assign_trunks $groups 0 0.6} "*no room for the trunk of C*"
  route_fails {route::assign_trunks $groups 1 0} "*no room for the trunk of*"
}

test route_column_middle {
  set placed [route::assign_columns [list [column_wire a 1.0 2.0 0 1]]]
  check {[dict get [lindex $placed 0] x] eq "1.500"} "column at [dict get [lindex $placed 0] x], not 1.500"
}

test route_columns_apart {
  set wires [list [column_wire a 0 3 0 4] [column_wire b 0 3 1 5] [column_wire c 1 2 2 3] \
    [column_wire d 0 6 0 6] [column_wire e 2.5 2.8 4.5 7]]
  set placed [route::assign_columns $wires]
  puts "  columns: [lmap v $placed {list [dict get $v name] [dict get $v x]}]"
  check {[llength $placed] == 5} "[llength $placed] columns placed, not 5"
  foreach v $placed {
    check {[dict get $v x] >= [dict get $v x1] - 1e-9 && [dict get $v x] <= [dict get $v x2] + 1e-9} \
      "[dict get $v name] at [dict get $v x] is outside its window"
    foreach u $placed {
      if {[dict get $u name] eq [dict get $v name]} continue
      if {![route::ranges_meet [dict get $u y1] [dict get $u y2] [dict get $v y1] [dict get $v y2] 0.25]} continue
      check {abs([dict get $u x] - [dict get $v x]) > 0.6 - 1e-9} \
        "[dict get $u name] at [dict get $u x] and [dict get $v name] at [dict get $v x] collide"
    }
  }
}

test route_columns_order {
  set narrow [column_wire a 1.0 1.6 0 2]
  set wide [column_wire b 0.0 4.0 0 2]
  set forward [route::assign_columns [list $narrow $wide]]
  set backward [route::assign_columns [list $wide $narrow]]
  set found {}
  foreach placed [list $forward $backward] {
    set x [dict create]
    foreach v $placed {
      dict set x [dict get $v name] [dict get $v x]
    }
    lappend found $x
  }
  puts "  forward [lindex $found 0], backward [lindex $found 1]"
  check {[lindex $found 0] eq [lindex $found 1]} "columns move with the input order: $found"
  check {[dict get [lindex $found 0] a] eq "1.300"} "the narrow window lost its middle: [lindex $found 0]"
  unset found
}

# Ends 0.26 apart may share a column, and 0.24 apart may not
test route_column_clearance {
  set apart [route::assign_columns [list [column_wire a 0 0.6 0 1] [column_wire b 0 0.6 1.26 2]]]
  check {[llength $apart] == 2} "wires 0.26 apart were not both placed"
  route_fails {route::assign_columns [list [column_wire a 0 0.6 0 1] [column_wire b 0 0.6 1.24 2]]} \
    "*no column for b*"
}

# A column one pitch from a placed one is free on both sides, and the left one wins the tie
test route_column_tie_left {
  set placed [route::assign_columns [list [column_wire fixed 2.0 2.0 0 1] [column_wire free 1.0 3.0 0 1]]]
  set x [dict create]
  foreach v $placed {
    dict set x [dict get $v name] [dict get $v x]
  }
  puts "  columns: $x"
  check {[dict get $x fixed] eq "2.000"} "the fixed column moved to [dict get $x fixed]"
  check {[dict get $x free] eq "1.400"} "the tied column is at [dict get $x free], not 1.400 on the left"
}

# Halfway between two heights the lower one wins
test route_trunk_tie_lower {
  set trunks [route::assign_trunks [dict create A [trunk_group A 0 10 0.3]] 0 6]
  check {[dict get $trunks A] eq "0.000"} "A halfway between 0 and 0.6 is at [dict get $trunks A], not 0.000"
}

# A link stands only where both trunks run
test route_link_window_overlap {
  set groups [dict create A {net N hull {0 2}} B {net N hull {1 5}}]
  set link [route::link_vertical $groups {A 1.0 B 4.0} A B]
  near [dict get $link x1] 1 1e-9 "left end of the window over hulls 0..2 and 1..5"
  near [dict get $link x2] 2 1e-9 "right end of the window over hulls 0..2 and 1..5"
  set link [route::link_vertical $groups {A 1.0 B 4.0} B A]
  near [dict get $link x1] 1 1e-9 "left end of the window, hulls in the other order"
  near [dict get $link x2] 2 1e-9 "right end of the window, hulls in the other order"
}

test route_groups {
  set terminals [list \
    [dict create device M6_lower net D row quad_lower y 9.0 x1 -3 x2 -1] \
    [dict create device M5_lower net X row quad_lower y 9.0 x1 -6 x2 -4] \
    [dict create device M11_lower net D row pmos_lower y 18.0 x1 -1 x2 1] \
    [dict create device M7_lower net D row quad_lower y 10.0 x1 1 x2 3] \
    [dict create device M12_lower net D row pmos_lower y 20.0 x1 2 x2 4] \
    [dict create device M3_lower net INP row pmos_lower y 17.0 x1 -8 x2 -6]]
  set grouped [route::group_terminals $terminals]
  set by_device [dict create]
  foreach t $grouped {
    dict set by_device [dict get $t device] [dict get $t group]
  }
  puts "  groups: $by_device"
  check {[dict get $by_device M6_lower] eq "D.quad_lower" && [dict get $by_device M7_lower] eq "D.quad_lower"} \
    "M6 and M7 are not in D.quad_lower"
  check {[dict get $by_device M11_lower] eq "D.pmos_lower" && [dict get $by_device M12_lower] eq "D.pmos_lower"} \
    "M11 and M12 are not in D.pmos_lower"
  check {[dict get $by_device M5_lower] eq "X.quad_lower"} "M5 is in [dict get $by_device M5_lower], not X.quad_lower"

  set groups [route::describe_groups $grouped {INP.pmos_lower left} -15 15]
  check {[dict get $groups D.quad_lower hull] eq {-3 3}} "hull of D.quad_lower is [dict get $groups D.quad_lower hull]"
  near [dict get $groups D.quad_lower want] 9.5 1e-9 "wanted height of D.quad_lower"
  near [dict get $groups D.pmos_lower want] 19.0 1e-9 "wanted height of D.pmos_lower"
  check {[dict get $groups INP.pmos_lower hull] eq {-15 -6}} \
    "pin group INP.pmos_lower does not reach the left edge: [dict get $groups INP.pmos_lower hull]"
  check {[dict get $groups X.quad_lower edge] eq ""} "X has edge '[dict get $groups X.quad_lower edge]'"

  # Chain the groups of D from the lower height up, and grow both hulls to their union and the reach
  set links [route::chain_links $groups]
  check {$links eq {{D.quad_lower D.pmos_lower}}} "links are '$links', not D.quad_lower to D.pmos_lower"
  set grown [route::plan_links $groups $links 0.5]
  foreach name {D.quad_lower D.pmos_lower} {
    check {[dict get $grown $name hull] eq {-3.5 4.5}} "hull of $name is [dict get $grown $name hull], not -3.5 4.5"
    near [dict get $grown $name span] 8.0 1e-9 "span of $name"
  }
  check {[dict get $grown X.quad_lower hull] eq {-6 -4}} "X grew without a link: [dict get $grown X.quad_lower hull]"

  set link [route::link_vertical $grown {D.quad_lower 9.600 D.pmos_lower 19.200 X.quad_lower 9.000} \
    D.quad_lower D.pmos_lower]
  near [dict get $link x1] -3.5 1e-9 "left end of the link window"
  near [dict get $link x2] 4.5 1e-9 "right end of the link window"
  near [dict get $link y1] 9.3 1e-9 "bottom of the link"
  near [dict get $link y2] 19.5 1e-9 "top of the link"
  check {[dict get $link net] eq "D" && [dict get $link group] eq "link"} "the link is not of net D: $link"
}

# Chain by height, whichever order the groups come in, and leave pin groups out
test route_chain_order {
  set low [dict create name S1.tail_lower net S1 hull {0 1} span 1 want 2.0]
  set middle [dict create name S1.tail_upper net S1 hull {0 1} span 1 want 8.0]
  set high [dict create name S1.quad_lower net S1 hull {0 1} span 1 want 15.0]
  set pin [dict create name S1.pin net S1 pin 1 hull {-5 0} span 5 want 8.0]
  set forward [route::chain_links [dict create S1.tail_lower $low S1.tail_upper $middle S1.quad_lower $high S1.pin $pin]]
  set backward [route::chain_links [dict create S1.pin $pin S1.quad_lower $high S1.tail_upper $middle S1.tail_lower $low]]
  puts "  forward $forward, backward $backward"
  set want {{S1.tail_lower S1.tail_upper} {S1.tail_upper S1.quad_lower}}
  check {$forward eq $want} "links are '$forward', not '$want'"
  check {$backward eq $want} "links move with the input order: '$backward'"
}

# A pair takes one height that is free for both, and the pair's order does not matter
test route_trunk_pairs {
  set groups [dict create \
    A [trunk_group A -10 -6 3.0] B [trunk_group B 6 10 3.0] C [trunk_group C 5 11 3.0]]
  set forward [route::assign_trunks $groups 0 6 {{A B}}]
  set backward [route::assign_trunks $groups 0 6 {{B A}}]
  puts "  pair over a blocked height: $forward"
  check {[dict get $forward A] eq [dict get $forward B]} "the pair A, B is split: $forward"
  check {[dict get $forward A] ne [dict get $forward C]} "the pair shares a height with C: $forward"
  check {$forward eq $backward} "the pair moves with its order: $forward against $backward"
  set alone [route::assign_trunks $groups 0 6]
  check {[dict get $alone A] eq "3.000"} "A without its pair is at [dict get $alone A], not 3.000"
  route_fails {route::assign_trunks $groups 0 6 {{B C}}} "*paired groups*overlap*"
  route_fails {route::assign_trunks $groups 0 6 {{A}}} "*pair 'A' is not two groups*"
  route_fails {route::assign_trunks $groups 0 6 {{A Q}}} "*names no group Q*"
}

test route_garbled_input {
  route_fails {route::assign_trunks {} 0 6} "*no groups*"
  route_fails {route::assign_trunks {A} 0 6} "*no groups*"
  route_fails {route::assign_trunks [dict create A {name A hull {a 2} span 2 want 1}] 0 6} "*hull 'a 2'*"
  route_fails {route::assign_trunks [dict create A {name A hull {0 2} span 2}] 0 6} "*group A has no want*"
  route_fails {route::assign_trunks [dict create A [trunk_group A 0 2 1]] zero 6} "*y_low is 'zero'*"
  route_fails {route::assign_columns {}} "*no vertical wires*"
  route_fails {route::assign_columns [list [column_wire a q 1 0 1]]} "*x1 'q', not a number*"
  route_fails {route::assign_columns [list {name a x1 0 x2}]} "*not a dict*"
  route_fails {route::group_terminals {}} "*no terminals*"
  route_fails {route::group_terminals [list {device M1 row quad_lower y 1 x1 0 x2 1}]} "*has no net*"
  route_fails {route::group_terminals [list {device M1 net X y 1 x1 0 x2 1}]} "*has no row*"
  route_fails {route::describe_groups [list {device M1 net X y 1 x1 0 x2 1}] {} 0 1} "*has no group*"
  route_fails {route::terminal_verticals [list {device M1 net X group X y 1 x1 0 x2 1}] {Y 1.0}} \
    "*group X has no trunk*"
  route_fails {route::link_vertical [dict create D.a {hull {0 1}}] {D.a 1.0} D.a D.b} "*no group D.b to link*"
  route_fails {route::plan_links [dict create D.a {hull {0 1}}] {{D.a D.b}}} "*names no group D.b*"
  route_fails {route::plan_links [dict create D.a {hull {0 1}}] {{D.a}}} "*is not two groups*"
  route_fails {route::plan_links [dict create D.a {hull {0 1}}] {} far} "*reach is 'far'*"
  route_fails {route::chain_links [dict create D.a {net D hull {0 1}}]} "*group D.a has no want*"
  route_fails {route::setup 0.005 0} "*pitch is '0'*"
  route_fails {route::setup grid 0.6} "*grid is 'grid'*"
  route::setup 0.005 0.6
}
