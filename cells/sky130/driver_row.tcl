# ============================================================================
# driver_row.tcl  types out the driver and bitcell row tile schematic
# ============================================================================

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require hullpath::kit
package require hullpath::design
package require hullpath::logic
source [file join $root cells sky130 typed.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh cells/sky130/driver_row.tcl CELL DESIGN OUT"
    exit 2
}
lassign $argv cell design_path out

if {[catch {
    set kit    [::hullpath::kit::load sky130]
    set design [::hullpath::design::load $design_path]
    set driver wldrv_[::hullpath::logic::chain_name [dict get $design k]]
    set count  [::typed::row_cells $kit]
} message]} {
    puts stderr $message
    exit 1
}

# ---------------------------------------------------------------- netlist

set lines [::typed::bitlines $count]
set ports {}
foreach row {0 1 2} {
    lappend ports A$row B$row WL$row
}
lappend ports {*}$lines VDD VDDA VSS

set text [list \
    {*}[::typed::header cells/sky130/driver_row.tcl $argv $cell \
        "$driver beside three rows of $count bitcells"] \
    "* The driver is the picked design's. Each row's word line runs from its" \
    "* driver into the row, and the bit lines run through all three rows." \
    "" \
    ".include $driver.spice" \
    ".include row32.spice" \
    "" \
    {*}[::typed::wrapped ".subckt $cell" $ports]]
foreach row {0 1 2} {
    lappend text "XD$row A$row B$row WL$row VDD VSS $driver"
    lappend text {*}[::typed::wrapped "XR$row" [list {*}$lines WL$row VDDA VSS row32]]
}
lappend text ".ends $cell"

::typed::write $out $text
