* ============================================================================
* port_order.spice  rowdec6 whose ports wl5 and wl6 trade places
* ============================================================================

.include predec3to8_n1.spice
.include wldrv_k1p5.spice

.subckt rowdec6 a0 a1 a2 a3 a4 a5 wl0 wl1
+ wl2 wl3 wl4 wl6 wl5 wl7 wl8 wl9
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
XD10  g0_p2 g1_p1 wl10 VDD VSS wldrv_k1p5
XD11  g0_p3 g1_p1 wl11 VDD VSS wldrv_k1p5
XD12  g0_p4 g1_p1 wl12 VDD VSS wldrv_k1p5
XD13  g0_p5 g1_p1 wl13 VDD VSS wldrv_k1p5
XD14  g0_p6 g1_p1 wl14 VDD VSS wldrv_k1p5
XD15  g0_p7 g1_p1 wl15 VDD VSS wldrv_k1p5
XD16  g0_p0 g1_p2 wl16 VDD VSS wldrv_k1p5
XD17  g0_p1 g1_p2 wl17 VDD VSS wldrv_k1p5
XD18  g0_p2 g1_p2 wl18 VDD VSS wldrv_k1p5
XD19  g0_p3 g1_p2 wl19 VDD VSS wldrv_k1p5
XD20  g0_p4 g1_p2 wl20 VDD VSS wldrv_k1p5
XD21  g0_p5 g1_p2 wl21 VDD VSS wldrv_k1p5
XD22  g0_p6 g1_p2 wl22 VDD VSS wldrv_k1p5
XD23  g0_p7 g1_p2 wl23 VDD VSS wldrv_k1p5
XD24  g0_p0 g1_p3 wl24 VDD VSS wldrv_k1p5
XD25  g0_p1 g1_p3 wl25 VDD VSS wldrv_k1p5
XD26  g0_p2 g1_p3 wl26 VDD VSS wldrv_k1p5
XD27  g0_p3 g1_p3 wl27 VDD VSS wldrv_k1p5
XD28  g0_p4 g1_p3 wl28 VDD VSS wldrv_k1p5
XD29  g0_p5 g1_p3 wl29 VDD VSS wldrv_k1p5
XD30  g0_p6 g1_p3 wl30 VDD VSS wldrv_k1p5
XD31  g0_p7 g1_p3 wl31 VDD VSS wldrv_k1p5
XD32  g0_p0 g1_p4 wl32 VDD VSS wldrv_k1p5
XD33  g0_p1 g1_p4 wl33 VDD VSS wldrv_k1p5
XD34  g0_p2 g1_p4 wl34 VDD VSS wldrv_k1p5
XD35  g0_p3 g1_p4 wl35 VDD VSS wldrv_k1p5
XD36  g0_p4 g1_p4 wl36 VDD VSS wldrv_k1p5
XD37  g0_p5 g1_p4 wl37 VDD VSS wldrv_k1p5
XD38  g0_p6 g1_p4 wl38 VDD VSS wldrv_k1p5
XD39  g0_p7 g1_p4 wl39 VDD VSS wldrv_k1p5
XD40  g0_p0 g1_p5 wl40 VDD VSS wldrv_k1p5
XD41  g0_p1 g1_p5 wl41 VDD VSS wldrv_k1p5
XD42  g0_p2 g1_p5 wl42 VDD VSS wldrv_k1p5
XD43  g0_p3 g1_p5 wl43 VDD VSS wldrv_k1p5
XD44  g0_p4 g1_p5 wl44 VDD VSS wldrv_k1p5
XD45  g0_p5 g1_p5 wl45 VDD VSS wldrv_k1p5
XD46  g0_p6 g1_p5 wl46 VDD VSS wldrv_k1p5
XD47  g0_p7 g1_p5 wl47 VDD VSS wldrv_k1p5
XD48  g0_p0 g1_p6 wl48 VDD VSS wldrv_k1p5
XD49  g0_p1 g1_p6 wl49 VDD VSS wldrv_k1p5
XD50  g0_p2 g1_p6 wl50 VDD VSS wldrv_k1p5
XD51  g0_p3 g1_p6 wl51 VDD VSS wldrv_k1p5
XD52  g0_p4 g1_p6 wl52 VDD VSS wldrv_k1p5
XD53  g0_p5 g1_p6 wl53 VDD VSS wldrv_k1p5
XD54  g0_p6 g1_p6 wl54 VDD VSS wldrv_k1p5
XD55  g0_p7 g1_p6 wl55 VDD VSS wldrv_k1p5
XD56  g0_p0 g1_p7 wl56 VDD VSS wldrv_k1p5
XD57  g0_p1 g1_p7 wl57 VDD VSS wldrv_k1p5
XD58  g0_p2 g1_p7 wl58 VDD VSS wldrv_k1p5
XD59  g0_p3 g1_p7 wl59 VDD VSS wldrv_k1p5
XD60  g0_p4 g1_p7 wl60 VDD VSS wldrv_k1p5
XD61  g0_p5 g1_p7 wl61 VDD VSS wldrv_k1p5
XD62  g0_p6 g1_p7 wl62 VDD VSS wldrv_k1p5
XD63  g0_p7 g1_p7 wl63 VDD VSS wldrv_k1p5
.ends rowdec6
