# ============================================================================
# rowdec6.tcl  the picked row decoder tiled from its cells
# ============================================================================

source [file join [file dirname [info script]] blocks.tcl]

set design  [::hullpath::design::load [file join $::draw::root designs rowdec6_sky130.tcl]]
set n       [dict get $design n]
set k       [dict get $design k]
set decoder [::hullpath::logic::decoder [dict get $design r] $n $k]
set predecoder predec3to8_n[string range [::hullpath::logic::chain_name $n] 1 end]
set driver     wldrv_[::hullpath::logic::chain_name $k]

exit [expr {[::draw::rowdec6 rowdec6 $predecoder $driver $decoder] > 0}]
