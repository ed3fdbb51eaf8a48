* ============================================================================
* truncated.spice  rowdec6 cut off after its tenth driver
* ============================================================================

.include predec3to8_n1.spice
.include wldrv_k1p5.spice

.subckt rowdec6 a0 a1 a2 a3 a4 a5 wl0 wl1
+ wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17
+ wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25
+ wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33
+ wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41
+ wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49
+ wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57
+ wl58 wl59 wl60 wl61 wl62 wl63 VDD VSS
XP0   a0 a1 a2 g0_p0 g0_p1 g0_p2 g0_p3 g0_p4
+ g0_p5 g0_p6 g0_p7 VDD VSS predec3to8_n1
XP1   a3 a4 a5 g1_p0 g1_p1 g1_p2 g1_p3 g1_p4
+ g1_p5 g1_p6 g1_p7 VDD VSS predec3to8_n1
XD0   g0_p0 g1_p0 wl0 VDD VSS wldrv_k1p5
XD1   g0_p1 g1_p0 wl1 VDD VSS wldrv_k1p5
XD2   g0_p2 g1_p0 wl2 VDD VSS wldrv_k1p5
XD3   g0_p3 g1_p0 wl3 VDD VSS wldrv_k1p5
XD4   g0_p4 g1_p0 wl4 VDD VSS wldrv_k1p5
XD5   g0_p5 g1_p0 wl5 VDD VSS wldrv_k1p5
XD6   g0_p6 g1_p0 wl6 VDD VSS wldrv_k1p5
XD7   g0_p7 g1_p0 wl7 VDD VSS wldrv_k1p5
XD8   g0_p0 g1_p1 wl8 VDD VSS wldrv_k1p5
XD9   g0_p1 g1_p1 wl9 VDD VSS wldrv_k1p5
