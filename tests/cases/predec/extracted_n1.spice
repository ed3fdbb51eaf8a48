* ============================================================================
* extracted_n1.spice  stand-in for an extracted predecoder, n = 1
* ============================================================================
* Two devices, a wire resistor and two capacitors in the form that
* signoff extract writes: one flat subcircuit with the schematic's ports.

.subckt predec3to8_n1 A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS
X0 NB0 A0__1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 NB0 A0__1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.18
Rw0 A0 A0__1 12.5
Cw0 A0 VSS 1.5e-16
Cw1 NB0 VSS 2.5e-16
.ends predec3to8_n1
