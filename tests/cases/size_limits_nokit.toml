kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "nokit"
vdd = 1.2
temp = 27
