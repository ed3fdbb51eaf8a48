* ============================================================================
* tile.spice  extracted bitcell_tile devices and four wiring capacitors
* ============================================================================
.subckt bitcell_tile BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS
X0 BLB0 WL0 xr0c0_qb VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 VDD xr1c0_q xr1c0_qb VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X2 xr1c0_qb WL1 BLB0 VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 VSS xr1c0_q xr1c0_qb VSS sky130_fd_pr__nfet_01v8 ad=0.1984 pd=1.26 as=0.1696 ps=1.81 w=0.64 l=0.15
X4 xr1c0_q xr1c0_qb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X5 VDD xr1c1_qb xr1c1_q VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X6 BL0 WL0 xr0c0_q VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X7 xr1c1_qb xr1c1_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1696 pd=1.81 as=0.1984 ps=1.26 w=0.64 l=0.15
X8 xr1c1_qb WL1 BLB1 VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X9 xr0c1_qb xr0c1_q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X10 BLB1 WL0 xr0c1_qb VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X11 xr0c1_qb xr0c1_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1696 pd=1.81 as=0.1984 ps=1.26 w=0.64 l=0.15
X12 VSS xr0c1_qb xr0c1_q VSS sky130_fd_pr__nfet_01v8 ad=0.1984 pd=1.9 as=0.1696 ps=1.81 w=0.64 l=0.15
X13 xr1c0_q xr1c0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1696 pd=1.81 as=0.1984 ps=1.9 w=0.64 l=0.15
X14 VDD xr0c0_q xr0c0_qb VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X15 xr1c0_q WL1 BL0 VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X16 BL1 WL0 xr0c1_q VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X17 xr0c0_q xr0c0_qb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X18 VDD xr0c1_qb xr0c1_q VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X19 xr0c0_q xr0c0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1696 pd=1.81 as=0.1984 ps=1.9 w=0.64 l=0.15
X20 xr1c1_qb xr1c1_q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X21 VSS xr0c0_q xr0c0_qb VSS sky130_fd_pr__nfet_01v8 ad=0.1984 pd=1.26 as=0.1696 ps=1.81 w=0.64 l=0.15
X22 VSS xr1c1_qb xr1c1_q VSS sky130_fd_pr__nfet_01v8 ad=0.1984 pd=1.9 as=0.1696 ps=1.81 w=0.64 l=0.15
X23 xr1c1_q WL1 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 BL0 BLB0 4.1825e-16
Cw5 BL0 xr0c0_q 7.515e-17
Cw73 xr0c0_q xr0c0_qb 2.7181e-16
Cw92 xr1c1_q xr1c1_qb 2.7181e-16
.ends bitcell_tile
