* ============================================================================
* inv16_step.sp  extracted inv16 stepped into a word-line load
* ============================================================================

* The caller includes the models and the extracted inv16 before this file.

.param supply = 1.8

VDD  vdd 0 {supply}
VIN  in  0 pulse(0 {supply} 100p 100p 100p 2n 4n)
XDUT in  wl vdd 0 inv16

* 32 bitcells give 64 access gates on the line
XLOAD 0 wl 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=64

.tran 2p 4n

.control
run
meas tran fall_ps trig v(in) val=0.9 rise=1 targ v(wl) val=0.9 fall=1
meas tran rise_ps trig v(in) val=0.9 fall=1 targ v(wl) val=0.9 rise=1
let fall_ps = fall_ps * 1e12
let rise_ps = rise_ps * 1e12
print fall_ps rise_ps
.endc
.end
