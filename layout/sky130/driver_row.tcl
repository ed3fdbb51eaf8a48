# ============================================================================
# driver_row.tcl  the picked word-line driver beside three bitcell rows
# ============================================================================

source [file join [file dirname [info script]] tiles.tcl]
lappend auto_path [file join $::draw::root tcl]
package require hullpath::design
package require hullpath::logic

set design [::hullpath::design::load [file join $::draw::root designs rowdec6_sky130.tcl]]
set driver wldrv_[::hullpath::logic::chain_name [dict get $design k]]

exit [expr {[::draw::driver_row driver_row $driver row32] > 0}]
