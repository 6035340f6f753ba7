v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PSRR testbench} -560 -520 0 0 0.5 0.5 {}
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
C {devices/code_shown.sym} 0 260 0 0 {name=PSRR only_toplevel=true
value="
* harness sources: the inputs or the supply carry the test signal in turn
.param ac_in=1 ac_vdd=0 sin_amp=0 sin_freq=1e6

.control
* the ends and the middle of the VC range, at 10 MHz
let vc_points = vector(3) * (vc_top - vc_bottom) / 2 + vc_bottom
let psrr = vector(3) * 0
let gm = vector(3) * 0
let gs = vector(3) * 0
let f_test = 10e6

let n = 0
while n < 3
  let vc_now = vc_points[n]

  * differential Gm from one volt of differential input
  alterparam ac_in = 1
  alterparam ac_vdd = 0
  reset
  alter v.xh.vvc dc = $&vc_now
  ac lin 1 $&f_test $&f_test
  let g = i(v.xh.vln) - i(v.xh.vlp)
  let gm[n] = abs(g)

  * differential output current from one volt on the supply
  alterparam ac_in = 0
  alterparam ac_vdd = 1
  reset
  alter v.xh.vvc dc = $&vc_now
  ac lin 1 $&f_test $&f_test
  let g = i(v.xh.vln) - i(v.xh.vlp)
  let gs[n] = abs(g)
  let psrr[n] = db(gm[n] / gs[n])
  let n = n + 1
end

let psrr_db = vecmin(psrr)
echo psrr_db = $&psrr_db
.endc
"}
