[stage1_core]
l_um = 0.13
finger_w_um = 3.0
m1_w_um = 180.0
m1_ng = = 60
