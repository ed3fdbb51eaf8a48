# ============================================================================
# not_utf8.toml  limits file with a Latin-1 byte in a string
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
unit   = "µs"
