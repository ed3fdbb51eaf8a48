# ============================================================================
# inv16_stack.tcl  inverter at 16 times minimum over its mirror, three rows
# ============================================================================

source [file join [file dirname [info script]] tiles.tcl]

exit [expr {[::draw::stack inv16_stack inv16 A] > 0}]
