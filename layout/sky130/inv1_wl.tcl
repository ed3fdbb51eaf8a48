# ============================================================================
# inv1_wl.tcl  minimum word-line inverter
# ============================================================================

source [file join [file dirname [info script]] gates.tcl]

exit [expr {[::draw::inverter inv1_wl 1 wordline] > 0}]
