# ============================================================================
# inverter.tcl  types out an islanded inverter schematic from the kit
# ============================================================================

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl hullpath kit.tcl]
source [file join $root cells sky130 typed.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh cells/sky130/inverter.tcl CELL SIZE ROLE OUT"
    exit 2
}
lassign $argv cell size role out

if {[catch {
    set kit [::hullpath::kit::load sky130]
    set lp  [::hullpath::kit::pmos_length $kit $role]
    lassign [::hullpath::kit::islands $kit [expr {$size * [dict get $kit pmos_width_um]}]] count wp
    set wn  [expr {round($size * [dict get $kit nmos_width_um] / $count * 200.0) / 200.0}]
    set ln  [dict get $kit nmos_length_um]
} message]} {
    puts stderr $message
    exit 1
}

# ---------------------------------------------------------------- netlist

set kind  [expr {$role eq "wordline" ? "word-line inverter" : "inverter"}]
set title [expr {$size == 1 ? "minimum $kind" : "$kind at $size times minimum"}]
set parts [expr {$count == 1 ? "one island" : "$count islands"}]
set lines [list \
    {*}[::typed::header cells/sky130/inverter.tcl $argv $cell "$title at bitcell pitch"] \
    "* Each device is $parts of [format %g $wp] um (pmos) and [format %g $wn] um (nmos)," \
    "* one kit device per island, as the layout draws them." \
    "" \
    ".subckt $cell A Y VDD VSS"]
for {set i 1} {$i <= $count} {incr i} {
    lappend lines [format "XMN%-2d Y A VSS VSS [dict get $kit nmos_model] W=%g L=%g" $i $wn $ln]
}
for {set i 1} {$i <= $count} {incr i} {
    lappend lines [format "XMP%-2d Y A VDD VDD [dict get $kit pmos_model] W=%g L=%g" $i $wp $lp]
}
lappend lines ".ends $cell"

::typed::write $out $lines
