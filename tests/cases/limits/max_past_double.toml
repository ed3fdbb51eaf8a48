# ============================================================================
# max_past_double.toml  limits file with a delay maximum just past the largest double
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
max    = 1.8e308
unit   = "ns"
