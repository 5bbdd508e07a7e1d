kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "power"
figure = "bpm.power_mw"
typ = 5.0
