* ============================================================================
* outside.spice  predecoder body without its .subckt line
* ============================================================================

XINPUT0 A0 NB0 VDD VSS inv1
.ends predec3to8_n1
