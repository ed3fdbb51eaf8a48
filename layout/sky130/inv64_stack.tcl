# ============================================================================
# inv64_stack.tcl  inverter at 64 times minimum over its mirror, three rows
# ============================================================================

source [file join [file dirname [info script]] tiles.tcl]

exit [expr {[::draw::stack inv64_stack inv64 A] > 0}]
