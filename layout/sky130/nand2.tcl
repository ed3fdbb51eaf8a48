# ============================================================================
# nand2.tcl  NAND2 at minimum size at bitcell pitch
# ============================================================================

source [file join [file dirname [info script]] gates.tcl]

exit [expr {[::draw::nand2 nand2 1] > 0}]
