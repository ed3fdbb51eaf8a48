# ============================================================================
# repeated_key.toml  limits file that gives max twice in one row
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
max    = 2.0
at     = {vdd = [1.6, 1.95], temp = [-40, 125]}
