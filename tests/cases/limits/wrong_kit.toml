kind = "analog"
kit = "nokit"
