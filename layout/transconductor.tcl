# Transconductor layout

# Locate project files
set script_dir [file dirname [file normalize [info script]]]
set root_dir [file dirname $script_dir]
lappend auto_path [file join $root_dir lib umami]

# Load the reader and the helpers under a catch, because Magic exits with
# status 0 after an error outside one
if {[catch {
  package require umami::netlist
  source [file join $script_dir draw.tcl]
  source [file join $script_dir route.tcl]
  source [file join $script_dir groups.tcl]
} message]} {
  puts stderr "transconductor: $message"
  exit 1
}

# Inputs and output, which the tests point at their own cases
set netlist_path [file join $root_dir build netlist transconductor.spice]
set gds_path [file join $root_dir build layout transconductor.gds]
if {[info exists ::env(LAYOUT_NETLIST)]} {
  set netlist_path $::env(LAYOUT_NETLIST)
}
if {[info exists ::env(LAYOUT_GDS)]} {
  set gds_path $::env(LAYOUT_GDS)
}
set top_cell transconductor

# Floorplan bands, bottom to top, each a lower row and its mirror image
set bands {
  {name tail type sg13_hv_nmos groups {tail}}
  {name quad type sg13_hv_nmos groups {output quad}}
  {name pmos type sg13_hv_pmos groups {mirror input}}
}

# Pins in port order, each on the trunk of one row's group; pairs share a
# height, VC leaves on its shielded Metal2 line
set pins {
  INP {group INP.pmos_lower edge left}
  INN {group INN.pmos_lower edge right}
  OUTP {group OUTP.quad_lower edge left}
  OUTN {group OUTN.quad_lower edge right}
  VC shield
  V0 {group V0.tail_lower edge left}
  VDD ring
  VSS ring
}
set pin_pairs {INP INN OUTP OUTN}

# Net D joins the quad to the tail mirror through one bridge wire
set bridge_net D
set bridge_bands {quad pmos}

# Drawing values in um, each with the kit rule it meets
set grid 0.005               ;# OffGrid, 5 nm
set tap_width 0.36           ;# Act.a 0.15, Cnt.c 0.07
set tap_contact 0.16         ;# Cnt.a 0.16
set tap_metal 0.26           ;# M1.a 0.16, M1.c1 0.05
set corner_setback 0.56      ;# Cnt.b 0.18 to the cuts of a crossing bar
set ring_gap 0.65            ;# Act.b 0.21, TGO.b 0.27, and the shielded VC channel over the bar
set dummy_gap 0.21           ;# Act.b 0.21
set cluster_gap 0.21         ;# Act.b 0.21
set device_gap 1.1           ;# one Metal4 column at the 0.6 pitch between the end columns of neighbours
set shield_gap 1.7           ;# VC run 0.2, gaps 0.25, VSS lines 0.2, then M2.b 0.21 to the device Metal2
set pmos_well_margin 0.62    ;# NW.c1 0.62
set well_ring_overlap 0.62   ;# NW.e1 0.62
set well_to_ptap 1.0         ;# NW.f1 0.62
set strap_height 0.4         ;# M3.a 0.2
set via_size 0.2             ;# V2.a to V4.a 0.19
set wire_width 0.3           ;# M3.a to M5.a 0.2
set wire_pitch 0.6           ;# M4.b and M5.b 0.21, V3.b and V4.b 0.22
set tie_width 0.2            ;# M1.a 0.16
set column_via_cover 80

# VC shield, in um from the top of the row below a channel; VSS Metal2 lines
# at 0.25 from VC (M2.b 0.21, at most 0.3 for the shield), the Metal3 cover
# over VC grown by 0.3 and over both lines
set shield_net VC
set shield_width 0.2         ;# M2.a 0.2
set shield_space 0.25        ;# M2.b 0.21
set shield_low 0.25          ;# M2.b 0.21 above the gate bars of the row below
set shield_cover 0.3
set shield_edge 0.05         ;# the pin end of VC inside the ring's edge, within the thick-oxide marker
set link_reach 3.0          ;# past a quad row, whose columns are all taken

# The kit's pmos carries its own n-well 0.62 beyond its Activ, so a pmos row
# is packed by the Activ and the wells of neighbours overlap.
# Magic cuts every via painted here to 0.19 on output, so a 0.3 pad covers
# it by 0.055, above the 0.05 endcap rules (M4.c1, M5.c1, V3.c1, V4.c1).
# The generator covers 80 percent of each strapped column with Via1, from
# its bottom end.

# Read device sizes and check them against the floorplan
proc read_sizes {} {
  global netlist_path bands
  set devices [umami::netlist::read_cell $netlist_path]
  report "read [dict size $devices] devices from $netlist_path"

  # Refuse multipliers
  dict for {name device} $devices {
    if {[dict get $device m] != 1} {
      error "$name has m=[dict get $device m]; draw it as fingers"
    }
  }

  # Check the floorplan against the netlist
  set planned {}
  foreach band $bands {
    foreach slot [band_slots [dict get $band groups]] {
      set name [dict get $slot device]
      if {[dict get $slot kind] ne "device" || $name in $planned} {
        continue
      }
      if {![dict exists $devices $name]} {
        error "$name is not in the netlist"
      }
      if {[dict get $devices $name model] ne [dict get $band type]} {
        error "$name is not a [dict get $band type]"
      }
      lappend planned $name
    }
  }
  foreach name [dict keys $devices] {
    if {$name ni $planned} {
      error "$name has no place in the floorplan"
    }
  }

  # Refuse matched groups that differ
  set faults [umami::netlist::check_matched $devices]
  if {[llength $faults]} {
    error "matched devices differ: [join $faults {; }]"
  }

  # Split every device over the two rows of its band
  foreach name $planned {
    set fingers [dict get $devices $name ng]
    if {$fingers % 2} {
      error "$name has $fingers fingers, which two rows cannot share"
    }
    dict set devices $name row_fingers [expr {$fingers / 2}]
    dict set devices $name finger_width [expr {[dict get $devices $name w] / $fingers}]
  }

  # Mark columns tied straight to the row supply
  foreach band $bands {
    set supply [expr {[dict get $band type] eq "sg13_hv_pmos" ? "VDD" : "VSS"}]
    foreach slot [band_slots [dict get $band groups]] {
      set name [dict get $slot device]
      set device [dict get $devices $name]
      if {[dict get $device bulk] ne $supply} {
        error "$name bulk is [dict get $device bulk], not $supply"
      }
      foreach terminal {drain source} {
        dict set devices $name tie_$terminal [expr {[dict get $device $terminal] eq $supply}]
      }
    }
  }
  return $devices
}

# Start the top cell
proc start_cell {} {
  global top_cell
  load $top_cell
  drc off
}

# Generate every instance of every row, the lower row first
proc generate_rows {devices} {
  global bands
  set rows {}
  set stage 0
  foreach band $bands {
    set band_name [dict get $band name]
    set type [dict get $band type]
    set supply [expr {$type eq "sg13_hv_pmos" ? "VDD" : "VSS"}]
    set slots [band_slots [dict get $band groups]]
    foreach row {lower upper} {
      set instances {}
      set index 0
      foreach slot $slots {
        incr index
        set name [dict get $slot device]
        set device [dict get $devices $name]
        if {[dict get $slot kind] eq "dummy"} {
          set instance dummy_${band_name}_${row}_$index
          set shape [dict create model $type fingers 1 finger_width [dict get $device finger_width] \
            l [dict get $device l] tie_drain 1 tie_source 1 dummy 1]
          dict set shape drain $supply
          dict set shape source $supply
          dict set shape gate $supply
        } else {
          set instance ${name}_$row
          set shape [dict create model $type fingers [dict get $device row_fingers] \
            finger_width [dict get $device finger_width] l [dict get $device l] \
            tie_drain [dict get $device tie_drain] tie_source [dict get $device tie_source] dummy 0]
          foreach terminal {drain source gate} {
            dict set shape $terminal [dict get $device $terminal]
          }
        }
        make_device $instance $shape $stage
        incr stage
        lappend instances [dict merge $shape [dict create instance $instance device $name \
          gap [dict get $slot gap]]]
      }
      lappend rows [dict create name ${band_name}_$row band $band_name row $row type $type \
        supply $supply instances $instances]
    }
  }
  report "generated $stage instances in [llength $rows] rows"
  return $rows
}

# Place each lower row centred on x = 0 and its upper row as its mirror image
proc place_rows {rows} {
  global tap_width ring_gap dummy_gap cluster_gap device_gap shield_gap pmos_well_margin \
    well_ring_overlap well_to_ptap
  set placed {}
  set y [expr {$tap_width + $ring_gap}]
  set previous_type ""
  foreach row $rows {
    set type [dict get $row type]
    set margin [expr {$type eq "sg13_hv_pmos" ? $pmos_well_margin : 0.0}]

    # Leave the well gap and the well's own tie bar
    if {$previous_type eq "sg13_hv_nmos" && $type eq "sg13_hv_pmos"} {
      set y [expr {$y + $well_to_ptap + $well_ring_overlap + $tap_width}]
    }

    # Measure the slots by their Activ
    set width 0.0
    set height 0.0
    set instances {}
    foreach instance [dict get $row instances] {
      lassign [instance_bbox [dict get $instance instance]] x1 y1 x2 y2
      set gap [dict get $instance gap]
      if {$gap ne ""} {
        set width [expr {$width + [set ${gap}_gap]}]
      }
      dict set instance left $width
      set width [expr {$width + ($x2 - $x1) - 2 * $margin}]
      dict set instance right $width
      set height [expr {max($height, ($y2 - $y1) - 2 * $margin)}]
      lappend instances $instance
    }

    # Centre the lower row; mirror the upper one, flipping every instance
    set half [expr {$width / 2.0}]
    set result {}
    foreach instance $instances {
      set left [expr {[dict get $instance left] - $half}]
      set right [expr {[dict get $instance right] - $half}]
      if {[dict get $row row] eq "lower"} {
        set flip [expr {$left + $right > 1e-6}]
      } else {
        lassign [list [expr {-$right}] [expr {-$left}]] left right
        set flip [expr {!($left + $right < -1e-6)}]
      }
      set name [dict get $instance instance]
      if {$flip} {
        flip_instance $name
      }
      place_instance $name [expr {$left - $margin}] [expr {$y - $margin}]
      lappend result [dict merge $instance [dict create x1 $left x2 $right flip $flip]]
    }
    lappend placed [dict merge $row [dict create instances $result \
      box [list [expr {-$half}] $y $half [expr {$y + $height}]]]]
    report "placed row [dict get $row name] at y=[on_grid $y], [on_grid $width] um wide"
    set y [expr {$y + $height + $ring_gap + $tap_width + $ring_gap}]
    set previous_type $type
  }
  return $placed
}

# Draw substrate ties below, between and above the nmos rows (LU.b 20)
proc draw_ties {rows} {
  global tap_width ring_gap
  set half_width 0.0
  foreach row $rows {
    set half_width [expr {max($half_width, [lindex [dict get $row box] 2])}]
  }
  set ring_inner [expr {$half_width + $ring_gap}]
  set ring_outer [expr {$ring_inner + $tap_width}]

  lassign [tie_frame $rows sg13_hv_nmos hvpsd hvpsc $ring_inner $ring_outer] nmos_bottom nmos_top count
  report "drew $count substrate tie bars"
  return [dict create ring_inner $ring_inner ring_outer $ring_outer nmos_bottom $nmos_bottom]
}

# Draw a tie bar below and above every row of one type, and side bars
# joining them; return the bottom and top of the frame and the bar count
proc tie_frame {rows type diffusion contact ring_inner ring_outer} {
  global tap_width ring_gap corner_setback
  set bars {}
  foreach row $rows {
    if {[dict get $row type] ne $type} {
      continue
    }
    lassign [dict get $row box] x1 y1 x2 y2
    lappend bars [expr {$y1 - $ring_gap - $tap_width}] [expr {$y2 + $ring_gap}]
  }
  set bars [lsort -real -unique $bars]
  set bottom [lindex $bars 0]
  set top [expr {[lindex $bars end] + $tap_width}]
  foreach bar_y $bars {
    tap_bar $diffusion $contact [expr {-$ring_outer}] $bar_y $ring_outer [expr {$bar_y + $tap_width}] $corner_setback
  }
  tap_bar $diffusion $contact [expr {-$ring_outer}] $bottom [expr {-$ring_inner}] $top
  tap_bar $diffusion $contact $ring_inner $bottom $ring_outer $top
  return [list $bottom $top [llength $bars]]
}

# Draw the n-well and its tie ring, with a bar between the pmos rows
proc draw_well {rows frame} {
  global well_ring_overlap
  set ring_inner [dict get $frame ring_inner]
  set ring_outer [dict get $frame ring_outer]
  lassign [tie_frame $rows sg13_hv_pmos hvnsd hvnsc $ring_inner $ring_outer] ring_bottom ring_top count
  paint_rect nwell [expr {-$ring_outer - $well_ring_overlap}] [expr {$ring_bottom - $well_ring_overlap}] \
    [expr {$ring_outer + $well_ring_overlap}] [expr {$ring_top + $well_ring_overlap}]
  report "drew the n-well and $count well tie bars"
  return [dict merge $frame [dict create ring_bottom $ring_bottom \
    cell_bottom [dict get $frame nmos_bottom] \
    cell_top [expr {$ring_top + $well_ring_overlap}] \
    cell_left [expr {-$ring_outer - $well_ring_overlap}] \
    cell_right [expr {$ring_outer + $well_ring_overlap}]]]
}

# Strap the terminals of every device on Metal3 and tie every dummy down
proc collect_terminals {rows} {
  global ring_gap tap_width tap_metal strap_height via_size wire_width tie_width shield_net
  set terminals {}
  set shield_gates {}
  foreach row $rows {
    lassign [dict get $row box] row_x1 row_y1 row_x2 row_y2
    set tie_below [expr {$row_y1 - $ring_gap - $tap_width / 2 + $tap_metal / 2}]
    set tie_above [expr {$row_y2 + $ring_gap + $tap_width / 2 - $tap_metal / 2}]
    foreach instance [dict get $row instances] {
      set name [dict get $instance instance]
      set w [dict get $instance finger_width]
      set l [dict get $instance l]
      set nf [dict get $instance fingers]

      # Find the columns from the Activ and the gate row from the gate label,
      # counting columns from the left whichever way the instance faces
      findlabel $name/G
      set gy [lindex [box values] 1]
      set pitch [expr {$l + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
      set middle [expr {([dict get $instance x1] + [dict get $instance x2]) / 2.0}]
      set column0 [expr {$middle - $nf * $pitch / 2.0}]
      set centre_y [expr {$gy - $w / 2 - [dict get $sg13g2::ruleset gate_to_polycont]}]

      # Find the Via1 span of a strapped column
      set via_length [expr {$w - 0.15}]
      set via_bottom [expr {$centre_y - $via_length / 2}]
      set via_top [expr {$via_bottom + $via_length * 0.8}]

      # Refuse fingers too short for a drain and a source strap
      set both [expr {![dict get $instance tie_drain] && ![dict get $instance tie_source]}]
      if {$both && $via_top - $via_bottom < 2 * ($strap_height - 0.1) + 0.21 + 0.01} {
        error "$name fingers are too short for two straps"
      }

      foreach terminal {drain source} parity {0 1} {
        set net [dict get $instance $terminal]
        set columns {}
        for {set k 0} {$k <= $nf} {incr k} {
          set own [expr {[dict get $instance flip] ? $nf - $k : $k}]
          if {$own % 2 == $parity} {
            lappend columns [expr {$column0 + $k * $pitch}]
          }
        }

        # Tie supply columns down to the bar's Metal1
        if {[dict get $instance tie_$terminal]} {
          foreach cx $columns {
            paint_rect m1 [expr {$cx - $tie_width / 2}] $tie_below [expr {$cx + $tie_width / 2}] $centre_y
          }
          continue
        }

        # Strap the other columns together on Metal3
        if {!$both} {
          set strap_y [expr {($via_bottom + $via_top) / 2}]
        } elseif {$terminal eq "drain"} {
          set strap_y [expr {$via_top - $via_size / 2 - 0.05}]
        } else {
          set strap_y [expr {$via_bottom + $via_size / 2 + 0.05}]
        }
        set sx1 [expr {[lindex $columns 0] - 0.25}]
        set sx2 [expr {[lindex $columns end] + 0.25}]
        paint_rect m3 $sx1 [expr {$strap_y - $strap_height / 2}] \
          $sx2 [expr {$strap_y + $strap_height / 2}]

        # Pad each via on Metal2, because a strap near a column end needs the endcap
        foreach cx $columns {
          paint_rect m2 [expr {$cx - $via_size / 2 - 0.05}] [expr {$strap_y - $via_size / 2 - 0.05}] \
            [expr {$cx + $via_size / 2 + 0.05}] [expr {$strap_y + $via_size / 2 + 0.05}]
          paint_rect via2 [expr {$cx - $via_size / 2}] [expr {$strap_y - $via_size / 2}] \
            [expr {$cx + $via_size / 2}] [expr {$strap_y + $via_size / 2}]
        }
        lappend terminals [dict create device $name net $net row [dict get $row name] y $strap_y \
          x1 [expr {$sx1 + 0.15}] x2 [expr {$sx2 - 0.15}]]
      }

      # Tie a dummy's gate up to the bar above on Metal1
      set last_column [expr {$column0 + $nf * $pitch}]
      if {[dict get $instance dummy]} {
        set gx [expr {$column0 + $pitch / 2}]
        paint_rect m1 [expr {$gx - $tie_width / 2}] $gy [expr {$gx + $tie_width / 2}] $tie_above
        continue
      }

      # Leave the gate bar of a VC finger to the shield
      if {[dict get $instance gate] eq $shield_net} {
        lappend shield_gates [dict create row [dict get $row name] x1 $column0 x2 $last_column y $gy]
        continue
      }

      # Strap the gate row on Metal3 over the kit's Metal2 gate bar
      paint_rect m3 [expr {$column0 - 0.1}] [expr {$gy - $wire_width / 2}] \
        [expr {$last_column + 0.1}] [expr {$gy + $wire_width / 2}]
      for {set k 0} {$k < $nf} {incr k} {
        set fx [expr {$column0 + ($k + 0.5) * $pitch}]
        paint_rect via2 [expr {$fx - $via_size / 2}] [expr {$gy - $via_size / 2}] \
          [expr {$fx + $via_size / 2}] [expr {$gy + $via_size / 2}]
      }
      lappend terminals [dict create device $name net [dict get $instance gate] row [dict get $row name] \
        y $gy x1 [expr {$column0 + 0.05}] x2 [expr {$last_column - 0.05}]]
    }
  }
  report "strapped [llength $terminals] device terminals and left [llength $shield_gates] gates to the shield"
  return [list $terminals $shield_gates]
}

# Route every net on Metal4 columns and Metal5 trunks, one trunk for each
# net in each row, joined row to row by Metal4 links
proc route_nets {terminals frame} {
  global pins pin_pairs wire_width link_reach
  set cell_left [dict get $frame cell_left]
  set cell_right [dict get $frame cell_right]

  # Group terminals by net and row
  set terminals [route::group_terminals $terminals]
  set groups [route::describe_groups $terminals {} $cell_left $cell_right]
  set links [route::chain_links $groups]
  set groups [route::plan_links $groups $links $link_reach]
  dict for {name group} $groups {
    lassign [dict get $group hull] x1 x2
    set x1 [expr {max($x1, $cell_left)}]
    set x2 [expr {min($x2, $cell_right)}]
    dict set groups $name hull [list $x1 $x2]
    dict set groups $name span [expr {$x2 - $x1}]
  }

  # Give each pin a trunk of its own from the cell edge into its row's
  # group, so that the pins of a pair can share a height
  foreach {net pin} $pins {
    if {$pin in {ring shield}} {
      continue
    }
    set anchor [dict get $pin group]
    if {![dict exists $groups $anchor]} {
      error "pin $net has no group $anchor"
    }
    lassign [dict get $groups $anchor hull] x1 x2
    set edge [dict get $pin edge]
    if {$edge eq "left"} {
      set hull [list $cell_left [expr {$x1 + 1.2}]]
    } else {
      set hull [list [expr {$x2 - 1.2}] $cell_right]
    }
    dict set groups $net.pin [dict create name $net.pin net $net pin 1 hull $hull \
      span [expr {[lindex $hull 1] - [lindex $hull 0]}] edge $edge \
      want [dict get $groups $anchor want]]
    dict set pins $net group $net.pin
    lappend links [list $anchor $net.pin]
  }
  set pairs [lmap {a b} $pin_pairs {
    list $a.pin $b.pin
  }]

  # Place trunks 1 um inside the cell, then the columns down to the terminals
  set trunk_y [route::assign_trunks $groups \
    [expr {[dict get $frame cell_bottom] + 1.0}] [expr {[dict get $frame cell_top] - 1.0}] $pairs]
  set verticals [route::terminal_verticals $terminals $trunk_y]
  foreach link $links {
    lappend verticals [route::link_vertical $groups $trunk_y {*}$link]
  }
  set verticals [route::assign_columns $verticals]

  # Draw the verticals on Metal4, leaving the bridge of net D to its own step
  set bridge ""
  foreach vertical $verticals {
    if {[dict get $vertical group] ne "link"} {
      draw_vertical [dict get $vertical x] [dict get $vertical terminal_y] [dict get $vertical trunk_y]
    } elseif {[is_bridge $vertical]} {
      set bridge $vertical
    } else {
      draw_link $vertical
    }
  }
  if {$bridge eq ""} {
    error "net D has no bridge between its rows"
  }

  # Draw the trunks on Metal5, out to the cell edge for pins
  dict for {group ty} $trunk_y {
    set xs {}
    foreach vertical $verticals {
      if {[dict get $vertical group] eq $group
          || ([dict get $vertical group] eq "link" && $group in [list [dict get $vertical from] [dict get $vertical to]])} {
        lappend xs [dict get $vertical x]
      }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $wire_width / 2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $wire_width / 2}]
    set edge [dict get $groups $group edge]
    if {$edge eq "left"} {
      set x1 $cell_left
    }
    if {$edge eq "right"} {
      set x2 $cell_right
    }
    paint_rect m5 $x1 [expr {$ty - $wire_width / 2}] $x2 [expr {$ty + $wire_width / 2}]
    dict set groups $group trunk [list $x1 $x2 $ty]
  }
  report "routed [llength $verticals] columns on [dict size $trunk_y] trunks, [llength $links] of them links"
  return [dict create groups $groups bridge $bridge pins $pins]
}

# Tell the link that joins net D across bands
proc is_bridge {vertical} {
  global bridge_net bridge_bands
  if {[dict get $vertical net] ne $bridge_net} {
    return 0
  }
  set bands [lmap group [list [dict get $vertical from] [dict get $vertical to]] {
    lindex [split [lindex [split $group .] 1] _] 0
  }]
  return [expr {[lsort $bands] eq [lsort $bridge_bands]}]
}

# Draw one link between two trunks of a net
proc draw_link {vertical} {
  global wire_width
  set x [dict get $vertical x]
  set low [dict get $vertical low]
  set high [dict get $vertical high]
  paint_rect m4 [expr {$x - $wire_width / 2}] [expr {$low - $wire_width / 2}] \
    [expr {$x + $wire_width / 2}] [expr {$high + $wire_width / 2}]
  via_stack $x $low 4 5
  via_stack $x $high 4 5
}

# Link the M6/M7 drains to the M11 diode
proc link_net_d {routes} {
  global bridge_net
  set bridge [dict get $routes bridge]
  draw_link $bridge
  report "linked net $bridge_net at x=[dict get $bridge x]"
}

# Enclose the whole cell in one p+ ring to VSS, clear of the n-well (NW.f1)
proc draw_substrate_ring {frame} {
  global tap_width well_to_ptap corner_setback
  set inner [expr {[dict get $frame cell_right] + $well_to_ptap}]
  set outer [expr {$inner + $tap_width}]
  set bottom [dict get $frame nmos_bottom]
  set top_bar [expr {[dict get $frame cell_top] + $well_to_ptap}]
  set top [expr {$top_bar + $tap_width}]
  # Join the bottom bar of the nmos ties out to the ring's sides, whose
  # contacts would crowd the side bars of the ties if the bar ran through
  set ring_outer [dict get $frame ring_outer]
  tap_bar hvpsd hvpsc [expr {-$outer}] $bottom [expr {-$ring_outer}] [expr {$bottom + $tap_width}] $corner_setback
  tap_bar hvpsd hvpsc $ring_outer $bottom $outer [expr {$bottom + $tap_width}] $corner_setback
  tap_bar hvpsd hvpsc [expr {-$outer}] $top_bar $outer $top $corner_setback
  tap_bar hvpsd hvpsc [expr {-$outer}] $bottom [expr {-$inner}] $top
  tap_bar hvpsd hvpsc $inner $bottom $outer $top
  report "drew the substrate ring, [on_grid [expr {2 * $outer}]] um by [on_grid [expr {$top - $bottom}]] um"
  return [dict merge $frame [dict create cell_left [expr {-$outer}] cell_right $outer cell_top $top \
    ring_metal_x [expr {-($inner + $outer) / 2.0}]]]
}

# Heights of one VC channel above a row top: the low VSS line, the VC line
# and the high VSS line, each from its bottom
proc shield_channel {top} {
  global shield_width shield_space shield_low
  set low [expr {$top + $shield_low}]
  set line [expr {$low + $shield_width + $shield_space}]
  set high [expr {$line + $shield_width + $shield_space}]
  return [list $low $line $high]
}

# Paint a horizontal line from x1 to x2 with gaps cut out of it
proc paint_cut {layer x1 x2 y1 y2 gaps} {
  set start $x1
  foreach gap [lsort -real -index 0 $gaps] {
    lassign $gap g1 g2
    if {$g1 > $start} {
      paint_rect $layer $start $y1 [expr {min($g1, $x2)}] $y2
    }
    set start [expr {max($start, $g2)}]
  }
  if {$start < $x2} {
    paint_rect $layer $start $y1 $x2 $y2
  }
}

# Draw VC on Metal2 from its pin to the gate bars of M6 and M7, between VSS
# lines on Metal2 and under a VSS cover on Metal3. Channel A runs over the
# bar between the quad rows and takes the lower gates, channel B over the bar
# above the quad and takes the upper ones, and a run on the axis joins them.
# Channel A runs on to a closed end at the right edge, and the run crosses
# the lower quad row down to a closed end, so that X and Y, and the two rows
# of the quad, see the same shield.
proc draw_shield {rows frame gates} {
  global shield_width shield_space shield_cover shield_edge via_size
  set w $shield_width
  set g $shield_space
  set half [expr {$w / 2.0}]
  foreach row $rows {
    dict set boxes [dict get $row name] [dict get $row box]
  }
  lassign [dict get $boxes quad_lower] - lower_bottom - lower_top
  lassign [dict get $boxes quad_upper] - upper_bottom - upper_top
  set cell_left [dict get $frame cell_left]

  # Sort the gate bars by channel
  set lower {}
  set upper {}
  foreach gate $gates {
    switch -- [dict get $gate row] {
      quad_lower {lappend lower $gate}
      quad_upper {lappend upper $gate}
      default {error "a VC gate in row [dict get $gate row] has no channel"}
    }
  }
  if {![llength $lower] || ![llength $upper]} {
    error "the VC gates are not in both quad rows"
  }

  # Find the channels and their ends
  lassign [shield_channel $lower_top] a_low a_line a_high
  lassign [shield_channel $upper_top] b_low b_line b_high
  set a_start [expr {$cell_left + $shield_edge}]
  set a_end [expr {-$a_start - $g - $w}]
  set b_start [tcl::mathfunc::min {*}[lmap gate $upper {dict get $gate x1}]]
  set b_end [tcl::mathfunc::max {*}[lmap gate $upper {dict get $gate x2}]]
  set run_end [expr {$lower_bottom - 0.45}]
  set flank [expr {$half + $g}]

  # Draw VC: both channel lines, the run and a bump up to each gate bar
  paint_rect m2 $a_start $a_line $a_end [expr {$a_line + $w}]
  paint_rect m2 $b_start $b_line $b_end [expr {$b_line + $w}]
  paint_rect m2 [expr {-$half}] $run_end $half [expr {$b_line + $w}]
  foreach gate $lower {
    paint_rect m2 [dict get $gate x1] [dict get $gate y] [dict get $gate x2] $a_line
  }
  foreach gate $upper {
    paint_rect m2 [dict get $gate x1] [dict get $gate y] [dict get $gate x2] $b_line
  }

  # Draw the VSS lines, cut where a bump or the run passes
  set run_gap [list [expr {-$flank}] $flank]
  set a_gaps [list $run_gap]
  foreach gate $lower {
    lappend a_gaps [list [expr {[dict get $gate x1] - $g}] [expr {[dict get $gate x2] + $g}]]
  }
  set b_gaps [list $run_gap]
  foreach gate $upper {
    lappend b_gaps [list [expr {[dict get $gate x1] - $g}] [expr {[dict get $gate x2] + $g}]]
  }
  set a_stop [expr {$a_end + $g + $w}]
  paint_cut m2 $cell_left [expr {-$cell_left}] $a_low [expr {$a_low + $w}] $a_gaps
  paint_cut m2 $cell_left [expr {-$cell_left}] $a_high [expr {$a_high + $w}] [list $run_gap]
  paint_rect m2 [expr {$a_end + $g}] $a_low $a_stop [expr {$a_high + $w}]
  set b_first [expr {$b_start - $g - $w}]
  set b_stop [expr {$b_end + $g + $w}]
  paint_cut m2 $b_first $b_stop $b_low [expr {$b_low + $w}] $b_gaps
  paint_rect m2 $b_first $b_high $b_stop [expr {$b_high + $w}]
  paint_rect m2 $b_first $b_low [expr {$b_start - $g}] [expr {$b_high + $w}]
  paint_rect m2 [expr {$b_end + $g}] $b_low $b_stop [expr {$b_high + $w}]

  # Drop VSS beside every bump down to its gate bar
  foreach gate [concat $lower $upper] channel_low [concat [lrepeat [llength $lower] $a_low] [lrepeat [llength $upper] $b_low]] {
    set bar_bottom [expr {[dict get $gate y] - 0.145}]
    set top [expr {$channel_low + $w}]
    paint_rect m2 [expr {[dict get $gate x1] - $g - $w}] $bar_bottom [expr {[dict get $gate x1] - $g}] $top
    paint_rect m2 [expr {[dict get $gate x2] + $g}] $bar_bottom [expr {[dict get $gate x2] + $g + $w}] $top
  }

  # Flank the run and close its lower end
  set cap [expr {$run_end - $g - $w}]
  foreach x1 [list [expr {-$flank - $w}] $flank] {
    set x2 [expr {$x1 + $w}]
    paint_rect m2 $x1 $cap $x2 [expr {$a_low + $w}]
    paint_rect m2 $x1 $a_high $x2 [expr {$b_low + $w}]
  }
  paint_rect m2 [expr {-$flank - $w}] $cap [expr {$flank + $w}] [expr {$run_end - $g}]

  # Tie each flank to the cover in the middle of its row, so that no piece of
  # VSS hangs on one line alone
  foreach x [list [expr {-$flank - $w / 2}] [expr {$flank + $w / 2}]] {
    foreach yc [list [expr {($lower_bottom + $lower_top) / 2}] [expr {($upper_bottom + $upper_top) / 2}]] {
      paint_rect m3 [expr {$x - $via_size / 2 - 0.05}] [expr {$yc - $via_size / 2 - 0.05}] \
        [expr {$x + $via_size / 2 + 0.05}] [expr {$yc + $via_size / 2 + 0.05}]
      paint_rect via2 [expr {$x - $via_size / 2}] [expr {$yc - $via_size / 2}] \
        [expr {$x + $via_size / 2}] [expr {$yc + $via_size / 2}]
    }
  }

  # Cover VC grown by the shield distance on Metal3
  paint_rect m3 [expr {$a_start - $shield_cover}] $a_low [expr {$shield_cover - $a_start}] [expr {$a_high + $w}]
  paint_rect m3 $b_first $b_low $b_stop [expr {$b_high + $w}]
  paint_rect m3 [expr {-$half - $shield_cover}] [expr {$cap - 0.05}] \
    [expr {$half + $shield_cover}] $b_low
  foreach gate [concat $lower $upper] channel_low [concat [lrepeat [llength $lower] $a_low] [lrepeat [llength $upper] $b_low]] {
    paint_rect m3 [expr {[dict get $gate x1] - $shield_cover}] [expr {[dict get $gate y] - 0.145 - $shield_cover}] \
      [expr {[dict get $gate x2] + $shield_cover}] $channel_low
  }

  # Tie the VSS lines to the ring's Metal1 and to the cover
  set ring_x [dict get $frame ring_metal_x]
  foreach y [list $a_low $a_high] {
    set yc [expr {$y + $w / 2}]
    foreach x [list $ring_x [expr {-$ring_x}]] {
      paint_rect via1 [expr {$x - $via_size / 2}] [expr {$yc - $via_size / 2}] \
        [expr {$x + $via_size / 2}] [expr {$yc + $via_size / 2}]
    }
    set x [expr {$cell_left + 1.0}]
    paint_rect via2 [expr {$x - $via_size / 2}] [expr {$yc - $via_size / 2}] \
      [expr {$x + $via_size / 2}] [expr {$yc + $via_size / 2}]
  }
  set x [expr {$a_stop - $w / 2}]
  set yc [expr {$a_line + $w / 2}]
  paint_rect via2 [expr {$x - $via_size / 2}] [expr {$yc - $via_size / 2}] \
    [expr {$x + $via_size / 2}] [expr {$yc + $via_size / 2}]
  foreach x [list [expr {$b_first + 0.6}] [expr {$b_stop - 0.6}]] {
    set yc [expr {$b_high + $w / 2}]
    paint_rect via2 [expr {$x - $via_size / 2}] [expr {$yc - $via_size / 2}] \
      [expr {$x + $via_size / 2}] [expr {$yc + $via_size / 2}]
  }
  # Tie the lower flanks, which the VC line cuts off from the channel lines,
  # through their closing bar
  set yc [expr {$cap + $w / 2}]
  paint_rect via2 [expr {-$via_size / 2}] [expr {$yc - $via_size / 2}] \
    [expr {$via_size / 2}] [expr {$yc + $via_size / 2}]
  report "drew the VC shield: [llength $lower] lower and [llength $upper] upper gates, pin at x=[on_grid $a_start]"
  return [dict create pin [list $a_start $a_line [expr {$a_start + $w}] [expr {$a_line + $w}]]]
}

# Label the pins in port order, VDD and VSS on their tie bars
proc label_pins {routes frame shield} {
  global tap_width
  set ring_outer [dict get $frame ring_outer]
  set index 0
  foreach {net pin} [dict get $routes pins] {
    incr index
    if {$pin eq "ring"} {
      if {$net eq "VDD"} {
        set ly [expr {[dict get $frame ring_bottom] + $tap_width / 2}]
      } else {
        set ly [expr {[dict get $frame nmos_bottom] + $tap_width / 2}]
      }
      box values [on_grid [expr {-$ring_outer + 0.1}]]um [on_grid [expr {$ly - 0.1}]]um \
        [on_grid [expr {-$ring_outer + 0.3}]]um [on_grid [expr {$ly + 0.1}]]um
      label $net c m1
    } elseif {$pin eq "shield"} {
      lassign [dict get $shield pin] x1 y1 x2 y2
      box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
      label $net c m2
    } else {
      lassign [dict get $routes groups [dict get $pin group] trunk] x1 x2 ty
      set lx [expr {[dict get $pin edge] eq "right" ? $x2 - 0.3 : $x1 + 0.1}]
      box values [on_grid $lx]um [on_grid [expr {$ty - 0.1}]]um \
        [on_grid [expr {$lx + 0.2}]]um [on_grid [expr {$ty + 0.1}]]um
      label $net c m5
    }
    select area label
    port make $index
    select clear
  }
  report "labelled [expr {[dict size [dict get $routes pins]]}] pins"
}

# Write the layout
proc write_gds {} {
  global gds_path
  select top cell
  lassign [select bbox] x1 y1 x2 y2
  report "cell is [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
  file delete -force $gds_path
  gds write $gds_path
  report "wrote $gds_path"
}

proc main {} {
  global grid wire_pitch
  route::setup $grid $wire_pitch
  set devices [read_sizes]
  start_cell
  set rows [generate_rows $devices]
  set rows [place_rows $rows]
  set frame [draw_ties $rows]
  set frame [draw_well $rows $frame]
  set frame [draw_substrate_ring $frame]
  lassign [collect_terminals $rows] terminals shield_gates
  set shield [draw_shield $rows $frame $shield_gates]
  set routes [route_nets $terminals $frame]
  link_net_d $routes
  label_pins $routes $frame $shield
  write_gds
}

if {[catch main message]} {
  puts stderr "transconductor: $message"
  puts stderr $::errorInfo
  exit 1
}
quit -noprompt
