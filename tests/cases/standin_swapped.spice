* Stand-in transconductor, inputs swapped
* The same cell as standin_pole.spice with INP and INN exchanged, so Gm is negative.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
BIN VSS A I = 125u * (v(VC) - 0.5) * v(INN, INP)
RA A VSS 1
CA A VSS {1 / (6.283185307 * 500meg)}
BOP OUTP VSS I = 50u - 0.5 * v(A)
BON OUTN VSS I = 50u + 0.5 * v(A)
.ends
