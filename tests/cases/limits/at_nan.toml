# ============================================================================
# at_nan.toml  limits file with a supply of nan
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
max    = 1.5
unit   = "ns"
at     = {vdd = [1.6, nan], temp = [-40, 125]}
