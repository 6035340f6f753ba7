# Net router

namespace eval route {
  # Layout grid and wire pitch, given by setup
  variable grid
  variable pitch

  # Column search step, and the clearance between column ends
  variable column_step 0.05
  variable column_clearance 0.25
}

# Set the grid and the wire pitch
proc route::setup {grid pitch} {
  foreach {name value} [list grid $grid pitch $pitch] {
    if {![string is double -strict $value] || $value <= 0} {
      error "route: $name is '$value', not a positive number"
    }
  }
  set route::grid $grid
  set route::pitch $pitch
}

proc route::on_grid {value} {
  variable grid
  return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Overlap of two closed ranges, with a margin
proc route::ranges_meet {a1 a2 b1 b2 margin} {
  return [expr {$a1 < $b2 + $margin && $b1 < $a2 + $margin}]
}

# Fail unless a record is a dict holding a number under every key
proc route::require {record keys what} {
  if {[catch {dict size $record}]} {
    error "route: $what is not a dict: '$record'"
  }
  foreach key $keys {
    if {![dict exists $record $key]} {
      error "route: $what has no $key"
    }
    if {![string is double -strict [dict get $record $key]]} {
      error "route: $what has $key '[dict get $record $key]', not a number"
    }
  }
}

# Give every terminal the group of its net in its row
proc route::group_terminals {terminals} {
  if {![llength $terminals]} {
    error "route: no terminals to group"
  }
  set members_of [dict create]
  foreach terminal $terminals {
    require $terminal {y x1 x2} "terminal '$terminal'"
    foreach key {device net row} {
      if {![dict exists $terminal $key]} {
        error "route: terminal '$terminal' has no $key"
      }
    }
    set group [dict get $terminal net].[dict get $terminal row]
    dict set terminal group $group
    dict lappend members_of $group $terminal
  }
  return [concat {*}[dict values $members_of]]
}

# Describe each group by its hull and the mean height of its terminals
proc route::describe_groups {terminals edges left right} {
  set members_of [dict create]
  foreach terminal $terminals {
    if {[catch {dict get $terminal group} group]} {
      error "route: terminal '$terminal' has no group"
    }
    dict lappend members_of $group $terminal
  }
  set groups [dict create]
  foreach {group members} $members_of {
    set net [lindex [split $group .] 0]
    set x1 [tcl::mathfunc::min {*}[lmap t $members {dict get $t x1}]]
    set x2 [tcl::mathfunc::max {*}[lmap t $members {dict get $t x2}]]
    set ys [lmap t $members {dict get $t y}]
    set edge [expr {[dict exists $edges $group] ? [dict get $edges $group] : ""}]
    if {$edge eq "left"} {
      set x1 $left
    }
    if {$edge eq "right"} {
      set x2 $right
    }
    dict set groups $group [dict create name $group net $net hull [list $x1 $x2] \
      span [expr {$x2 - $x1}] edge $edge \
      want [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]]
  }
  return $groups
}

# Chain the groups of each net in order of height, pin groups aside
proc route::chain_links {groups} {
  set nets [dict create]
  dict for {name group} $groups {
    require $group {want} "group $name"
    if {[dict exists $group pin]} {
      continue
    }
    dict lappend nets [dict get $group net] [list $name [dict get $group want]]
  }
  set links {}
  dict for {net members} $nets {
    set order [lmap member [lsort -real -index 1 $members] {lindex $member 0}]
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
      lappend links [list $a $b]
    }
  }
  return $links
}

# Grow the hulls of each linked pair to their union and by a reach on
# each side, so that the link can take a free column under both trunks
proc route::plan_links {groups links {reach 0.0}} {
  if {![string is double -strict $reach] || $reach < 0} {
    error "route: reach is '$reach', not a number of at least 0"
  }
  foreach link $links {
    if {[llength $link] != 2} {
      error "route: link '$link' is not two groups"
    }
    foreach name $link {
      if {![dict exists $groups $name]} {
        error "route: link '$link' names no group $name"
      }
    }
    lassign [dict get $groups [lindex $link 0] hull] ax1 ax2
    lassign [dict get $groups [lindex $link 1] hull] bx1 bx2
    set x1 [expr {min($ax1, $bx1) - $reach}]
    set x2 [expr {max($ax2, $bx2) + $reach}]
    foreach name $link {
      dict set groups $name hull [list $x1 $x2]
      dict set groups $name span [expr {$x2 - $x1}]
    }
  }
  return $groups
}

# Choose a trunk height for each group, nearest its terminals, widest group first
proc route::assign_trunks {groups y_low y_high {pairs {}}} {
  variable pitch
  if {[catch {dict size $groups} count] || $count == 0} {
    error "route: no groups to give trunks"
  }
  foreach name {y_low y_high} {
    if {![string is double -strict [set $name]]} {
      error "route: $name is '[set $name]', not a number"
    }
  }
  dict for {name group} $groups {
    require $group {span want} "group $name"
    set hull [dict get $group hull]
    if {[llength $hull] != 2 || ![string is double -strict [lindex $hull 0]]
        || ![string is double -strict [lindex $hull 1]]} {
      error "route: group $name has hull '$hull', not two numbers"
    }
  }

  # Find the partner of each paired group
  set partner [dict create]
  foreach pair $pairs {
    if {[llength $pair] != 2} {
      error "route: pair '$pair' is not two groups"
    }
    foreach name $pair other [lreverse $pair] {
      if {![dict exists $groups $name]} {
        error "route: pair '$pair' names no group $name"
      }
      dict set partner $name $other
    }
  }

  # Sort by span; equal spans keep their order
  set placed {}
  set order [lsort -command {apply {{a b} {
    expr {[dict get $b span] - [dict get $a span] > 0 ? 1 : -1}
  }}} [dict values $groups]]

  # Take the free height nearest the wanted one, the lower on a tie, with
  # both groups of a pair on one height. Heights are compared by track
  # number, because k * pitch in floating point can put a neighbour one
  # track away just under one pitch.
  set result [dict create]
  foreach group $order {
    set name [dict get $group name]
    if {[dict exists $result $name]} {
      continue
    }
    set members [list $group]
    if {[dict exists $partner $name]} {
      lappend members [dict get $groups [dict get $partner $name]]
      lassign [dict get [lindex $members 0] hull] ax1 ax2
      lassign [dict get [lindex $members 1] hull] bx1 bx2
      if {[ranges_meet $ax1 $ax2 $bx1 $bx2 $pitch]} {
        error "route: the paired groups $name and [dict get $partner $name] overlap"
      }
    }
    set want [expr {[tcl::mathop::+ {*}[lmap m $members {dict get $m want}]] / [llength $members]}]
    set best ""
    set best_track ""
    set steps [expr {int(($y_high - $y_low) / $pitch + 1e-9)}]
    for {set k 0} {$k <= $steps} {incr k} {
      set y [expr {$y_low + $k * $pitch}]
      set clash 0
      foreach member $members {
        lassign [dict get $member hull] x1 x2
        foreach other $placed {
          lassign $other track ox1 ox2
          if {$k == $track && [ranges_meet $x1 $x2 $ox1 $ox2 $pitch]} {
            set clash 1
            break
          }
        }
      }
      if {!$clash && ($best eq "" || abs($y - $want) < abs($best - $want))} {
        set best $y
        set best_track $k
      }
    }
    if {$best eq ""} {
      error "route: no room for the trunk of $name"
    }
    foreach member $members {
      lassign [dict get $member hull] x1 x2
      lappend placed [list $best_track $x1 $x2]
      dict set result [dict get $member name] [on_grid $best]
    }
  }
  return $result
}

# List the vertical wire from each terminal to its trunk
proc route::terminal_verticals {terminals trunk_y} {
  set verticals {}
  foreach terminal $terminals {
    set group [dict get $terminal group]
    if {![dict exists $trunk_y $group]} {
      error "route: group $group has no trunk"
    }
    set ty [dict get $trunk_y $group]
    lappend verticals [dict create name "[dict get $terminal device] [dict get $terminal net]" \
      group $group x1 [dict get $terminal x1] x2 [dict get $terminal x2] \
      terminal_y [dict get $terminal y] trunk_y $ty \
      y1 [expr {min($ty, [dict get $terminal y]) - 0.3}] \
      y2 [expr {max($ty, [dict get $terminal y]) + 0.3}]]
  }
  return $verticals
}

# Describe the wire that joins the trunks of two groups of one net
proc route::link_vertical {groups trunk_y from to} {
  foreach name [list $from $to] {
    if {![dict exists $groups $name] || ![dict exists $trunk_y $name]} {
      error "route: no group $name to link"
    }
  }
  lassign [dict get $groups $from hull] ax1 ax2
  lassign [dict get $groups $to hull] bx1 bx2
  set low [expr {min([dict get $trunk_y $from], [dict get $trunk_y $to])}]
  set high [expr {max([dict get $trunk_y $from], [dict get $trunk_y $to])}]
  return [dict create name "$from to $to" group link net [dict get $groups $from net] \
    from $from to $to low $low high $high \
    x1 [expr {max($ax1, $bx1)}] x2 [expr {min($ax2, $bx2)}] \
    y1 [expr {$low - 0.3}] y2 [expr {$high + 0.3}]]
}

# Choose a column for each vertical wire, narrowest window first
proc route::assign_columns {verticals} {
  variable pitch
  variable column_step
  variable column_clearance
  if {![llength $verticals]} {
    error "route: no vertical wires to place"
  }
  foreach vertical $verticals {
    require $vertical {x1 x2 y1 y2} "vertical '$vertical'"
    if {![dict exists $vertical name]} {
      error "route: vertical '$vertical' has no name"
    }
  }

  # Sort by window width; equal widths keep their order
  set placed {}
  set order [lsort -real -index 1 [lmap v $verticals {
    list $v [expr {[dict get $v x2] - [dict get $v x1]}]
  }]]

  # Take the free column nearest the middle of the window, the left one on
  # a tie. A column exactly one pitch away is free on either side, although
  # the difference in floating point can fall just under the pitch.
  set result {}
  foreach item $order {
    set vertical [lindex $item 0]
    set x1 [dict get $vertical x1]
    set x2 [dict get $vertical x2]
    set y1 [dict get $vertical y1]
    set y2 [dict get $vertical y2]
    set middle [expr {($x1 + $x2) / 2.0}]
    set best ""
    set steps [expr {int(($x2 - $x1) / $column_step + 1e-6)}]
    for {set k 0} {$k <= $steps} {incr k} {
      set x [expr {$x1 + $k * $column_step}]
      set clash 0
      foreach other $placed {
        lassign $other ox oy1 oy2
        if {abs($x - $ox) < $pitch - 1e-9 && [ranges_meet $y1 $y2 $oy1 $oy2 $column_clearance]} {
          set clash 1
          break
        }
      }
      if {!$clash && ($best eq "" || abs($x - $middle) < abs($best - $middle))} {
        set best $x
      }
    }
    if {$best eq ""} {
      error "route: no column for [dict get $vertical name]"
    }
    lappend placed [list $best $y1 $y2]
    dict set vertical x [on_grid $best]
    lappend result $vertical
  }
  return $result
}
