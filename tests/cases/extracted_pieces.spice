* transconductor, extracted by Magic
* Two devices, eleven capacitors and one resistor of signoff extract on the sized cell of commit 9b086ef
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
X1 OUTP__label4xt1 x__a_n5494_172t8 VSS__label1xt2 VSS__label1xt3 sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X6 VSS__label1xt2 x OUTP__label4xt0 VSS__label1xt1 sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
Cw5 INN__label3xn2 x__a_n5494_172n3 3.755e-18
Cw33 INP__label2xn2 x__a_n5494_172n3 4.32078e-16
Cw189 VSS x__a_n5494_172n7 1.26282e-15
Cw80 OUTP__label4xn0 x__a_n5494_172t3 2.01095e-16
Cw6 INN__label3xn2 y__a_852_1790n3 4.22158e-16
Cw60 OUTN__label5xn0 y__a_852_1790n3 1.96497e-16
Cw72 OUTP__label4xn0 s1__a_n4390_208n4 5.7305e-17
Cw94 V0__label7xn58 s1__a_n4390_208n4 1.88453e-15
Cw57 OUTN__label5xn0 s2__a_348_1790n4 1.915e-17
Cw52 OUTN__label5xn0 OUTP__label4xn0 6.4422e-16
Cw56 OUTN__label5xn0 VSS 4.6032e-16
Rw0 OUTN OUTN__label5xn0 19.4217
.ends transconductor
