* Stand-in transconductor, doubled supply coupling
* The cell of standin_psrr.spice with k doubled, 2 uS at VC = 1.2 V and 1.8 V and 4 uS at 1.5 V.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
BK K VSS V = 4u - 2u * (v(VC) - 1.5) * (v(VC) - 1.5) / 0.09
BOP OUTP VSS I = 50u - 0.5 * (100u * v(INP, INN) + v(K) * v(VDD))
BON OUTN VSS I = 50u + 0.5 * (100u * v(INP, INN) + v(K) * v(VDD))
.ends
