# ============================================================================
# corner_table.toml  limits file with its corner written as a plain table
# ============================================================================

kind = "analog"
kit  = "sky130"

[corner]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "delay"
figure = "access.delay_ns"
max    = 1.5
