* ============================================================================
* failed_meas.sp  output that never crosses 2 V
* ============================================================================

VIN  in  0   pulse(0 1 100p 1p 1p 10n 20n)
R1   in  out 1k
C1   out 0   1p

.control
tran 1p 2n
meas tran delay_s when v(out)=2
print delay_s
.endc
.end
