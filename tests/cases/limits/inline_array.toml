kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
vdd = [2.7, 3.6]
