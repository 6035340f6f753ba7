* Stand-in transconductor, Gm under the floor
* Gm = 1 nS with a 500 MHz pole, far under the bench's floor of 1 uS.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
BIN VSS A I = 1n * v(INP, INN)
RA A VSS 1
CA A VSS {1 / (6.283185307 * 500meg)}
BOP OUTP VSS I = 50u - 0.5 * v(A)
BON OUTN VSS I = 50u + 0.5 * v(A)
.ends
