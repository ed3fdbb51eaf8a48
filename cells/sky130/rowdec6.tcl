# ============================================================================
# rowdec6.tcl  types out the decoder and array schematics
# ============================================================================

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require hullpath::kit
package require hullpath::design
package require hullpath::logic
source [file join $root cells sky130 typed.tcl]

if {[llength $argv] != 3 || [lindex $argv 0] ni {rowdec6 rowdec6_array}} {
    puts stderr "usage: tclsh cells/sky130/rowdec6.tcl rowdec6|rowdec6_array DESIGN OUT"
    exit 2
}
lassign $argv cell design_path out

# ---------------------------------------------------------------- decode

# The predecoders and drivers of the decode rule, each as its instance
# name, cell and nets in the cell's port order. A predecode line g0.p3
# becomes the net g0_p3.
proc net {name} {
    string map {. _} $name
}

proc instances {decoder n k} {
    set predecoder predec3to8_n[string range [::hullpath::logic::chain_name $n] 1 end]
    set driver     wldrv_[::hullpath::logic::chain_name $k]
    set pins       [dict get $decoder pins]
    set result     {}

    # predecoders
    set g 0
    foreach bits [dict get $decoder groups] {
        if {$bits != 3} {
            error "hullpath: group $g has $bits bits; the drawn predecoder takes three"
        }
        set nets [lrange $pins [expr {3 * $g}] [expr {3 * $g + 2}]]
        for {set line 0} {$line < 8} {incr line} {
            lappend nets g${g}_p$line
        }
        lappend result XP$g $predecoder [list {*}$nets VDD VSS]
        incr g
    }

    # drivers, from the word-line NAND2 of each row
    set row 0
    foreach gate [dict get $decoder gates] {
        if {[dict get $gate name] ne "wl$row.nand"} {
            continue
        }
        set inputs [lmap input [dict get $gate inputs] {net $input}]
        if {[llength $inputs] != 2} {
            error "hullpath: wl$row.nand has [llength $inputs] inputs; the drawn driver takes two"
        }
        lappend result XD$row $driver [list {*}$inputs wl$row VDD VSS]
        incr row
    }
    if {$row != [llength [dict get $decoder wordlines]]} {
        error "hullpath: the decode rule gives $row drivers for [llength [dict get $decoder wordlines]] word lines"
    }
    return $result
}

if {[catch {
    set kit     [::hullpath::kit::load sky130]
    set design  [::hullpath::design::load $design_path]
    set r       [dict get $design r]
    set n       [dict get $design n]
    set k       [dict get $design k]
    set decoder [::hullpath::logic::decoder $r $n $k]
    set parts   [instances $decoder $n $k]
    set count   [::typed::row_cells $kit]
    set rows    [dict get $kit array_rows]
    if {$rows != [llength [dict get $decoder wordlines]]} {
        error "hullpath: the kit draws $rows rows, but the design decodes [llength [dict get $decoder wordlines]]"
    }
} message]} {
    puts stderr $message
    exit 1
}

# ---------------------------------------------------------------- netlist

set address   [dict get $decoder pins]
set wordlines [dict get $decoder wordlines]
set cells     [lsort -unique [lmap {name part nets} $parts {set part}]]

if {$cell eq "rowdec6"} {
    set ports [list {*}$address {*}$wordlines VDD VSS]
    set text [list \
        {*}[::typed::header cells/sky130/rowdec6.tcl $argv $cell \
            "row decoder of $r bits, n = $n and k = $k"] \
        "* Both predecoders and every driver as the tool's decode rule joins" \
        "* them. Driver i takes line i mod 8 of group 0 on A and line i div 8" \
        "* of group 1 on B." \
        "" \
        {*}[lmap part $cells {string cat ".include " $part .spice}] \
        "" \
        {*}[::typed::wrapped ".subckt $cell" $ports]]
    foreach {name part nets} $parts {
        lappend text {*}[::typed::wrapped [format %-5s $name] [list {*}$nets $part]]
    }
} else {
    set lines [::typed::bitlines $count]
    set ports [list {*}$address {*}$wordlines {*}$lines VDD VDDA VSS]
    set text [list \
        {*}[::typed::header cells/sky130/rowdec6.tcl $argv $cell \
            "rowdec6 beside $rows rows of $count bitcells"] \
        "* The decoder runs from VDD and the rows from the array supply VDDA." \
        "* The bit lines run through every row." \
        "" \
        ".include rowdec6.spice" \
        ".include row32.spice" \
        "" \
        {*}[::typed::wrapped ".subckt $cell" $ports] \
        {*}[::typed::wrapped XDEC [list {*}$address {*}$wordlines VDD VSS rowdec6]]]
    set row 0
    foreach line $wordlines {
        lappend text {*}[::typed::wrapped XR$row [list {*}$lines $line VDDA VSS row32]]
        incr row
    }
}
lappend text ".ends $cell"

::typed::write $out $text
