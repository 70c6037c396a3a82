* stage1 wiring as the project's extraction writes it, with unequal sides
.subckt stage1 inp inn biasp biasn dp dn vcas vdd vss
X1 xp gp sp vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u
X2 dp vcas xp vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u
X3 xn gn sn vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u
X4 dn vcas xn vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u
X5 gp inp cap_cmim l=31.57u w=31.57u
X6 gp bp cap_cmim l=57.68u w=57.68u
X7 bp lap vss rppd l=0.5u w=39.99u
X8 biasp gp vss rppd l=19.185u w=1u
X9 gn inn cap_cmim l=31.57u w=31.57u
X10 gn bn cap_cmim l=57.68u w=57.68u
X11 bn lan vss rppd l=0.5u w=39.99u
X12 biasn gn vss rppd l=19.185u w=1u
* p side
C0 inp vss 12f
C1 gp inp 3.5f
C2 bp vss 46f
C3 bp lap 6f
C4 gp sp 9f
C5 xp sp 31f
C6 vcas xp 9f
C7 dp vss 40f
C8 biasp gp 0.4f
C9 lap vss 8f
* n side
C10 inn vss 11f
C11 gn inn 3f
C12 bn vss 47f
C13 gn sn 10f
C14 vdd dn 2f
* across the sides
C15 dp dn 1.5f
C16 gp xn 0.5f
* an rppd end beyond its contacts, on no device: folds into gp, bp and vss
C17 a_n100_200# gp 2f
C18 bp a_n100_200# 2f
C19 a_n100_200# vss 4f
* the same on the n side with the neighbours in the other order
C20 gn a_300_200# 4f
C21 a_300_200# bn 2f
C22 vss a_300_200# 2f
C23 vdd vss 1.2f
XL1 lap vss sp vss inductor3 w=12u s=5u d=292u nr_r=2 la=2.6e-09 lb=6.9e-10 k=-0.51 rmetal={rmetal}
CL1_ox0 lap L1_sub0 7.1e-14
CL1_si0 L1_sub0 vss 1.4e-14
RL1_si0 L1_sub0 vss 3864
CL1_la_lb lap sp 3.3e-15
L2 lan vss sn vss inductor3 w=12u s=5u d=292u nr_r=2 la=2.6e-09 lb=6.9e-10 k=-0.51 rmetal={rmetal}
CL2_ox0 lan L2_sub0 7.1e-14
RL2_si0 L2_sub0 vss 3864
.ends
