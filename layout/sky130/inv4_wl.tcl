# ============================================================================
# inv4_wl.tcl  word-line inverter at 4 times minimum
# ============================================================================

source [file join [file dirname [info script]] gates.tcl]

exit [expr {[::draw::inverter inv4_wl 4 wordline] > 0}]
