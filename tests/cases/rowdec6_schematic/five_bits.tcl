# ============================================================================
# five_bits.tcl  a 5-bit decoder design for the tests
# ============================================================================

# ---------------------------------------------------------------- shape
dict set design kit                      sky130
dict set design bits                     1024
dict set design word                     32
dict set design r                        5
dict set design c                        0
dict set design rows                     32
dict set design cells_per_line           32
dict set design n                        1
dict set design k                        1.5
dict set design structure                3+2

# ---------------------------------------------------------------- devices
dict set design nmos_width_um            0.42
dict set design pmos_width_um            0.84
dict set design nmos_length_um           0.15
dict set design pmos_length_wordline_um  0.25
dict set design pmos_length_other_um     0.18

# ---------------------------------------------------------------- screens
dict set design margin_pct               20
dict set design delay_ns                 0.9922
dict set design rise_ps                  130
dict set design energy_pj                1.005
dict set design leakage_ua               1.173
