* Stand-in transconductor, cubic and quadratic transfer
* IOUTN - IOUTP = 100 uS vd + (VC - 0.5 V) / 1 V (6 uA/V^2 vd^2 - 80 uA/V^3 vd^3) with vd = v(INP) - v(INN), full distortion at VC = 1.5 V.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
ED D VSS INP INN 1
BOP OUTP VSS I = 50u - 0.5 * (100u * v(D) + (v(VC) - 0.5) * (6u * v(D) * v(D) - 80u * v(D) * v(D) * v(D)))
BON OUTN VSS I = 50u + 0.5 * (100u * v(D) + (v(VC) - 0.5) * (6u * v(D) * v(D) - 80u * v(D) * v(D) * v(D)))
.ends
