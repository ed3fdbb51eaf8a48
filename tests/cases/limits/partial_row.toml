# ============================================================================
# partial_row.toml  limits file with a row that has only a minimum and vdd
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
min    = -20
unit   = "%"
at     = {vdd = 1.8}
