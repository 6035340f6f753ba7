* Stand-in transconductor, known supply coupling
* Gm = 100 uS, and IOUTN - IOUTP takes k v(VDD) from the supply with k = 2 uS - 1 uS ((VC - 1.5 V) / 0.3 V)^2, 1 uS at VC = 1.2 V and 1.8 V and 2 uS at 1.5 V.
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
R0 V0 VSS 40k
BK K VSS V = 2u - 1u * (v(VC) - 1.5) * (v(VC) - 1.5) / 0.09
BOP OUTP VSS I = 50u - 0.5 * (100u * v(INP, INN) + v(K) * v(VDD))
BON OUTN VSS I = 50u + 0.5 * (100u * v(INP, INN) + v(K) * v(VDD))
.ends
