# ============================================================================
# predec.tcl  types out a 3-to-8 predecoder schematic from the decode rule
# ============================================================================

source [file join [file dirname [file normalize [info script]]] stages.tcl]
source [file join [file dirname [file normalize [info script]]] typed.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh cells/sky130/predec.tcl NAME OUT"
    exit 2
}
lassign $argv name out

if {[catch {
    set value [::predec::chain $name]
    set gates [::predec::gates $value]
} message]} {
    puts stderr $message
    exit 1
}

# ---------------------------------------------------------------- netlist

set cell  predec3to8_$name
set ports {A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS}
set lines [list \
    {*}[::typed::header cells/sky130/predec.tcl $argv $cell "3-to-8 predecoder with an n chain of value $value"] \
    "* Group 0 of the tool's decode rule. Input A of a NAND2 is the bottom" \
    "* of its series stack. Every pmos has the other length, since no stage" \
    "* drives a word line." \
    ""]
set included {}
foreach gate $gates {
    set cell_name [lindex $gate 1]
    if {$cell_name ni $included} {
        lappend included $cell_name
        lappend lines ".include $cell_name.spice"
    }
}
lappend lines "" {*}[::typed::wrapped ".subckt $cell" $ports]
foreach gate $gates {
    lassign $gate instance cell_name inputs output
    lappend lines [format "X%-12s %-12s %-13s VDD VSS %s" $instance [join $inputs] $output $cell_name]
}
lappend lines ".ends $cell"

::typed::write $out $lines
