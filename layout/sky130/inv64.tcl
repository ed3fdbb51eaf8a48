# ============================================================================
# inv64.tcl  inverter at 64 times minimum
# ============================================================================

source [file join [file dirname [info script]] gates.tcl]

exit [expr {[::draw::inverter inv64 64 other] > 0}]
