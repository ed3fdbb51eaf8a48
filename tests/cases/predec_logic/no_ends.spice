* ============================================================================
* no_ends.spice  predecoder cut off before its .ends line
* ============================================================================

.subckt predec3to8_n1 A0 A1 A2 P0 P1 P2 P3 P4
+ P5 P6 P7 VDD VSS
XINPUT0 A0 NB0 VDD VSS inv1
