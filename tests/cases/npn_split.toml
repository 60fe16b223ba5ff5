kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[library]
cells = ["npn_split"]
layout = "build/gds/{cell}.gds"
schematic = "tests/cases/{cell}.sp"
