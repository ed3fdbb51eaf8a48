# ============================================================================
# inv16.tcl  inverter at 16 times minimum at bitcell pitch
# ============================================================================

source [file join [file dirname [info script]] gates.tcl]

exit [expr {[::draw::inverter inv16 16 other] > 0}]
