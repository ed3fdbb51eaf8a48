# ============================================================================
# row32.tcl  types out the bitcell row schematic from the kit
# ============================================================================

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl hullpath kit.tcl]
source [file join $root cells sky130 typed.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh cells/sky130/row32.tcl CELL OUT"
    exit 2
}
lassign $argv cell out

if {[catch {
    set kit   [::hullpath::kit::load sky130]
    set count [::typed::row_cells $kit]
} message]} {
    puts stderr $message
    exit 1
}

# ---------------------------------------------------------------- netlist

set ports [list {*}[::typed::bitlines $count] WL VDDA VSS]

set lines [list \
    {*}[::typed::header cells/sky130/row32.tcl $argv $cell "$count bitcells on one word line"] \
    "* The bitcells run from the array supply VDDA. The well taps of the" \
    "* layout are wires and have no device here." \
    "" \
    ".include bitcell.spice" \
    "" \
    {*}[::typed::wrapped ".subckt $cell" $ports]]
for {set column 0} {$column < $count} {incr column} {
    lappend lines [format "X%-3d BL%-3d BLB%-3d WL VDDA VSS bitcell" $column $column $column]
}
lappend lines ".ends $cell"

::typed::write $out $lines
