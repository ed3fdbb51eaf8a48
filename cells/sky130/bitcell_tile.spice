* ============================================================================
* bitcell_tile.spice  two by two bitcells with their well taps
* ============================================================================
* Four bitcells as an array tiles them, with the well taps that a lone
* bitcell lacks, so that the cell stands alone in DRC.

.include bitcell.spice

.subckt bitcell_tile BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS
Xr0c0 BL0 BLB0 WL0 VDD VSS bitcell
Xr0c1 BL1 BLB1 WL0 VDD VSS bitcell
Xr1c0 BL0 BLB0 WL1 VDD VSS bitcell
Xr1c1 BL1 BLB1 WL1 VDD VSS bitcell
.ends bitcell_tile
