kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["rf_quads"]
layout = "build/gds/{cell}.gds"
schematic = "tests/cases/{cell}.sp"
