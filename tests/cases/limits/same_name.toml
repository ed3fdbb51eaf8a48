# ============================================================================
# same_name.toml  limits file with two rows named delay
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

[[spec]]
name   = "delay"
figure = "access.rise_ps"
max    = 400
unit   = "ps"
