# ============================================================================
# inv64_wl.tcl  word-line inverter at 64 times minimum
# ============================================================================

source [file join [file dirname [info script]] gates.tcl]

exit [expr {[::draw::inverter inv64_wl 64 wordline] > 0}]
