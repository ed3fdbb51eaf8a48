# ============================================================================
# wldrv.tcl  delay and rise of each extracted word-line driver
# ============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require hullpath::kit
package require hullpath::limits
package require hullpath::spice
package require hullpath::report
package require hullpath::stage

namespace eval ::driver {
    variable limits     signoff/rowdec6_sky130.limits.toml
    variable extracted  build/extracted
    variable schematics cells/sky130
    variable out        build/sky130/bench/wldrv

    # Wire corners from the kit's own corner files. The metal1 and metal2
    # sheet resistance is 0.124 ohm/sq at nominal and moves by 0.019 in
    # parameters_res_low and _high, and the field-oxide capacitance
    # factor sw_fox_cap moves by 0.19 in parameters_cap_low and _high.
    # Every extracted resistor and capacitor of the cell is scaled alike.
    # corner        resistance  capacitance
    variable wires {
        low         0.847       0.81
        high        1.153       1.19
    }
}

# ---------------------------------------------------------------- conditions

# The supply and temperature crossings of the slow and fast process at
# the low supply, and both wire corners at the slow and fast corners.
proc ::driver::crossings {kit corners} {
    variable wires
    set low  [dict get $kit vdd_low]
    set list [list \
        [::hullpath::stage::condition ss_cold_low [dict get $kit corner_slow] $low \
            [dict get $kit temp_cold]] \
        [::hullpath::stage::condition ff_hot_low [dict get $kit corner_fast] $low \
            [dict get $kit temp_hot]]]
    foreach corner $corners {
        if {[dict get $corner process] ni [list [dict get $kit corner_slow] [dict get $kit corner_fast]]} {
            continue
        }
        foreach {wire resistance capacitance} $wires {
            lappend list [::hullpath::stage::condition [dict get $corner name]_wire_$wire \
                [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] \
                $resistance $capacitance]
        }
    }
    return $list
}

# ---------------------------------------------------------------- arguments

# The options and cells of a bench. The predecoder bench passes its own
# output folder, cell-name reader and script name.
proc ::driver::arguments {words {folder ""} {reader ::hullpath::stage::chain} {bench wldrv}} {
    variable out
    if {$folder eq ""} {
        set folder $out
    }
    set options [dict create crossings 0 parts 0 only "" out $folder cells {}]
    while {[llength $words]} {
        set words [lassign $words word]
        switch -glob -- $word {
            --crossings { dict set options crossings 1 }
            --parts     { dict set options parts 1 }
            --out - --only {
                if {![llength $words]} {
                    error "hullpath: option $word needs a value"
                }
                set words [lassign $words value]
                dict set options [string range $word 2 end] $value
            }
            -* { error "hullpath: unknown option $word (--crossings, --parts, --only, --out)" }
            default {
                {*}$reader $word
                dict lappend options cells $word
            }
        }
    }
    if {![llength [dict get $options cells]]} {
        error "usage: tclsh benches/sky130/$bench.tcl \[--crossings\] \[--parts\] \[--only CONDITION\] \[--out FOLDER\] CELL..."
    }
    return $options
}

# The conditions of a run, or the one that --only names.
proc ::driver::chosen {conditions only} {
    if {$only eq ""} {
        return $conditions
    }
    foreach condition $conditions {
        if {[dict get $condition name] eq $only} {
            return [list $condition]
        }
    }
    error "hullpath: no condition '$only' (known: [join [lmap condition $conditions {dict get $condition name}] {, }])"
}

proc ::driver::read_file {path what} {
    if {[catch {open $path r} channel]} {
        error "hullpath: cannot read $what $path; run signoff extract first"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- main

proc ::driver::main {words} {
    variable limits
    variable extracted
    variable schematics
    set options [arguments $words]
    set kit     [::hullpath::kit::load sky130]
    ::hullpath::kit::model_file $kit
    set corners [::hullpath::stage::corners [::hullpath::limits::read $limits]]
    set conditions [chosen [expr {[dict get $options crossings]
        ? [crossings $kit $corners] : $corners}] [dict get $options only]]
    set out     [dict get $options out]
    set init    [list "set ngbehavior=[dict get $kit ngspice_behavior]" "set num_threads=1"]
    set parts   [expr {[dict get $options parts] ? $::hullpath::stage::parts : {}}]
    set forms   [list extracted schematic model {*}$parts]

    # decks
    set jobs {}
    foreach cell [dict get $options cells] {
        set text      [read_file [file join $extracted $cell.spice] "extracted netlist"]
        set schematic [file normalize [file join $schematics $cell.spice]]
        if {![file isfile $schematic]} {
            error "hullpath: no schematic $schematic"
        }
        foreach condition $conditions {
            set scaled  [::hullpath::stage::scaled $text $cell \
                [dict get $condition resistance] [dict get $condition capacitance]]
            set drivers [list $scaled $schematic ""]
            foreach part $parts {
                lappend drivers [::hullpath::stage::stripped $scaled $cell $part]
            }
            foreach form $forms driver $drivers {
                lappend jobs [dict create \
                    name     $cell/[dict get $condition name]/$form \
                    folder   [file join $out $cell [dict get $condition name] $form] \
                    deck     [::hullpath::stage::deck $kit $cell $condition $form $driver] \
                    init     $init \
                    required $::hullpath::stage::figures]
            }
        }
    }
    set results [::hullpath::spice::run_jobs $jobs -kit $kit]

    # figures
    lassign [::hullpath::stage::collect $results [dict get $options cells] $conditions $forms \
        $parts ::hullpath::stage::check_sense] rows part_rows notes

    # tables
    ::hullpath::stage::tables $out [expr {[dict get $options crossings] ? "crossings" : "corners"}] \
        $rows $part_rows $notes
}

# The tests source this file for its procedures, so it runs only when
# tclsh is given it.
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::driver::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
