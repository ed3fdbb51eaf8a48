# ============================================================================
# shared_process.toml  limits file with two corners on the slow process
# ============================================================================

[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 1.6
temp    = 125

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.6
temp    = -40

[[spec]]
name   = "delay"
figure = "access.delay_ns"
max    = 1.5

[[spec]]
name    = "leakage"
figure  = "leak.leakage_ua"
max     = 10
corners = ["slow_cold", "typical", "slow_hot"]
