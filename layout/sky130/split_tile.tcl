# ============================================================================
# split_tile.tcl  inv16 beside a well tap and bitcell, split supplies
# ============================================================================

source [file join [file dirname [info script]] tiles.tcl]

exit [expr {[::draw::split split_tile inv16 welltap bitcell] > 0}]
