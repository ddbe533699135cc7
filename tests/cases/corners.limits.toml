kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 2.97
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.63
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.63
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 2.97
temp = 125
res = "bcs"
cap = "bcs"

# ROWS
[[spec]]
name = "dead_time"
figure = "loop.dead_time_ns"
min = 1
max = 20
unit = "ns"
at = {iload = [0.1, 0.6]}

[[spec]]
name = "area"
figure = "deadtime_core.area_um2"
max = 30000
unit = "um2"
