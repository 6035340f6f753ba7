v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tune testbench} -560 -520 0 0 0.5 0.5 {}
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
C {devices/code_shown.sym} 0 260 0 0 {name=TUNE only_toplevel=true
value="
* harness sources: one volt of differential input, a quiet supply
.param ac_in=1 ac_vdd=0 sin_amp=0 sin_freq=1e6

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
  alter v.xh.vvc dc = $&vc_now
  ac dec 40 1e6 1e10

  * differential Gm through the loads, IOUTN - IOUTP
  let g = i(v.xh.vln) - i(v.xh.vlp)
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
