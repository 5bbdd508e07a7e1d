kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "hot"
process = "ss"
vdd = 2.7
temp = 85

[[corner]]
name = "mid"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "cold"
process = "ff"
vdd = 3.6
temp = -40

[[corner]]
name = "cold_again"
process = "ff"
vdd = 3.6
temp = -40
