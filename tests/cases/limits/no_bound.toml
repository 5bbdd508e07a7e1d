kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "amplitude"
figure = "pulse.vpp_mv"
unit = "mV"
