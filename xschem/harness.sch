v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bench harness: supply, inputs, VC, bias and loads of the transconductor} -560 -520 0 0 0.5 0.5 {}
T {Each bench sets ac_vdd, ac_in, sin_amp and sin_freq, and alters v.xh.vvc for VC} -560 -480 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -480 -50 0 0 {name=VDD value="dc \{vdd\} ac \{ac_vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -480 -100 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -480 0 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} -400 -50 0 0 {name=VP value="dc \{vcm\} ac \{ac_in / 2\} sin(\{vcm\} \{sin_amp / 2\} \{sin_freq\})" savecurrent=false}
C {devices/lab_pin.sym} -400 -100 0 0 {name=l11 sig_type=std_logic lab=INP}
C {devices/gnd.sym} -400 0 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} -320 -50 0 0 {name=VN value="dc \{vcm\} ac \{-ac_in / 2\} sin(\{vcm\} \{-sin_amp / 2\} \{sin_freq\})" savecurrent=false}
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
