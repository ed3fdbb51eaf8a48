* ============================================================================
* short_line.spice  a wire resistor with one node
* ============================================================================

.subckt pair a y VDD VSS
X1 a y VDD VSS inverter
Rw0 y 3.0
.ends pair
