# ============================================================================
# min_above_max.toml  limits file with the delay error bounds swapped
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "delay_error"
figure = "access.delay_error_pct"
min    = 20
max    = -20
unit   = "%"
