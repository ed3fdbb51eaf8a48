# ============================================================================
# toml_forms.toml  limits file written in TOML forms beyond the locked files
# ============================================================================

kind = 'analog'
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name    = "leakage"
figure  = "leak.leakage_ua"
max     = 1_000.5
samples = 0x14
steps   = [[1, 2], [3]]
about   = """
decoder supply current, \
    larger of both states"""
at.vdd  = [1.6, 1.95]
at.temp = 125
