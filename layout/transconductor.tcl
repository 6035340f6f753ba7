# Transconductor layout

# Locate project files
set script_dir [file dirname [file normalize [info script]]]
set root_dir [file dirname $script_dir]
# Inputs and output; the tests point these at their own cases
set netlist_path [file join $root_dir build netlist transconductor.spice]
set gds_path [file join $root_dir build layout transconductor.gds]
if {[info exists ::env(LAYOUT_NETLIST)]} {set netlist_path $::env(LAYOUT_NETLIST)}
if {[info exists ::env(LAYOUT_GDS)]} {set gds_path $::env(LAYOUT_GDS)}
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

# Drawing rules in um
set grid 0.005
set tap_width 0.36
set tap_contact 0.16
set tap_metal 0.26
set ring_gap 0.5
set device_gap 0.8
set pmos_well_margin 0.62
set well_ring_overlap 0.62
set well_to_ptap 1.0
set strap_height 0.4
set via_size 0.2
set wire_width 0.3
set wire_pitch 0.6
set column_via_cover 80

proc report {message} {
    puts stdout "transconductor: $message"
    flush stdout
}

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Convert a SPICE length such as 24u or 500n to um
proc to_microns {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+0-9.e]+)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "cannot read length '$text'"
    }
    set scale 1.0
    if {$suffix ne ""} {set scale [dict get $scales $suffix]}
    return [expr {$number * $scale * 1e6}]
}

# Read the transistors of the cell subcircuit
proc read_devices {path} {
    set handle [open $path r]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle

    set devices [dict create]
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "transconductor"} {
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match {x*} $first]} {
            set name [string range [lindex $words 0] 1 end]
            lassign [lrange $words 1 5] drain gate source bulk model
            set values [dict create m 1 ng 1]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key value
                dict set values [string tolower $key] $value
            }
            if {[dict get $values m] != 1} {
                error "$name has m=[dict get $values m]; draw it as fingers"
            }
            dict set devices $name [dict create model $model \
                drain $drain gate $gate source $source bulk $bulk \
                w [to_microns [dict get $values w]] \
                l [to_microns [dict get $values l]] \
                ng [dict get $values ng]]
        }
    }
    return $devices
}

# Generate one device with the kit generator
proc make_device {name device slot} {
    global column_via_cover grid
    set model [dict get $device model]
    set fingers [dict get $device ng]
    set finger_width [expr {[dict get $device w] / $fingers}]
    if {abs($finger_width - [on_grid $finger_width]) > 1e-6} {
        report "warning: $name finger width $finger_width um is off the $grid um grid"
    }
    set via_cover(drain) +$column_via_cover
    set via_cover(source) +$column_via_cover
    foreach terminal {drain source} {
        if {[dict get $device tie_$terminal]} {set via_cover($terminal) 0}
    }

    # Keep the gate contact on top only: tied columns leave through the bottom
    set params [dict merge [sg13g2::${model}_defaults] [dict create \
        w [on_grid $finger_width] l [on_grid [dict get $device l]] nf $fingers \
        guard 0 topc 1 botc 0 conn_gates 1 viagate 100 \
        viadrn $via_cover(drain) viasrc $via_cover(source)]]
    # Stage each new instance apart, as Magic refuses one placed on its twin
    set stage [on_grid [expr {-100.0 - 50.0 * $slot}]]
    box values ${stage}um ${stage}um ${stage}um ${stage}um
    magic::gencell sg13g2::$model $name {*}$params
    return [dict create w [on_grid $finger_width] l [on_grid [dict get $device l]] nf $fingers]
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
proc tap_bar {diffusion contact x1 y1 x2 y2} {
    global tap_contact tap_metal
    set setback 0.35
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

# Overlap of two closed ranges, with a margin
proc ranges_meet {a1 a2 b1 b2 margin} {
    return [expr {$a1 < $b2 + $margin && $b1 < $a2 + $margin}]
}

# Choose a trunk height for each group, nearest its terminals
proc assign_trunks {groups y_low y_high} {
    global wire_pitch
    set placed {}
    set order [lsort -command {apply {{a b} {
        expr {[dict get $b span] - [dict get $a span] > 0 ? 1 : -1}
    }}} [dict values $groups]]
    set result [dict create]
    foreach group $order {
        set want [dict get $group want]
        lassign [dict get $group hull] x1 x2
        set best ""
        set steps [expr {int(($y_high - $y_low) / $wire_pitch)}]
        for {set k 0} {$k <= $steps} {incr k} {
            set y [expr {$y_low + $k * $wire_pitch}]
            set clash 0
            foreach other $placed {
                lassign $other oy ox1 ox2
                if {abs($y - $oy) < $wire_pitch && [ranges_meet $x1 $x2 $ox1 $ox2 $wire_pitch]} {
                    set clash 1
                    break
                }
            }
            if {!$clash && ($best eq "" || abs($y - $want) < abs($best - $want))} {
                set best $y
            }
        }
        if {$best eq ""} {error "no room for the trunk of [dict get $group name]"}
        lappend placed [list $best $x1 $x2]
        dict set result [dict get $group name] [on_grid $best]
    }
    return $result
}

# Choose a column for each vertical wire, most constrained first
proc assign_columns {verticals} {
    global wire_pitch
    set placed {}
    set order [lsort -real -index 1 [lmap v $verticals {
        list $v [expr {[dict get $v x2] - [dict get $v x1]}]
    }]]
    set result {}
    foreach item $order {
        set vertical [lindex $item 0]
        set x1 [dict get $vertical x1]
        set x2 [dict get $vertical x2]
        set y1 [dict get $vertical y1]
        set y2 [dict get $vertical y2]
        set middle [expr {($x1 + $x2) / 2.0}]
        set best ""
        set steps [expr {int(($x2 - $x1) / 0.05 + 1e-6)}]
        for {set k 0} {$k <= $steps} {incr k} {
            set x [expr {$x1 + $k * 0.05}]
            set clash 0
            foreach other $placed {
                lassign $other ox oy1 oy2
                if {abs($x - $ox) < $wire_pitch && [ranges_meet $y1 $y2 $oy1 $oy2 0.25]} {
                    set clash 1
                    break
                }
            }
            if {!$clash && ($best eq "" || abs($x - $middle) < abs($best - $middle))} {
                set best $x
            }
        }
        if {$best eq ""} {error "no column for [dict get $vertical name]"}
        lappend placed [list $best $y1 $y2]
        dict set vertical x [on_grid $best]
        lappend result $vertical
    }
    return $result
}

# Draw a vertical Metal4 wire from a Metal3 terminal to a Metal5 trunk
proc draw_vertical {x y_terminal y_trunk} {
    global wire_width
    set low [expr {min($y_terminal, $y_trunk) - $wire_width / 2}]
    set high [expr {max($y_terminal, $y_trunk) + $wire_width / 2}]
    if {$high - $low < 0.6} {
        set middle [expr {($low + $high) / 2}]
        set low [expr {$middle - 0.3}]
        set high [expr {$middle + 0.3}]
    }
    paint_rect m4 [expr {$x - $wire_width / 2}] $low [expr {$x + $wire_width / 2}] $high
    via_stack $x $y_terminal 3 4
    via_stack $x $y_trunk 4 5
}

proc main {} {
    global rows pins link_net link_groups netlist_path gds_path top_cell
    global tap_width ring_gap device_gap pmos_well_margin well_ring_overlap
    global well_to_ptap strap_height via_size wire_width wire_pitch

    # Read device sizes
    if {![file exists $netlist_path]} {
        error "$netlist_path is missing; run make netlists first"
    }
    set devices [read_devices $netlist_path]
    report "read [dict size $devices] devices from $netlist_path"

    # Check the floorplan against the netlist
    set planned {}
    foreach row $rows {
        foreach name [dict get $row devices] {
            if {![dict exists $devices $name]} {error "$name is not in the netlist"}
            if {[dict get $devices $name model] ne [dict get $row type]} {
                error "$name is not a [dict get $row type]"
            }
            lappend planned $name
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $planned} {error "$name has no place in the floorplan"}
    }

    # Start the top cell
    load $top_cell
    drc off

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

    # Generate every device
    set shapes [dict create]
    foreach name $planned {
        set shape [make_device $name [dict get $devices $name] [dict size $shapes]]
        set device [dict get $devices $name]
        report "generated $name: [dict get $device model] w=[dict get $shape w] l=[dict get $shape l] nf=[dict get $shape nf]"
        dict set shapes $name $shape
    }

    # Place rows from the bottom, sharing tap bars between the nmos rows
    set row_boxes {}
    set y [expr {$tap_width + $ring_gap}]
    set previous_type ""
    foreach row $rows {
        set type [dict get $row type]
        set margin [expr {$type eq "sg13_hv_pmos" ? $pmos_well_margin : 0.0}]
        if {$previous_type eq "sg13_hv_nmos" && $type eq "sg13_hv_pmos"} {
            # Leave the well gap and the well's own tie bar
            set y [expr {$y + $well_to_ptap + $well_ring_overlap + $tap_width}]
        }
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

    # Size the blocks around their rows
    set half_width 0.0
    foreach row_box $row_boxes {
        set half_width [expr {max($half_width, [lindex $row_box 2])}]
    }
    set ring_inner [expr {$half_width + $ring_gap}]
    set ring_outer [expr {$ring_inner + $tap_width}]

    # Draw substrate ties around and between the nmos rows
    set nmos_bars {}
    foreach row $rows row_box $row_boxes {
        if {[dict get $row type] ne "sg13_hv_nmos"} continue
        lassign $row_box x1 y1 x2 y2
        lappend nmos_bars [expr {$y1 - $ring_gap - $tap_width}] [expr {$y2 + $ring_gap}]
    }
    set nmos_bottom [lindex $nmos_bars 0]
    set nmos_top [expr {[lindex $nmos_bars end] + $tap_width}]
    foreach bar_y [lsort -real -unique $nmos_bars] {
        tap_bar hvpsd hvpsc [expr {-$ring_outer}] $bar_y $ring_outer [expr {$bar_y + $tap_width}]
    }
    tap_bar hvpsd hvpsc [expr {-$ring_outer}] $nmos_bottom [expr {-$ring_inner}] $nmos_top
    tap_bar hvpsd hvpsc $ring_inner $nmos_bottom $ring_outer $nmos_top
    report "drew substrate ties"

    # Draw the n-well and its tie ring around the pmos row
    set pmos_index [lsearch -index 3 $rows sg13_hv_pmos]
    lassign [lindex $row_boxes $pmos_index] x1 py1 x2 py2
    set ring_bottom [expr {$py1 - $ring_gap - $tap_width}]
    set ring_top [expr {$py2 + $ring_gap + $tap_width}]
    tap_bar hvnsd hvnsc [expr {-$ring_outer}] $ring_bottom $ring_outer [expr {$ring_bottom + $tap_width}]
    tap_bar hvnsd hvnsc [expr {-$ring_outer}] [expr {$ring_top - $tap_width}] $ring_outer $ring_top
    tap_bar hvnsd hvnsc [expr {-$ring_outer}] $ring_bottom [expr {-$ring_inner}] $ring_top
    tap_bar hvnsd hvnsc $ring_inner $ring_bottom $ring_outer $ring_top
    paint_rect nwell [expr {-$ring_outer - $well_ring_overlap}] [expr {$ring_bottom - $well_ring_overlap}] \
        [expr {$ring_outer + $well_ring_overlap}] [expr {$ring_top + $well_ring_overlap}]
    set cell_bottom $nmos_bottom
    set cell_top [expr {$ring_top + $well_ring_overlap}]
    set cell_left [expr {-$ring_outer - $well_ring_overlap}]
    set cell_right [expr {$ring_outer + $well_ring_overlap}]
    report "drew the n-well and its ties"

    # Collect the terminals of every device on Metal3
    set terminals {}
    foreach row $rows row_box $row_boxes {
        set ring_y [expr {[lindex $row_box 1] - $ring_gap - $tap_width / 2}]
        foreach name [dict get $row devices] {
            set device [dict get $devices $name]
            set shape [dict get $shapes $name]
            set w [dict get $shape w]
            set l [dict get $shape l]
            set nf [dict get $shape nf]

            # Find the columns from the gate contact label
            findlabel $name/G
            lassign [box values] gx gy
            set pitch [expr {$l + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
            set column0 [expr {$gx - $pitch / 2}]
            set centre_y [expr {$gy - $w / 2 - [dict get $sg13g2::ruleset gate_to_polycont]}]
            set via_length [expr {$w - 0.15}]
            set via_bottom [expr {$centre_y - $via_length / 2}]
            set via_top [expr {$via_bottom + $via_length * 0.8}]
            set both [expr {![dict get $device tie_drain] && ![dict get $device tie_source]}]
            if {$both && $via_top - $via_bottom < 2 * ($strap_height - 0.1) + 0.21 + 0.01} {
                error "$name fingers are too short for two straps"
            }

            # Tie supply columns down to the row's bottom bar
            foreach terminal {drain source} parity {0 1} {
                set net [dict get $device $terminal]
                set columns {}
                for {set k $parity} {$k <= $nf} {incr k 2} {
                    lappend columns [expr {$column0 + $k * $pitch}]
                }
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
                # Pad each via on Metal2, as a strap near a column end needs the endcap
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

    # Group terminals by net, splitting the linked net in two
    set groups [dict create]
    set members_of [dict create]
    foreach terminal $terminals {
        set net [dict get $terminal net]
        set group $net
        if {$net eq $link_net} {
            foreach members $link_groups index {0 1} {
                if {[dict get $terminal device] in $members} {set group $net.$index}
            }
        }
        dict set terminal group $group
        dict lappend members_of $group $terminal
    }
    set terminals [concat {*}[dict values $members_of]]
    foreach {group members} $members_of {
        set net [lindex [split $group .] 0]
        set x1 [tcl::mathfunc::min {*}[lmap t $members {dict get $t x1}]]
        set x2 [tcl::mathfunc::max {*}[lmap t $members {dict get $t x2}]]
        set ys [lmap t $members {dict get $t y}]
        set edge [expr {[dict exists $pins $net] ? [dict get $pins $net] : ""}]
        if {$edge eq "left"} {set x1 $cell_left}
        if {$edge eq "right"} {set x2 $cell_right}
        dict set groups $group [dict create name $group net $net hull [list $x1 $x2] \
            span [expr {$x2 - $x1}] edge $edge \
            want [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]]
    }

    # Place trunks, then the vertical wires down to the terminals
    set trunk_y [assign_trunks $groups [expr {$cell_bottom + 1.0}] [expr {$cell_top - 1.0}]]
    set verticals {}
    foreach terminal $terminals {
        set group [dict get $terminal group]
        set ty [dict get $trunk_y $group]
        lappend verticals [dict create name "[dict get $terminal device] [dict get $terminal net]" \
            group $group x1 [dict get $terminal x1] x2 [dict get $terminal x2] \
            terminal_y [dict get $terminal y] trunk_y $ty \
            y1 [expr {min($ty, [dict get $terminal y]) - 0.3}] \
            y2 [expr {max($ty, [dict get $terminal y]) + 0.3}]]
    }
    lassign [dict get $groups $link_net.0 hull] ax1 ax2
    lassign [dict get $groups $link_net.1 hull] bx1 bx2
    set link_low [dict get $trunk_y $link_net.0]
    set link_high [dict get $trunk_y $link_net.1]
    lappend verticals [dict create name "$link_net link" group link \
        x1 [expr {max($ax1, $bx1)}] x2 [expr {min($ax2, $bx2)}] \
        y1 [expr {min($link_low, $link_high) - 0.3}] y2 [expr {max($link_low, $link_high) + 0.3}]]
    set verticals [assign_columns $verticals]

    # Draw the trunks on Metal5 and the verticals on Metal4
    set link_x ""
    foreach vertical $verticals {
        if {[dict get $vertical group] eq "link"} {
            set link_x [dict get $vertical x]
            continue
        }
        draw_vertical [dict get $vertical x] [dict get $vertical terminal_y] [dict get $vertical trunk_y]
    }
    foreach {group ty} $trunk_y {
        set xs [lmap v $verticals {
            if {[dict get $v group] ne $group} continue
            dict get $v x
        }]
        if {[string match $link_net.* $group]} {lappend xs $link_x}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $wire_width / 2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $wire_width / 2}]
        set edge [dict get $groups $group edge]
        if {$edge eq "left"} {set x1 $cell_left}
        if {$edge eq "right"} {set x2 $cell_right}
        paint_rect m5 $x1 [expr {$ty - $wire_width / 2}] $x2 [expr {$ty + $wire_width / 2}]
        dict set groups $group trunk [list $x1 $x2 $ty]
    }
    report "routed [expr {[llength $verticals] - 1}] terminals on [dict size $trunk_y] trunks"

    # Link the M6/M7 drains to the M11 diode
    paint_rect m4 [expr {$link_x - $wire_width / 2}] [expr {min($link_low, $link_high) - $wire_width / 2}] \
        [expr {$link_x + $wire_width / 2}] [expr {max($link_low, $link_high) + $wire_width / 2}]
    via_stack $link_x $link_low 4 5
    via_stack $link_x $link_high 4 5
    report "linked net $link_net at x=$link_x"

    # Label the pins in port order
    set index 0
    foreach {net edge} $pins {
        incr index
        if {$edge eq "ring"} {
            if {$net eq "VDD"} {
                set ly [expr {$ring_bottom + $tap_width / 2}]
            } else {
                set ly [expr {$nmos_bottom + $tap_width / 2}]
            }
            box values [on_grid [expr {-$ring_outer + 0.1}]]um [on_grid [expr {$ly - 0.1}]]um \
                [on_grid [expr {-$ring_outer + 0.3}]]um [on_grid [expr {$ly + 0.1}]]um
            label $net c m1
        } else {
            lassign [dict get $groups $net trunk] x1 x2 ty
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

    # Write the layout
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    report "cell is [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
    file delete -force $gds_path
    gds write $gds_path
    report "wrote $gds_path"
}

if {[catch main message]} {
    puts stderr "transconductor: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
