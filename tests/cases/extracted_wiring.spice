* transconductor, extracted by Magic
* Every capacitor of signoff extract on the sized cell of commit 9b086ef, devices and resistors left out
.subckt transconductor INP INN OUTP OUTN VC V0 VDD VSS
Cw0 INN__label3xn2 INP__label2xn2 6.86583e-16
Cw1 INN__label3xn2 VDD__label0xn74 8.3192e-16
Cw2 INN__label3xn2 VSS 2.4226e-16
Cw3 INN__label3xn2 d__a_n1728_3296n49 1.48685e-16
Cw4 INN__label3xn2 t__a_n3404_3332n2 6.44255e-16
Cw5 INN__label3xn2 x__a_n5494_172n3 3.755e-18
Cw6 INN__label3xn2 y__a_852_1790n3 4.22158e-16
Cw7 INN__label3xn6 INP__label2xt0 6.86583e-16
Cw8 INN__label3xn6 VDD__label0xt0 8.3192e-16
Cw9 INN__label3xn6 VSS 2.4226e-16
Cw10 INN__label3xn6 d__a_n1728_3296t13 1.48685e-16
Cw11 INN__label3xn6 t__a_n3404_3332n5 6.44255e-16
Cw12 INN__label3xn6 x__a_n5494_172n7 3.755e-18
Cw13 INN__label3xn6 y__a_852_1790n6 4.22158e-16
Cw14 INN__label3xt2 INP__label2xt2 6.86583e-16
Cw15 INN__label3xt2 VDD__label0xt0 8.3192e-16
Cw16 INN__label3xt2 VSS 2.4226e-16
Cw17 INN__label3xt2 d__a_n1728_3296t18 1.48685e-16
Cw18 INN__label3xt2 t__a_n3404_3332t1 6.44255e-16
Cw19 INN__label3xt2 x__a_n5494_172t3 3.755e-18
Cw20 INN__label3xt2 y__a_852_1790t3 4.22158e-16
Cw21 INN__label3xt4 INP__label2xt4 6.86583e-16
Cw22 INN__label3xt4 VDD__label0xt0 8.3192e-16
Cw23 INN__label3xt4 VSS 2.4226e-16
Cw24 INN__label3xt4 d__a_n1728_3296t6 1.48685e-16
Cw25 INN__label3xt4 t__a_n3404_3332t5 6.44255e-16
Cw26 INN__label3xt4 x__a_n5494_172t6 3.755e-18
Cw27 INN__label3xt4 y__a_852_1790t6 4.22158e-16
Cw28 INP__label2xn2 VC__label6xn1 4.2535e-17
Cw29 INP__label2xn2 VDD__label0xn74 7.67395e-16
Cw30 INP__label2xn2 VSS 1.17598e-16
Cw31 INP__label2xn2 d__a_n1728_3296n49 1.73e-18
Cw32 INP__label2xn2 t__a_n3404_3332n2 2.6124e-16
Cw33 INP__label2xn2 x__a_n5494_172n3 4.32078e-16
Cw34 INP__label2xt0 VC__label6xt0 4.2535e-17
Cw35 INP__label2xt0 VDD__label0xt0 7.67395e-16
Cw36 INP__label2xt0 VSS 1.17598e-16
Cw37 INP__label2xt0 d__a_n1728_3296t13 1.73e-18
Cw38 INP__label2xt0 t__a_n3404_3332n5 2.6124e-16
Cw39 INP__label2xt0 x__a_n5494_172n7 4.32078e-16
Cw40 INP__label2xt2 VC__label6xt1 4.2535e-17
Cw41 INP__label2xt2 VDD__label0xt0 7.67395e-16
Cw42 INP__label2xt2 VSS 1.17598e-16
Cw43 INP__label2xt2 d__a_n1728_3296t18 1.73e-18
Cw44 INP__label2xt2 t__a_n3404_3332t1 2.6124e-16
Cw45 INP__label2xt2 x__a_n5494_172t3 4.32078e-16
Cw46 INP__label2xt4 VC__label6xt3 4.2535e-17
Cw47 INP__label2xt4 VDD__label0xt0 7.67395e-16
Cw48 INP__label2xt4 VSS 1.17598e-16
Cw49 INP__label2xt4 d__a_n1728_3296t6 1.73e-18
Cw50 INP__label2xt4 t__a_n3404_3332t5 2.6124e-16
Cw51 INP__label2xt4 x__a_n5494_172t6 4.32078e-16
Cw52 OUTN__label5xn0 OUTP__label4xn0 6.4422e-16
Cw53 OUTN__label5xn0 V0__label7xn58 3.2025e-18
Cw54 OUTN__label5xn0 V0__label7xt15 3.2025e-18
Cw55 OUTN__label5xn0 V0__label7xt24 3.2025e-18
Cw56 OUTN__label5xn0 VSS 4.6032e-16
Cw57 OUTN__label5xn0 s2__a_348_1790n4 1.915e-17
Cw58 OUTN__label5xn0 s2__a_348_1790t0 1.915e-17
Cw59 OUTN__label5xn0 s2__a_348_1790t3 1.915e-17
Cw60 OUTN__label5xn0 y__a_852_1790n3 1.96497e-16
Cw61 OUTN__label5xn0 y__a_852_1790n6 1.96497e-16
Cw62 OUTN__label5xn0 y__a_852_1790t3 1.96497e-16
Cw63 OUTN__label5xt1 OUTP__label4xt0 2.1474e-16
Cw64 OUTN__label5xt1 V0__label7xt4 3.2025e-18
Cw65 OUTN__label5xt1 VSS 1.5344e-16
Cw66 OUTN__label5xt1 s2__a_348_1790t6 1.915e-17
Cw67 OUTN__label5xt1 y__a_852_1790t6 1.96497e-16
Cw68 OUTP__label4xn0 V0__label7xn58 2.53458e-16
Cw69 OUTP__label4xn0 V0__label7xt15 2.53458e-16
Cw70 OUTP__label4xn0 V0__label7xt24 2.53458e-16
Cw71 OUTP__label4xn0 VSS 1.72903e-15
Cw72 OUTP__label4xn0 s1__a_n4390_208n4 5.7305e-17
Cw73 OUTP__label4xn0 s1__a_n4390_208t0 5.7305e-17
Cw74 OUTP__label4xn0 s1__a_n4390_208t3 5.7305e-17
Cw75 OUTP__label4xn0 s2__a_348_1790n4 4.02775e-17
Cw76 OUTP__label4xn0 s2__a_348_1790t0 4.02775e-17
Cw77 OUTP__label4xn0 s2__a_348_1790t3 4.02775e-17
Cw78 OUTP__label4xn0 x__a_n5494_172n3 2.01095e-16
Cw79 OUTP__label4xn0 x__a_n5494_172n7 2.01095e-16
Cw80 OUTP__label4xn0 x__a_n5494_172t3 2.01095e-16
Cw81 OUTP__label4xn0 y__a_852_1790n3 1.02625e-17
Cw82 OUTP__label4xn0 y__a_852_1790n6 1.02625e-17
Cw83 OUTP__label4xn0 y__a_852_1790t3 1.02625e-17
Cw84 OUTP__label4xt0 V0__label7xt4 2.53458e-16
Cw85 OUTP__label4xt0 VSS 5.76345e-16
Cw86 OUTP__label4xt0 s1__a_n4390_208t6 5.7305e-17
Cw87 OUTP__label4xt0 s2__a_348_1790t6 4.02775e-17
Cw88 OUTP__label4xt0 x__a_n5494_172t6 2.01095e-16
Cw89 OUTP__label4xt0 y__a_852_1790t6 1.02625e-17
Cw90 V0__label7xn58 VC__label6xn1 5.35275e-17
Cw91 V0__label7xn58 VDD__label0xn74 3.655e-18
Cw92 V0__label7xn58 VSS 8.97283e-15
Cw93 V0__label7xn58 d__a_n1728_3296n49 3.8385e-17
Cw94 V0__label7xn58 s1__a_n4390_208n4 1.88453e-15
Cw95 V0__label7xn58 s2__a_348_1790n4 1.84308e-15
Cw96 V0__label7xn58 x__a_n5494_172n3 8.89525e-17
Cw97 V0__label7xn58 y__a_852_1790n3 4.5545e-17
Cw98 V0__label7xt15 VC__label6xt0 5.35275e-17
Cw99 V0__label7xt15 VDD__label0xt0 3.655e-18
Cw100 V0__label7xt15 VSS 8.97283e-15
Cw101 V0__label7xt15 d__a_n1728_3296t13 3.8385e-17
Cw102 V0__label7xt15 s1__a_n4390_208t0 1.88453e-15
Cw103 V0__label7xt15 s2__a_348_1790t0 1.84308e-15
Cw104 V0__label7xt15 x__a_n5494_172n7 8.89525e-17
Cw105 V0__label7xt15 y__a_852_1790n6 4.5545e-17
Cw106 V0__label7xt24 VC__label6xt1 5.35275e-17
Cw107 V0__label7xt24 VDD__label0xt0 3.655e-18
Cw108 V0__label7xt24 VSS 8.97283e-15
Cw109 V0__label7xt24 d__a_n1728_3296t18 3.8385e-17
Cw110 V0__label7xt24 s1__a_n4390_208t3 1.88453e-15
Cw111 V0__label7xt24 s2__a_348_1790t3 1.84308e-15
Cw112 V0__label7xt24 x__a_n5494_172t3 8.89525e-17
Cw113 V0__label7xt24 y__a_852_1790t3 4.5545e-17
Cw114 V0__label7xt4 VC__label6xt3 5.35275e-17
Cw115 V0__label7xt4 VDD__label0xt0 3.655e-18
Cw116 V0__label7xt4 VSS 8.97283e-15
Cw117 V0__label7xt4 d__a_n1728_3296t6 3.8385e-17
Cw118 V0__label7xt4 s1__a_n4390_208t6 1.88453e-15
Cw119 V0__label7xt4 s2__a_348_1790t6 1.84308e-15
Cw120 V0__label7xt4 x__a_n5494_172t6 8.89525e-17
Cw121 V0__label7xt4 y__a_852_1790t6 4.5545e-17
Cw122 VC__label6xn1 VDD__label0xn74 5.7025e-17
Cw123 VC__label6xn1 VSS 7.79373e-16
Cw124 VC__label6xn1 d__a_n1728_3296n49 4.3915e-16
Cw125 VC__label6xn1 s1__a_n4390_208n4 1.12615e-16
Cw126 VC__label6xn1 s2__a_348_1790n4 1.04218e-16
Cw127 VC__label6xn1 t__a_n3404_3332n2 6.14175e-17
Cw128 VC__label6xn1 x__a_n5494_172n3 2.28358e-16
Cw129 VC__label6xn1 y__a_852_1790n3 1.45475e-17
Cw130 VC__label6xt0 VDD__label0xt0 5.7025e-17
Cw131 VC__label6xt0 VSS 7.79373e-16
Cw132 VC__label6xt0 d__a_n1728_3296t13 4.3915e-16
Cw133 VC__label6xt0 s1__a_n4390_208t0 1.12615e-16
Cw134 VC__label6xt0 s2__a_348_1790t0 1.04218e-16
Cw135 VC__label6xt0 t__a_n3404_3332n5 6.14175e-17
Cw136 VC__label6xt0 x__a_n5494_172n7 2.28358e-16
Cw137 VC__label6xt0 y__a_852_1790n6 1.45475e-17
Cw138 VC__label6xt1 VDD__label0xt0 5.7025e-17
Cw139 VC__label6xt1 VSS 7.79373e-16
Cw140 VC__label6xt1 d__a_n1728_3296t18 4.3915e-16
Cw141 VC__label6xt1 s1__a_n4390_208t3 1.12615e-16
Cw142 VC__label6xt1 s2__a_348_1790t3 1.04218e-16
Cw143 VC__label6xt1 t__a_n3404_3332t1 6.14175e-17
Cw144 VC__label6xt1 x__a_n5494_172t3 2.28358e-16
Cw145 VC__label6xt1 y__a_852_1790t3 1.45475e-17
Cw146 VC__label6xt3 VDD__label0xt0 5.7025e-17
Cw147 VC__label6xt3 VSS 7.79373e-16
Cw148 VC__label6xt3 d__a_n1728_3296t6 4.3915e-16
Cw149 VC__label6xt3 s1__a_n4390_208t6 1.12615e-16
Cw150 VC__label6xt3 s2__a_348_1790t6 1.04218e-16
Cw151 VC__label6xt3 t__a_n3404_3332t5 6.14175e-17
Cw152 VC__label6xt3 x__a_n5494_172t6 2.28358e-16
Cw153 VC__label6xt3 y__a_852_1790t6 1.45475e-17
Cw154 VDD__label0xn74 VSS 4.91165e-16
Cw155 VDD__label0xn74 d__a_n1728_3296n49 4.21038e-15
Cw156 VDD__label0xn74 t__a_n3404_3332n2 6.89265e-16
Cw157 VDD__label0xn74 x__a_n5494_172n3 1.21495e-16
Cw158 VDD__label0xn74 y__a_852_1790n3 1.39765e-16
Cw159 VDD__label0xt0 VSS 1.4735e-15
Cw160 VDD__label0xt0 d__a_n1728_3296t13 4.21038e-15
Cw161 VDD__label0xt0 d__a_n1728_3296t18 4.21038e-15
Cw162 VDD__label0xt0 d__a_n1728_3296t6 4.21038e-15
Cw163 VDD__label0xt0 t__a_n3404_3332n5 6.89265e-16
Cw164 VDD__label0xt0 t__a_n3404_3332t1 6.89265e-16
Cw165 VDD__label0xt0 t__a_n3404_3332t5 6.89265e-16
Cw166 VDD__label0xt0 x__a_n5494_172n7 1.21495e-16
Cw167 VDD__label0xt0 x__a_n5494_172t3 1.21495e-16
Cw168 VDD__label0xt0 x__a_n5494_172t6 1.21495e-16
Cw169 VDD__label0xt0 y__a_852_1790n6 1.39765e-16
Cw170 VDD__label0xt0 y__a_852_1790t3 1.39765e-16
Cw171 VDD__label0xt0 y__a_852_1790t6 1.39765e-16
Cw172 VSS d__a_n1728_3296n49 5.36628e-16
Cw173 VSS d__a_n1728_3296t13 5.36628e-16
Cw174 VSS d__a_n1728_3296t18 5.36628e-16
Cw175 VSS d__a_n1728_3296t6 5.36628e-16
Cw176 VSS s1__a_n4390_208n4 9.27012e-16
Cw177 VSS s1__a_n4390_208t0 9.27012e-16
Cw178 VSS s1__a_n4390_208t3 9.27012e-16
Cw179 VSS s1__a_n4390_208t6 9.27012e-16
Cw180 VSS s2__a_348_1790n4 9.38102e-16
Cw181 VSS s2__a_348_1790t0 9.38102e-16
Cw182 VSS s2__a_348_1790t3 9.38102e-16
Cw183 VSS s2__a_348_1790t6 9.38102e-16
Cw184 VSS t__a_n3404_3332n2 1.45175e-16
Cw185 VSS t__a_n3404_3332n5 1.45175e-16
Cw186 VSS t__a_n3404_3332t1 1.45175e-16
Cw187 VSS t__a_n3404_3332t5 1.45175e-16
Cw188 VSS x__a_n5494_172n3 1.26282e-15
Cw189 VSS x__a_n5494_172n7 1.26282e-15
Cw190 VSS x__a_n5494_172t3 1.26282e-15
Cw191 VSS x__a_n5494_172t6 1.26282e-15
Cw192 VSS y__a_852_1790n3 1.35333e-15
Cw193 VSS y__a_852_1790n6 1.35333e-15
Cw194 VSS y__a_852_1790t3 1.35333e-15
Cw195 VSS y__a_852_1790t6 1.35333e-15
Cw196 d__a_n1728_3296n49 s1__a_n4390_208n4 1.3889e-16
Cw197 d__a_n1728_3296n49 s2__a_348_1790n4 1.3919e-16
Cw198 d__a_n1728_3296n49 t__a_n3404_3332n2 7.4679e-16
Cw199 d__a_n1728_3296n49 x__a_n5494_172n3 1.01545e-16
Cw200 d__a_n1728_3296n49 y__a_852_1790n3 1.51723e-16
Cw201 d__a_n1728_3296t13 s1__a_n4390_208t0 1.3889e-16
Cw202 d__a_n1728_3296t13 s2__a_348_1790t0 1.3919e-16
Cw203 d__a_n1728_3296t13 t__a_n3404_3332n5 7.4679e-16
Cw204 d__a_n1728_3296t13 x__a_n5494_172n7 1.01545e-16
Cw205 d__a_n1728_3296t13 y__a_852_1790n6 1.51723e-16
Cw206 d__a_n1728_3296t18 s1__a_n4390_208t3 1.3889e-16
Cw207 d__a_n1728_3296t18 s2__a_348_1790t3 1.3919e-16
Cw208 d__a_n1728_3296t18 t__a_n3404_3332t1 7.4679e-16
Cw209 d__a_n1728_3296t18 x__a_n5494_172t3 1.01545e-16
Cw210 d__a_n1728_3296t18 y__a_852_1790t3 1.51723e-16
Cw211 d__a_n1728_3296t6 s1__a_n4390_208t6 1.3889e-16
Cw212 d__a_n1728_3296t6 s2__a_348_1790t6 1.3919e-16
Cw213 d__a_n1728_3296t6 t__a_n3404_3332t5 7.4679e-16
Cw214 d__a_n1728_3296t6 x__a_n5494_172t6 1.01545e-16
Cw215 d__a_n1728_3296t6 y__a_852_1790t6 1.51723e-16
Cw216 s1__a_n4390_208n4 s2__a_348_1790n4 9.1075e-18
Cw217 s1__a_n4390_208n4 x__a_n5494_172n3 2.86085e-16
Cw218 s1__a_n4390_208t0 s2__a_348_1790t0 9.1075e-18
Cw219 s1__a_n4390_208t0 x__a_n5494_172n7 2.86085e-16
Cw220 s1__a_n4390_208t3 s2__a_348_1790t3 9.1075e-18
Cw221 s1__a_n4390_208t3 x__a_n5494_172t3 2.86085e-16
Cw222 s1__a_n4390_208t6 s2__a_348_1790t6 9.1075e-18
Cw223 s1__a_n4390_208t6 x__a_n5494_172t6 2.86085e-16
Cw224 s2__a_348_1790n4 y__a_852_1790n3 2.90553e-16
Cw225 s2__a_348_1790t0 y__a_852_1790n6 2.90553e-16
Cw226 s2__a_348_1790t3 y__a_852_1790t3 2.90553e-16
Cw227 s2__a_348_1790t6 y__a_852_1790t6 2.90553e-16
Cw228 t__a_n3404_3332n2 x__a_n5494_172n3 4.16488e-16
Cw229 t__a_n3404_3332n2 y__a_852_1790n3 4.00808e-16
Cw230 t__a_n3404_3332n5 x__a_n5494_172n7 4.16488e-16
Cw231 t__a_n3404_3332n5 y__a_852_1790n6 4.00808e-16
Cw232 t__a_n3404_3332t1 x__a_n5494_172t3 4.16488e-16
Cw233 t__a_n3404_3332t1 y__a_852_1790t3 4.00808e-16
Cw234 t__a_n3404_3332t5 x__a_n5494_172t6 4.16488e-16
Cw235 t__a_n3404_3332t5 y__a_852_1790t6 4.00808e-16
.ends transconductor
