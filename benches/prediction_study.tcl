# Prediction against the tune bench at every corner

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib umami]
package require umami::limits
package require umami::table
package require umami::predict

set usage "usage: tclsh benches/prediction_study.tcl ?-out FOLDER? ?-from FOLDER? ?CORNER ...?"

proc refuse {message} {
  puts stderr "prediction_study: $message"
  exit 1
}

# Read a file, refusing a missing one
proc slurp {path} {
  if {[catch {umami::predict::slurp $path} text]} {
    refuse $text
  }
  return $text
}

# Read the figures that signoff sim prints for the tune bench at one corner
proc sim_figures {path corner} {
  set text [slurp $path]
  if {![regexp -line "^tune $corner: (.*)\$" $text -> listing]} {
    refuse "$path: no line 'tune $corner: ...'"
  }
  set figures [dict create]
  foreach pair [split $listing ,] {
    if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
      refuse "$path: cannot read '$pair'"
    }
    dict set figures $name $value
  }
  foreach point {1 2 3 4 5} {
    foreach name [list gm_us_$point bw_mhz_$point] {
      if {![dict exists $figures $name]} {
        refuse "$path: no $name"
      }
    }
  }
  return $figures
}

# Signed difference of a prediction from a simulated figure, in % of the simulated
proc error_pct {predicted simulated} {
  return [expr {100.0 * ($predicted - $simulated) / $simulated}]
}

proc signed {value} {
  return [format %+.1f $value]
}

# Read the command line
set out [file join $root build prediction_study]
set from {}
set wanted {}
while {[llength $argv]} {
  set argv [lassign $argv word]
  switch -glob -- $word {
    -out - -from {
      if {![llength $argv]} {
        refuse "$word needs a folder\n$usage"
      }
      set argv [lassign $argv value]
      set [string range $word 1 end] [file normalize $value]
    }
    -* {
      refuse "unknown option $word\n$usage"
    }
    default {
      lappend wanted $word
    }
  }
}
set limits [file join $root signoff transconductor.limits.toml]
if {[catch {dict keys [umami::limits::select [umami::limits::corners $limits] $wanted]} corners]} {
  refuse $corners
}

# Read the committed prediction
set path [file join $root design transconductor.predicted.csv]
if {[catch {umami::table::read $path} table]} {
  refuse $table
}
set rows [dict create]
foreach row [dict get $table rows] {
  set values [dict create]
  foreach column [dict get $table columns] value $row {
    dict set values $column $value
  }
  if {[dict get $values sweep] eq "vc"} {
    dict set rows [dict get $values corner] [dict get $values point] $values
  }
}

# Run the tune bench after extraction and on the schematic, or read saved runs
set runs [dict create]
foreach corner $corners {
  foreach view {extracted schematic} {
    set saved [file join $out $corner.$view.txt]
    if {$from ne {}} {
      set saved [file join $from $corner.$view.txt]
    } else {
      set command [list signoff sim signoff/transconductor.toml tune --corner $corner]
      if {$view eq "schematic"} {
        lappend command --schematic
      }
      puts "prediction_study: [join $command { }]"

      # signoff sim exits 1 when a row misses, as bw_prediction does on the schematic, whose
      # prediction has no wiring; its figures still come first
      catch {exec {*}$command 2>@1} text
      regsub {\nchild process exited abnormally$} $text {} text
      umami::table::write $saved $text
    }
    dict set runs $corner $view [sim_figures $saved $corner]
  }
}

# One table per corner and a summary
set commit unknown
catch {set commit [exec git -C $root rev-parse --short HEAD]}
set report "Tune bench from signoff sim against design/transconductor.predicted.csv, commit $commit.\n\n"
set summary "| Corner | Gm error, schematic (%) | Gm error, extracted (%) | Bandwidth error, schematic (%) | Bandwidth error, extracted (%) | Eq. 5 pole error, extracted (%) |\n|---|---|---|---|---|---|\n"
set tables {}
foreach corner $corners {
  if {![dict exists $rows $corner]} {
    refuse "$path: no prediction at corner $corner"
  }
  set worst [dict create]
  append tables "### $corner\n\n"
  append tables "| VC (V) | Gm schematic (uS) | Gm extracted (uS) | Gm predicted (uS) | Gm error (%) | Bandwidth schematic (MHz) | Predicted without wiring (MHz) | Error (%) | Bandwidth extracted (MHz) | Predicted (MHz) | Error (%) | Eq. 5 pole (MHz) |\n"
  append tables "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
  foreach point {1 2 3 4 5} {
    if {![dict exists $rows $corner $point]} {
      refuse "$path: no VC point $point at corner $corner"
    }
    set row [dict get $rows $corner $point]
    set schematic [dict get $runs $corner schematic]
    set extracted [dict get $runs $corner extracted]
    set errors [dict create \
      gm_schematic [error_pct [dict get $row gm_us] [dict get $schematic gm_us_$point]] \
      gm_extracted [error_pct [dict get $row gm_us] [dict get $extracted gm_us_$point]] \
      bw_schematic [error_pct [dict get $row bw_unwired_mhz] [dict get $schematic bw_mhz_$point]] \
      bw_extracted [error_pct [dict get $row bw_mhz] [dict get $extracted bw_mhz_$point]] \
      bare_extracted [error_pct [dict get $row bare_pole_mhz] [dict get $extracted bw_mhz_$point]]]
    dict for {key value} $errors {
      if {![dict exists $worst $key] || abs($value) > abs([dict get $worst $key])} {
        dict set worst $key $value
      }
    }
    append tables [format "| %.3f | %.2f | %.2f | %.2f | %s | %.1f | %.1f | %s | %.1f | %.1f | %s | %.1f |\n" \
      [dict get $row vc_v] [dict get $schematic gm_us_$point] [dict get $extracted gm_us_$point] [dict get $row gm_us] \
      [signed [dict get $errors gm_extracted]] [dict get $schematic bw_mhz_$point] [dict get $row bw_unwired_mhz] \
      [signed [dict get $errors bw_schematic]] [dict get $extracted bw_mhz_$point] [dict get $row bw_mhz] \
      [signed [dict get $errors bw_extracted]] [dict get $row bare_pole_mhz]]
  }
  append tables "\n"
  append summary "| $corner"
  foreach key {gm_schematic gm_extracted bw_schematic bw_extracted bare_extracted} {
    append summary " | [signed [dict get $worst $key]]"
  }
  append summary " |\n"
}
append report "$summary\n$tables"
umami::table::write [file join $out prediction.md] $report
puts -nonewline $report
puts "prediction_study: wrote [file join $out prediction.md]"
