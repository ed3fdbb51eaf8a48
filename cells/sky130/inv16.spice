* ============================================================================
* inv16.spice  inverter at 16 times minimum at bitcell pitch
* ============================================================================
* Each device is four islands of 3.36 um (pmos) and 1.68 um (nmos), so that
* no gate runs more than one island from its contact.

.subckt inv16 A Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15
XMN2 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15
XMN3 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15
XMN4 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.18
XMP2 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.18
XMP3 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.18
XMP4 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.18
.ends inv16
