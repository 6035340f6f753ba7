# Magic drawing helpers

proc report {message} {
  puts stdout "transconductor: $message"
  flush stdout
}

# Snap to the layout grid that route::setup was given
interp alias {} on_grid {} route::on_grid

proc paint_rect {layer x1 y1 x2 y2} {
  box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
  paint $layer
}

# Generate one instance with the kit generator
proc make_device {name shape slot} {
  global column_via_cover grid
  set model [dict get $shape model]
  set finger_width [dict get $shape finger_width]
  if {abs($finger_width - [on_grid $finger_width]) > 1e-6} {
    report "warning: $name finger width $finger_width um is off the $grid um grid"
  }
  set via_cover(drain) +$column_via_cover
  set via_cover(source) +$column_via_cover
  foreach terminal {drain source} {
    if {[dict get $shape tie_$terminal]} {
      set via_cover($terminal) 0
    }
  }

  # Keep the gate contact on top only, as tied columns leave through the
  # bottom; a dummy's gate is tied on Metal1 and needs no Via1
  set gate_via [expr {[dict get $shape dummy] ? 0 : 100}]
  set params [dict merge [sg13g2::${model}_defaults] [dict create \
    w [on_grid $finger_width] l [on_grid [dict get $shape l]] nf [dict get $shape fingers] \
    guard 0 topc 1 botc 0 conn_gates 1 viagate $gate_via \
    viadrn $via_cover(drain) viasrc $via_cover(source)]]

  # Stage each new instance apart, because Magic refuses one placed on its twin
  set stage [on_grid [expr {-100.0 - 50.0 * $slot}]]
  box values ${stage}um ${stage}um ${stage}um ${stage}um
  magic::gencell sg13g2::$model $name {*}$params
}

# Flip an instance left to right within its own box
proc flip_instance {name} {
  select cell $name
  sideways
  select clear
}

# Move an instance so that its bounding box starts at x y
proc place_instance {name x y} {
  select cell $name
  move to [on_grid $x]um [on_grid $y]um
  select clear
}

proc instance_bbox {name} {
  select cell $name
  set bbox [select bbox]
  select clear
  return $bbox
}

# Draw one tap bar with a contact strip set back from its ends
proc tap_bar {diffusion contact x1 y1 x2 y2 {setback 0.35}} {
  global tap_contact tap_metal
  paint_rect $diffusion $x1 $y1 $x2 $y2
  if {$x2 - $x1 > $y2 - $y1} {
    set yc [expr {($y1 + $y2) / 2.0}]
    paint_rect m1 $x1 [expr {$yc - $tap_metal / 2}] $x2 [expr {$yc + $tap_metal / 2}]
    paint_rect $contact [expr {$x1 + $setback}] [expr {$yc - $tap_contact / 2}] \
      [expr {$x2 - $setback}] [expr {$yc + $tap_contact / 2}]
  } else {
    set xc [expr {($x1 + $x2) / 2.0}]
    paint_rect m1 [expr {$xc - $tap_metal / 2}] $y1 [expr {$xc + $tap_metal / 2}] $y2
    paint_rect $contact [expr {$xc - $tap_contact / 2}] [expr {$y1 + $setback}] \
      [expr {$xc + $tap_contact / 2}] [expr {$y2 - $setback}]
  }
}

# Stack vias from one metal up to another at x y
proc via_stack {x y from to} {
  global via_size wire_width
  set half_via [expr {$via_size / 2}]
  set half_pad [expr {$wire_width / 2}]
  for {set level $from} {$level < $to} {incr level} {
    paint_rect m$level [expr {$x - $half_pad}] [expr {$y - $half_pad}] \
      [expr {$x + $half_pad}] [expr {$y + $half_pad}]
    paint_rect m[expr {$level + 1}] [expr {$x - $half_pad}] [expr {$y - $half_pad}] \
      [expr {$x + $half_pad}] [expr {$y + $half_pad}]
    paint_rect via$level [expr {$x - $half_via}] [expr {$y - $half_via}] \
      [expr {$x + $half_via}] [expr {$y + $half_via}]
  }
}

# Draw a vertical Metal4 wire from a Metal3 terminal to a Metal5 trunk
proc draw_vertical {x y_terminal y_trunk} {
  global wire_width
  set low [expr {min($y_terminal, $y_trunk) - $wire_width / 2}]
  set high [expr {max($y_terminal, $y_trunk) + $wire_width / 2}]

  # Stretch a wire shorter than 0.6 about its middle, so that its area meets M4.d 0.144 um2
  if {$high - $low < 0.6} {
    set middle [expr {($low + $high) / 2}]
    set low [expr {$middle - 0.3}]
    set high [expr {$middle + 0.3}]
  }
  paint_rect m4 [expr {$x - $wire_width / 2}] $low [expr {$x + $wire_width / 2}] $high
  via_stack $x $y_terminal 3 4
  via_stack $x $y_trunk 4 5
}
