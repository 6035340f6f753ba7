* Stand-in transconductor, known supply coupling, outputs swapped
* The cell of standin_psrr.spice with OUTP and OUTN exchanged, so Gm and the supply coupling both change sign.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
BK K VSS V = 2u - 1u * (v(VC) - 1.5) * (v(VC) - 1.5) / 0.09
BOP OUTN VSS I = 50u - 0.5 * (100u * v(INP, INN) + v(K) * v(VDD))
BON OUTP VSS I = 50u + 0.5 * (100u * v(INP, INN) + v(K) * v(VDD))
.ends
