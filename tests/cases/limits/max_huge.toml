# ============================================================================
# max_huge.toml  limits file with a delay maximum past the double range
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
max    = 1e999
unit   = "ns"
