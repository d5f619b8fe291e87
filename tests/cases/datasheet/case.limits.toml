# ============================================================================
# case.limits.toml   limits of the datasheet test case
# ============================================================================

kind = "models"
kit  = "sky130"

[models]
no_liberty = "the case judges its rows by its own benches"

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

[[spec]]
name   = "range_bottom"
figure = "ring.fmin_mhz"
max    = 500
unit   = "MHz"
about  = "lowest frequency of the lowest band"

[[spec]]
name   = "range_top"
figure = "ring.fmax_mhz"
min    = 800
unit   = "MHz"
about  = "highest frequency of the highest band"

[[spec]]
name   = "bandwidth"
figure = "model.bandwidth_mhz"
min    = 1
max    = 3.5
unit   = "MHz"
about  = "closed-loop bandwidth"

[[spec]]
name   = "peaking"
figure = "model.peaking_db"
max    = 1.5
unit   = "dB"
about  = "closed-loop peaking"

[[spec]]
name   = "jitter_crossings"
figure = "model.jitter_ps"
max    = 12
unit   = "ps"
at     = {temp = [-40, 125], vdd = 1.71}
about  = "random jitter estimate at 1.71 V and both temperature ends"

[[spec]]
name    = "jitter_stretch"
figure  = "model.jitter_ps"
max     = 9
unit    = "ps"
stretch = true
about   = "stretch goal for the jitter estimate"

[[spec]]
name   = "mux_glitch"
figure = "mux.min_phase_pct"
min    = 40
unit   = "%"
about  = "shortest output phase"

[[spec]]
name    = "spur"
figure  = "spur.spur_dbc"
max     = -33
unit    = "dBc"
about   = "reference spur"

[[spec]]
name    = "power_analog"
figure  = "loop.analog_power_mw"
max     = 14
unit    = "mW"
corners = ["tt"]
reason  = "power is given at the typical corner"
about   = "supply power of the transistor loop"

[[spec]]
name    = "power_logic"
figure  = "flow.logic_power_mw"
max     = 14
unit    = "mW"
corners = ["tt"]
reason  = "power is given at the typical corner"
about   = "logic power"
