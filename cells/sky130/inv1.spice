* ============================================================================
* inv1.spice  minimum inverter at bitcell pitch
* ============================================================================

.subckt inv1 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
.ends inv1
