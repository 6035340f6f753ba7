v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {THD testbench} -560 -520 0 0 0.5 0.5 {}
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
C {devices/code_shown.sym} 0 260 0 0 {name=THD only_toplevel=true
value="
* harness sources: 0.4 Vpp differential at 1 MHz, a quiet supply
.param ac_in=0 ac_vdd=0 sin_amp=\{vin_peak\} sin_freq=1e6

.control
* VC at the middle of the range
let vc_mid = (vc_top + vc_bottom) / 2
alter v.xh.vvc dc = $&vc_mid
set nfreqs = 10
set fourgridsize = 4096

* two windows: the last period of 2 us, then of 3 us, which must agree
tran 0.5n 2u 0 0.5n
let idiff = i(v.xh.vln) - i(v.xh.vlp)
fourier 1e6 idiff
tran 0.5n 3u 0 0.5n
let idiff = i(v.xh.vln) - i(v.xh.vlp)
fourier 1e6 idiff
.endc
"}
