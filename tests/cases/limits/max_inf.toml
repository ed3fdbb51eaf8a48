# ============================================================================
# max_inf.toml  limits file with a delay maximum of inf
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
max    = inf
unit   = "ns"
