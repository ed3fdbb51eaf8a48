# ============================================================================
# max_zero.toml  limits file with a delay maximum of zero
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "delay"
figure = "access.delay_ns"
max    = 0
unit   = "ns"
