* ============================================================================
* undefined_model.sp  diode whose model is never given
* ============================================================================

VIN  in  0   1
R1   in  out 1k
D1   out 0   nodiode

.control
op
print v(out)
.endc
.end
