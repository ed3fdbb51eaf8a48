# ============================================================================
# inv4.tcl  inverter at 4 times minimum at bitcell pitch
# ============================================================================

source [file join [file dirname [info script]] gates.tcl]

exit [expr {[::draw::inverter inv4 4 other] > 0}]
