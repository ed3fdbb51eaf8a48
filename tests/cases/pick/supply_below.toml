# ============================================================================
# supply_below.toml  delay row that reaches down to 1.599 V
# ============================================================================

# The locked limits of the SKY130 decoder with one row changed.

kind = "analog"
kit  = "sky130"

# ---------------------------------------------------------------- corners
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.6
temp    = 125

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.95
temp    = -40

# ---------------------------------------------------------------- binding rows
[[spec]]
name   = "delay"
figure = "access.delay_ns"
max    = 1.5
unit   = "ns"
about  = "address to word line 0, tplh at VDD/2, step from all ones to all zeros"
at     = {vdd = [1.599, 1.95], temp = [-40, 125]}

[[spec]]
name   = "rise"
figure = "access.rise_ps"
max    = 400
unit   = "ps"
about  = "word line 0, 10 to 90 percent"
at     = {vdd = [1.6, 1.95], temp = [-40, 125]}

[[spec]]
name   = "glitch"
figure = "access.glitch_vdd"
max    = 0.1
unit   = "VDD"
about  = "highest unselected word line during the step, below 0.1 VDD"
at     = {vdd = [1.6, 1.95], temp = [-40, 125]}

[[spec]]
name    = "energy"
figure  = "access.energy_pj"
max     = 3.0
unit    = "pJ"
about   = "decoder supply energy per access"
corners = ["tt"]
reason  = "the specification holds energy per access at the typical process"
at      = {vdd = [1.6, 1.95], temp = [-40, 125]}

[[spec]]
name    = "leakage"
figure  = "leak.leakage_ua"
max     = 10
unit    = "uA"
about   = "decoder supply current with the address held, larger of both states"
corners = ["ff"]
reason  = "the specification holds leakage at the fast process and 125 C"
at      = {vdd = [1.6, 1.95], temp = 125}

[[spec]]
name   = "delay_error"
figure = "access.delay_error_pct"
min    = -20
max    = 20
unit   = "%"
about  = "extracted delay against the sizing tool's prediction at the same conditions"
at     = {vdd = [1.6, 1.95], temp = [-40, 125]}

[[spec]]
name    = "delay_mc"
figure  = "access.delay_ns"
max     = 1.5
unit    = "ns"
about   = "delay over 20 fixed-seed mismatch samples at the typical process, low supply, cold"
samples = 20
at      = {vdd = 1.6, temp = -40}

# ---------------------------------------------------------------- stretch rows
[[spec]]
name    = "area"
figure  = "rowdec6.area_um2"
max     = 2000
unit    = "um2"
about   = "decoder bounding box"
stretch = true
