# ============================================================================
# wldrv.tcl  word-line driver of the chain value that WLDRV names
# ============================================================================

source [file join [file dirname [info script]] tiles.tcl]
source [file join $::draw::root cells sky130 stages.tcl]

if {![info exists ::env(WLDRV)]} {
    error "wldrv: WLDRV is not set; it names the driver, such as k1p5"
}
set stages [::wldrv::stages $::env(WLDRV)]

exit [expr {[::draw::wldrv wldrv_$::env(WLDRV) $stages] > 0}]
