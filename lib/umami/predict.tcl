# Gm and bandwidth prediction

package require umami::limits
package require umami::table
package require umami::netlist
package require umami::jobs
package require umami::bench
package provide umami::predict 0.1

namespace eval umami::predict {
  namespace export run wiring net_sums areas capacitances poles gm two_pole conditions chord x_gain

  variable root [file normalize [file join [file dirname [info script]] .. ..]]

  # Nets that set the two poles
  variable pole_nets {X Y S1 S2 OUTP OUTN}

  # Operating-point outputs read from each device
  variable outputs {
    M1 {ids gm cgs cgsol cgd cgdol cjd cbd}
    M3 {gm gds cgd cgdol cjd cbd}
    M5 {gm gmb gds cgs cgsol cjs cbs cjd cbd}
    M6 {gm gmb gds}
    M9 {gds cjd cbd}
  }

  # Junction areas and perimeters of a device line
  variable area_keys {as ad ps pd}

  # Nets of the dummies, and the devices whose areas are printed
  variable supplies {vss vdd}
  variable shown_devices {M1 M3 M5 M9}

  # Name of the cell with the drawn areas, and the two instances of the deck
  variable drawn_name transconductor_drawn
  variable views {drawn x1 schematic x2}

  # Bias currents of the bias sweep, as multiples of I0, at the middle of the VC range
  variable bias_scales {0.5 1 2}

  # Largest miss of M1's square law against its own current over the VC range, as a fraction.
  # The range of the sized cell misses by at most 0.5 %, and a range placed 0.3 V lower by 4.7 %,
  # where the predicted Gm reads 8 % high.
  variable fit_miss_most 0.01

  # Least and greatest X gain over gm3/gm5: the output conductances take 3 % to 5 % off it
  variable x_gain_share {0.8 1.02}
}

interp alias {} umami::predict::refuse {} umami::refuse

proc umami::predict::slurp {path} {
  if {![file isfile $path]} {
    refuse $path "no such file"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# Sum the wiring capacitance of every net of an extracted netlist. Magic keeps the case of
# ports and writes internal nets in lower case, split into pieces NET__*, so a net is matched
# without regard to case over all of its pieces. A capacitor between two pieces of one net
# loads no net and counts only in the total. Returns the total, and the sum and the first
# spelling of each net by its lower-case name.
proc umami::predict::net_sums {path} {
  set sums [dict create]
  set spellings [dict create]
  set total 0.0
  set count 0
  foreach entry [cell_lines $path] {
    lassign $entry number words
    if {![string match {c*} [string tolower [lindex $words 0]]]} {
      continue
    }

    # Read one capacitor
    if {[llength $words] != 4} {
      refuse $path:$number "capacitor line of [llength $words] fields, expected a name, two nets and a value"
    }
    lassign $words name first_net second_net value
    if {[catch {umami::netlist::spice_value $value} farads] || $farads < 0} {
      refuse $path:$number "capacitor $name has the value '$value'"
    }
    set femto [expr {$farads * 1e15}]
    set total [expr {$total + $femto}]
    incr count
    set ends {}
    foreach net [list $first_net $second_net] {
      regsub {__.*$} $net {} base
      set key [string tolower $base]
      if {![dict exists $spellings $key]} {
        dict set spellings $key $base
      }
      lappend ends $key
    }
    if {[lindex $ends 0] eq [lindex $ends 1]} {
      continue
    }
    foreach end $ends {
      dict set sums $end [expr {[dict exists $sums $end] ? [dict get $sums $end] + $femto : $femto}]
    }
  }
  if {!$count} {
    refuse $path "no capacitor inside a .subckt"
  }
  return [dict create total $total sums $sums spellings $spellings]
}

# Wiring in fF of the pole nets, or of the nets given, and of all nets together
proc umami::predict::wiring {path {nets {}}} {
  variable pole_nets
  if {$nets eq {}} {
    set nets $pole_nets
  }
  set found [net_sums $path]
  set sums [dict get $found sums]

  # Every pole net must carry wiring
  set result [dict create total [dict get $found total]]
  foreach net $nets {
    set key [string tolower $net]
    if {![dict exists $sums $key]} {
      refuse $path "net $net has no capacitor"
    }
    dict set result $net [dict get $sums $key]
  }
  return $result
}

# One line of the wiring of every net, largest first
proc umami::predict::every_net {path} {
  set found [net_sums $path]
  set pairs {}
  dict for {key femto} [dict get $found sums] {
    lappend pairs [list [dict get $found spellings $key] $femto]
  }
  set pairs [lsort -real -decreasing -index 1 $pairs]
  return [join [lmap pair $pairs {format "%s %.3f" {*}$pair}] ", "]
}

# Base of an extracted net name in lower case: the name before the first __
proc umami::predict::net_base {net} {
  regsub {__.*$} $net {} base
  return [string tolower $base]
}

# Read the lines of a netlist with continuation lines joined, each with its first line number
proc umami::predict::logical_lines {path} {
  set lines {}
  set number 0
  foreach line [split [slurp $path] \n] {
    incr number
    if {[string match "+*" $line] && [llength $lines]} {
      lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
    } else {
      lappend lines [list $number $line]
    }
  }
  return $lines
}

# Words of each line inside a subcircuit, continuations joined, with its line number
proc umami::predict::cell_lines {path} {
  set result {}
  set inside 0
  foreach entry [logical_lines $path] {
    lassign $entry number line
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
      set inside 1
    } elseif {$first eq ".ends"} {
      set inside 0
    } elseif {$inside && [llength $words]} {
      lappend result [list $number $words]
    }
  }
  return $result
}

# Sum the drawn junction areas (m2) and perimeters (m) of each device of the cell over its
# fingers in an extracted netlist. A finger belongs to the device whose model and gate net
# match and whose drain and source nets match as a set; a finger with drain and source
# swapped gives its ad and pd to the device's source. A dummy, with every terminal on a
# supply, belongs to no device.
proc umami::predict::areas {path devices} {
  variable supplies
  variable area_keys

  # Index the cell's devices by model, gate and the pair of drain and source
  set index [dict create]
  set sums [dict create]
  dict for {name device} $devices {
    set pair [lsort [list [string tolower [dict get $device drain]] [string tolower [dict get $device source]]]]
    dict lappend index [list [string tolower [dict get $device model]] [string tolower [dict get $device gate]] $pair] $name
    dict set sums $name [dict create as 0.0 ad 0.0 ps 0.0 pd 0.0 fingers 0]
  }

  foreach entry [cell_lines $path] {
    lassign $entry number words
    set first [string tolower [lindex $words 0]]
    if {![regexp {^[xm]} $first]} {
      continue
    }

    # Split one finger
    set where $path:$number
    set finger [lindex $words 0]
    if {[llength $words] < 6} {
      refuse $where "device line $finger of [llength $words] fields, expected a name, four nets and a model"
    }
    lassign [lrange $words 1 5] drain gate source bulk model
    set nets [lmap net [list $drain $gate $source $bulk] {net_base $net}]
    lassign $nets drain_base gate_base source_base

    # Leave a dummy out
    set dummy 1
    foreach net $nets {
      if {$net ni $supplies} {
        set dummy 0
      }
    }
    if {$dummy} {
      continue
    }

    # Read its areas and perimeters
    set values [dict create]
    foreach word [lrange $words 6 end] {
      if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
        refuse $where "finger $finger: cannot read parameter '$word'"
      }
      set key [string tolower $key]
      if {$key in $area_keys} {
        if {[catch {umami::netlist::spice_value $value} number_value] || $number_value < 0} {
          refuse $where "finger $finger has $key '$value'"
        }
        dict set values $key $number_value
      }
    }
    foreach key $area_keys {
      if {![dict exists $values $key]} {
        refuse $where "finger $finger has no $key"
      }
    }

    # Find its device
    set key [list [string tolower $model] $gate_base [lsort [list $drain_base $source_base]]]
    if {![dict exists $index $key]} {
      refuse $where "finger $finger ($model, drain $drain_base, gate $gate_base, source $source_base) matches no device of the cell"
    }
    set names [dict get $index $key]
    if {[llength $names] > 1} {
      refuse $where "finger $finger matches [join $names { and }] alike"
    }
    set name [lindex $names 0]

    # Swap drain and source when the finger runs the other way
    if {$drain_base ne [string tolower [dict get $devices $name drain]]} {
      set values [dict create as [dict get $values ad] ad [dict get $values as] \
        ps [dict get $values pd] pd [dict get $values ps]]
    }
    dict with sums $name {
      set as [expr {$as + [dict get $values as]}]
      set ad [expr {$ad + [dict get $values ad]}]
      set ps [expr {$ps + [dict get $values ps]}]
      set pd [expr {$pd + [dict get $values pd]}]
      incr fingers
    }
  }

  # Check the count of fingers and the areas of each device
  dict for {name sum} $sums {
    set device [dict get $devices $name]
    set fingers [dict get $sum fingers]
    if {!$fingers} {
      refuse $path "device $name of the cell has no finger"
    }
    set expected [expr {[dict get $device ng] * [dict get $device m]}]
    if {$fingers != $expected} {
      refuse $path "device $name has $fingers fingers, but the cell gives it ng [dict get $device ng] and m [dict get $device m]"
    }
    foreach key {as ad} {
      if {[dict get $sum $key] <= 0} {
        refuse $path "device $name has no drawn $key, and with as or ad of 0 the model takes areas of its own"
      }
    }

    # Give each of m devices its share, since the model multiplies by m
    foreach key $area_keys {
      dict set sums $name $key [expr {[dict get $sum $key] / [dict get $device m]}]
    }
  }
  return $sums
}

# Write a copy of the cell under a new name with the drawn areas on every device line
proc umami::predict::drawn_cell {cell devices areas path name} {
  variable area_keys
  set lines [split [slurp $cell] \n]
  set starts [dict create]
  dict for {device values} $devices {
    dict set starts [dict get $values line] $device
  }
  set text {}
  set inside 0
  set device {}
  set count 0
  for {set index 0} {$index < [llength $lines]} {incr index} {
    set line [lindex $lines $index]
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]

    # Rename the cell
    if {$first eq ".subckt" && [lindex $words 1] eq "transconductor"} {
      set inside 1
      set line [regsub {^(\S+\s+)transconductor} $line "\\1$name"]
    } elseif {$inside && $first eq ".ends"} {
      set inside 0
      set line ".ends $name"
    }

    # Drop areas the line carries and add the drawn ones after its last continuation line
    if {$inside && [dict exists $starts [expr {$index + 1}]]} {
      set device [dict get $starts [expr {$index + 1}]]
    }
    if {$device ne {}} {
      regsub -all -nocase {\s(as|ad|ps|pd)=\S+} $line {} line
      if {![string match "+*" [lindex $lines [expr {$index + 1}]]]} {
        foreach key $area_keys {
          append line [format " %s=%.8g" $key [dict get $areas $device $key]]
        }
        set device {}
        incr count
      }
    }
    lappend text $line
  }
  if {$count != [dict size $devices]} {
    refuse $cell "found $count of the [dict size $devices] device lines to give their drawn areas"
  }
  set handle [open $path w]
  puts -nonewline $handle [join $text \n]
  close $handle
  return $path
}

# Run a script and tell whether the tool refused it, with its result or reason; any other error goes on
proc umami::predict::refused {script resultName} {
  upvar 1 $resultName result
  set status [catch {uplevel 1 $script} result options]
  if {$status == 1 && [lindex [dict get $options -errorcode] 0] ne "UMAMI"} {
    return -options $options $result
  }
  return [expr {$status == 1}]
}

# Read the .param line of the tune bench's netlist
proc umami::predict::conditions {path} {
  set found [dict create]
  set number 0
  foreach line [split [slurp $path] \n] {
    incr number
    if {![regexp -nocase {^\.param\s+(.*)$} $line -> rest]} {
      continue
    }
    foreach pair [regexp -all -inline {\S+} $rest] {
      if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} {
        refuse $path:$number "cannot read '$pair'"
      }
      if {[catch {umami::netlist::spice_value $value} number_value]} {
        continue
      }
      if {[dict exists $found $key]} {
        refuse $path:$number "$key is set twice"
      }
      dict set found $key $number_value
    }
  }
  foreach key {vcm ibias vc_bottom vc_top rload cload} {
    if {![dict exists $found $key]} {
      refuse $path "no .param $key"
    }
    if {[dict get $found $key] <= 0} {
      refuse $path "$key is [dict get $found $key], not above 0"
    }
  }
  if {[dict get $found vc_bottom] >= [dict get $found vc_top]} {
    refuse $path "VC range [dict get $found vc_bottom] to [dict get $found vc_top] V does not rise"
  }
  return $found
}

# Define the capacitances of the prediction in fF from the model's outputs of one point
proc umami::predict::capacitances {op} {
  set femto [dict create]
  dict set femto cgs5 [expr {1e15 * ([dict get $op M5 cgs] + [dict get $op M5 cgsol])}]
  dict set femto csb5 [expr {1e15 * ([dict get $op M5 cjs] + [dict get $op M5 cbs])}]
  dict set femto cdb5 [expr {1e15 * ([dict get $op M5 cjd] + [dict get $op M5 cbd])}]
  dict set femto cdb9 [expr {1e15 * ([dict get $op M9 cjd] + [dict get $op M9 cbd])}]
  dict set femto cgs1 [expr {1e15 * ([dict get $op M1 cgs] + [dict get $op M1 cgsol])}]
  dict set femto cgd1 [expr {1e15 * ([dict get $op M1 cgd] + [dict get $op M1 cgdol])}]
  dict set femto cdb1 [expr {1e15 * ([dict get $op M1 cjd] + [dict get $op M1 cbd])}]
  dict set femto cdb3 [expr {1e15 * ([dict get $op M3 cjd] + [dict get $op M3 cbd])}]
  dict set femto cgd3 [expr {1e15 * ([dict get $op M3 cgd] + [dict get $op M3 cgdol])}]
  return $femto
}

# Find the -3 dB point of two real poles
proc umami::predict::two_pole {first second} {
  set a [expr {double($first) ** 2}]
  set b [expr {double($second) ** 2}]
  set sum [expr {1.0 / $a + 1.0 / $b}]
  return [expr {sqrt((-$sum + sqrt($sum ** 2 + 4.0 / ($a * $b))) * $a * $b / 2)}]
}

# Poles in Hz from gm5 and gm1 (S), the capacitances (fF), the wiring (fF) and the loads.
# X and Y, S1 and S2, OUTP and OUTN stand for one half circuit each, so the half circuit
# takes the mean wiring of each pair.
proc umami::predict::poles {gm5 gm1 femto wires rload cload_ff} {
  set pi [expr {acos(-1)}]
  dict with femto {}
  set x_wire [expr {([dict get $wires X] + [dict get $wires Y]) / 2.0}]
  set s_wire [expr {([dict get $wires S1] + [dict get $wires S2]) / 2.0}]
  set out_wire [expr {([dict get $wires OUTP] + [dict get $wires OUTN]) / 2.0}]

  # Eq. 5 of the paper, then X with all of its capacitance, then the output node
  set eq5 [expr {$cgs5 + 0.5 * (2 * $csb5 + $cdb9) + 2 * ($cgs1 + $cdb3 + $cdb5)}]
  set miller [expr {$cgd1 * (1 + $gm1 * $rload)}]
  set node_x [expr {$eq5 + 2 * ($cgd3 + $miller + $x_wire) + 0.5 * $s_wire}]
  set node_out [expr {$cload_ff + $cdb1 + $cgd1 + $out_wire}]

  set bare [expr {$gm5 / (2 * $pi * $eq5 * 1e-15)}]
  set x_pole [expr {$gm5 / (2 * $pi * $node_x * 1e-15)}]
  set out_pole [expr {1.0 / (2 * $pi * $rload * $node_out * 1e-15)}]
  return [dict create c_eq5 $eq5 c_x $node_x c_out $node_out bare $bare x $x_pole out $out_pole \
    bandwidth [two_pole $x_pole $out_pole]]
}

# Gm in S of eq. 4, 4 k1 (VC - Vth1) sqrt(k3/k5), with the gain from the input to X in place of sqrt(k3/k5)
proc umami::predict::gm {k1 vth1 vc gain} {
  return [expr {4.0 * $k1 * ($vc - $vth1) * $gain}]
}

# k1 (A/V2) and Vth1 (V) of Id = k1 (VC - Vth1)^2 through the drain currents of M1 at two VC points
proc umami::predict::chord {low_vc low_id high_vc high_id} {
  if {!($low_id > 0 && $high_id > $low_id && $high_vc > $low_vc)} {
    return -code error -errorcode {UMAMI FIT} \
      "M1 draws [format %.5g $low_id] A at VC = $low_vc V and [format %.5g $high_id] A at VC = $high_vc V, not a rising current"
  }
  set root [expr {(sqrt($high_id) - sqrt($low_id)) / ($high_vc - $low_vc)}]
  set vth1 [expr {$low_vc - sqrt($low_id) / $root}]
  if {$vth1 <= 0 || $vth1 >= $low_vc} {
    return -code error -errorcode {UMAMI FIT} \
      "M1's square law through [format %.5g $low_id] A at VC = $low_vc V and [format %.5g $high_id] A at VC = $high_vc V\
      puts Vth1 at [format %.4g $vth1] V, outside 0 to $low_vc V"
  }
  return [list [expr {$root ** 2}] $vth1]
}

# Largest relative miss of a square law against the drain currents of M1, and the VC where it lies
proc umami::predict::fit_miss {fit vcs currents} {
  lassign $fit k1 vth1
  set worst [list 0.0 [lindex $vcs 0]]
  foreach vc $vcs current $currents {
    set miss [expr {abs($k1 * ($vc - $vth1) ** 2 - $current) / $current}]
    if {$miss > [lindex $worst 0]} {
      set worst [list $miss $vc]
    }
  }
  return $worst
}

# Gain from the differential input to X of the half circuit, from the conductances of one point (S).
# A current into X flows through M5, whose source S1 is held by M6 and the tail M9, so the gain
# falls short of gm3/gm5 by the output conductances of M3, M5, M6 and M9 and the body effect.
proc umami::predict::x_gain {op} {
  variable x_gain_share
  set gm3 [dict get $op M3 gm]
  set gm5 [dict get $op M5 gm]
  if {!($gm3 > 0 && $gm5 > 0 && [dict get $op M6 gm] > 0)} {
    return -code error -errorcode {UMAMI GAIN} \
      "gm of M3, M5 and M6 is [format %.4g $gm3], [format %.4g $gm5] and [format %.4g [dict get $op M6 gm]] S, not all above 0"
  }
  set gds3 [dict get $op M3 gds]
  set diode [expr {$gm5 + [dict get $op M5 gds]}]
  set source [expr {[dict get $op M6 gm] + [dict get $op M6 gmb] + [dict get $op M6 gds] + [dict get $op M9 gds]}]
  set impedance [expr {(1.0 + ($diode + [dict get $op M5 gmb]) / $source) / $diode}]
  set gain [expr {$gm3 / 2.0 * $impedance / (1.0 + $gds3 * $impedance)}]

  # Refuse a gain that the conductances of a working cell cannot give
  lassign $x_gain_share least greatest
  set share [expr {$gain * $gm5 / $gm3}]
  if {$share < $least || $share > $greatest} {
    return -code error -errorcode {UMAMI GAIN} \
      "X gain [format %.4g $gain] is [format %.3f $share] of gm3/gm5, outside $least to $greatest"
  }
  return $gain
}

# Name of one printed figure; the schematic's instance marks its own
proc umami::predict::figure {point device output {view drawn}} {
  if {$view eq "schematic"} {
    return [string tolower "${point}_schematic_${device}_$output"]
  }
  return [string tolower "${point}_${device}_$output"]
}

# Figures of the deck and the vectors they print, by point. Both instances print V0, X and
# the outputs of each device at every point, and the first point also prints the areas
# that the model took for every device of both.
proc umami::predict::probes {points devices} {
  variable outputs
  variable views
  variable area_keys
  set probes [dict create]
  foreach point $points {
    set name [lindex $point 0]
    set entries {}
    dict for {view instance} $views {
      set suffix [expr {$view eq "schematic" ? "_schematic" : ""}]
      lappend entries [list [figure $name v0 v $view] "v(v0$suffix)"]
      lappend entries [list [figure $name x v $view] "v($instance.x)"]
      dict for {device names} $outputs {
        set model [string tolower [dict get $devices $device model]]
        foreach output $names {
          lappend entries [list [figure $name $device $output $view] \
            "@n.$instance.x[string tolower $device].n$model\[$output\]"]
        }
      }
    }
    if {![dict size $probes]} {
      dict for {view instance} $views {
        set label [expr {$view eq "schematic" ? "model" : "drawn"}]
        dict for {device values} $devices {
          set model [string tolower [dict get $values model]]
          foreach key $area_keys {
            lappend entries [list [string tolower "${label}_${device}_$key"] \
              "@n.$instance.x[string tolower $device].n$model\[$key\]"]
          }
        }
      }
    }
    dict set probes $name $entries
  }
  return $probes
}

# Write the deck of one corner: the cell with the drawn areas and the schematic's cell on
# benches of their own, with an operating point at each VC point and each bias
proc umami::predict::deck {corner cell drawn conditions points probes} {
  variable drawn_name
  set text "* umami-gm predict at [dict get $corner name]\n"
  append text ".lib cornerMOShv.lib mos_[dict get $corner process]\n"
  append text ".temp [dict get $corner temp]\n"
  append text ".param vdd=[dict get $corner vdd]\n"
  append text ".param vcm=[dict get $conditions vcm] rload=[dict get $conditions rload]\n"
  append text ".param vc=[dict get $conditions vc_bottom] ibias=[dict get $conditions ibias]\n"
  append text ".include $cell\n.include $drawn\n\n"
  append text "* Drawn areas\n"
  append text "x1 INP INN OUTP OUTN VC V0 VDD 0 $drawn_name\n"
  append text "IB VDD V0 {ibias}\nRLP VDD OUTP {rload}\nRLN VDD OUTN {rload}\n\n"
  append text "* The schematic's own areas\n"
  append text "x2 INP INN OUTP_SCHEMATIC OUTN_SCHEMATIC VC V0_SCHEMATIC VDD 0 transconductor\n"
  append text "IBS VDD V0_SCHEMATIC {ibias}\nRLPS VDD OUTP_SCHEMATIC {rload}\nRLNS VDD OUTN_SCHEMATIC {rload}\n\n"
  append text "VDD VDD 0 {vdd}\nVP INP 0 {vcm}\nVN INN 0 {vcm}\nVVC VC 0 {vc}\n\n"
  append text ".control\n"
  foreach point $points {
    lassign $point name vc ibias
    append text "alterparam vc = $vc\nalterparam ibias = $ibias\nreset\nop\n"
    foreach probe [dict get $probes $name] {
      lassign $probe figure vector
      append text "let $figure = $vector\necho $figure = \$&$figure\n"
    }
  }
  append text ".endc\n.end\n"
  return $text
}

# Check the inputs and read them
proc umami::predict::inputs {options} {
  variable root
  variable outputs
  set limits [file join $root signoff transconductor.limits.toml]
  set corners [umami::limits::select [umami::limits::corners $limits] [dict get $options corners]]
  set spiceinit [file join [umami::jobs::kit $limits] ngspice .spiceinit]
  if {![file isfile $spiceinit]} {
    refuse $spiceinit "no such file in the kit"
  }
  if {[auto_execok ngspice] eq {}} {
    refuse "environment" "ngspice is not on the PATH"
  }
  set jobs [dict get $options jobs]
  if {![string is integer -strict $jobs] || $jobs < 1} {
    refuse "command line" "--jobs is '$jobs', not a positive count"
  }

  # Cell, bench conditions, fit and wiring
  set cell [file normalize [dict get $options cell]]
  if {[catch {umami::netlist::read_cell $cell} devices]} {
    refuse $cell $devices
  }
  foreach device [dict keys $outputs] {
    if {![dict exists $devices $device]} {
      refuse $cell "no device $device"
    }
  }
  set conditions [conditions [dict get $options bench]]
  set m1 [dict get $devices M1]
  set extracted [dict get $options extracted]
  set wires [wiring $extracted]
  set every [every_net $extracted]

  # Read the drawn junction areas
  set areas [areas $extracted $devices]
  return [dict create corners $corners spiceinit $spiceinit cell $cell devices $devices m1 $m1 \
    conditions $conditions wires $wires every $every areas $areas]
}

# Points of one corner: the five VC points of the tune bench, then the bias sweep at mid VC
proc umami::predict::points {conditions} {
  variable bias_scales
  set bottom [dict get $conditions vc_bottom]
  set top [dict get $conditions vc_top]
  set points {}
  for {set index 0} {$index < 5} {incr index} {
    lappend points [list vc[expr {$index + 1}] [expr {$bottom + $index * ($top - $bottom) / 4.0}] \
      [dict get $conditions ibias]]
  }
  set index 0
  foreach scale $bias_scales {
    lappend points [list bias[incr index] [expr {($bottom + $top) / 2.0}] \
      [expr {$scale * [dict get $conditions ibias]}]]
  }
  return $points
}

# Outputs of each device of one instance at one point, from the printed figures
proc umami::predict::operating_point {figures point view} {
  variable outputs
  set op [dict create]
  dict for {device names} $outputs {
    foreach output $names {
      dict set op $device $output [dict get $figures [figure $point $device $output $view]]
    }
  }
  return $op
}

# Turn one point's figures into a row of the prediction. The wired figures take the drawn
# areas, the unwired bandwidth the schematic's own.
proc umami::predict::row {corner point figures fit wires conditions} {
  lassign $point name vc ibias
  lassign $fit k1 vth1
  set op [operating_point $figures $name drawn]
  set femto [capacitances $op]
  set gm5 [dict get $op M5 gm]
  set gm1 [dict get $op M1 gm]
  set k35 [expr {[dict get $op M3 gm] / $gm5}]
  set gain [x_gain $op]
  set rload [dict get $conditions rload]
  set cload [expr {[dict get $conditions cload] * 1e15}]
  set wired [poles $gm5 $gm1 $femto $wires $rload $cload]

  # Take the schematic's own areas without wiring
  set bare_wires [dict create X 0 Y 0 S1 0 S2 0 OUTP 0 OUTN 0]
  set schematic [operating_point $figures $name schematic]
  set unwired [poles [dict get $schematic M5 gm] [dict get $schematic M1 gm] [capacitances $schematic] \
    $bare_wires $rload $cload]

  regexp {^([a-z]+)([0-9]+)$} $name -> sweep index
  set values [list $corner $sweep $index [expr {$ibias * 1e6}] $vc [dict get $figures [figure $name v0 v]] \
    [expr {[dict get $op M1 ids] * 1e6}] [expr {$k1 * 1e6}] $vth1 $k35 $gain [expr {1e6 * [gm $k1 $vth1 $vc $gain]}] \
    [expr {$gm5 * 1e6}] [expr {$gm1 * 1e6}]]
  foreach key {cgs5 csb5 cdb9 cgs1 cdb3 cdb5 cgd3 cgd1 cdb1} {
    lappend values [dict get $femto $key]
  }
  foreach key {bare x out bandwidth} {
    lappend values [expr {[dict get $wired $key] / 1e6}]
  }
  lappend values [expr {[dict get $unwired bandwidth] / 1e6}]
  return [lmap value $values {
    expr {[string is double -strict $value] && ![string is integer -strict $value] ? [format %.5g $value] : $value}
  }]
}

# Check that the model took the drawn areas of every device, and return the reason if not
proc umami::predict::took_areas {figures areas} {
  variable area_keys
  dict for {device values} $areas {
    foreach key $area_keys {
      set taken [dict get $figures [string tolower "drawn_${device}_$key"]]
      set drawn [dict get $values $key]
      if {abs($taken - $drawn) > 1e-6 * $drawn} {
        return "the model took $key [format %.6g $taken] of $device instead of the drawn [format %.6g $drawn]"
      }
    }
  }
  return {}
}

# One line of the drawn areas of a device against those the model computes
proc umami::predict::area_line {device drawn figures} {
  variable area_keys
  set parts {}
  foreach label {drawn model} {
    set values {}
    foreach key $area_keys {
      if {$label eq "drawn"} {
        set value [dict get $drawn $key]
      } else {
        set value [dict get $figures [string tolower "model_${device}_$key"]]
      }
      set scale [expr {$key in {as ad} ? 1e12 : 1e6}]
      lappend values [format %.4g [expr {$value * $scale}]]
    }
    lappend parts [format "%s as %s, ad %s um2, ps %s, pd %s um" $label {*}$values]
  }
  return "predict: $device [join $parts {; }]"
}

# Relative path inside the project, or the path as given outside it
proc umami::predict::shown {path} {
  variable root
  set path [file normalize $path]
  if {[string first $root/ $path] == 0} {
    return [string range $path [string length $root/] end]
  }
  return $path
}

# Predict Gm and bandwidth at every corner and write the prediction
proc umami::predict::run {options} {
  variable root
  variable drawn_name
  variable shown_devices
  variable fit_miss_most
  set options [dict merge [dict create \
    jobs 1 corners {} install 0 \
    out [file join $root build design] \
    cell [file join $root build netlist transconductor.spice] \
    bench [file join $root build netlist tune_tb.spice] \
    extracted [file join $root build extracted transconductor.spice] \
    command {umami-gm predict}] $options]
  if {[dict get $options install] && [llength [dict get $options corners]]} {
    refuse "command line" "--install writes the committed prediction, which holds every corner"
  }
  set inputs [inputs $options]
  set conditions [dict get $inputs conditions]
  set wires [dict get $inputs wires]
  set devices [dict get $inputs devices]
  set areas [dict get $inputs areas]
  set out [file normalize [dict get $options out]]
  set init [slurp [dict get $inputs spiceinit]]
  set points [points $conditions]
  set probes [probes $points $devices]
  puts [format "predict: wiring X %.3f, Y %.3f, S1 %.3f, S2 %.3f, OUTP %.3f, OUTN %.3f, all nets %.3f fF" \
    {*}[lmap net {X Y S1 S2 OUTP OUTN total} {dict get $wires $net}]]
  puts "predict: wiring of every net (fF): [dict get $inputs every]"

  # One folder, cell with the drawn areas, deck and spiceinit per corner
  set jobs {}
  dict for {name corner} [dict get $inputs corners] {
    dict set corner name $name
    set folder [file join $out predict $name]
    file delete -force $folder
    file mkdir $folder
    set drawn [drawn_cell [dict get $inputs cell] $devices $areas [file join $folder drawn.spice] $drawn_name]
    set handle [open [file join $folder deck.spice] w]
    puts -nonewline $handle [deck $corner [dict get $inputs cell] $drawn $conditions $points $probes]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle $init
    puts $handle "set num_threads=1"
    close $handle
    lappend jobs [dict create name $name folder $folder]
  }
  set outcomes [umami::jobs::run $jobs [dict get $options jobs] predict]

  # Build every row before anything is written
  set names {}
  dict for {point entries} $probes {
    foreach probe $entries {
      lappend names [lindex $probe 0]
    }
  }
  set failures {}
  set rows {}
  set first {}
  foreach job $jobs {
    set name [dict get $job name]
    set log [file join [dict get $job folder] ngspice.out]
    if {[lindex [dict get $outcomes $name] 0] ne "finished"} {
      lappend failures "$name: ngspice failed ([lindex [dict get $outcomes $name] 1]), see $log and ngspice.err"
      continue
    }
    if {[catch {umami::bench::figures [slurp $log] $names $log} figures]} {
      lappend failures "$name: $figures"
      continue
    }
    set errors [file join [dict get $job folder] ngspice.err]
    set said [regexp -all -inline -line {^Error.*$} [slurp $errors]]
    if {[llength $said]} {
      lappend failures "$name: ngspice said '[lindex $said 0]', see $errors"
      continue
    }
    set reason [took_areas $figures $areas]
    if {$reason ne {}} {
      lappend failures "$name: $reason, see $log"
      continue
    }
    if {$first eq {}} {
      set first $figures
    }

    # Fit M1 through its drain current at both ends of the VC range, and check the points between
    set vcs [lmap point [lrange $points 0 4] {lindex $point 1}]
    set currents [lmap point [lrange $points 0 4] {dict get $figures [figure [lindex $point 0] m1 ids]}]
    if {[refused {chord [lindex $vcs 0] [lindex $currents 0] [lindex $vcs end] [lindex $currents end]} fit]} {
      lappend failures "$name: $fit, see $log"
      continue
    }
    lassign [fit_miss $fit $vcs $currents] miss vc
    if {$miss > $fit_miss_most} {
      lappend failures [format "%s: M1's current at VC = %g V lies %.2f %% off its square law through the ends of\
        the VC range, over %g %%, see %s" $name $vc [expr {100 * $miss}] [expr {100 * $fit_miss_most}] $log]
      continue
    }
    foreach point $points {
      if {[refused {row $name $point $figures $fit $wires $conditions} values]} {
        lappend failures "$name [lindex $point 0]: $values, see $log"
        continue
      }
      lappend rows $values
    }
  }
  if {[llength $failures]} {
    return -code error -errorcode {UMAMI RUN} \
      "predict: [llength $failures] of [llength $jobs] runs failed, nothing written\n[join $failures \n]"
  }

  # Print the drawn areas against the model's, the same at every corner
  foreach device $shown_devices {
    puts [area_line $device [dict get $areas $device] $first]
  }

  # Header and table
  set m1 [dict get $inputs m1]
  set header [dict create \
    corners [dict keys [dict get $inputs corners]] \
    cell [shown [dict get $inputs cell]] \
    m1 [format "w %g um, l %g um, ng %d" [dict get $m1 w] [dict get $m1 l] [dict get $m1 ng]] \
    fit "k1 and vth1 through id1 at VC [lindex $points 0 1] and [lindex $points 4 1] V" \
    conditions [format "vcm %g V, ibias %g uA, vc %g to %g V, rload %g ohm, cload %g fF" \
      [dict get $conditions vcm] [expr {[dict get $conditions ibias] * 1e6}] [dict get $conditions vc_bottom] \
      [dict get $conditions vc_top] [dict get $conditions rload] [expr {[dict get $conditions cload] * 1e15}]] \
    extracted [shown [dict get $options extracted]] \
    wiring_ff [join [lmap net {X Y S1 S2 OUTP OUTN total} {format "%s %.5g" $net [dict get $wires $net]}] ", "] \
    command [dict get $options command]]
  set path [file join $out transconductor.predicted.csv]
  umami::table::write $path [umami::table::format prediction $header $rows]
  puts "predict: wrote $path ([llength $rows] rows)"
  if {[dict get $options install]} {
    set committed [file join $root design transconductor.predicted.csv]
    file copy -force $path $committed
    puts "predict: installed $committed"
  }
  return $path
}
