kind = "analog"
kit = "ihp-sg13g2"

[[figure]]
name = "typical"
