# ============================================================================
# predec_logic.tcl  truth table of each 3-to-8 predecoder netlist
# ============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require hullpath::kit
package require hullpath::limits
package require hullpath::logic
package require hullpath::spice
package require hullpath::report
package require hullpath::predec
package require hullpath::truth

namespace eval ::predecoder {
    variable limits      [file join $root signoff rowdec6_sky130.limits.toml]
    variable netlists    build/extracted
    variable out         build/sky130/bench/predec_logic

    # timing             value
    variable ramp_ps     100      ;# address edge, 0 to 100 percent
    variable print_ps    20
    variable max_step_ps 20

    # Every output of the n2 schematic is within a tenth of VDD of its
    # level 0.52 ns after an address edge starts at tt. The window gives
    # the extracted cell nearly five times that.
    variable window_ps   2500     ;# one address code

    # checks             share of VDD
    variable high_least  0.9      ;# asserted output, at or above
    variable low_most    0.1      ;# other outputs, at or below

    variable inputs      {A0 A1 A2}
    variable outputs     {P0 P1 P2 P3 P4 P5 P6 P7}
    variable ports       {A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS}
}

# ---------------------------------------------------------------- names

proc ::predecoder::figure {code output} {
    ::hullpath::truth::figure $code $output
}

# The address of a code as A2 A1 A0, such as 011 for code 3.
proc ::predecoder::address {code} {
    ::hullpath::truth::address $code 3
}

# ---------------------------------------------------------------- netlist

proc ::predecoder::read_netlist {path cell} {
    variable ports
    ::hullpath::truth::read_netlist $path $cell $ports
}

# ---------------------------------------------------------------- deck

proc ::predecoder::typical {kit limits} {
    ::hullpath::truth::typical $kit $limits
}

# Start of the window of each code. A lead-in window at code 7 comes
# first, so that code 0 is reached by an edge on every input like all
# the others.
proc ::predecoder::window_start {code} {
    variable window_ps
    expr {$window_ps * ($code + 1)}
}

proc ::predecoder::stop_ps {} {
    window_start 8
}

# One address input's ramps through the lead-in and the eight codes.
proc ::predecoder::input_source {bit} {
    variable inputs
    variable ramp_ps
    set level  [expr {(7 >> $bit) & 1}]
    set points [list 0 [expr {$level ? "{supply}" : 0}]]
    for {set code 0} {$code < 8} {incr code} {
        set next [expr {($code >> $bit) & 1}]
        if {$next == $level} {
            continue
        }
        set start [window_start $code]
        lappend points ${start}p [expr {$level ? "{supply}" : 0}] \
            [expr {$start + $ramp_ps}]p [expr {$next ? "{supply}" : 0}]
        set level $next
    }
    format "V%s %s 0 pwl(%s)" [lindex $inputs $bit] [string tolower [lindex $inputs $bit]] \
        [join $points]
}

# The deck of one cell at one corner. The netlist is included by its
# absolute path, so that its own includes resolve beside it. The KLU
# solver runs the extracted n2 cell, with its 5,477 resistors, about
# eight times faster than ngspice's default one, and its levels agree
# to a few nanovolts.
proc ::predecoder::deck {kit cell path corner} {
    variable ports
    variable outputs
    variable print_ps
    variable max_step_ps
    set path  [::hullpath::kit::deck_path [file normalize $path] "the $cell deck includes netlist"]
    set nodes [lmap port [lrange $ports 0 end-2] {string tolower $port}]
    set lines [list \
        [format "* %s logic, %s, %s V, %s C" $cell [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp]] \
        ".lib [::hullpath::kit::model_path $kit] [::hullpath::kit::section $kit [dict get $corner process]]" \
        ".temp [dict get $corner temp]" \
        ".param supply = [dict get $corner vdd]" \
        ".include $path" \
        "" \
        "VDD vdd 0 {supply}" \
        [input_source 0] [input_source 1] [input_source 2] \
        "XDUT $nodes vdd 0 $cell" \
        "" \
        ".options klu" \
        [format ".tran %dp %dp 0 %dp" $print_ps [stop_ps] $max_step_ps] \
        "" ".control" "run"]
    for {set code 0} {$code < 8} {incr code} {
        foreach output $outputs {
            lappend lines [format "meas tran %s find v(%s) at=%dp" [figure $code $output] \
                [string tolower $output] [window_start [expr {$code + 1}]]]
        }
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

proc ::predecoder::figures {} {
    variable outputs
    ::hullpath::truth::figures 8 $outputs
}

# ---------------------------------------------------------------- judge

proc ::predecoder::judge {cell vdd figures} {
    variable inputs
    variable outputs
    variable high_least
    variable low_most
    ::hullpath::truth::judge $cell $inputs $outputs $vdd $figures $high_least $low_most
}

# ---------------------------------------------------------------- arguments

proc ::predecoder::arguments {words} {
    variable netlists
    variable out
    set options [dict create netlists $netlists out $out cells {}]
    while {[llength $words]} {
        set words [lassign $words word]
        switch -glob -- $word {
            --netlists - --out {
                if {![llength $words]} {
                    error "hullpath: option $word needs a value"
                }
                set words [lassign $words value]
                dict set options [string range $word 2 end] $value
            }
            -* { error "hullpath: unknown option $word (--netlists, --out)" }
            default {
                ::hullpath::predec::chain $word
                if {$word in [dict get $options cells]} {
                    error "hullpath: cell $word is given twice"
                }
                dict lappend options cells $word
            }
        }
    }
    if {![llength [dict get $options cells]]} {
        error "usage: tclsh benches/sky130/predec_logic.tcl \[--netlists FOLDER\] \[--out FOLDER\] CELL..."
    }
    return $options
}

# ---------------------------------------------------------------- table

# A row per code with the asserted output's voltage and the highest other
# output of each cell, and a last row of the worst of each.
proc ::predecoder::table {cells verdicts} {
    variable outputs
    set shown [dict create code code address "A2 A1 A0" output asserted]
    foreach cell $cells {
        set name [string range $cell [string length predec3to8_] end]
        dict set shown $cell/high "$name high (V)"
        dict set shown $cell/low  "$name low (V)"
    }
    set rows {}
    for {set code 0} {$code < 8} {incr code} {
        set row [dict create code $code address [split [address $code] ""] \
            output [lindex $outputs $code]]
        foreach cell $cells {
            set levels [lindex [dict get $verdicts $cell codes] $code]
            dict set row $cell/high [dict get $levels high]
            dict set row $cell/low  [dict get $levels low]
        }
        lappend rows $row
    }
    set row [dict create code worst address "" output ""]
    foreach cell $cells {
        dict set row $cell/high [dict get $verdicts $cell high]
        dict set row $cell/low  [dict get $verdicts $cell low]
    }
    lappend rows $row
    ::hullpath::report::markdown $shown $rows
}

# ---------------------------------------------------------------- main

proc ::predecoder::main {words} {
    variable limits
    set options [arguments $words]
    set cells   [dict get $options cells]
    set kit     [::hullpath::kit::load sky130]
    ::hullpath::kit::model_file $kit
    set corner  [typical $kit [::hullpath::limits::read $limits]]
    set init    [list "set ngbehavior=[dict get $kit ngspice_behavior]" "set num_threads=1"]

    # decks
    set jobs {}
    foreach cell $cells {
        set path [read_netlist [file join [dict get $options netlists] $cell.spice] $cell]
        lappend jobs [dict create \
            name     $cell \
            folder   [file join [dict get $options out] $cell] \
            deck     [deck $kit $cell $path $corner] \
            init     $init \
            required [figures]]
    }
    set results [::hullpath::spice::run_jobs $jobs -kit $kit]

    # verdicts
    set verdicts [dict create]
    foreach cell $cells {
        set result [dict get $results $cell]
        if {[dict get $result status] ne "ok"} {
            error [dict get $result message]
        }
        dict set verdicts $cell [judge $cell [dict get $corner vdd] [dict get $result figures]]
    }
    puts [table $cells $verdicts]

    set failures [concat {*}[lmap cell $cells {dict get $verdicts $cell failures}]]
    if {[llength $failures]} {
        set more [expr {[llength $failures] - 1}]
        error [string cat "hullpath: " [lindex $failures 0] \
            [expr {$more ? ", and $more more [expr {$more == 1 ? "output fails" : "outputs fail"}]" : ""}]]
    }
    puts [format "%s pass at %s, %s V, %s C" [join $cells {, }] [dict get $corner process] \
        [dict get $corner vdd] [dict get $corner temp]]
}

# The tests source this file for its procedures, so it runs only when
# tclsh is given it.
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::predecoder::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
