[stage1_core]
l_um = 0.13
finger_w_um = 3.0
m1_w_um = 180.0
m2_w_um = 180.0
m2_ng = 60
id_ma = 2.225
gm_ms = 26.8
gm_id = 12.05
vds_m1_v = 0.55

[stage1_core.corner.tt]
vgs_v = 0.546
gm_ms = 26.8
gm_id = 12.05
cgg_ff = 210.7
cgs_ff = 129.4
ft_ghz = 20.24
