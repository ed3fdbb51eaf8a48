* ============================================================================
* nand2_stack.spice  NAND2 at minimum size over its mirror, three rows
* ============================================================================

.include nand2.spice

.subckt nand2_stack A0 B0 Y0 A1 B1 Y1 A2 B2 Y2 VDD VSS
X0 A0 B0 Y0 VDD VSS nand2
X1 A1 B1 Y1 VDD VSS nand2
X2 A2 B2 Y2 VDD VSS nand2
.ends nand2_stack
