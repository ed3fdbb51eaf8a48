# ============================================================================
# rowdec6_array.tcl  the decoder beside its rows of bitcells
# ============================================================================

source [file join [file dirname [info script]] blocks.tcl]

exit [expr {[::draw::rowdec6_array rowdec6_array rowdec6 row32 [::draw::kit array_rows]] > 0}]
