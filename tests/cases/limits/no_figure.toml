# ============================================================================
# no_figure.toml  limits file with a row that has no figure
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
max    = 1.5
unit   = "ns"
at     = {vdd = [1.6, 1.95], temp = [-40, 125]}
