# ============================================================================
# corner_missing.toml  limits file with a corner that has no temperature
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8

[[spec]]
name   = "delay"
figure = "access.delay_ns"
max    = 1.5
