# ============================================================================
# unknown_header.toml  limits file with an array of tables the reader does not know
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[limit]]
name   = "delay"
figure = "access.delay_ns"
max    = 1.5
unit   = "ns"
at     = {vdd = [1.6, 1.95], temp = [-40, 125]}
