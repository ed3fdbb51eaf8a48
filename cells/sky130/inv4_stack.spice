* ============================================================================
* inv4_stack.spice  inverter at 4 times minimum over its mirror, three rows
* ============================================================================

.include inv4.spice

.subckt inv4_stack A0 Y0 A1 Y1 A2 Y2 VDD VSS
X0 A0 Y0 VDD VSS inv4
X1 A1 Y1 VDD VSS inv4
X2 A2 Y2 VDD VSS inv4
.ends inv4_stack
