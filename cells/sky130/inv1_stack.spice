* ============================================================================
* inv1_stack.spice  minimum inverter over its mirror, three rows
* ============================================================================

.include inv1.spice

.subckt inv1_stack A0 Y0 A1 Y1 A2 Y2 VDD VSS
X0 A0 Y0 VDD VSS inv1
X1 A1 Y1 VDD VSS inv1
X2 A2 Y2 VDD VSS inv1
.ends inv1_stack
