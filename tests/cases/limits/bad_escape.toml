# ============================================================================
# bad_escape.toml  limits file with a string escape that TOML does not define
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
about  = "address to word line 0, \q"
