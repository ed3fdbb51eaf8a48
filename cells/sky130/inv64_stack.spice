* ============================================================================
* inv64_stack.spice  inverter at 64 times minimum over its mirror, three rows
* ============================================================================

.include inv64.spice

.subckt inv64_stack A0 Y0 A1 Y1 A2 Y2 VDD VSS
X0 A0 Y0 VDD VSS inv64
X1 A1 Y1 VDD VSS inv64
X2 A2 Y2 VDD VSS inv64
.ends inv64_stack
