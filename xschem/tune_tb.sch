v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tune testbench} -560 -520 0 0 0.5 0.5 {}
N -140 -40 -100 -40 {lab=INP}
N -140 -20 -100 -20 {lab=INN}
N -140 20 -100 20 {lab=VC}
N -140 40 -100 40 {lab=V0}
N 100 -20 140 -20 {lab=OUTP}
N 100 20 140 20 {lab=OUTN}
N 0 -130 0 -100 {lab=VDD}
N 0 100 0 130 {lab=GND}
N -480 -100 -480 -80 {lab=VDD}
N -480 -20 -480 0 {lab=GND}
N -400 -100 -400 -80 {lab=INP}
N -400 -20 -400 0 {lab=GND}
N -320 -100 -320 -80 {lab=INN}
N -320 -20 -320 0 {lab=GND}
N -240 -100 -240 -80 {lab=VC}
N -240 -20 -240 0 {lab=GND}
N -400 100 -400 120 {lab=VDD}
N -400 180 -400 200 {lab=V0}
N 240 -260 240 -240 {lab=VDD}
N 240 -180 240 -160 {lab=LOADP}
N 240 -100 240 -80 {lab=OUTP}
N 380 -260 380 -240 {lab=VDD}
N 380 -180 380 -160 {lab=LOADN}
N 380 -100 380 -80 {lab=OUTN}
N 240 40 240 60 {lab=OUTP}
N 240 120 240 140 {lab=GND}
N 380 40 380 60 {lab=OUTN}
N 380 120 380 140 {lab=GND}
C {transconductor.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -140 -40 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -140 -20 0 0 {name=l2 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -140 20 0 0 {name=l3 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} -140 40 0 0 {name=l4 sig_type=std_logic lab=V0}
C {devices/lab_pin.sym} 140 -20 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 140 20 0 1 {name=l6 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 0 130 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} -480 -50 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -480 -100 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -480 0 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} -400 -50 0 0 {name=VP value="dc \{vcm\} ac 0.5" savecurrent=false}
C {devices/lab_pin.sym} -400 -100 0 0 {name=l11 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -400 0 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} -320 -50 0 0 {name=VN value="dc \{vcm\} ac -0.5" savecurrent=false}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l13 sig_type=std_logic lab=INN}
C {devices/gnd.sym} -320 0 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} -240 -50 0 0 {name=VVC value=\{vc_bottom\} savecurrent=false}
C {devices/lab_pin.sym} -240 -100 0 0 {name=l15 sig_type=std_logic lab=VC}
C {devices/gnd.sym} -240 0 0 0 {name=l16 lab=GND}
C {devices/isource.sym} -400 150 0 0 {name=IB value=\{ibias\}}
C {devices/lab_pin.sym} -400 100 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 200 0 0 {name=l18 sig_type=std_logic lab=V0}
C {devices/vsource.sym} 240 -210 0 0 {name=VLP value=0 savecurrent=false}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/res.sym} 240 -130 0 0 {name=RLP value=\{rload\} m=1}
C {devices/lab_pin.sym} 240 -80 0 0 {name=l20 sig_type=std_logic lab=OUTP}
C {devices/vsource.sym} 380 -210 0 0 {name=VLN value=0 savecurrent=false}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/res.sym} 380 -130 0 0 {name=RLN value=\{rload\} m=1}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l22 sig_type=std_logic lab=OUTN}
C {devices/capa.sym} 240 90 0 0 {name=CLP value=\{cload\} m=1}
C {devices/lab_pin.sym} 240 40 0 0 {name=l23 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} 240 140 0 0 {name=l24 lab=GND}
C {devices/capa.sym} 380 90 0 0 {name=CLN value=\{cload\} m=1}
C {devices/lab_pin.sym} 380 40 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 380 140 0 0 {name=l26 lab=GND}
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
C {devices/code_shown.sym} 0 260 0 0 {name=TUNE only_toplevel=true
value="
.control
* five points over the VC range
let vc_points = vector(5) * (vc_top - vc_bottom) / 4 + vc_bottom
let gm_floor = 1e-6
let gm = vector(5) * 0
let gm_re = vector(5) * 0
let bw = vector(5) * 0
let dead = 0

let n = 0
while n < 5
  let vc_now = vc_points[n]
  alter vvc dc = $&vc_now
  ac dec 40 1e6 1e10

  * differential Gm through the loads, IOUTN - IOUTP
  let g = i(vln) - i(vlp)
  let mag = abs(g)
  let f = real(frequency)
  let npoints = length(f)
  let gm[n] = mag[0]
  let gm_re[n] = real(g[0])

  * find the first fall by 3 dB, interpolated in dB over log f
  let target = mag[0] / sqrt(2)
  let f3 = f[0]
  let found = 0
  let k = 1
  while k < npoints
    if found = 0
      if mag[k] < target
        let db_before = db(mag[k - 1])
        let db_after = db(mag[k])
        let lf = log10(f[k - 1]) + (db(target) - db_before) * (log10(f[k]) - log10(f[k - 1])) / (db_after - db_before)
        let f3 = 10 ^ lf
        let found = 1
      end
    end
    let k = k + 1
  end

  * a dead point reads as the bottom of the sweep
  if found = 0
    let dead = 1
    let f3 = f[0]
  end
  if mag[0] < gm_floor
    let dead = 1
    let f3 = f[0]
  end
  let bw[n] = f3

  let point = n + 1
  let gm_us = mag[0] * 1e6
  let bw_mhz = f3 / 1e6
  echo gm_us_$&point = $&gm_us
  echo bw_mhz_$&point = $&bw_mhz
  destroy all
  let n = n + 1
end

* figures
let gm_ratio = 0
if gm[0] >= gm_floor
  if gm[4] >= gm_floor
    let gm_ratio = gm[4] / gm[0]
  end
end

let bw_least = vecmin(bw)
let bw_greatest = vecmax(bw)
let bw_change_pct = 100
if dead = 0
  let bw_change_pct = 100 * (bw_greatest - bw_least) / bw_least
end
let bw_min_mhz = bw_least / 1e6

* deviation from the least-squares line
let vc_mean = mean(vc_points)
let gm_mean = mean(gm)
let slope = mean((vc_points - vc_mean) * (gm - gm_mean)) / mean((vc_points - vc_mean) ^ 2)
let line = gm_mean + slope * (vc_points - vc_mean)
let gm_linearity_pct = 100
if vecmin(gm) >= gm_floor
  let gm_linearity_pct = 100 * vecmax(abs(gm - line) / line)
end

let gm_sign = 1
if vecmin(gm_re) <= 0
  let gm_sign = -1
end

echo gm_ratio = $&gm_ratio
echo bw_change_pct = $&bw_change_pct
echo bw_min_mhz = $&bw_min_mhz
echo gm_linearity_pct = $&gm_linearity_pct
echo gm_sign = $&gm_sign
.endc
"}
