# M1 and M2 differ so that a swapped device shows up in the netlist
[stage1_core]
l_um = 0.13
finger_w_um = 3.0
m1_w_um = 96.0
m1_ng = 32
m2_w_um = 120.0
m2_ng = 40
id_ma = 1.5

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
