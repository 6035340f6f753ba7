v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tunable transconductor} -560 -480 0 0 0.5 0.5 {}
T {Gm = 4 k1 (VC - Vth1) sqrt(k3/k5)} -560 -440 0 0 0.3 0.3 {}
N -180 -380 -180 -360 {lab=VDD}
N -180 -300 -180 -280 {lab=D}
N -240 -330 -220 -330 {lab=D}
N -180 -330 -160 -330 {lab=VDD}
N 20 -380 20 -360 {lab=VDD}
N 20 -300 20 -280 {lab=T}
N -40 -330 -20 -330 {lab=D}
N 20 -330 40 -330 {lab=VDD}
N -180 -230 -180 -210 {lab=T}
N -180 -150 -180 -130 {lab=X}
N -240 -180 -220 -180 {lab=INP}
N -180 -180 -160 -180 {lab=VDD}
N 220 -230 220 -210 {lab=T}
N 220 -150 220 -130 {lab=Y}
N 160 -180 180 -180 {lab=INN}
N 220 -180 240 -180 {lab=VDD}
N -280 0 -280 20 {lab=X}
N -280 80 -280 100 {lab=S1}
N -340 50 -320 50 {lab=X}
N -280 50 -260 50 {lab=VSS}
N -80 0 -80 20 {lab=D}
N -80 80 -80 100 {lab=S1}
N -140 50 -120 50 {lab=VC}
N -80 50 -60 50 {lab=VSS}
N 120 0 120 20 {lab=D}
N 120 80 120 100 {lab=S2}
N 60 50 80 50 {lab=VC}
N 120 50 140 50 {lab=VSS}
N 320 0 320 20 {lab=Y}
N 320 80 320 100 {lab=S2}
N 260 50 280 50 {lab=Y}
N 320 50 340 50 {lab=VSS}
N -180 200 -180 220 {lab=S1}
N -180 280 -180 300 {lab=VSS}
N -240 250 -220 250 {lab=V0}
N -180 250 -160 250 {lab=VSS}
N 20 200 20 220 {lab=V0}
N 20 280 20 300 {lab=VSS}
N -40 250 -20 250 {lab=V0}
N 20 250 40 250 {lab=VSS}
N 220 200 220 220 {lab=S2}
N 220 280 220 300 {lab=VSS}
N 160 250 180 250 {lab=V0}
N 220 250 240 250 {lab=VSS}
N -480 0 -480 20 {lab=OUTP}
N -480 80 -480 100 {lab=VSS}
N -540 50 -520 50 {lab=X}
N -480 50 -460 50 {lab=VSS}
N 520 0 520 20 {lab=OUTN}
N 520 80 520 100 {lab=VSS}
N 460 50 480 50 {lab=Y}
N 520 50 540 50 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -330 0 0 {name=M11
l=1u
w=36u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -330 0 0 {name=M12
l=1u
w=36u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -180 0 0 {name=M3
l=1u
w=12u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=M4
l=1u
w=12u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 50 0 0 {name=M5
l=1u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 50 0 0 {name=M6
l=1u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 50 0 0 {name=M7
l=1u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 50 0 0 {name=M8
l=1u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 250 0 0 {name=M9
l=1u
w=72u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M0
l=1u
w=36u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=M10
l=1u
w=72u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 50 0 0 {name=M1
l=2u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 50 0 0 {name=M2
l=2u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -380 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -280 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -240 -330 0 0 {name=l3 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -160 -330 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l6 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -40 -330 0 0 {name=l7 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 40 -330 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l9 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l10 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -240 -180 0 0 {name=l11 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -160 -180 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l13 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l14 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 160 -180 0 0 {name=l15 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 0 0 0 {name=l17 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -280 100 0 0 {name=l18 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -340 50 0 0 {name=l19 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -260 50 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 0 0 0 {name=l21 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -80 100 0 0 {name=l22 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -140 50 0 0 {name=l23 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} -60 50 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l25 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 120 100 0 0 {name=l26 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 60 50 0 0 {name=l27 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 140 50 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l29 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 320 100 0 0 {name=l30 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 260 50 0 0 {name=l31 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 340 50 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 200 0 0 {name=l33 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -180 300 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -240 250 0 0 {name=l35 sig_type=std_logic lab=V0}
C {devices/lab_pin.sym} -160 250 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l37 sig_type=std_logic lab=V0}
C {devices/lab_pin.sym} 20 300 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 250 0 0 {name=l39 sig_type=std_logic lab=V0}
C {devices/lab_pin.sym} 40 250 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l41 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 220 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 250 0 0 {name=l43 sig_type=std_logic lab=V0}
C {devices/lab_pin.sym} 240 250 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 0 0 0 {name=l45 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -480 100 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -540 50 0 0 {name=l47 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -460 50 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l49 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 520 100 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 50 0 0 {name=l51 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 540 50 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -640 -340 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -640 -310 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -600 -280 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -600 -250 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -640 -220 0 0 {name=p5 lab=VC}
C {devices/ipin.sym} -640 -190 0 0 {name=p6 lab=V0}
C {devices/iopin.sym} -640 -160 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -640 -130 0 0 {name=p8 lab=VSS}
