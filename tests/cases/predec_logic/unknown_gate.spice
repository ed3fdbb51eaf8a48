* ============================================================================
* unknown_gate.spice  predecoder that instantiates a gate no file defines
* ============================================================================

.subckt predec3to8_n1 A0 A1 A2 P0 P1 P2 P3 P4
+ P5 P6 P7 VDD VSS
XGATE0 A0 A1 A2 P0 VDD VSS nand3
.ends predec3to8_n1
