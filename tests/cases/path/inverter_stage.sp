* ============================================================================
* inverter_stage.sp  minimum inverter into a fanout of four, by hand
* ============================================================================
* The test puts the model library, temperature and supply before this
* file. The address driver is a 4x inverter, the stage under test a
* minimum inverter with the kit's other pmos length, its load a 4x
* inverter.

VAUX  vdd_aux 0 {supply}
VM1   vdd_m1  0 {supply}
VADDR addr_in 0 pwl(0 0 200p 0 300p {supply})

XDRN a0 addr_in 0 0 sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 m=1
XDRP a0 addr_in vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 W=3.36 L=0.18 m=1

XSTN wl0 a0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XSTP wl0 a0 vdd_m1 vdd_m1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 m=1

XLDN y wl0 0 0 sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 m=1
XLDP y wl0 vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 W=3.36 L=0.18 m=1

.options reltol = 1e-5
.tran 1p 2n 0 2p

.control
run
meas tran pin_s when v(a0)=0.9 fall=1
meas tran line_s when v(wl0)=0.9 rise=1
let delay_s = line_s - pin_s
meas tran rise_s trig v(wl0) val=0.18 rise=1 targ v(wl0) val=1.62 rise=1
print delay_s rise_s
.endc
.end
