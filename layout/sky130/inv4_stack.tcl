# ============================================================================
# inv4_stack.tcl  inverter at 4 times minimum over its mirror, three rows
# ============================================================================

source [file join [file dirname [info script]] tiles.tcl]

exit [expr {[::draw::stack inv4_stack inv4 A] > 0}]
