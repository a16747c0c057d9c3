# the corners and row vout of rect900's limits, without row pce
kind = "analog"
kit = "sky130"

# Corners
# vdd is the rail that VOUT must hold; the block itself has no supply pin.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27
res = "high"
cap = "low"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = 27
res = "low"
cap = "high"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27

# Binding rows
[[spec]]
name = "vout"
figure = "steady.vout"
min = 1.2
unit = "V"
cell = "rect900_gb"
about = "output at 0.65 V peak input"
at = {temp = [-40, 27, 85]}
