# Gm and bandwidth prediction

package require umami::limits
package require umami::table
package require umami::netlist
package require umami::jobs
package require umami::bench
package require umami::size
package provide umami::predict 0.1

namespace eval umami::predict {
  namespace export run wiring capacitances poles gm two_pole conditions

  variable root [file normalize [file join [file dirname [info script]] .. ..]]

  # Nets that set the two poles
  variable pole_nets {X Y S1 S2 OUTP OUTN}

  # Operating-point outputs read from each device
  variable outputs {
    M1 {nmos {gm cgs cgsol cgd cgdol cjd cbd}}
    M3 {pmos {gm cgd cgdol cjd cbd}}
    M5 {nmos {gm cgs cgsol cjs cbs cjd cbd}}
    M9 {nmos {cjd cbd}}
  }

  # Bias currents of the bias sweep, as multiples of I0, at the middle of the VC range
  variable bias_scales {0.5 1 2}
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
# loads no net and counts only in the total.
proc umami::predict::wiring {path {nets {}}} {
  variable pole_nets
  if {$nets eq {}} {
    set nets $pole_nets
  }
  set lines [split [slurp $path] \n]
  set sums [dict create]
  set total 0.0
  set count 0
  set inside 0
  set number 0
  foreach line $lines {
    incr number
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
      set inside 1
      continue
    }
    if {$first eq ".ends"} {
      set inside 0
      continue
    }
    if {!$inside || ![string match {c*} $first]} {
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
      lappend ends [string tolower $base]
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

  # Every pole net must carry wiring
  set result [dict create total $total]
  foreach net $nets {
    set key [string tolower $net]
    if {![dict exists $sums $key]} {
      refuse $path "net $net has no capacitor"
    }
    dict set result $net [dict get $sums $key]
  }
  return $result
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

# Gm in S of the square law: 4 k1 (VC - Vth1) sqrt(k3/k5)
proc umami::predict::gm {k1 vth1 vc k35_root} {
  return [expr {4.0 * $k1 * ($vc - $vth1) * $k35_root}]
}

# Name of one printed figure
proc umami::predict::figure {point device output} {
  return [string tolower "${point}_${device}_$output"]
}

# Write the deck of one corner: an operating point at each VC point and each bias
proc umami::predict::deck {corner cell conditions points} {
  variable outputs
  set text "* umami-gm predict at [dict get $corner name]\n"
  append text ".lib cornerMOShv.lib mos_[dict get $corner process]\n"
  append text ".temp [dict get $corner temp]\n"
  append text ".param vdd=[dict get $corner vdd]\n"
  append text ".param vcm=[dict get $conditions vcm] rload=[dict get $conditions rload]\n"
  append text ".param vc=[dict get $conditions vc_bottom] ibias=[dict get $conditions ibias]\n"
  append text ".include $cell\n\n"
  append text "x1 INP INN OUTP OUTN VC V0 VDD 0 transconductor\n"
  append text "VDD VDD 0 {vdd}\nVP INP 0 {vcm}\nVN INN 0 {vcm}\nVVC VC 0 {vc}\nIB VDD V0 {ibias}\n"
  append text "RLP VDD OUTP {rload}\nRLN VDD OUTN {rload}\n\n"
  append text ".control\n"
  foreach point $points {
    lassign $point name vc ibias
    append text "alterparam vc = $vc\nalterparam ibias = $ibias\nreset\nop\n"
    append text "let value = v(v0)\necho [figure $name v0 v] = \$&value\n"
    dict for {device spec} $outputs {
      lassign $spec type names
      set instance "@n.x1.x[string tolower $device].nsg13_hv_$type"
      foreach output $names {
        append text "let value = $instance\[$output\]\necho [figure $name $device $output] = \$&value\n"
      }
    }
  }
  append text ".endc\n.end\n"
  return $text
}

# Check the inputs and read them
proc umami::predict::inputs {options} {
  variable root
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
  foreach device {M1 M3 M5 M9} {
    if {![dict exists $devices $device]} {
      refuse $cell "no device $device"
    }
  }
  set conditions [conditions [dict get $options bench]]
  set table [umami::size::read_fit [dict get $options fit] [dict keys [umami::limits::corners $limits]]]
  set m1 [dict get $devices M1]
  set fits [dict create]
  dict for {name corner} $corners {
    set fit [umami::size::m1_fit $table $name [dict get $m1 l]]
    dict set fits $name [list [expr {[dict get $fit kprime] / 2.0 * [dict get $m1 w] / [dict get $m1 l]}] \
      [dict get $fit vth]]
  }
  set wires [wiring [dict get $options extracted]]
  return [dict create corners $corners spiceinit $spiceinit cell $cell m1 $m1 conditions $conditions \
    fits $fits wires $wires]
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

# Turn one point's figures into a row of the prediction
proc umami::predict::row {corner point figures fit wires conditions} {
  variable outputs
  lassign $point name vc ibias
  lassign $fit k1 vth1
  set op [dict create]
  dict for {device spec} $outputs {
    foreach output [lindex $spec 1] {
      dict set op $device $output [dict get $figures [figure $name $device $output]]
    }
  }
  set femto [capacitances $op]
  set gm5 [dict get $op M5 gm]
  set gm1 [dict get $op M1 gm]
  set k35 [expr {[dict get $op M3 gm] / $gm5}]
  set rload [dict get $conditions rload]
  set cload [expr {[dict get $conditions cload] * 1e15}]
  set wired [poles $gm5 $gm1 $femto $wires $rload $cload]
  set bare_wires [dict create X 0 Y 0 S1 0 S2 0 OUTP 0 OUTN 0]
  set unwired [poles $gm5 $gm1 $femto $bare_wires $rload $cload]

  regexp {^([a-z]+)([0-9]+)$} $name -> sweep index
  set values [list $corner $sweep $index [expr {$ibias * 1e6}] $vc [dict get $figures [figure $name v0 v]] \
    [expr {$k1 * 1e6}] $vth1 $k35 [expr {1e6 * [gm $k1 $vth1 $vc $k35]}] [expr {$gm5 * 1e6}] [expr {$gm1 * 1e6}]]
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
  variable outputs
  set options [dict merge [dict create \
    jobs 1 corners {} install 0 \
    out [file join $root build design] \
    cell [file join $root build netlist transconductor.spice] \
    bench [file join $root build netlist tune_tb.spice] \
    extracted [file join $root build extracted transconductor.spice] \
    fit [file join $root tests cases squarelaw.csv] \
    command {umami-gm predict}] $options]
  if {[dict get $options install] && [llength [dict get $options corners]]} {
    refuse "command line" "--install writes the committed prediction, which holds every corner"
  }
  set inputs [inputs $options]
  set conditions [dict get $inputs conditions]
  set wires [dict get $inputs wires]
  set out [file normalize [dict get $options out]]
  set init [slurp [dict get $inputs spiceinit]]
  set points [points $conditions]
  puts [format "predict: wiring X %.3f, Y %.3f, S1 %.3f, S2 %.3f, OUTP %.3f, OUTN %.3f, all nets %.3f fF" \
    {*}[lmap net {X Y S1 S2 OUTP OUTN total} {dict get $wires $net}]]

  # One folder, deck and spiceinit per corner
  set jobs {}
  dict for {name corner} [dict get $inputs corners] {
    dict set corner name $name
    set folder [file join $out predict $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.spice] w]
    puts -nonewline $handle [deck $corner [dict get $inputs cell] $conditions $points]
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
  foreach point $points {
    lappend names [figure [lindex $point 0] v0 v]
    dict for {device spec} $outputs {
      foreach output [lindex $spec 1] {
        lappend names [figure [lindex $point 0] $device $output]
      }
    }
  }
  set failures {}
  set rows {}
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
    foreach point $points {
      lappend rows [row $name $point $figures [dict get $inputs fits $name] $wires $conditions]
    }
  }
  if {[llength $failures]} {
    return -code error -errorcode {UMAMI RUN} \
      "predict: [llength $failures] of [llength $jobs] runs failed, nothing written\n[join $failures \n]"
  }

  # Header and table
  set m1 [dict get $inputs m1]
  set header [dict create \
    corners [dict keys [dict get $inputs corners]] \
    cell [shown [dict get $inputs cell]] \
    m1 [format "w %g um, l %g um, ng %d" [dict get $m1 w] [dict get $m1 l] [dict get $m1 ng]] \
    fit [shown [dict get $options fit]] \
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
