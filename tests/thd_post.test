# THD post script tests

puts "thd bench post script"

set thd_post_script [file join $root benches thd_post.tcl]

# Load read_thd and settled_thd without running the script
set thd_post_library 1
source $thd_post_script
unset thd_post_library

proc thd_log {name} {
  global cases
  return [file join $cases standin_thd_log_$name.out]
}

# Expect read_thd to refuse a log with a message that matches a pattern
proc thd_refused {name pattern} {
  set status [catch {read_thd [thd_log $name]} message]
  puts "  $name: $message"
  check {$status == 1} "read_thd read $message"
  check {[regexp -- $pattern $message]} "read_thd failed otherwise: $message"
}

# Run the post script and return its status and output
proc thd_post_run {args} {
  global thd_post_script
  set status [catch {exec [info nameofexecutable] $thd_post_script {*}$args 2>@1} output]
  regsub {\nchild process exited abnormally$} $output {} output
  puts "  [string map {\n {, }} $output]"
  return [list $status $output]
}

# Take the larger of two windows 1.4 % apart, in both orders
foreach {order first second} {rising 1.02461 1.03874 falling 1.03874 1.02461} {
  test thd_post_agree_$order {
    set values [read_thd [thd_log agree_$order]]
    puts "  agree_$order: $values"
    check {$values eq [list $first $second]} "read_thd read $values"
    lassign [settled_thd $values] thd settled
    check {$thd == 1.03874 && $settled == 1} "settled_thd gave $thd and $settled"
  }
}

# Read windows 25 % apart as unsettled, in both orders
foreach {order first second} {rising 1.02461 1.31907 falling 1.31907 1.02461} {
  test thd_post_apart_$order {
    set values [read_thd [thd_log apart_$order]]
    puts "  apart_$order: $values"
    check {$values eq [list $first $second]} "read_thd read $values"
    lassign [settled_thd $values] thd settled
    check {$thd == 100 && $settled == 0} "settled_thd gave $thd and $settled"
  }
}

test thd_post_one_window {
  thd_refused one_window {: 1 fourier analyses, not the two windows$}
}

test thd_post_no_window {
  thd_refused no_window {: 0 fourier analyses, not the two windows$}
}

test thd_post_garbled {
  thd_refused garbled {: cannot read the THD in 'No\. Harmonics: 10, THD: 1\.02\.461 %, }
}

# A fundamental of zero gives a THD of nan
test thd_post_nan {
  thd_refused nan {: cannot read the THD in 'No\. Harmonics: 10, THD: nan %, }
}

test thd_post_nine_harmonics {
  thd_refused nine_harmonics {: the analysis took 9 harmonics, not 10$}
}

test thd_post_missing_log {
  thd_refused missing {standin_thd_log_missing\.out is missing$}
}

# Hold the windows to 2 % relative, in both orders
test thd_post_relative_limit {
  foreach values {{1.0 1.019} {1.019 1.0}} {
    lassign [settled_thd $values] thd settled
    puts "  $values: $thd $settled"
    check {$thd == 1.019 && $settled == 1} "settled_thd gave $thd and $settled for $values"
  }
  foreach values {{1.0 1.021} {1.021 1.0}} {
    lassign [settled_thd $values] thd settled
    puts "  $values: $thd $settled"
    check {$thd == 100 && $settled == 0} "settled_thd gave $thd and $settled for $values"
  }
}

# Hold small windows to 0.001 % absolute, which allows them more than 2 % apart
test thd_post_absolute_limit {
  foreach values {{0.0100 0.0109} {0.0109 0.0100}} {
    lassign [settled_thd $values] thd settled
    puts "  $values: $thd $settled"
    check {$thd == 0.0109 && $settled == 1} "settled_thd gave $thd and $settled for $values"
  }
  foreach values {{0.0100 0.0115} {0.0115 0.0100}} {
    lassign [settled_thd $values] thd settled
    puts "  $values: $thd $settled"
    check {$thd == 100 && $settled == 0} "settled_thd gave $thd and $settled for $values"
  }
}

test thd_post_prints {
  lassign [thd_post_run [thd_log agree_falling]] status output
  check {$status == 0} "status $status"
  set figures [umami::bench::figures $output {thd_window_1_pct thd_window_2_pct thd_settled thd_pct} thd_post]
  check {$figures eq {thd_window_1_pct 1.03874 thd_window_2_pct 1.02461 thd_settled 1 thd_pct 1.03874}} \
    "thd_post.tcl printed $figures"
}

test thd_post_prints_unsettled {
  lassign [thd_post_run [thd_log apart_rising]] status output
  check {$status == 0} "status $status"
  set figures [umami::bench::figures $output {thd_window_1_pct thd_window_2_pct thd_settled thd_pct} thd_post]
  check {$figures eq {thd_window_1_pct 1.02461 thd_window_2_pct 1.31907 thd_settled 0 thd_pct 100.0}} \
    "thd_post.tcl printed $figures"
}

# Read run.log of the folder that signoff names
test thd_post_signoff_dir {
  set folder [file join $work thd_post_signoff_dir]
  file mkdir $folder
  file copy -force [thd_log agree_rising] [file join $folder run.log]
  set saved [array get ::env SIGNOFF_*]
  set ::env(SIGNOFF_DIR) $folder
  set result [thd_post_run]
  array unset ::env SIGNOFF_*
  array set ::env $saved
  lassign $result status output
  check {$status == 0} "status $status"
  check {[regexp -line {^thd_pct = 1\.03874$} $output]} "thd_post.tcl printed $output"
}

test thd_post_refuses_one_window {
  lassign [thd_post_run [thd_log one_window]] status output
  check {$status == 1} "status $status"
  check {[regexp {^thd_post: .*: 1 fourier analyses, not the two windows$} $output]} "thd_post.tcl said $output"
}

test thd_post_refuses_missing_log {
  lassign [thd_post_run [thd_log missing]] status output
  check {$status == 1} "status $status"
  check {[regexp {^thd_post: .*standin_thd_log_missing\.out is missing$} $output]} "thd_post.tcl said $output"
}

# Refuse a run with no log named and no SIGNOFF_DIR
test thd_post_no_log_named {
  set saved [array get ::env SIGNOFF_*]
  array unset ::env SIGNOFF_*
  set result [thd_post_run]
  array set ::env $saved
  lassign $result status output
  check {$status == 1} "status $status"
  check {[string match "thd_post: usage: *" $output]} "thd_post.tcl said $output"
}
