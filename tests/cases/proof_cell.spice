* Cell netlist of the small proof layouts: one finger each of M6 and M7
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
XM6 D VC S1 VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XM7 D VC S2 VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XM5 X X S1 VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends
