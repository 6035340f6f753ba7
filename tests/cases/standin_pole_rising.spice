* Stand-in transconductor, pole moving with VC
* Gm = 100 uS and a pole that moves from 500 MHz at VC = 1.3 V to 1 GHz at VC = 1.9 V.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
BIN VSS A I = 100u * (1 + (v(VC) - 1.3) / 0.6) * v(INP, INN)
BG A VSS I = v(A) * (1 + (v(VC) - 1.3) / 0.6)
CA A VSS {1 / (6.283185307 * 500meg)}
BOP OUTP VSS I = 50u - 0.5 * v(A)
BON OUTN VSS I = 50u + 0.5 * v(A)
.ends
