* ============================================================================
* unknown_node.sp  print of a node that is not in the circuit
* ============================================================================

VIN  in  0   pulse(0 1 100p 1p 1p 10n 20n)
R1   in  out 1k
C1   out 0   1p

.control
tran 1p 2n
meas tran delay_s trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
print delay_s
print v(nowhere)
.endc
.end
