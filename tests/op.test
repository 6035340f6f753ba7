# Operating-point bench tests

puts "operating-point bench"

set kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set ::env(PDK) ihp-sg13g2
set margin_figures {m12_margin_v m9_margin_v m3_margin_v m1_margin_v m1_vgt_v steering_margin idd_ua}

# Run the op bench at tt and 27 C with its cell and control lines edited
proc op_run {name {cell_edit {}} {extra {}}} {
  global root work kit_init margin_figures
  set deck [slurp [file join $root build netlist op_tb.spice]]
  foreach {pattern replacement} $cell_edit {
    check {[regsub -line $pattern $deck $replacement deck]} "no line matches $pattern"
  }
  set deck [string map [list "\n.endc" "\n$extra\n.endc"] $deck]
  regsub {\n\.end\s*$} $deck "\n.param vdd=3.3\n.temp 27\n.end\n" deck
  set path [file join $work $name op_tb.spice]
  spit $path $deck
  set names $margin_figures
  foreach line [split $extra \n] {
    if {[regexp {^echo (\w+) =} $line -> figure]} {
      lappend names $figure
    }
  }
  set figures [umami::bench::run $path [file join $work $name run] $names $kit_init]
  puts "  $name: $figures"
  return $figures
}

test op_m12_hand {
  # the last point is VC = 1.9 V and 0.2 V differential to INN
  set figures [op_run op_hand {} [join {
    {let vsd12_nodes = 3.3 - v(x1.t)}
    {let vsd12_model = @n.x1.xm12.nsg13_hv_pmos[vds]}
    {let vdsat12 = @n.x1.xm12.nsg13_hv_pmos[vdss]}
    {let vov12 = @n.x1.xm12.nsg13_hv_pmos[vgt]}
    {echo vsd12_nodes = $&vsd12_nodes}
    {echo vsd12_model = $&vsd12_model}
    {echo vdsat12 = $&vdsat12}
    {echo vov12 = $&vov12}
  } \n]]
  near [dict get $figures vsd12_model] [dict get $figures vsd12_nodes] 1e-3 "Vsd of M12"
  set vov [dict get $figures vov12]
  set vdsat [dict get $figures vdsat12]
  check {$vdsat > $vov / 1.6 && $vdsat < $vov} "Vdsat of M12 is $vdsat V for an overdrive of $vov V"
  check {[dict get $figures m12_margin_v] <= [dict get $figures vsd12_model] - $vdsat + 1e-6} \
    "M12 margin [dict get $figures m12_margin_v] exceeds that of the last point"
}

# Narrow one tail of M9 and M10 and then the other; the least margin must not depend on which
test op_tail_both_orders {
  set left [op_run op_narrow_m9 {{^(XM9( \S+){5}) w=24u} {\1 w=16u}}]
  set right [op_run op_narrow_m10 {{^(XM10( \S+){5}) w=24u} {\1 w=16u}}]
  set clean [op_run op_clean]
  near [dict get $left m9_margin_v] [dict get $right m9_margin_v] 2e-3 "least tail margin"
  check {abs([dict get $left m9_margin_v] - [dict get $clean m9_margin_v]) > 0.005} \
    "narrowing a tail did not move the least margin"
}
