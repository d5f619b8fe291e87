# ============================================================================
# ring.toml   drawn ring configuration of the datasheet test case
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = 125
res     = "high"
cap     = "high"

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.89
temp    = -40
res     = "low"
cap     = "low"

[library]
cells     = ["ring"]
layout    = "build/layout/{cell}.gds"
schematic = "tests/cases/datasheet/netlist/{cell}.spice"

[[bench]]
name = "ring"
deck = "tests/cases/datasheet/ring_top.sp"

[[spec]]
name   = "drawn_top"
figure = "ring.fmax_mhz"
min    = 800
unit   = "MHz"
cell   = "ring"
at     = {temp = [-40, 125]}
about  = "highest frequency of the drawn ring"
