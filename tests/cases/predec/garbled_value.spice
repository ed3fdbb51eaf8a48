* ============================================================================
* garbled_value.spice  extracted predecoder whose resistor has a unit
* ============================================================================

.subckt predec3to8_n1 A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS
X0 NB0 A0__1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 A0 A0__1 12.5k
Cw0 A0 VSS 1.5e-16
.ends predec3to8_n1
