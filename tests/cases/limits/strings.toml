kind = "analog"  # trailing comment
kit = "ihp-sg13g2"

[[spec]]   # row with escapes
name = "quoted"
figure = "a.b"
max = 1.5e-3
about = "say \"hi\" # not a comment\\\n\tend"
stretch = false
