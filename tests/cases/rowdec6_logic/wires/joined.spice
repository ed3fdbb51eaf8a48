* ============================================================================
* joined.spice  a wire that shorts the output to the supply
* ============================================================================

.subckt pair a y VDD VSS
X1 a mid VDD VSS inverter
Rw0 mid y 3.0
Rw1 y VDD 7.0
.ends pair
