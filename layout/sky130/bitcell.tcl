# ============================================================================
# bitcell.tcl  6T SRAM core cell in logic rules
# ============================================================================

source [file join [file dirname [info script]] array.tcl]

exit [expr {[::draw::bitcell bitcell] > 0}]
