# ============================================================================
# unterminated_string.toml  limits file with a string broken over two lines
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
about  = "address to word line 0,
  step from all ones to all zeros"
at     = {vdd = [1.6, 1.95], temp = [-40, 125]}
