# ============================================================================
# max_time.toml  limits file with a delay maximum written as a time of day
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
max    = 00:00:01
unit   = "ns"
