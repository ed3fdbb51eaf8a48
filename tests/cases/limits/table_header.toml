# ============================================================================
# table_header.toml  limits file with a plain table header
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[limits]
name   = "delay"
figure = "access.delay_ns"
max    = 1.5
unit   = "ns"
at     = {vdd = [1.6, 1.95], temp = [-40, 125]}
