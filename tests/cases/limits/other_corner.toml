# ============================================================================
# other_corner.toml  limits file with a row that names an unknown corner
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name    = "energy"
figure  = "access.energy_pj"
max     = 3.0
corners = ["tt", "slow"]
