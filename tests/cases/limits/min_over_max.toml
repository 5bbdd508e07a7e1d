kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "centre_frequency"
figure = "pulse.fc_ghz"
min = 7.0
max = 5.0
