v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating-point testbench} -560 -520 0 0 0.5 0.5 {}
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
C {devices/vsource.sym} -400 -50 0 0 {name=VP value="dc \{vcm + vdiff / 2\}" savecurrent=false}
C {devices/lab_pin.sym} -400 -100 0 0 {name=l11 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -400 0 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} -320 -50 0 0 {name=VN value="dc \{vcm - vdiff / 2\}" savecurrent=false}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l13 sig_type=std_logic lab=INN}
C {devices/gnd.sym} -320 0 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} -240 -50 0 0 {name=VVC value=\{vcontrol\} savecurrent=false}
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
.param vdiff=0 vcontrol=\{vc_bottom\}
"}
C {devices/code_shown.sym} 0 260 0 0 {name=MARGINS only_toplevel=true
value="
.control
* margins at both ends of VC, at rest and at the peak differential input either way
let m12 = vector(6)
let m9 = vector(6)
let m3 = vector(6)
let m1 = vector(6)
let vgt1 = vector(6)
let steering = vector(2)
let idd = vector(2)
let imbalance = vector(2)
let k35 = vector(2)

let n = 0
let rest = 0
foreach vcontrol $&vc_bottom $&vc_top
  foreach vdiff 0 $&vin_peak -$&vin_peak
    alterparam vcontrol = $vcontrol
    alterparam vdiff = $vdiff
    reset
    op

    let m12[n] = @n.x1.xm12.nsg13_hv_pmos[vds] - @n.x1.xm12.nsg13_hv_pmos[vdss]
    let m9_now = @n.x1.xm9.nsg13_hv_nmos[vds] - @n.x1.xm9.nsg13_hv_nmos[vdss]
    let m10_now = @n.x1.xm10.nsg13_hv_nmos[vds] - @n.x1.xm10.nsg13_hv_nmos[vdss]
    let m9[n] = m9_now
    if m10_now < m9_now
      let m9[n] = m10_now
    end
    let m3_now = @n.x1.xm3.nsg13_hv_pmos[vds] - @n.x1.xm3.nsg13_hv_pmos[vdss]
    let m4_now = @n.x1.xm4.nsg13_hv_pmos[vds] - @n.x1.xm4.nsg13_hv_pmos[vdss]
    let m3[n] = m3_now
    if m4_now < m3_now
      let m3[n] = m4_now
    end
    let m1_now = @n.x1.xm1.nsg13_hv_nmos[vds] - @n.x1.xm1.nsg13_hv_nmos[vdss]
    let m2_now = @n.x1.xm2.nsg13_hv_nmos[vds] - @n.x1.xm2.nsg13_hv_nmos[vdss]
    let m1[n] = m1_now
    if m2_now < m1_now
      let m1[n] = m2_now
    end
    let vgt1_now = @n.x1.xm1.nsg13_hv_nmos[vgt]
    let vgt2_now = @n.x1.xm2.nsg13_hv_nmos[vgt]
    let vgt1[n] = vgt1_now
    if vgt2_now < vgt1_now
      let vgt1[n] = vgt2_now
    end

    * steering, supply, output balance and gm3 / gm5 at rest only
    if $vdiff = 0
      let steering[rest] = sqrt(2) * @n.x1.xm3.nsg13_hv_pmos[vgt] / vin_peak
      let idd[rest] = -i(vdd)
      let iout_p = i(vlp)
      let iout_n = i(vln)
      let imbalance[rest] = 200 * abs(iout_p - iout_n) / (iout_p + iout_n)
      let k35[rest] = @n.x1.xm3.nsg13_hv_pmos[gm] / @n.x1.xm5.nsg13_hv_nmos[gm]
      let rest = rest + 1
    end
    let n = n + 1
  end
end

let m12_margin_v = vecmin(m12)
let m9_margin_v = vecmin(m9)
let m3_margin_v = vecmin(m3)
let m1_margin_v = vecmin(m1)
let m1_vgt_v = vecmin(vgt1)
let steering_margin = vecmin(steering)
let idd_ua = vecmax(idd) * 1e6
let imbalance_pct = vecmax(imbalance)
let k35_root_min = vecmin(k35)
let k35_root_max = vecmax(k35)
echo m12_margin_v = $&m12_margin_v
echo m9_margin_v = $&m9_margin_v
echo m3_margin_v = $&m3_margin_v
echo m1_margin_v = $&m1_margin_v
echo m1_vgt_v = $&m1_vgt_v
echo steering_margin = $&steering_margin
echo idd_ua = $&idd_ua
echo imbalance_pct = $&imbalance_pct
echo k35_root_min = $&k35_root_min
echo k35_root_max = $&k35_root_max
.endc
"}
