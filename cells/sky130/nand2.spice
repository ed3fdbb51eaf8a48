* ============================================================================
* nand2.spice  NAND2 at minimum size at bitcell pitch
* ============================================================================

.subckt nand2 A B Y VDD VSS
XMNA S A VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XMNB Y B S   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
.ends nand2
