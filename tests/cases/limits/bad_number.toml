# ============================================================================
# bad_number.toml  limits file with a maximum of 1.2.3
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
max    = 1.2.3
unit   = "ns"
at     = {vdd = [1.6, 1.95], temp = [-40, 125]}
