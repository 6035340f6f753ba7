* transconductor, extracted by Magic
* The fingers of M1, M5 and M9 and two dummies of tests/cases/extracted_devices.spice
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
X18 x__a_n1890_3336t5 x__a_n1890_3336t4 s1__a_n2380_208t0 VSS__label1xt1 sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X21 s1__a_n2380_208t11 x__a_n1890_3336t6 x__a_n1890_3336t7 VSS__label1xt0 sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X8 VSS__label1xt7 x__a_n1890_3336t8 OUTP__label4xt1 VSS__label1xt5 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X55 OUTP__label4xt0 x VSS__label1xt4 VSS__label1xt2 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X14 s1__a_n2380_208t4 V0__label7xt22 VSS__label1xt30 VSS__label1xt31 sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X19 s1__a_n2380_208t2 V0__label7xt26 VSS__label1xt23 VSS__label1xt24 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X23 s1__a_n2380_208t3 V0__label7xt24 VSS__label1xt26 VSS__label1xt27 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X24 VSS__label1xt33 V0__label7xt19 s1__a_n2380_208t6 VSS__label1xt13 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X30 s1__a_n2380_208t7 V0__label7xt18 VSS__label1xt33 VSS__label1xt15 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X31 VSS__label1xt26 V0__label7xt25 s1__a_n2380_208t2 VSS__label1xt25 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X46 VSS__label1xt23 V0__label7xt27 s1__a_n2380_208t1 VSS__label1xt22 sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X50 VSS__label1xt35 V0__label7xt17 s1__a_n2380_208t7 VSS__label1xt16 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X66 VSS__label1xt28 V0__label7xt21 s1__a_n2380_208t5 VSS__label1xt12 sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X67 s1__a_n2380_208t8 V0__label7xt16 VSS__label1xt35 VSS__label1xt10 sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X77 VSS__label1xt30 V0__label7xt23 s1__a_n2380_208t3 VSS__label1xt29 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X78 s1__a_n2380_208t6 V0__label7xt20 VSS__label1xt28 VSS__label1xt8 sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
X1 VSS__label1xt79 VSS__label1xt76 VSS__label1xt78 VSS__label1xt77 sg13_hv_nmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=1u pre_layout=0
X11 VDD__label0xt36 VDD__label0xt34 VDD__label0xt35 VDD__label0xt0 sg13_hv_pmos ad=2.04p pd=12.68u as=0 ps=0 w=6u l=1u pre_layout=0
.ends transconductor
