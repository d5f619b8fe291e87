# ============================================================================
# case.toml   configuration of the datasheet test case
# ============================================================================

include = "tests/cases/datasheet/case.limits.toml"
name    = "enkfab"

[library]
cells     = ["bias", "ring"]
schematic = "tests/cases/datasheet/netlist/{cell}.spice"

[[cell]]
name      = "ring"
layout    = "build/layout/ring.gds"
extracted = "build/extracted/ring_merged.spice"

[[bench]]
name    = "ring"
command = "python3 ring_bench.py"
cell    = ["bias", "ring"]

[[bench]]
name    = "model"
command = "python3 model_bench.py"
cell    = ["bias", "ring"]

[[bench]]
name    = "loop"
command = "python3 -m loop"
cell    = ["bias", "ring"]
