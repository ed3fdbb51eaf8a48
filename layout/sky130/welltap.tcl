# ============================================================================
# welltap.tcl  tap column for bitcell rows
# ============================================================================

source [file join [file dirname [info script]] array.tcl]

exit [expr {[::draw::welltap welltap] > 0}]
