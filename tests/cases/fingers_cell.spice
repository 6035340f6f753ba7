* M1, M5 and M9 of the sized cell
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
XM5 X X S1 VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
XM9 S1 V0 VSS VSS sg13_hv_nmos w=72u l=1u ng=12 m=1
XM1 OUTP X VSS VSS sg13_hv_nmos w=2u l=2u ng=2 m=1
.ends
