* Test case for the matched-group check: the cell netlist with the length of XM9 garbled (l=1q)
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
*.PININFO INP:I INN:I OUTP:O OUTN:O VC:I V0:I VDD:B VSS:B
XM11 D D VDD VDD sg13_hv_pmos w=24u l=1u ng=4 m=1
XM12 T D VDD VDD sg13_hv_pmos w=24u l=1u ng=4 m=1
XM3 X INP T VDD sg13_hv_pmos w=14u l=1u ng=2 m=1
XM4 Y INN T VDD sg13_hv_pmos w=14u l=1u ng=2 m=1
XM5 X X S1 VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
XM6 D VC S1 VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
XM7 D VC S2 VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
XM8 Y Y S2 VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
XM9 S1 V0 VSS VSS sg13_hv_nmos w=24u l=1q ng=4 m=1
XM0 V0 V0 VSS VSS sg13_hv_nmos w=12u l=1u ng=2 m=1
XM10 S2 V0 VSS VSS sg13_hv_nmos w=24u l=1u ng=4 m=1
XM1 OUTP X VSS VSS sg13_hv_nmos w=2u l=2u ng=2 m=1
XM2 OUTN Y VSS VSS sg13_hv_nmos w=2u l=2u ng=2 m=1
.ends
