* Stand-in transconductor, cubic and quadratic transfer, outputs swapped
* The cell of standin_thd.spice with OUTP and OUTN exchanged, so every harmonic of IOUTN - IOUTP changes sign.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
ED D VSS INP INN 1
BOP OUTN VSS I = 50u - 0.5 * (100u * v(D) + (v(VC) - 0.5) * (6u * v(D) * v(D) - 80u * v(D) * v(D) * v(D)))
BON OUTP VSS I = 50u + 0.5 * (100u * v(D) + (v(VC) - 0.5) * (6u * v(D) * v(D) - 80u * v(D) * v(D) * v(D)))
.ends
