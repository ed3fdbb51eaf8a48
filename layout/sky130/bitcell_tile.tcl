# ============================================================================
# bitcell_tile.tcl  two by two bitcells with well taps
# ============================================================================

source [file join [file dirname [info script]] array.tcl]

exit [expr {[::draw::bitcell_tile bitcell_tile bitcell welltap] > 0}]
