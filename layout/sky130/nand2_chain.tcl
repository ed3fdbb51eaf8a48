# ============================================================================
# nand2_chain.tcl  NAND2 wired to inv1, inv4 and inv16, two rows
# ============================================================================

source [file join [file dirname [info script]] tiles.tcl]

exit [expr {[::draw::chain nand2_chain {nand2 inv1 inv4 inv16} {A B}] > 0}]
