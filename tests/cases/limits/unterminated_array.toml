# ============================================================================
# unterminated_array.toml  limits file with an array that is not closed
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
corners = ["tt", "ss"
