# M1 and M2 differ so that a swapped device shows up in the netlist
[stage1_core]
l_um = 0.13
finger_w_um = 3.0
m1_w_um = 96.0
m1_ng = 32
m2_w_um = 120.0
m2_ng = 40
id_ma = 1.5
