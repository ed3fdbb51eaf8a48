# ============================================================================
# inv1_stack.tcl  minimum inverter over its mirror, three rows
# ============================================================================

source [file join [file dirname [info script]] tiles.tcl]

exit [expr {[::draw::stack inv1_stack inv1 A] > 0}]
