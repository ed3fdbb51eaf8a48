* ============================================================================
* bitcell.spice  6T SRAM core cell in logic rules
* ============================================================================

.subckt bitcell BL BLB WL VDD VSS
XMAQ  BL  WL Q   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMAQB BLB WL QB  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNQ  Q   QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.78 L=0.15
XMNQB QB  Q  VSS VSS sky130_fd_pr__nfet_01v8 W=0.78 L=0.15
XMPQ  Q   QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18
XMPQB QB  Q  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18
.ends bitcell
