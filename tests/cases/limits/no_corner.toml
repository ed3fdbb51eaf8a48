# ============================================================================
# no_corner.toml  limits file without corners
# ============================================================================

kind = "analog"
kit  = "sky130"

[[spec]]
name   = "delay"
figure = "access.delay_ns"
max    = 1.5
