# ============================================================================
# inv16_wl.tcl  word-line inverter at 16 times minimum
# ============================================================================

source [file join [file dirname [info script]] gates.tcl]

exit [expr {[::draw::inverter inv16_wl 16 wordline] > 0}]
