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

# Floorplan rows, bottom to top
set rows {
  {name nmos_low  type sg13_hv_nmos devices {M1 M9 M0 M10 M2}}
  {name nmos_high type sg13_hv_nmos devices {M5 M6 M7 M8}}
  {name pmos      type sg13_hv_pmos devices {M3 M12 M11 M4}}
}

# Pins in port order, with the cell edge each one reaches
set pins {INP left INN left OUTP right OUTN right VC left V0 left VDD ring VSS ring}

# Net D is routed as two groups joined by one link wire
set link_net D
set link_groups {{M6 M7} {M11 M12}}

# Drawing values in um, each with the kit rule it meets
set grid 0.005               ;# OffGrid, 5 nm
set tap_width 0.36           ;# Act.a 0.15, Cnt.c 0.07
set tap_contact 0.16         ;# Cnt.a 0.16
set tap_metal 0.26           ;# M1.a 0.16, M1.c1 0.05
set corner_setback 0.56      ;# Cnt.b 0.18 to the cuts of a crossing bar
set ring_gap 0.5             ;# Act.b 0.21, TGO.b 0.27
set device_gap 0.8           ;# Act.b 0.21
set pmos_well_margin 0.62    ;# NW.c1 0.62
set well_ring_overlap 0.62   ;# NW.e1 0.62
set well_to_ptap 1.0         ;# NW.f1 0.62
set strap_height 0.4         ;# M3.a 0.2
set via_size 0.2             ;# V2.a to V4.a 0.19
set wire_width 0.3           ;# M3.a to M5.a 0.2
set wire_pitch 0.6           ;# M4.b and M5.b 0.21, V3.b and V4.b 0.22
set column_via_cover 80

# The kit's pmos carries its own n-well 0.62 beyond its Activ, so a pmos row
# is packed by the Activ and the wells of neighbours overlap.
# Magic cuts every via painted here to 0.19 on output, so a 0.3 pad covers
# it by 0.055, above the 0.05 endcap rules (M4.c1, M5.c1, V3.c1, V4.c1).
# The generator covers 80 percent of each strapped column with Via1, from
# its bottom end.

# Read device sizes and check them against the floorplan
proc read_sizes {} {
  global netlist_path rows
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
  foreach row $rows {
    foreach name [dict get $row devices] {
      if {![dict exists $devices $name]} {
        error "$name is not in the netlist"
      }
      if {[dict get $devices $name model] ne [dict get $row type]} {
        error "$name is not a [dict get $row type]"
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

  # Mark columns tied straight to the row supply
  foreach row $rows {
    set supply [expr {[dict get $row type] eq "sg13_hv_pmos" ? "VDD" : "VSS"}]
    foreach name [dict get $row devices] {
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

# Generate every device in floorplan order
proc generate_devices {devices} {
  global rows
  set slot 0
  foreach row $rows {
    foreach name [dict get $row devices] {
      set device [dict get $devices $name]
      set shape [make_device $name $device $slot]
      report "generated $name: [dict get $device model] w=[dict get $shape w] l=[dict get $shape l] nf=[dict get $shape nf]"
      dict set devices $name shape $shape
      incr slot
    }
  }
  return $devices
}

# Place rows from the bottom, sharing tap bars between the nmos rows
proc place_rows {} {
  global rows tap_width ring_gap device_gap pmos_well_margin well_ring_overlap well_to_ptap
  set row_boxes {}
  set y [expr {$tap_width + $ring_gap}]
  set previous_type ""
  foreach row $rows {
    set type [dict get $row type]
    set margin [expr {$type eq "sg13_hv_pmos" ? $pmos_well_margin : 0.0}]

    # Leave the well gap and the well's own tie bar
    if {$previous_type eq "sg13_hv_nmos" && $type eq "sg13_hv_pmos"} {
      set y [expr {$y + $well_to_ptap + $well_ring_overlap + $tap_width}]
    }

    # Centre the row on x = 0
    set width [expr {-$device_gap}]
    set height 0.0
    foreach name [dict get $row devices] {
      lassign [instance_bbox $name] x1 y1 x2 y2
      set width [expr {$width + ($x2 - $x1) - 2 * $margin + $device_gap}]
      set height [expr {max($height, ($y2 - $y1) - 2 * $margin)}]
    }
    set x [expr {-$width / 2.0}]
    foreach name [dict get $row devices] {
      lassign [instance_bbox $name] x1 y1 x2 y2
      place_instance $name [expr {$x - $margin}] [expr {$y - $margin}]
      set x [expr {$x + ($x2 - $x1) - 2 * $margin + $device_gap}]
    }
    lappend row_boxes [list [expr {-$width / 2.0}] $y [expr {$width / 2.0}] [expr {$y + $height}]]
    report "placed row [dict get $row name] at y=[on_grid $y], [on_grid $width] um wide"
    set y [expr {$y + $height + $ring_gap + $tap_width + $ring_gap}]
    set previous_type $type
  }
  return $row_boxes
}

# Draw substrate ties around and between the nmos rows (LU.b 20)
proc draw_ties {row_boxes} {
  global rows tap_width ring_gap corner_setback
  set half_width 0.0
  foreach row_box $row_boxes {
    set half_width [expr {max($half_width, [lindex $row_box 2])}]
  }
  set ring_inner [expr {$half_width + $ring_gap}]
  set ring_outer [expr {$ring_inner + $tap_width}]

  set nmos_bars {}
  foreach row $rows row_box $row_boxes {
    if {[dict get $row type] ne "sg13_hv_nmos"} {
      continue
    }
    lassign $row_box x1 y1 x2 y2
    lappend nmos_bars [expr {$y1 - $ring_gap - $tap_width}] [expr {$y2 + $ring_gap}]
  }
  set nmos_bottom [lindex $nmos_bars 0]
  set nmos_top [expr {[lindex $nmos_bars end] + $tap_width}]
  foreach bar_y [lsort -real -unique $nmos_bars] {
    tap_bar hvpsd hvpsc [expr {-$ring_outer}] $bar_y $ring_outer [expr {$bar_y + $tap_width}] $corner_setback
  }
  tap_bar hvpsd hvpsc [expr {-$ring_outer}] $nmos_bottom [expr {-$ring_inner}] $nmos_top
  tap_bar hvpsd hvpsc $ring_inner $nmos_bottom $ring_outer $nmos_top
  report "drew substrate ties"
  return [dict create ring_inner $ring_inner ring_outer $ring_outer nmos_bottom $nmos_bottom]
}

# Draw the n-well and its tie ring around the pmos row
proc draw_well {row_boxes frame} {
  global rows tap_width ring_gap well_ring_overlap corner_setback
  set ring_inner [dict get $frame ring_inner]
  set ring_outer [dict get $frame ring_outer]
  set pmos_index [lsearch -index 3 $rows sg13_hv_pmos]
  lassign [lindex $row_boxes $pmos_index] x1 py1 x2 py2
  set ring_bottom [expr {$py1 - $ring_gap - $tap_width}]
  set ring_top [expr {$py2 + $ring_gap + $tap_width}]
  tap_bar hvnsd hvnsc [expr {-$ring_outer}] $ring_bottom $ring_outer [expr {$ring_bottom + $tap_width}] $corner_setback
  tap_bar hvnsd hvnsc [expr {-$ring_outer}] [expr {$ring_top - $tap_width}] $ring_outer $ring_top $corner_setback
  tap_bar hvnsd hvnsc [expr {-$ring_outer}] $ring_bottom [expr {-$ring_inner}] $ring_top
  tap_bar hvnsd hvnsc $ring_inner $ring_bottom $ring_outer $ring_top
  paint_rect nwell [expr {-$ring_outer - $well_ring_overlap}] [expr {$ring_bottom - $well_ring_overlap}] \
    [expr {$ring_outer + $well_ring_overlap}] [expr {$ring_top + $well_ring_overlap}]
  report "drew the n-well and its ties"
  return [dict merge $frame [dict create ring_bottom $ring_bottom \
    cell_bottom [dict get $frame nmos_bottom] \
    cell_top [expr {$ring_top + $well_ring_overlap}] \
    cell_left [expr {-$ring_outer - $well_ring_overlap}] \
    cell_right [expr {$ring_outer + $well_ring_overlap}]]]
}

# Strap the terminals of every device on Metal3
proc collect_terminals {devices row_boxes} {
  global rows ring_gap tap_width strap_height via_size wire_width
  set terminals {}
  foreach row $rows row_box $row_boxes {
    set ring_y [expr {[lindex $row_box 1] - $ring_gap - $tap_width / 2}]
    foreach name [dict get $row devices] {
      set device [dict get $devices $name]
      set w [dict get $device shape w]
      set l [dict get $device shape l]
      set nf [dict get $device shape nf]

      # Find the columns from the gate contact label
      findlabel $name/G
      lassign [box values] gx gy
      set pitch [expr {$l + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
      set column0 [expr {$gx - $pitch / 2}]
      set centre_y [expr {$gy - $w / 2 - [dict get $sg13g2::ruleset gate_to_polycont]}]

      # Find the Via1 span of a strapped column
      set via_length [expr {$w - 0.15}]
      set via_bottom [expr {$centre_y - $via_length / 2}]
      set via_top [expr {$via_bottom + $via_length * 0.8}]

      # Refuse fingers too short for a drain and a source strap
      set both [expr {![dict get $device tie_drain] && ![dict get $device tie_source]}]
      if {$both && $via_top - $via_bottom < 2 * ($strap_height - 0.1) + 0.21 + 0.01} {
        error "$name fingers are too short for two straps"
      }

      foreach terminal {drain source} parity {0 1} {
        set net [dict get $device $terminal]
        set columns {}
        for {set k $parity} {$k <= $nf} {incr k 2} {
          lappend columns [expr {$column0 + $k * $pitch}]
        }

        # Tie supply columns down to the top edge of the bar's Metal1
        if {[dict get $device tie_$terminal]} {
          foreach cx $columns {
            paint_rect m1 [expr {$cx - 0.1}] [expr {$ring_y + 0.13}] \
              [expr {$cx + 0.1}] $centre_y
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
        lappend terminals [dict create device $name net $net y $strap_y \
          x1 [expr {$sx1 + 0.15}] x2 [expr {$sx2 - 0.15}]]
      }

      # Strap the gate row on Metal3 over the kit's Metal2 gate bar
      set last_column [expr {$column0 + $nf * $pitch}]
      paint_rect m3 [expr {$column0 - 0.1}] [expr {$gy - $wire_width / 2}] \
        [expr {$last_column + 0.1}] [expr {$gy + $wire_width / 2}]
      for {set k 0} {$k < $nf} {incr k} {
        set fx [expr {$column0 + ($k + 0.5) * $pitch}]
        paint_rect via2 [expr {$fx - $via_size / 2}] [expr {$gy - $via_size / 2}] \
          [expr {$fx + $via_size / 2}] [expr {$gy + $via_size / 2}]
      }
      lappend terminals [dict create device $name net [dict get $device gate] y $gy \
        x1 [expr {$column0 + 0.05}] x2 [expr {$last_column - 0.05}]]
    }
  }
  report "strapped [llength $terminals] device terminals"
  return $terminals
}

# Route every net on Metal4 columns and Metal5 trunks
proc route_nets {terminals frame} {
  global pins link_net link_groups wire_width
  set cell_left [dict get $frame cell_left]
  set cell_right [dict get $frame cell_right]

  # Group terminals by net, splitting the linked net in two
  set terminals [route::group_terminals $terminals $link_net $link_groups]
  set groups [route::describe_groups $terminals $pins $cell_left $cell_right]

  # Place trunks 1 um inside the cell, then the columns down to the terminals
  set trunk_y [route::assign_trunks $groups \
    [expr {[dict get $frame cell_bottom] + 1.0}] [expr {[dict get $frame cell_top] - 1.0}]]
  set verticals [route::terminal_verticals $terminals $trunk_y]
  lappend verticals [route::link_vertical $groups $trunk_y $link_net]
  set verticals [route::assign_columns $verticals]

  # Draw the verticals on Metal4, leaving the link to its own step
  set link_x ""
  foreach vertical $verticals {
    if {[dict get $vertical group] eq "link"} {
      set link_x [dict get $vertical x]
      continue
    }
    draw_vertical [dict get $vertical x] [dict get $vertical terminal_y] [dict get $vertical trunk_y]
  }

  # Draw the trunks on Metal5, out to the cell edge for pins
  foreach {group ty} $trunk_y {
    set xs [lmap v $verticals {
      if {[dict get $v group] ne $group} continue
      dict get $v x
    }]
    if {[string match $link_net.* $group]} {
      lappend xs $link_x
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
  report "routed [expr {[llength $verticals] - 1}] terminals on [dict size $trunk_y] trunks"
  return [dict create groups $groups link_x $link_x \
    link_low [dict get $trunk_y $link_net.0] link_high [dict get $trunk_y $link_net.1]]
}

# Link the M6/M7 drains to the M11 diode
proc link_net_d {routes} {
  global link_net wire_width
  set link_x [dict get $routes link_x]
  set link_low [dict get $routes link_low]
  set link_high [dict get $routes link_high]
  paint_rect m4 [expr {$link_x - $wire_width / 2}] [expr {min($link_low, $link_high) - $wire_width / 2}] \
    [expr {$link_x + $wire_width / 2}] [expr {max($link_low, $link_high) + $wire_width / 2}]
  via_stack $link_x $link_low 4 5
  via_stack $link_x $link_high 4 5
  report "linked net $link_net at x=$link_x"
}

# Label the pins in port order, VDD and VSS on their tie bars
proc label_pins {routes frame} {
  global pins tap_width
  set ring_outer [dict get $frame ring_outer]
  set index 0
  foreach {net edge} $pins {
    incr index
    if {$edge eq "ring"} {
      if {$net eq "VDD"} {
        set ly [expr {[dict get $frame ring_bottom] + $tap_width / 2}]
      } else {
        set ly [expr {[dict get $frame nmos_bottom] + $tap_width / 2}]
      }
      box values [on_grid [expr {-$ring_outer + 0.1}]]um [on_grid [expr {$ly - 0.1}]]um \
        [on_grid [expr {-$ring_outer + 0.3}]]um [on_grid [expr {$ly + 0.1}]]um
      label $net c m1
    } else {
      lassign [dict get $routes groups $net trunk] x1 x2 ty
      set lx [expr {$edge eq "right" ? $x2 - 0.3 : $x1 + 0.1}]
      box values [on_grid $lx]um [on_grid [expr {$ty - 0.1}]]um \
        [on_grid [expr {$lx + 0.2}]]um [on_grid [expr {$ty + 0.1}]]um
      label $net c m5
    }
    select area label
    port make $index
    select clear
  }
  report "labelled [expr {[llength $pins] / 2}] pins"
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
  set devices [generate_devices $devices]
  set row_boxes [place_rows]
  set frame [draw_ties $row_boxes]
  set frame [draw_well $row_boxes $frame]
  set terminals [collect_terminals $devices $row_boxes]
  set routes [route_nets $terminals $frame]
  link_net_d $routes
  label_pins $routes $frame
  write_gds
}

if {[catch main message]} {
  puts stderr "transconductor: $message"
  puts stderr $::errorInfo
  exit 1
}
quit -noprompt
