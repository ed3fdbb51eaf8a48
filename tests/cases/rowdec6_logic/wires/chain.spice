* ============================================================================
* chain.spice  two inverters joined through a wire of three resistors
* ============================================================================
.include ../inverter.spice

.subckt pair a y VDD VSS
X1 a mid_1 VDD VSS inverter
Rw0 mid_1 mid_2 12.5
Rw1 mid_2 mid_3 40.0
Rw2 mid_1 mid_3 2e13
Cw0 mid_2 VSS 1e-15
X2 mid_3 y VDD VSS inverter w=1
.ends pair

.subckt other p q
R1 p q 100
.ends other
