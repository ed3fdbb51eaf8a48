* ============================================================================
* nand2_chain.spice  NAND2 wired to inv1, inv4 and inv16, two rows
* ============================================================================
* Each row is a NAND2 followed by the three inverters of a chain of value
* 1.5, the second row the mirror of the first. An inner net is named after
* the gate that drives it.

.include nand2.spice
.include inv1.spice
.include inv4.spice
.include inv16.spice

.subckt nand2_chain A0 B0 Y0 A1 B1 Y1 VDD VSS
XNAND_0  A0     B0 NAND_0 VDD VSS nand2
XINV1_0  NAND_0 INV1_0    VDD VSS inv1
XINV4_0  INV1_0 INV4_0    VDD VSS inv4
XINV16_0 INV4_0 Y0        VDD VSS inv16

XNAND_1  A1     B1 NAND_1 VDD VSS nand2
XINV1_1  NAND_1 INV1_1    VDD VSS inv1
XINV4_1  INV1_1 INV4_1    VDD VSS inv4
XINV16_1 INV4_1 Y1        VDD VSS inv16
.ends nand2_chain
