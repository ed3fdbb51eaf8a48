# ============================================================================
# same_corner.toml  limits file with two corners named tt
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "tt"
process = "ss"
vdd     = 1.6
temp    = 125

[[spec]]
name   = "delay"
figure = "access.delay_ns"
max    = 1.5
