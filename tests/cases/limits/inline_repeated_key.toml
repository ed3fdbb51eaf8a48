# ============================================================================
# inline_repeated_key.toml  limits file that gives vdd twice in one inline table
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
at     = {vdd = [1.6, 1.95], vdd = 1.8}
