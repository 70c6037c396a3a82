kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 15
unit = "dB"
cell = "ifamp"
