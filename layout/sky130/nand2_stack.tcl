# ============================================================================
# nand2_stack.tcl  NAND2 at minimum size over its mirror, three rows
# ============================================================================

source [file join [file dirname [info script]] tiles.tcl]

exit [expr {[::draw::stack nand2_stack nand2 {A B}] > 0}]
