* ============================================================================
* rc_step.sp  1 kohm into 1 pF, delay RC ln 2 by hand
* ============================================================================

* The delay is 0.693 ns. The init file sets hullpath_flag.

VIN  in  0   pulse(0 1 100p 1p 1p 10n 20n)
R1   in  out 1k
C1   out 0   1p

.control
tran 1p 5n
meas tran delay_s trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
print delay_s
echo "init_flag = $hullpath_flag"
.endc
.end
