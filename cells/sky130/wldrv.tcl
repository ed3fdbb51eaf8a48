# ============================================================================
# wldrv.tcl  types out a word-line driver schematic from the chain rule
# ============================================================================

source [file join [file dirname [file normalize [info script]]] stages.tcl]
source [file join [file dirname [file normalize [info script]]] typed.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh cells/sky130/wldrv.tcl NAME OUT"
    exit 2
}
lassign $argv name out

if {[catch {
    set value  [::hullpath::logic::chain_of_name $name]
    set stages [::wldrv::stages $name]
} message]} {
    puts stderr $message
    exit 1
}

# ---------------------------------------------------------------- netlist

# Each inner net takes the name of the stage that drives it.
set cell  wldrv_$name
set lines [list \
    {*}[::typed::header cells/sky130/wldrv.tcl $argv $cell "word-line driver with a chain of value $value"] \
    "* A NAND2 and its stages in the order of the layout. Only the last" \
    "* stage, which drives WL, has the word-line pmos length." \
    ""]
set included {}
foreach stage $stages {
    set gate [lindex $stage 1]
    if {$gate ni $included} {
        lappend included $gate
        lappend lines ".include $gate.spice"
    }
}
lappend lines "" ".subckt $cell A B WL VDD VSS"

set net   ""
set count [llength $stages]
set step  0
foreach stage $stages {
    lassign $stage level gate
    incr step
    set output [expr {$step == $count ? "WL" : [string toupper $level]}]
    set inputs [expr {$net eq "" ? "A B" : $net}]
    lappend lines [format "X%-7s %-11s %-6s VDD VSS %s" [string toupper $level] $inputs $output $gate]
    set net $output
}
lappend lines ".ends $cell"

::typed::write $out $lines
