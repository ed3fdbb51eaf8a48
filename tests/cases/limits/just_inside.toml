# ============================================================================
# just_inside.toml  limits file with each bound just inside its limit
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
max    = 1e-9
unit   = "ns"

[[spec]]
name   = "delay_error"
figure = "access.delay_error_pct"
min    = -20
max    = -5
unit   = "%"

[[spec]]
name   = "glitch"
figure = "access.glitch_vdd"
min    = 0.1
max    = 0.1
unit   = "VDD"

[[spec]]
name   = "area"
figure = "rowdec6.area_um2"
max    = 1.7976931348623157e308
unit   = "um2"
