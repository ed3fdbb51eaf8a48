* ============================================================================
* split_tile.spice  inv16 beside a well tap and bitcell, split supplies
* ============================================================================
* Two mirrored rows, each an inv16 driving the word line of one bitcell.
* The gates run from VDD and the bitcells from the array supply VDDA.

.include inv16.spice
.include bitcell.spice

.subckt split_tile A0 A1 BL BLB WL0 WL1 VDD VDDA VSS
X0  A0 WL0 VDD VSS inv16
X1  A1 WL1 VDD VSS inv16
XC0 BL BLB WL0 VDDA VSS bitcell
XC1 BL BLB WL1 VDDA VSS bitcell
.ends split_tile
