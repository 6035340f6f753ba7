* Stand-in transconductor, response that never falls
* Gm = 100 uS with a zero at 10 MHz, so the output current rises until the load pole and never drops by 3 dB.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
BIN VSS A I = 100u * v(INP, INN)
RA A VSS 1
EA B VSS A VSS 1
CZ B Z {1 / (6.283185307 * 10meg)}
VZ Z VSS 0
BOP OUTP VSS I = 50u - 0.5 * (v(A) + i(VZ))
BON OUTN VSS I = 50u + 0.5 * (v(A) + i(VZ))
.ends
