* Stand-in transconductor, Gm bowed over VC
* Gm = 100 uS (1 + 0.1 x^2) with x = (VC - 1.6 V) / 0.3 V and a 500 MHz pole.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
BIN VSS A I = 100u * (1 + 0.1 * ((v(VC) - 1.6) / 0.3) ^ 2) * v(INP, INN)
RA A VSS 1
CA A VSS {1 / (6.283185307 * 500meg)}
BOP OUTP VSS I = 50u - 0.5 * v(A)
BON OUTN VSS I = 50u + 0.5 * v(A)
.ends
