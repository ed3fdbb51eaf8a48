* ============================================================================
* inv16_stack.spice  inverter at 16 times minimum over its mirror, three rows
* ============================================================================

.include inv16.spice

.subckt inv16_stack A0 Y0 A1 Y1 A2 Y2 VDD VSS
X0 A0 Y0 VDD VSS inv16
X1 A1 Y1 VDD VSS inv16
X2 A2 Y2 VDD VSS inv16
.ends inv16_stack
