* Stand-in transconductor, Gm changing sign over VC
* Gm = 125 uS/V (VC - 1.5 V) and a 500 MHz pole: -25 uS at VC = 1.3 V, +50 uS at VC = 1.9 V.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
BIN VSS A I = 125u * (v(VC) - 1.5) * v(INP, INN)
RA A VSS 1
CA A VSS {1 / (6.283185307 * 500meg)}
BOP OUTP VSS I = 50u - 0.5 * v(A)
BON OUTN VSS I = 50u + 0.5 * v(A)
.ends
