# ============================================================================
# inv1.tcl  minimum inverter at bitcell pitch
# ============================================================================

source [file join [file dirname [info script]] gates.tcl]

exit [expr {[::draw::inverter inv1 1 other] > 0}]
