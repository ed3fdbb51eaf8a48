# ============================================================================
# row32.tcl  one word line of bitcells with well taps
# ============================================================================

source [file join [file dirname [info script]] array.tcl]

exit [expr {[::draw::row32 row32 bitcell welltap] > 0}]
