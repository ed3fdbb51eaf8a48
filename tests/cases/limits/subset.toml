# ============================================================================
# subset.toml  limits file written with every form the reader takes
# ============================================================================

kind = "analog"   # after a value
kit  = "sky130"

[[corner]]   # after a header
name    = "ff"
process = "ff"
vdd     = +1.95
temp    = -40

[[spec]]
name    = "glitch"
figure  = "access.glitch_vdd"
max     = 1e-1
min     = -0.0
about   = "a \"quoted\" word, a \\ and a tab\tbefore # no comment"
corners = ["ff",]
stretch = false
at      = {vdd = [1.6, 1.95,], temp = -40}

[[spec]]
name="area"
figure="rowdec6.area_um2"
max=2000
at={}
