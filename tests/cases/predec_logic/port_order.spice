* ============================================================================
* port_order.spice  predecoder whose ports A0 and A2 trade places
* ============================================================================

.subckt predec3to8_n1 A2 A1 A0 P0 P1 P2 P3 P4
+ P5 P6 P7 VDD VSS
XINPUT0 A0 NB0 VDD VSS inv1
.ends predec3to8_n1
