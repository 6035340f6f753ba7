# Device tables from ngspice

package require sha256
package require umami::limits
package require umami::table
package require umami::jobs
package provide umami::tables 0.1

namespace eval umami::tables {
  namespace export run

  variable root [file normalize [file join [file dirname [info script]] .. ..]]
  variable devices {sg13_hv_nmos sg13_hv_pmos}
  variable lengths {0.6 1 2 4}

  # Sweep at the finger of M5 to M8 (two 4 um fingers)
  variable sweep {vsb_values {0 0.4 0.8 1.2} vgs_step 0.05 vgs_stop 3.3 finger_width 4 fingers 2}

  # PSP outputs behind each column
  variable outputs {ids gm gds vth cgs cgsol cgd cgdol cjs cbs cjd cbd}
}

interp alias {} umami::tables::refuse {} umami::refuse

proc umami::tables::slurp {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# Find the least drawn length of a device in the kit's Magic generator
proc umami::tables::least_length {fet_script device} {
  if {![file isfile $fet_script]} {
    refuse $fet_script "no such file"
  }
  set number 0
  set inside 0
  foreach line [split [slurp $fet_script] \n] {
    incr number
    if {[string match "proc sg13g2::${device}_defaults *" $line]} {
      set inside 1
    } elseif {$inside && [regexp {\mlmin ([0-9.]+)} $line -> least]} {
      return $least
    } elseif {$inside && [string match "proc *" $line]} {
      break
    }
  }
  refuse "$fet_script:$number" "no lmin for $device"
}

# Check everything the runs need before anything is written
proc umami::tables::check_inputs {options} {
  variable root
  variable devices
  set limits [file join $root signoff transconductor.limits.toml]
  set corners [umami::limits::corners $limits]
  set kit [umami::limits::kit $limits]

  # Kit
  set tech [umami::jobs::kit $limits]
  set models [file join $tech ngspice models]
  set files [dict create \
    spiceinit [file join $tech ngspice .spiceinit] \
    corner_lib [file join $models cornerMOShv.lib] \
    model [file join $models sg13g2_moshv_mod.lib] \
    parameters [file join $models sg13g2_moshv_parm.lib]]
  dict for {role path} $files {
    if {![file isfile $path]} {
      refuse $path "no such file in the kit"
    }
  }
  set fet_script [file join $tech magic ihp-sg13g2-fet.tcl]
  set least [dict create]
  foreach device $devices {
    dict set least $device [least_length $fet_script $device]
  }

  set chosen [umami::limits::select $corners [dict get $options corners]]

  # Simulator
  if {[auto_execok ngspice] eq {}} {
    refuse "environment" "ngspice is not on the PATH"
  }
  if {[catch {exec ngspice -v} banner] || ![regexp {ngspice-(\S+)} $banner -> version]} {
    refuse "ngspice -v" "no version in '[string range $banner 0 80]'"
  }
  set jobs [dict get $options jobs]
  if {![string is integer -strict $jobs] || $jobs < 1} {
    refuse "command line" "--jobs is '$jobs', not a positive count"
  }

  return [dict create corners $chosen files $files least $least version "ngspice-$version" \
    kit $kit limits $limits]
}

# Write the deck that sweeps one device at one corner
proc umami::tables::deck {device corner lengths} {
  variable sweep
  variable outputs
  dict with sweep {}
  set sign [expr {$device eq "sg13_hv_nmos" ? 1 : -1}]
  set vds [expr {[dict get $corner vdd] / 2.0}]
  set width [expr {$finger_width * $fingers}]

  set text "* $device at [dict get $corner name]\n"
  append text ".lib cornerMOShv.lib mos_[dict get $corner process]\n"
  append text ".temp [dict get $corner temp]\n\n"
  set index 0
  set vectors {v(g) v(b)}
  foreach length $lengths {
    append text "XL$index d g 0 b $device w=${width}u l=${length}u ng=$fingers\n"
    foreach output $outputs {
      lappend vectors "@n.xl$index.n$device\[$output\]"
    }
    incr index
  }
  append text "vd d 0 [expr {$sign * $vds}]\n"
  append text "vg g 0 0\n"
  append text "vb b 0 0\n\n"
  append text ".control\n"
  append text "set wr_singlescale\n"
  append text "set wr_vecnames\n"
  append text "option numdgt=7\n"
  append text "save g b [lrange $vectors 2 end]\n"
  set vsb_last [lindex $vsb_values end]
  set vsb_step [expr {[lindex $vsb_values 1] - [lindex $vsb_values 0]}]
  append text "dc vg 0 [expr {$sign * $vgs_stop}] [expr {$sign * $vgs_step}]\
    vb 0 [expr {-$sign * $vsb_last}] [expr {-$sign * $vsb_step}]\n"
  append text "wrdata sweep.txt $vectors\n"
  append text ".endc\n"
  append text ".end\n"
  return [list $text $vectors]
}

# Turn the sweep of one run into table rows
proc umami::tables::rows {path device lengths vectors} {
  variable sweep
  variable outputs
  dict with sweep {}
  set sign [expr {$device eq "sg13_hv_nmos" ? 1 : -1}]
  set width [expr {double($finger_width * $fingers)}]
  if {![file isfile $path]} {
    refuse $path "ngspice wrote no sweep"
  }
  set lines [split [string trim [slurp $path]] \n]
  set names [regexp -all -inline {\S+} [lindex $lines 0]]
  if {$names ne [concat v-sweep $vectors]} {
    refuse "$path:1" "vectors are not the ones asked for"
  }

  # Read the sweep, Vsb outer and Vgs inner
  set steps [expr {round($vgs_stop / $vgs_step) + 1}]
  set expected [expr {$steps * [llength $vsb_values]}]
  if {[llength $lines] - 1 != $expected} {
    refuse $path "[expr {[llength $lines] - 1}] points, expected $expected"
  }
  set points {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != [llength $names]} {
      refuse "$path:$number" "[llength $values] values, expected [llength $names]"
    }
    foreach value $values {
      if {![umami::table::number $value]} {
        refuse "$path:$number" "'$value' is not a finite number"
      }
    }
    set point [expr {$number - 2}]
    set vgs [expr {($point % $steps) * $vgs_step}]
    set vsb [lindex $vsb_values [expr {$point / $steps}]]
    lassign $values scale gate bulk
    if {abs($sign * $gate - $vgs) > 1e-6 || abs(-$sign * $bulk - $vsb) > 1e-6} {
      refuse "$path:$number" "bias $gate V, $bulk V is off the grid"
    }
    lappend points [list $vsb $vgs [lrange $values 3 end]]
  }

  # One row per length and point
  set rows {}
  set count [llength $outputs]
  foreach length $lengths {
    set offset [expr {[lsearch -exact $lengths $length] * $count}]
    foreach point $points {
      lassign $point vsb vgs values
      lassign [lrange $values $offset [expr {$offset + $count - 1}]] \
        ids gm gds vth cgs cgsol cgd cgdol cjs cbs cjd cbd
      if {$ids <= 0} {
        refuse $path "ids is $ids at L = $length um, Vsb = $vsb V, Vgs = $vgs V"
      }
      set row [list $length $vsb $vgs]
      foreach value [list [expr {$ids / $width}] [expr {$gm / $ids}] [expr {$gds / $ids}] $vth \
          [expr {($cgs + $cgsol) / $width}] [expr {($cgd + $cgdol) / $width}] \
          [expr {($cjs + $cbs) / $width}] [expr {($cjd + $cbd) / $width}]] {
        lappend row $value
      }
      lappend rows [lmap value $row {format %.5g $value}]
    }
  }
  return $rows
}

# Characterise every device at every corner asked for
proc umami::tables::run {options} {
  variable root
  variable devices
  variable lengths
  variable sweep
  set options [dict merge [dict create jobs 1 corners {} out [file join $root build tables] command {umami-gm tables}] $options]
  set inputs [check_inputs $options]
  set out [file normalize [dict get $options out]]
  set files [dict get $inputs files]
  set init [slurp [dict get $files spiceinit]]
  set corner_sum [sha2::sha256 -hex -filename [dict get $files corner_lib]]
  set model_sum [sha2::sha256 -hex -filename [dict get $files model]]
  set parameter_sum [sha2::sha256 -hex -filename [dict get $files parameters]]

  # One folder, deck and spiceinit per run
  set jobs {}
  dict for {name corner} [dict get $inputs corners] {
    dict set corner name $name
    foreach device $devices {
      set folder [file join $out run ${device}_$name]
      file delete -force $folder
      file mkdir $folder
      set sweep_lengths [concat [dict get $inputs least $device] $lengths]
      lassign [deck $device $corner $sweep_lengths] text vectors
      set handle [open [file join $folder deck.spice] w]
      puts -nonewline $handle $text
      close $handle
      set handle [open [file join $folder .spiceinit] w]
      puts $handle $init
      puts $handle "set num_threads=1"
      close $handle
      lappend jobs [dict create name ${device}_$name device $device corner $corner folder $folder \
        lengths $sweep_lengths vectors $vectors]
    }
  }

  # Run them, a few at a time
  set outcomes [umami::jobs::run $jobs [dict get $options jobs] tables]
  set total [llength $jobs]

  # Build every table before any is written
  set failures {}
  set texts {}
  foreach job $jobs {
    set name [dict get $job name]
    set folder [dict get $job folder]
    if {[lindex [dict get $outcomes $name] 0] ne "finished"} {
      lappend failures "$name: ngspice failed ([lindex [dict get $outcomes $name] 1]), see [file join $folder ngspice.out] and ngspice.err"
      continue
    }
    if {[catch {rows [file join $folder sweep.txt] [dict get $job device] [dict get $job lengths] \
        [dict get $job vectors]} rows]} {
      lappend failures "$name: $rows"
      continue
    }
    set corner [dict get $job corner]
    set header [dict create \
      device [dict get $job device] \
      corner [dict get $corner name] \
      process [dict get $corner process] \
      temperature_c [dict get $corner temp] \
      vds_v [expr {[dict get $corner vdd] / 2.0}] \
      finger_width_um [dict get $sweep finger_width] \
      fingers [dict get $sweep fingers] \
      kit [dict get $inputs kit] \
      kit_corner_lib_sha256 $corner_sum \
      kit_model_sha256 $model_sum \
      kit_parameters_sha256 $parameter_sum \
      ngspice [dict get $inputs version] \
      command [dict get $options command]]
    lappend texts [file join $out $name.csv] [umami::table::format device $header $rows]
  }
  if {[llength $failures]} {
    return -code error -errorcode {UMAMI RUN} "tables: [llength $failures] of $total runs failed, no table written\n[join $failures \n]"
  }
  foreach {path text} $texts {
    umami::table::write $path $text
  }
  puts "tables: wrote $total tables to $out"
  return [dict keys $texts]
}
