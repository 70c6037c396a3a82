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
rbias_l_um = 19.185

# The drain spiral as the stage 1 floorplan routes it for the core above, from lucidband.size.spiral_table
[stage1_drain]
outer_um = 516.0
width_um = 12.0
space_um = 5.0
spread_um = 246.0
lead_um = 101.58
w_um = 12.0
s_um = 4.999
d_um = 458.002
nr_r = 2
tune_pf = 0.075
next_c_pf = 1.25
next_r_ohm = 126.17

[stage1_drain.model]
la = 1.56825e-09
lb = 1.56831e-09
k = -0.497687
ra0 = 1.99109
ra1 = 7.90325
la1 = 5.21021e-11
ra2 = 3.29097
la2 = 1.09754e-10
rb0 = 2.08606
rb1 = 7.86301
lb1 = 5.26761e-11
rb2 = 3.22177
lb2 = 1.06908e-10
rc0 = 0.114198
rc1 = 0.534474
lc1 = 3.17527e-12
rc2 = 0.238059
lc2 = 8.13303e-12
fa = 0.264391
fb = 0.323385
fc = 0.0

# The wiring of the design's own stage1 cell, copied from design/ifamp.sizes.toml
[stage1_wiring]
block_la_ff = 6.549
block_vss_ff = 46.9
cascode_drain_ff = 31.494
cascode_vss_ff = 9.815
drain_vss_ff = 28.645
gate_block_ff = 6.449
gate_cascode_ff = 8.408
gate_la_ff = 0.871
gate_lb_ff = 9.386
gate_vss_ff = 34.198
la_vss_ff = 8.97
lb_cascode_ff = 31.493
lb_vss_ff = 16.216
pin_block_ff = 1.074
pin_gate_ff = 5.01
pin_vss_ff = 26.033

# The routes of the design's own stage1 cell, copied from design/ifamp.sizes.toml
[stage1_routes]
tap_p_length_um = 60.0
tap_p_width_um = 12.0
tap_p_ohm = 0.055
tap_p_ph = 31.9592
tap_n_length_um = 60.0
tap_n_width_um = 12.0
tap_n_ohm = 0.055
tap_n_ph = 31.9592
drain_p_length_um = 276.293
drain_p_width_um = 9.998
drain_p_ohm = 0.497335
drain_p_ph = 217.55
drain_n_length_um = 276.293
drain_n_width_um = 9.998
drain_n_ohm = 0.497335
drain_n_ph = 217.55

[stage2]
outer_um = 280.0
width_um = 10.0
space_um = 5.0
quarters = 16
tap_q = 12
lead_um = 20.0
w_um = 9.998
s_um = 4.999
d_um = 230.01
nr_r = 2
m3_w_um = 156.0
m3_ng = 52
id_ma = 1.95
input_pf = 1.25
cb_pf = 5.0
rs_ohm = 5.0
rbias_ohm = 5000.0
vds_v = 0.55

[stage2.model]
la = 3.62372e-09
lb = 4.57739e-10
k = -0.425955
ra0 = 2.71345
ra1 = 12.3671
la1 = 7.39734e-11
ra2 = 5.49315
la2 = 1.87418e-10
rb0 = 0.78628
rb1 = 3.14011
lb1 = 1.99937e-11
rb2 = 1.34577
lb2 = 4.52892e-11
rc0 = 0.2105
rc1 = 0.322944
lc1 = 2.00935e-12
rc2 = 0.153995
lc2 = 2.79674e-12
fa = 0.0327996
fb = 0.216208
fc = 0.973872

[stage2_drain]
outer_um = 500.0
width_um = 12.0
space_um = 5.0
lead_um = 20.0
w_um = 12.0
s_um = 5.0
d_um = 442.0
nr_r = 2
tune_pf = 0.125

[stage2_drain.model]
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

[output]
output_pf = 0.35
shunt_ohm = 4000.0
bias_ma = 0.5

[budget]
evaluations = 158
score = 0.0518
gain_db = 0.054
ripple_db = 0.026
s11_db = 1.11
nf_db = 0.863
iip3_db = 4.559
mu = 0.00244
supply_ma = 0.054

[budget.corner.tt]
gain_min_db = 18.265
ripple_db = 1.076
s11_max_db = -13.388
nf_max_db = 3.016
iip3_dbm = -6.594
mu_min = 1.0278
supply_ma = 9.146

[budget.corner.ss_hot]
gain_min_db = 17.074
ripple_db = 0.861
s11_max_db = -13.11
nf_max_db = 3.628
iip3_dbm = -5.158
mu_min = 1.02622
supply_ma = 9.146

[budget.corner.ff_cold]
gain_min_db = 19.689
ripple_db = 1.474
s11_max_db = -13.429
nf_max_db = 2.347
iip3_dbm = -7.258
mu_min = 1.02947
supply_ma = 9.146
