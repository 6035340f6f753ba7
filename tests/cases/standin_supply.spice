* Stand-in transconductor, known supply current
* The cell draws 140 uA - 40 uA ((VC - 1.5 V) / 0.3 V)^2 from VDD, 100 uA at VC = 1.2 V and 1.8 V and 140 uA at 1.5 V, and sinks 40 uA and 60 uA from the OUTP and OUTN loads.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
BDD VDD VSS I = 140u - 40u * (v(VC) - 1.5) * (v(VC) - 1.5) / 0.09
BOP OUTP VSS I = 40u - 50u * v(INP, INN)
BON OUTN VSS I = 60u + 50u * v(INP, INN)
.ends
