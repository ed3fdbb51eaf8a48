# ============================================================================
# bitcell_tile.tcl  two by two bitcells with well taps
# ============================================================================

source [file join [file dirname [info script]] array.tcl]

set errors [::draw::bitcell bitcell]
magic::select clear
incr errors [::draw::welltap welltap]
magic::select clear
incr errors [::draw::bitcell_tile bitcell_tile bitcell welltap]
exit [expr {$errors > 0}]
