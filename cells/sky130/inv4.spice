* ============================================================================
* inv4.spice  inverter at 4 times minimum at bitcell pitch
* ============================================================================

.subckt inv4 A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.18
.ends inv4
