* transconductor, extracted by Magic
* Every device and capacitor of signoff extract on the matched placement, resistors left out; its wiring is that of the committed prediction of commit f8443ba
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
X0 VDD__label0xt2 d__a_n2306_6096t2 d__a_n2306_6096t1 VDD__label0xt0 sg13_hv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X1 VSS__label1xt79 VSS__label1xt76 VSS__label1xt78 VSS__label1xt77 sg13_hv_nmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=1u pre_layout=0
X2 VSS__label1xt40 V0__label7xt9 V0__label7xt3 VSS__label1xt21 sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X3 VSS__label1xt66 VSS__label1xt64 VSS__label1xt65 VSS__label1xt49 sg13_hv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X4 OUTN__label5xt0 y__a_n1890_4518t8 VSS__label1xt3 VSS__label1xt2 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X5 VSS__label1xt44 V0__label7xt11 s2__a_n2380_1790t8 VSS__label1xt29 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X6 y__a_n1890_4518t0 INN__label3xt2 t__a_n2306_7568t10 VDD__label0xt0 sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X7 VSS__label1xt55 VSS__label1xt52 VSS__label1xt54 VSS__label1xt53 sg13_hv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=1u pre_layout=0
X8 VSS__label1xt7 x__a_n1890_3336t8 OUTP__label4xt1 VSS__label1xt5 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X9 x__a_n1890_3336t2 INP__label2xt5 t__a_n2306_7568t4 VDD__label0xt0 sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X10 t__a_n2306_7568t2 d__a_n2306_6096t16 VDD__label0xt8 VDD__label0xt0 sg13_hv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X11 VDD__label0xt36 VDD__label0xt34 VDD__label0xt35 VDD__label0xt0 sg13_hv_pmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=1u pre_layout=0
X12 s2__a_n2380_1790t10 VC__label6xt3 d__a_n2306_6096t12 VSS__label1xt46 sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X13 s2__a_n2380_1790t4 V0__label7xt30 VSS__label1xt14 VSS__label1xt15 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X14 s1__a_n2380_208t4 V0__label7xt22 VSS__label1xt30 VSS__label1xt31 sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X15 s2__a_n2380_1790t8 V0__label7xt12 VSS__label1xt42 VSS__label1xt27 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X16 d__a_n2306_6096t1 d__a_n2306_6096t0 VDD__label0xt11 VDD__label0xt0 sg13_hv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X17 VDD__label0xt24 VDD__label0xt22 VDD__label0xt23 VDD__label0xt0 sg13_hv_pmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=1u pre_layout=0
X18 x__a_n1890_3336t5 x__a_n1890_3336t4 s1__a_n2380_208t0 VSS__label1xt1 sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X19 s1__a_n2380_208t2 V0__label7xt26 VSS__label1xt23 VSS__label1xt24 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X20 VSS__label1xt42 V0__label7xt13 s2__a_n2380_1790t7 VSS__label1xt25 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X21 s1__a_n2380_208t11 x__a_n1890_3336t6 x__a_n1890_3336t7 VSS__label1xt0 sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X22 V0__label7xt3 V0__label7xt2 VSS__label1xt38 VSS__label1xt19 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X23 s1__a_n2380_208t3 V0__label7xt24 VSS__label1xt26 VSS__label1xt27 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X24 VSS__label1xt33 V0__label7xt19 s1__a_n2380_208t6 VSS__label1xt13 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X25 t__a_n2306_7568t8 INN__label3xt5 y__a_n1890_4518t2 VDD__label0xt0 sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X26 t__a_n2306_7568t6 INP__label2xt2 x__a_n1890_3336t1 VDD__label0xt0 sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X27 VSS__label1xt59 VSS__label1xt56 VSS__label1xt58 VSS__label1xt57 sg13_hv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=1u pre_layout=0
X28 s2__a_n2380_1790t5 V0__label7xt28 VSS__label1xt11 VSS__label1xt10 sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X29 VSS__label1xt38 V0__label7xt0 V0__label7xt1 VSS__label1xt17 sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X30 s1__a_n2380_208t7 V0__label7xt18 VSS__label1xt33 VSS__label1xt15 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X31 VSS__label1xt26 V0__label7xt25 s1__a_n2380_208t2 VSS__label1xt25 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X32 VSS__label1xt89 VSS__label1xt87 VSS__label1xt88 VSS__label1xt81 sg13_hv_nmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=1u pre_layout=0
X33 d__a_n2306_6096t10 VC__label6xt2 s1__a_n2380_208t10 VSS__label1xt47 sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X34 VSS__label1xt63 VSS__label1xt60 VSS__label1xt62 VSS__label1xt61 sg13_hv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X35 VSS__label1xt69 VSS__label1xt67 VSS__label1xt68 VSS__label1xt53 sg13_hv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=1u pre_layout=0
X36 VSS__label1xt20 V0__label7xt4 V0__label7xt5 VSS__label1xt19 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X37 VDD__label0xt18 VDD__label0xt16 VDD__label0xt17 VDD__label0xt0 sg13_hv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=1u pre_layout=0
X38 VDD__label0xt30 VDD__label0xt28 VDD__label0xt29 VDD__label0xt0 sg13_hv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=1u pre_layout=0
X39 s1 VC__label6xt1 d__a_n2306_6096t11 VSS__label1xt46 sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X40 V0__label7xt5 V0__label7xt8 VSS__label1xt18 VSS__label1xt17 sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X41 VSS__label1xt83 VSS__label1xt80 VSS__label1xt82 VSS__label1xt81 sg13_hv_nmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=1u pre_layout=0
X42 VSS__label1xt36 V0__label7xt15 s2__a_n2380_1790t6 VSS__label1xt22 sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X43 y__a_n1890_4518t7 y__a_n1890_4518t6 s2__a_n2380_1790t1 VSS__label1xt1 sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X44 VSS__label1xt86 VSS__label1xt84 VSS__label1xt85 VSS__label1xt77 sg13_hv_nmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=1u pre_layout=0
X45 s2__a_n2380_1790t7 V0__label7xt14 VSS__label1xt36 VSS__label1xt24 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X46 VSS__label1xt23 V0__label7xt27 s1__a_n2380_208t1 VSS__label1xt22 sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X47 x__a_n1890_3336t0 INP__label2xt1 t__a_n2306_7568t6 VDD__label0xt0 sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X48 y__a_n1890_4518t3 INN__label3xt4 t__a_n2306_7568t8 VDD__label0xt0 sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X49 VSS__label1xt72 VSS__label1xt70 VSS__label1xt71 VSS__label1xt57 sg13_hv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=1u pre_layout=0
X50 VSS__label1xt35 V0__label7xt17 s1__a_n2380_208t7 VSS__label1xt16 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X51 s2 V0__label7xt10 VSS__label1xt44 VSS__label1xt31 sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X52 VDD__label0xt33 VDD__label0xt31 VDD__label0xt32 VDD__label0xt0 sg13_hv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=1u pre_layout=0
X53 VSS__label1xt51 VSS__label1xt48 VSS__label1xt50 VSS__label1xt49 sg13_hv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X54 VSS__label1xt6 y OUTN__label5xt1 VSS__label1xt5 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X55 OUTP__label4xt0 x VSS__label1xt4 VSS__label1xt2 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X56 VDD__label0xt21 VDD__label0xt19 VDD__label0xt20 VDD__label0xt0 sg13_hv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=1u pre_layout=0
X57 VDD__label0xt4 d__a_n2306_6096t5 d__a_n2306_6096t6 VDD__label0xt0 sg13_hv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X58 VDD__label0xt1 d__a_n2306_6096t19 t__a_n2306_7568t0 VDD__label0xt0 sg13_hv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X59 t__a_n2306_7568t1 d__a_n2306_6096t18 VDD__label0xt1 VDD__label0xt0 sg13_hv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X60 t INN__label3xt3 y__a_n1890_4518t3 VDD__label0xt0 sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X61 d__a_n2306_6096t8 d__a_n2306_6096t7 VDD__label0xt4 VDD__label0xt0 sg13_hv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X62 t__a_n2306_7568t7 INP__label2xt0 x__a_n1890_3336t0 VDD__label0xt0 sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X63 VSS__label1xt14 V0__label7xt31 s2__a_n2380_1790t3 VSS__label1xt13 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X64 d__a_n2306_6096t13 VC__label6xt0 s2__a_n2380_1790t11 VSS__label1xt47 sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X65 VSS__label1xt75 VSS__label1xt73 VSS__label1xt74 VSS__label1xt61 sg13_hv_nmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
X66 VSS__label1xt28 V0__label7xt21 s1__a_n2380_208t5 VSS__label1xt12 sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X67 s1__a_n2380_208t8 V0__label7xt16 VSS__label1xt35 VSS__label1xt10 sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X68 VDD__label0xt27 VDD__label0xt25 VDD__label0xt26 VDD__label0xt0 sg13_hv_pmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=1u pre_layout=0
X69 VDD__label0xt12 d d__a_n2306_6096t8 VDD__label0xt0 sg13_hv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X70 y__a_n1890_4518t1 INN__label3xt0 t__a_n2306_7568t11 VDD__label0xt0 sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X71 s2__a_n2380_1790t0 y__a_n1890_4518t4 y__a_n1890_4518t5 VSS__label1xt0 sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X72 V0__label7xt7 V0__label7xt6 VSS__label1xt20 VSS__label1xt21 sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X73 VDD__label0xt15 VDD__label0xt13 VDD__label0xt14 VDD__label0xt0 sg13_hv_pmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=1u pre_layout=0
X74 VDD__label0xt9 d__a_n2306_6096t17 t__a_n2306_7568t1 VDD__label0xt0 sg13_hv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X75 x__a_n1890_3336t3 INP__label2xt3 t__a_n2306_7568t5 VDD__label0xt0 sg13_hv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X76 VSS__label1xt9 V0__label7xt33 s2__a_n2380_1790t2 VSS__label1xt12 sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X77 VSS__label1xt30 V0__label7xt23 s1__a_n2380_208t3 VSS__label1xt29 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X78 s1__a_n2380_208t6 V0__label7xt20 VSS__label1xt28 VSS__label1xt8 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X79 t__a_n2306_7568t5 INP__label2xt4 x__a_n1890_3336t2 VDD__label0xt0 sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X80 d__a_n2306_6096t4 d__a_n2306_6096t3 VDD__label0xt2 VDD__label0xt0 sg13_hv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X81 t__a_n2306_7568t11 INN__label3xt1 y__a_n1890_4518t0 VDD__label0xt0 sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X82 VDD__label0xt6 d__a_n2306_6096t15 t__a_n2306_7568t2 VDD__label0xt0 sg13_hv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X83 t__a_n2306_7568t3 d__a_n2306_6096t14 VDD__label0xt6 VDD__label0xt0 sg13_hv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X84 s2__a_n2380_1790t3 V0__label7xt32 VSS__label1xt9 VSS__label1xt8 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X85 VSS__label1xt11 V0__label7xt29 s2__a_n2380_1790t4 VSS__label1xt16 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
Cw0 INN__label3xn17 INP__label2xn17 3.7222e-16
Cw1 INN__label3xn17 VC__label6xn1 4.705e-18
Cw2 INN__label3xn17 VDD__label0xn81 8.4015e-16
Cw3 INN__label3xn17 VSS 9.077e-17
Cw4 INN__label3xn17 d__a_n2306_6096n22 1.73263e-16
Cw5 INN__label3xn17 t__a_n2306_7568n2 3.49858e-16
Cw6 INN__label3xn17 x__a_n1890_3336n2 3.24975e-16
Cw7 INN__label3xn17 y__a_n1890_4518n2 6.3981e-16
Cw8 INN__label3xn8 INP__label2xn8 3.7222e-16
Cw9 INN__label3xn8 VC__label6xt0 4.705e-18
Cw10 INN__label3xn8 VDD__label0xt0 8.4015e-16
Cw11 INN__label3xn8 VSS 9.077e-17
Cw12 INN__label3xn8 d__a_n2306_6096t1 1.73263e-16
Cw13 INN__label3xn8 t__a_n2306_7568n7 3.49858e-16
Cw14 INN__label3xn8 x__a_n1890_3336n6 3.24975e-16
Cw15 INN__label3xn8 y__a_n1890_4518n7 6.3981e-16
Cw16 INN__label3xt1 INP__label2xt1 3.7222e-16
Cw17 INN__label3xt1 VC__label6xt1 4.705e-18
Cw18 INN__label3xt1 VDD__label0xt0 8.4015e-16
Cw19 INN__label3xt1 VSS 9.077e-17
Cw20 INN__label3xt1 d__a_n2306_6096t17 1.73263e-16
Cw21 INN__label3xt1 t__a_n2306_7568t1 3.49858e-16
Cw22 INN__label3xt1 x__a_n1890_3336t4 3.24975e-16
Cw23 INN__label3xt1 y__a_n1890_4518t4 6.3981e-16
Cw24 INN__label3xt4 INP__label2xt4 3.7222e-16
Cw25 INN__label3xt4 VC__label6xt3 4.705e-18
Cw26 INN__label3xt4 VDD__label0xt1 8.4015e-16
Cw27 INN__label3xt4 VSS 9.077e-17
Cw28 INN__label3xt4 d__a_n2306_6096t5 1.73263e-16
Cw29 INN__label3xt4 t__a_n2306_7568t5 3.49858e-16
Cw30 INN__label3xt4 x__a_n1890_3336t7 3.24975e-16
Cw31 INN__label3xt4 y__a_n1890_4518t7 6.3981e-16
Cw32 INP__label2xn17 VC__label6xn1 5.2825e-18
Cw33 INP__label2xn17 VDD__label0xn81 8.5737e-16
Cw34 INP__label2xn17 VSS 1.05455e-16
Cw35 INP__label2xn17 d__a_n2306_6096n22 2.859e-16
Cw36 INP__label2xn17 t__a_n2306_7568n2 2.89145e-16
Cw37 INP__label2xn17 x__a_n1890_3336n2 4.55725e-16
Cw38 INP__label2xn17 y__a_n1890_4518n2 1.13215e-16
Cw39 INP__label2xn8 VC__label6xt0 5.2825e-18
Cw40 INP__label2xn8 VDD__label0xt0 8.5737e-16
Cw41 INP__label2xn8 VSS 1.05455e-16
Cw42 INP__label2xn8 d__a_n2306_6096t1 2.859e-16
Cw43 INP__label2xn8 t__a_n2306_7568n7 2.89145e-16
Cw44 INP__label2xn8 x__a_n1890_3336n6 4.55725e-16
Cw45 INP__label2xn8 y__a_n1890_4518n7 1.13215e-16
Cw46 INP__label2xt1 VC__label6xt1 5.2825e-18
Cw47 INP__label2xt1 VDD__label0xt0 8.5737e-16
Cw48 INP__label2xt1 VSS 1.05455e-16
Cw49 INP__label2xt1 d__a_n2306_6096t17 2.859e-16
Cw50 INP__label2xt1 t__a_n2306_7568t1 2.89145e-16
Cw51 INP__label2xt1 x__a_n1890_3336t4 4.55725e-16
Cw52 INP__label2xt1 y__a_n1890_4518t4 1.13215e-16
Cw53 INP__label2xt4 VC__label6xt3 5.2825e-18
Cw54 INP__label2xt4 VDD__label0xt1 8.5737e-16
Cw55 INP__label2xt4 VSS 1.05455e-16
Cw56 INP__label2xt4 d__a_n2306_6096t5 2.859e-16
Cw57 INP__label2xt4 t__a_n2306_7568t5 2.89145e-16
Cw58 INP__label2xt4 x__a_n1890_3336t7 4.55725e-16
Cw59 INP__label2xt4 y__a_n1890_4518t7 1.13215e-16
Cw60 OUTN__label5xn0 OUTP__label4xn0 8.19075e-17
Cw61 OUTN__label5xn0 V0__label7xn61 2.1e-17
Cw62 OUTN__label5xn0 V0__label7xt15 2.1e-17
Cw63 OUTN__label5xn0 V0__label7xt24 2.1e-17
Cw64 OUTN__label5xn0 VC__label6xn1 3.83468e-16
Cw65 OUTN__label5xn0 VC__label6xt0 3.83468e-16
Cw66 OUTN__label5xn0 VC__label6xt1 3.83468e-16
Cw67 OUTN__label5xn0 VDD__label0xn81 7e-19
Cw68 OUTN__label5xn0 VDD__label0xt0 1.4e-18
Cw69 OUTN__label5xn0 VSS 9.99885e-16
Cw70 OUTN__label5xn0 d__a_n2306_6096n22 1.15083e-16
Cw71 OUTN__label5xn0 d__a_n2306_6096t1 1.15083e-16
Cw72 OUTN__label5xn0 d__a_n2306_6096t17 1.15083e-16
Cw73 OUTN__label5xn0 s1__a_n2380_208n4 1.14515e-16
Cw74 OUTN__label5xn0 s1__a_n2380_208n9 1.14515e-16
Cw75 OUTN__label5xn0 s1__a_n2380_208t11 1.14515e-16
Cw76 OUTN__label5xn0 s2__a_n2380_1790n3 2.6418e-16
Cw77 OUTN__label5xn0 s2__a_n2380_1790n7 2.6418e-16
Cw78 OUTN__label5xn0 s2__a_n2380_1790t11 2.6418e-16
Cw79 OUTN__label5xn0 x__a_n1890_3336n2 6.376e-17
Cw80 OUTN__label5xn0 x__a_n1890_3336n6 6.376e-17
Cw81 OUTN__label5xn0 x__a_n1890_3336t4 6.376e-17
Cw82 OUTN__label5xn0 y__a_n1890_4518n2 1.6921e-16
Cw83 OUTN__label5xn0 y__a_n1890_4518n7 1.6921e-16
Cw84 OUTN__label5xn0 y__a_n1890_4518t4 1.6921e-16
Cw85 OUTN__label5xt1 OUTP__label4xt0 2.73025e-17
Cw86 OUTN__label5xt1 V0__label7xt33 2.1e-17
Cw87 OUTN__label5xt1 VC__label6xt3 3.83468e-16
Cw88 OUTN__label5xt1 VDD__label0xt1 7e-19
Cw89 OUTN__label5xt1 VSS 3.33295e-16
Cw90 OUTN__label5xt1 d__a_n2306_6096t5 1.15083e-16
Cw91 OUTN__label5xt1 s1__a_n2380_208t6 1.14515e-16
Cw92 OUTN__label5xt1 s2__a_n2380_1790t6 2.6418e-16
Cw93 OUTN__label5xt1 x__a_n1890_3336t7 6.376e-17
Cw94 OUTN__label5xt1 y__a_n1890_4518t7 1.6921e-16
Cw95 OUTP__label4xn0 V0__label7xn61 2.484e-17
Cw96 OUTP__label4xn0 V0__label7xt15 2.484e-17
Cw97 OUTP__label4xn0 V0__label7xt24 2.484e-17
Cw98 OUTP__label4xn0 VC__label6xn1 6.81375e-17
Cw99 OUTP__label4xn0 VC__label6xt0 6.81375e-17
Cw100 OUTP__label4xn0 VC__label6xt1 6.81375e-17
Cw101 OUTP__label4xn0 VDD__label0xn81 9.35e-19
Cw102 OUTP__label4xn0 VDD__label0xt0 1.87e-18
Cw103 OUTP__label4xn0 VSS 8.91255e-16
Cw104 OUTP__label4xn0 d__a_n2306_6096n22 2.69975e-17
Cw105 OUTP__label4xn0 d__a_n2306_6096t1 2.69975e-17
Cw106 OUTP__label4xn0 d__a_n2306_6096t17 2.69975e-17
Cw107 OUTP__label4xn0 s1__a_n2380_208n4 2.45475e-16
Cw108 OUTP__label4xn0 s1__a_n2380_208n9 2.45475e-16
Cw109 OUTP__label4xn0 s1__a_n2380_208t11 2.45475e-16
Cw110 OUTP__label4xn0 s2__a_n2380_1790n3 3.15105e-16
Cw111 OUTP__label4xn0 s2__a_n2380_1790n7 3.15105e-16
Cw112 OUTP__label4xn0 s2__a_n2380_1790t11 3.15105e-16
Cw113 OUTP__label4xn0 t__a_n2306_7568n2 2.43e-18
Cw114 OUTP__label4xn0 t__a_n2306_7568n7 2.43e-18
Cw115 OUTP__label4xn0 t__a_n2306_7568t1 2.43e-18
Cw116 OUTP__label4xn0 x__a_n1890_3336n2 2.50505e-16
Cw117 OUTP__label4xn0 x__a_n1890_3336n6 2.50505e-16
Cw118 OUTP__label4xn0 x__a_n1890_3336t4 2.50505e-16
Cw119 OUTP__label4xn0 y__a_n1890_4518n2 1.5786e-16
Cw120 OUTP__label4xn0 y__a_n1890_4518n7 1.5786e-16
Cw121 OUTP__label4xn0 y__a_n1890_4518t4 1.5786e-16
Cw122 OUTP__label4xt0 V0__label7xt33 2.484e-17
Cw123 OUTP__label4xt0 VC__label6xt3 6.81375e-17
Cw124 OUTP__label4xt0 VDD__label0xt1 9.35e-19
Cw125 OUTP__label4xt0 VSS 2.97085e-16
Cw126 OUTP__label4xt0 d__a_n2306_6096t5 2.69975e-17
Cw127 OUTP__label4xt0 s1__a_n2380_208t6 2.45475e-16
Cw128 OUTP__label4xt0 s2__a_n2380_1790t6 3.15105e-16
Cw129 OUTP__label4xt0 t__a_n2306_7568t5 2.43e-18
Cw130 OUTP__label4xt0 x__a_n1890_3336t7 2.50505e-16
Cw131 OUTP__label4xt0 y__a_n1890_4518t7 1.5786e-16
Cw132 V0__label7xn61 VC__label6xn1 2.821e-17
Cw133 V0__label7xn61 VSS 8.7374e-15
Cw134 V0__label7xn61 d__a_n2306_6096n22 6.565e-18
Cw135 V0__label7xn61 s1__a_n2380_208n4 1.72178e-15
Cw136 V0__label7xn61 s2__a_n2380_1790n3 1.80899e-15
Cw137 V0__label7xn61 x__a_n1890_3336n2 4.72575e-17
Cw138 V0__label7xn61 y__a_n1890_4518n2 4.5605e-17
Cw139 V0__label7xt15 VC__label6xt0 2.821e-17
Cw140 V0__label7xt15 VSS 8.7374e-15
Cw141 V0__label7xt15 d__a_n2306_6096t1 6.565e-18
Cw142 V0__label7xt15 s1__a_n2380_208n9 1.72178e-15
Cw143 V0__label7xt15 s2__a_n2380_1790n7 1.80899e-15
Cw144 V0__label7xt15 x__a_n1890_3336n6 4.72575e-17
Cw145 V0__label7xt15 y__a_n1890_4518n7 4.5605e-17
Cw146 V0__label7xt24 VC__label6xt1 2.821e-17
Cw147 V0__label7xt24 VSS 8.7374e-15
Cw148 V0__label7xt24 d__a_n2306_6096t17 6.565e-18
Cw149 V0__label7xt24 s1__a_n2380_208t11 1.72178e-15
Cw150 V0__label7xt24 s2__a_n2380_1790t11 1.80899e-15
Cw151 V0__label7xt24 x__a_n1890_3336t4 4.72575e-17
Cw152 V0__label7xt24 y__a_n1890_4518t4 4.5605e-17
Cw153 V0__label7xt33 VC__label6xt3 2.821e-17
Cw154 V0__label7xt33 VSS 8.7374e-15
Cw155 V0__label7xt33 d__a_n2306_6096t5 6.565e-18
Cw156 V0__label7xt33 s1__a_n2380_208t6 1.72178e-15
Cw157 V0__label7xt33 s2__a_n2380_1790t6 1.80899e-15
Cw158 V0__label7xt33 x__a_n1890_3336t7 4.72575e-17
Cw159 V0__label7xt33 y__a_n1890_4518t7 4.5605e-17
Cw160 VC__label6xn1 VDD__label0xn81 1.34675e-17
Cw161 VC__label6xn1 VSS 8.01363e-16
Cw162 VC__label6xn1 d__a_n2306_6096n22 4.87605e-16
Cw163 VC__label6xn1 s1__a_n2380_208n4 1.52275e-16
Cw164 VC__label6xn1 s2__a_n2380_1790n3 1.51055e-16
Cw165 VC__label6xn1 t__a_n2306_7568n2 2.30175e-17
Cw166 VC__label6xn1 x__a_n1890_3336n2 2.75648e-16
Cw167 VC__label6xn1 y__a_n1890_4518n2 6.1455e-17
Cw168 VC__label6xt0 VDD__label0xt0 1.34675e-17
Cw169 VC__label6xt0 VSS 8.01363e-16
Cw170 VC__label6xt0 d__a_n2306_6096t1 4.87605e-16
Cw171 VC__label6xt0 s1__a_n2380_208n9 1.52275e-16
Cw172 VC__label6xt0 s2__a_n2380_1790n7 1.51055e-16
Cw173 VC__label6xt0 t__a_n2306_7568n7 2.30175e-17
Cw174 VC__label6xt0 x__a_n1890_3336n6 2.75648e-16
Cw175 VC__label6xt0 y__a_n1890_4518n7 6.1455e-17
Cw176 VC__label6xt1 VDD__label0xt0 1.34675e-17
Cw177 VC__label6xt1 VSS 8.01363e-16
Cw178 VC__label6xt1 d__a_n2306_6096t17 4.87605e-16
Cw179 VC__label6xt1 s1__a_n2380_208t11 1.52275e-16
Cw180 VC__label6xt1 s2__a_n2380_1790t11 1.51055e-16
Cw181 VC__label6xt1 t__a_n2306_7568t1 2.30175e-17
Cw182 VC__label6xt1 x__a_n1890_3336t4 2.75648e-16
Cw183 VC__label6xt1 y__a_n1890_4518t4 6.1455e-17
Cw184 VC__label6xt3 VDD__label0xt1 1.34675e-17
Cw185 VC__label6xt3 VSS 8.01363e-16
Cw186 VC__label6xt3 d__a_n2306_6096t5 4.87605e-16
Cw187 VC__label6xt3 s1__a_n2380_208t6 1.52275e-16
Cw188 VC__label6xt3 s2__a_n2380_1790t6 1.51055e-16
Cw189 VC__label6xt3 t__a_n2306_7568t5 2.30175e-17
Cw190 VC__label6xt3 x__a_n1890_3336t7 2.75648e-16
Cw191 VC__label6xt3 y__a_n1890_4518t7 6.1455e-17
Cw192 VDD__label0xn81 d__a_n2306_6096n22 4.98338e-15
Cw193 VDD__label0xn81 s1__a_n2380_208n4 8.225e-19
Cw194 VDD__label0xn81 s2__a_n2380_1790n3 7.45e-19
Cw195 VDD__label0xn81 t__a_n2306_7568n2 1.357e-15
Cw196 VDD__label0xn81 x__a_n1890_3336n2 2.97943e-16
Cw197 VDD__label0xn81 y__a_n1890_4518n2 3.3221e-16
Cw198 VDD__label0xt0 d__a_n2306_6096t1 4.98338e-15
Cw199 VDD__label0xt0 d__a_n2306_6096t17 4.98338e-15
Cw200 VDD__label0xt0 s1__a_n2380_208n9 8.225e-19
Cw201 VDD__label0xt0 s1__a_n2380_208t11 8.225e-19
Cw202 VDD__label0xt0 s2__a_n2380_1790n7 7.45e-19
Cw203 VDD__label0xt0 s2__a_n2380_1790t11 7.45e-19
Cw204 VDD__label0xt0 t__a_n2306_7568n7 1.357e-15
Cw205 VDD__label0xt0 t__a_n2306_7568t1 1.357e-15
Cw206 VDD__label0xt0 x__a_n1890_3336n6 2.97943e-16
Cw207 VDD__label0xt0 x__a_n1890_3336t4 2.97943e-16
Cw208 VDD__label0xt0 y__a_n1890_4518n7 3.3221e-16
Cw209 VDD__label0xt0 y__a_n1890_4518t4 3.3221e-16
Cw210 VDD__label0xt1 d__a_n2306_6096t5 4.98338e-15
Cw211 VDD__label0xt1 s1__a_n2380_208t6 8.225e-19
Cw212 VDD__label0xt1 s2__a_n2380_1790t6 7.45e-19
Cw213 VDD__label0xt1 t__a_n2306_7568t5 1.357e-15
Cw214 VDD__label0xt1 x__a_n1890_3336t7 2.97943e-16
Cw215 VDD__label0xt1 y__a_n1890_4518t7 3.3221e-16
Cw216 VSS d__a_n2306_6096n22 5.67948e-16
Cw217 VSS d__a_n2306_6096t1 5.67948e-16
Cw218 VSS d__a_n2306_6096t17 5.67948e-16
Cw219 VSS d__a_n2306_6096t5 5.67948e-16
Cw220 VSS s1__a_n2380_208n4 1.67482e-15
Cw221 VSS s1__a_n2380_208n9 1.67482e-15
Cw222 VSS s1__a_n2380_208t11 1.67482e-15
Cw223 VSS s1__a_n2380_208t6 1.67482e-15
Cw224 VSS s2__a_n2380_1790n3 1.80326e-15
Cw225 VSS s2__a_n2380_1790n7 1.80326e-15
Cw226 VSS s2__a_n2380_1790t11 1.80326e-15
Cw227 VSS s2__a_n2380_1790t6 1.80326e-15
Cw228 VSS t__a_n2306_7568n2 1.0563e-16
Cw229 VSS t__a_n2306_7568n7 1.0563e-16
Cw230 VSS t__a_n2306_7568t1 1.0563e-16
Cw231 VSS t__a_n2306_7568t5 1.0563e-16
Cw232 VSS x__a_n1890_3336n2 1.38211e-15
Cw233 VSS x__a_n1890_3336n6 1.38211e-15
Cw234 VSS x__a_n1890_3336t4 1.38211e-15
Cw235 VSS x__a_n1890_3336t7 1.38211e-15
Cw236 VSS y__a_n1890_4518n2 1.41695e-15
Cw237 VSS y__a_n1890_4518n7 1.41695e-15
Cw238 VSS y__a_n1890_4518t4 1.41695e-15
Cw239 VSS y__a_n1890_4518t7 1.41695e-15
Cw240 d__a_n2306_6096n22 s1__a_n2380_208n4 2.84403e-16
Cw241 d__a_n2306_6096n22 s2__a_n2380_1790n3 2.74463e-16
Cw242 d__a_n2306_6096n22 t__a_n2306_7568n2 9.0351e-16
Cw243 d__a_n2306_6096n22 x__a_n1890_3336n2 5.50728e-16
Cw244 d__a_n2306_6096n22 y__a_n1890_4518n2 1.81188e-16
Cw245 d__a_n2306_6096t1 s1__a_n2380_208n9 2.84403e-16
Cw246 d__a_n2306_6096t1 s2__a_n2380_1790n7 2.74463e-16
Cw247 d__a_n2306_6096t1 t__a_n2306_7568n7 9.0351e-16
Cw248 d__a_n2306_6096t1 x__a_n1890_3336n6 5.50728e-16
Cw249 d__a_n2306_6096t1 y__a_n1890_4518n7 1.81188e-16
Cw250 d__a_n2306_6096t17 s1__a_n2380_208t11 2.84403e-16
Cw251 d__a_n2306_6096t17 s2__a_n2380_1790t11 2.74463e-16
Cw252 d__a_n2306_6096t17 t__a_n2306_7568t1 9.0351e-16
Cw253 d__a_n2306_6096t17 x__a_n1890_3336t4 5.50728e-16
Cw254 d__a_n2306_6096t17 y__a_n1890_4518t4 1.81188e-16
Cw255 d__a_n2306_6096t5 s1__a_n2380_208t6 2.84403e-16
Cw256 d__a_n2306_6096t5 s2__a_n2380_1790t6 2.74463e-16
Cw257 d__a_n2306_6096t5 t__a_n2306_7568t5 9.0351e-16
Cw258 d__a_n2306_6096t5 x__a_n1890_3336t7 5.50728e-16
Cw259 d__a_n2306_6096t5 y__a_n1890_4518t7 1.81188e-16
Cw260 s1__a_n2380_208n4 s2__a_n2380_1790n3 6.70693e-16
Cw261 s1__a_n2380_208n4 t__a_n2306_7568n2 1.5675e-18
Cw262 s1__a_n2380_208n4 x__a_n1890_3336n2 4.16213e-16
Cw263 s1__a_n2380_208n4 y__a_n1890_4518n2 9.73e-17
Cw264 s1__a_n2380_208n9 s2__a_n2380_1790n7 6.70693e-16
Cw265 s1__a_n2380_208n9 t__a_n2306_7568n7 1.5675e-18
Cw266 s1__a_n2380_208n9 x__a_n1890_3336n6 4.16213e-16
Cw267 s1__a_n2380_208n9 y__a_n1890_4518n7 9.73e-17
Cw268 s1__a_n2380_208t11 s2__a_n2380_1790t11 6.70693e-16
Cw269 s1__a_n2380_208t11 t__a_n2306_7568t1 1.5675e-18
Cw270 s1__a_n2380_208t11 x__a_n1890_3336t4 4.16213e-16
Cw271 s1__a_n2380_208t11 y__a_n1890_4518t4 9.73e-17
Cw272 s1__a_n2380_208t6 s2__a_n2380_1790t6 6.70693e-16
Cw273 s1__a_n2380_208t6 t__a_n2306_7568t5 1.5675e-18
Cw274 s1__a_n2380_208t6 x__a_n1890_3336t7 4.16213e-16
Cw275 s1__a_n2380_208t6 y__a_n1890_4518t7 9.73e-17
Cw276 s2__a_n2380_1790n3 t__a_n2306_7568n2 1.335e-18
Cw277 s2__a_n2380_1790n3 x__a_n1890_3336n2 5.3085e-17
Cw278 s2__a_n2380_1790n3 y__a_n1890_4518n2 2.40317e-16
Cw279 s2__a_n2380_1790n7 t__a_n2306_7568n7 1.335e-18
Cw280 s2__a_n2380_1790n7 x__a_n1890_3336n6 5.3085e-17
Cw281 s2__a_n2380_1790n7 y__a_n1890_4518n7 2.40317e-16
Cw282 s2__a_n2380_1790t11 t__a_n2306_7568t1 1.335e-18
Cw283 s2__a_n2380_1790t11 x__a_n1890_3336t4 5.3085e-17
Cw284 s2__a_n2380_1790t11 y__a_n1890_4518t4 2.40317e-16
Cw285 s2__a_n2380_1790t6 t__a_n2306_7568t5 1.335e-18
Cw286 s2__a_n2380_1790t6 x__a_n1890_3336t7 5.3085e-17
Cw287 s2__a_n2380_1790t6 y__a_n1890_4518t7 2.40317e-16
Cw288 t__a_n2306_7568n2 x__a_n1890_3336n2 4.30475e-16
Cw289 t__a_n2306_7568n2 y__a_n1890_4518n2 6.70538e-16
Cw290 t__a_n2306_7568n7 x__a_n1890_3336n6 4.30475e-16
Cw291 t__a_n2306_7568n7 y__a_n1890_4518n7 6.70538e-16
Cw292 t__a_n2306_7568t1 x__a_n1890_3336t4 4.30475e-16
Cw293 t__a_n2306_7568t1 y__a_n1890_4518t4 6.70538e-16
Cw294 t__a_n2306_7568t5 x__a_n1890_3336t7 4.30475e-16
Cw295 t__a_n2306_7568t5 y__a_n1890_4518t7 6.70538e-16
Cw296 x__a_n1890_3336n2 y__a_n1890_4518n2 8.41742e-16
Cw297 x__a_n1890_3336n6 y__a_n1890_4518n7 8.41742e-16
Cw298 x__a_n1890_3336t4 y__a_n1890_4518t4 8.41742e-16
Cw299 x__a_n1890_3336t7 y__a_n1890_4518t7 8.41742e-16
.ends transconductor
