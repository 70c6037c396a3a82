* stage1_core wiring with unequal sides
.subckt stage1_core gp gn sp sn dp dn vcas vss
XM1p xp gp__a sp vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1n xn gn__a sn vss sg13_lv_nmos w=3u l=0.13u ng=2
* p side
Cw0 gp__a vss 2f
Cw1 gp__b vss__2 3e-15
Cw2 gp__a sp__label1 1.5f
Cw3 sp__label1 xp__a_0_1172 0.7f
Cw4 dp xp__a_0_1172 0.4f
Cw5 vcas__label6 dp__label2 0.02p
Cw6 gp__a gp__b 9f
* n side
Cw7 gn__a vss 4f
Cw8 gn__a sn 2.5f
Cw9 xn__a_7148_1172 dn__label5 0.9f
Cw10 dn vss 11f
Cw11 dn__label5 vcas
+ 1.1f
* across the sides
Cw12 gp__a gn__b 0.3f
Cw13 sn__label4 sp 50a
Cw14 dp__label2 gn__a 0.25f
Cw15 xn sp__label1 1.25e-16
.ends stage1_core

.subckt xfmr1 la lb lc vss
C0 lc la 0.12422f
C1 la vss 1.47688f
.ends xfmr1
