v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply testbench} -560 -520 0 0 0.5 0.5 {}
C {harness.sym} 0 0 0 0 {name=xh}
C {devices/code_shown.sym} -560 -440 0 0 {name=CONDITIONS only_toplevel=true
value="* Operating conditions, written by umami-gm size from design/transconductor.tcl
.param vcm=1.6 ibias=25u vc_bottom=1.2 vc_top=1.8 vin_peak=0.2 rload=2000 cload=50f
.csparam vc_bottom=\{vc_bottom\}
.csparam vc_top=\{vc_top\}
.csparam vin_peak=\{vin_peak\}"}
C {devices/code_shown.sym} -560 260 0 0 {name=SETUP only_toplevel=true
value="
.lib cornerMOShv.lib mos_tt
"}
C {devices/code_shown.sym} 0 260 0 0 {name=SUPPLY only_toplevel=true
value="
* harness sources: inputs at the common mode, a quiet supply
.param ac_in=0 ac_vdd=0 sin_amp=0 sin_freq=1e6

.control
* five points over the VC range
let vc_points = vector(5) * (vc_top - vc_bottom) / 4 + vc_bottom
let idd = vector(5) * 0

let n = 0
while n < 5
  let vc_now = vc_points[n]
  alter v.xh.vvc dc = $&vc_now
  op

  * current out of the 3.3 V source into the cell, its bias and both loads
  let idd[n] = -i(v.xh.vdd)
  let n = n + 1
end

let idd_ua = vecmax(idd) * 1e6
echo idd_ua = $&idd_ua
.endc
"}
