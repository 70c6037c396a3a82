# M1 and M2 differ so that a swapped device shows up in the netlist
[stage1_core]
l_um = 0.13
finger_w_um = 3.0
m1_w_um = 96.0
m1_ng = 32
m2_w_um = 120.0
m2_ng = 40
id_ma = 1.5
gm_ms = 17.0
gm_id = 11.3
vds_m1_v = 0.55

[stage1_core.corner.tt]
vgs_v = 0.55
gm_ms = 18.1
gm_core_ms = 17.0
gm_id = 12.1
cgg_ff = 112.4
cgs_ff = 69.0
ft_ghz = 20.2

[xfmr1]
outer_um = 350.0
width_um = 12.0
space_um = 5.0
quarters = 12
tap_q = 8
lead_um = 29.0
w_um = 12.0
s_um = 4.999
d_um = 292.002
nr_r = 2

[xfmr1.model]
la = 2.6e-09
lb = 7e-10
k = -0.5

[xfmr1.corner.tt]
la_nh = 2.6
lb_nh = 0.7
k = -0.5
qa = 12.5
qb = 9.6
srf_ghz = 16.9

[stage1_input]
cin_pf = 1.5
cb_pf = 5.0
rs_ohm = 5.0
rbias_ohm = 5000.0
cin_w_um = 31.57
cin_l_um = 31.57
cb_w_um = 57.68
cb_l_um = 57.68
rs_w_um = 39.99
rs_l_um = 0.5
rbias_w_um = 1.0
rbias_l_um = 20.725

[stage1_drain]
outer_um = 500.0
width_um = 12.0
space_um = 5.0
lead_um = 20.0
w_um = 12.0
s_um = 5.0
d_um = 442.0
nr_r = 2
next_c_pf = 2.0
next_r_ohm = 113.0

[stage1_drain.model]
la = 1.33872e-09
lb = 1.33878e-09
k = -0.604075
ra0 = 1.48562
ra1 = 6.70096
la1 = 4.02442e-11
ra2 = 2.97121
la2 = 1.01292e-10
rb0 = 1.58059
rb1 = 6.62307
lb1 = 4.07206e-11
rb2 = 2.90266
lb2 = 9.84703e-11
rc0 = 0.0394167
rc1 = 0.184479
lc1 = 1.09597e-12
rc2 = 0.0821683
lc2 = 2.80719e-12
fa = 0.0468192
fb = 0.137752
fc = 0.0
