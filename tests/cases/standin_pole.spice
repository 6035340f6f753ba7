* Stand-in transconductor, one pole
* Gm = 125 uS/V (VC - 0.5 V) and a 500 MHz pole, built of ideal elements for the tests only.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
BIN VSS A I = 125u * (v(VC) - 0.5) * v(INP, INN)
RA A VSS 1
CA A VSS {1 / (6.283185307 * 500meg)}
BOP OUTP VSS I = 50u - 0.5 * v(A)
BON OUTN VSS I = 50u + 0.5 * v(A)
.ends
