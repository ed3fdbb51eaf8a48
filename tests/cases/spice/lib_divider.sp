* ============================================================================
* lib_divider.sp  equal divider whose resistance is read from a file
* ============================================================================

* The test puts the .lib or .include line in place of @MODELS@. Half the
* input stands at the output when the file is read.

@MODELS@

VIN  in  0   1
R1   in  out {rdiv}
R2   out 0   1k

.control
op
let half_v = v(out)
print half_v
.endc
.end
