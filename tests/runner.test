# Bench runner tests

puts "bench runner on bad decks"

test runner_missing_deck {
  set status [catch {umami::bench::run [file join $work nothing.spice] [file join $work nothing] $tune_figures} message]
  check {$status == 1} "a missing deck gave figures"
  check {[string match "*no such deck*" $message]} "wrong reason: $message"
}

test runner_truncated_deck {
  set text [slurp [standin_deck standin_pole]]
  set path [file join $work truncated tune_tb.spice]
  spit $path [string range $text 0 [expr {[string first "let gm_ratio = 0" $text] - 1}]]
  set status [catch {umami::bench::run $path [file join $work truncated run] $tune_figures} message]
  check {$status == 1} "a truncated deck gave figures"
  puts "  refused: $message"
}

test runner_missing_figure {
  set text [slurp [standin_deck standin_pole]]
  regsub -line {^echo gm_sign = .*$} $text {} text
  set path [file join $work unprinted tune_tb.spice]
  spit $path $text
  set status [catch {umami::bench::run $path [file join $work unprinted run] $tune_figures} message]
  check {$status == 1} "a deck that prints no gm_sign gave figures"
  check {[string match "*gm_sign missing*" $message]} "wrong reason: $message"
}

test runner_garbled_figure {
  set status [catch {umami::bench::figures "gm_ratio = 1.7\ngm_sign = 1x\n" {gm_ratio gm_sign} garbled} message]
  check {$status == 1} "a garbled figure was read"
  check {[string match "*not a number*" $message]} "wrong reason: $message"
}

test runner_garbled_deck {
  set text [slurp [standin_deck standin_pole]]
  regsub -line {^RLP .*$} $text {RLP net1 OUTP two_kohm} text
  set path [file join $work garbled tune_tb.spice]
  spit $path $text
  set status [catch {umami::bench::run $path [file join $work garbled run] $tune_figures} message]
  check {$status == 1} "a garbled deck gave figures"
  puts "  refused: $message"
}
