* Stand-in transconductor, known supply current, outputs swapped
* The cell of standin_supply.spice with OUTP and OUTN exchanged, so the OUTP load carries 60 uA and the OUTN load 40 uA.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
BDD VDD VSS I = 140u - 40u * (v(VC) - 1.5) * (v(VC) - 1.5) / 0.09
BOP OUTN VSS I = 40u - 50u * v(INP, INN)
BON OUTP VSS I = 60u + 50u * v(INP, INN)
.ends
