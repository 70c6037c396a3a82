v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=inductor
format="@name @pinlist inductor3 w=@w s=@s d=@d nr_r=@nr_r @model"
template="name=L1 w=8u s=5u d=128u nr_r=2 model=\\"\\""
}
V {}
S {}
E {}
L 4 -20 -60 -20 -40 {}
L 4 -20 40 -20 60 {}
L 4 -20 0 -60 0 {}
L 4 -60 0 -80 0 {}
L 4 -20 -60 -20 -80 {}
L 4 -20 60 -20 80 {}
L 4 0 -40 0 40 {}
L 4 20 0 40 0 {}
A 4 -20 -30 10 270 180 {}
A 4 -20 -10 10 270 180 {}
A 4 -20 10 10 270 180 {}
A 4 -20 30 10 270 180 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=LA dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=LC dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=LB dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=SUB dir=inout}
T {@name} 10 -70 0 0 0.2 0.2 {}
T {inductor3 d=@d} 10 50 0 0 0.2 0.2 {}
