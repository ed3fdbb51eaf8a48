# ============================================================================
# predec.tcl  delay and rise of each extracted predecoder
# ============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require hullpath::kit
package require hullpath::limits
package require hullpath::spice
package require hullpath::report
package require hullpath::stage
package require hullpath::predec

# The driver bench holds the crossings and its wire factors, which fit
# the predecode wire as well: metal3 moves by 0.007 of 0.046 ohm/sq in
# parameters_res_low and _high, the share of metal1 to 0.001.
source [file join [file dirname [file normalize [info script]]] wldrv.tcl]

namespace eval ::predecoder_timing {
    variable limits     signoff/rowdec6_sky130.limits.toml
    variable extracted  build/extracted
    variable schematics cells/sky130
    variable out        build/sky130/bench/predec
    variable forms      {extracted schematic model}
    variable names      {delay_ps rise_ps fall_delay_ps fall_ps}
}

# ---------------------------------------------------------------- arguments

proc ::predecoder_timing::arguments {words} {
    variable out
    set options [dict create crossings 0 parts 0 only "" out $out cells {}]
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
                ::hullpath::predec::chain $word
                dict lappend options cells $word
            }
        }
    }
    if {![llength [dict get $options cells]]} {
        error "usage: tclsh benches/sky130/predec.tcl \[--crossings\] \[--parts\] \[--only CONDITION\] \[--out FOLDER\] CELL..."
    }
    return $options
}

# ---------------------------------------------------------------- jobs

# Three runs of each cell and condition, the extracted cell, its
# schematic and the model, under one stimulus and load, and one more for
# each stripped part.
proc ::predecoder_timing::jobs {kit cells conditions out {parts {}}} {
    variable extracted
    variable schematics
    variable forms
    set init [list "set ngbehavior=[dict get $kit ngspice_behavior]" "set num_threads=1"]
    set jobs {}
    foreach cell $cells {
        set text      [::driver::read_file [file join $extracted $cell.spice] "extracted netlist"]
        set schematic [file normalize [file join $schematics $cell.spice]]
        if {![file isfile $schematic]} {
            error "hullpath: no schematic $schematic"
        }
        foreach condition $conditions {
            set scaled [::hullpath::stage::scaled $text $cell \
                [dict get $condition resistance] [dict get $condition capacitance] \
                $::hullpath::predec::ports]
            set predecoders [list $scaled $schematic ""]
            foreach part $parts {
                lappend predecoders [::hullpath::stage::stripped $scaled $cell $part \
                    $::hullpath::predec::ports]
            }
            foreach form [concat $forms $parts] predecoder $predecoders {
                lappend jobs [dict create \
                    name     $cell/[dict get $condition name]/$form \
                    folder   [file join $out $cell [dict get $condition name] $form] \
                    deck     [::hullpath::predec::deck $kit $cell $condition $form $predecoder] \
                    init     $init \
                    required $::hullpath::predec::figures]
            }
        }
    }
    return $jobs
}

# ---------------------------------------------------------------- figures

# One table row of a cell at a condition from the figures of its three
# forms, and the notes of every ratio outside the band.
proc ::predecoder_timing::row {cell condition figures} {
    variable names
    set where "$cell at [::hullpath::stage::label $condition]"
    set row   [dict create cell $cell condition [dict get $condition name]]
    set notes {}
    set worst 0.0
    foreach name $names {
        set value [dict get $figures extracted $name]
        set model [dict get $figures model $name]
        set match [::hullpath::stage::check_match $where $name \
            [dict get $figures schematic $name] $model]
        set worst [expr {max($worst, abs($match))}]
        set ratio [::hullpath::stage::ratio $where $name $value $model]
        set why   [::hullpath::stage::outside $where $name $value $model]
        if {$why ne ""} {
            lappend notes "note: $why"
        }
        dict set row $name [format %.1f $value]
        dict set row model_$name [format %.1f $model]
        dict set row ${name}_error_pct [format %.1f [expr {100.0 * ($ratio - 1)}]]
    }
    dict set row schematic_match_pct [format %.3f $worst]
    list $row $notes
}

# ---------------------------------------------------------------- main

proc ::predecoder_timing::main {words} {
    variable limits
    variable forms
    variable names
    set options [arguments $words]
    set kit     [::hullpath::kit::load sky130]
    ::hullpath::kit::model_file $kit
    set corners [::hullpath::stage::corners [::hullpath::limits::read $limits]]
    set conditions [::driver::chosen [expr {[dict get $options crossings]
        ? [::driver::crossings $kit $corners] : $corners}] [dict get $options only]]
    set out     [dict get $options out]
    set cells   [dict get $options cells]
    set parts   [expr {[dict get $options parts] ? {capacitance devices bare} : {}}]
    set results [::hullpath::spice::run_jobs \
        [jobs $kit $cells $conditions $out $parts] -kit $kit]

    # figures
    set rows      {}
    set part_rows {}
    set notes     {}
    foreach cell $cells {
        foreach condition $conditions {
            set where   "$cell at [::hullpath::stage::label $condition]"
            set figures {}
            foreach form [concat $forms $parts] {
                set result [dict get $results $cell/[dict get $condition name]/$form]
                if {[dict get $result status] ne "ok"} {
                    error [dict get $result message]
                }
                ::hullpath::predec::check_sense "$where, $form" [dict get $result figures]
                dict set figures $form [dict get $result figures]
            }
            lassign [row $cell $condition $figures] row found
            lappend rows $row
            lappend notes {*}$found
            if {![llength $parts]} {
                continue
            }
            foreach form {model bare devices capacitance extracted} {
                set part [dict create cell $cell condition [dict get $condition name] form $form]
                foreach name $names {
                    dict set part $name [format %.1f [dict get $figures $form $name]]
                }
                lappend part_rows $part
            }
        }
    }

    # tables
    set columns {cell condition delay_ps model_delay_ps delay_ps_error_pct
        rise_ps model_rise_ps rise_ps_error_pct fall_delay_ps model_fall_delay_ps
        fall_delay_ps_error_pct fall_ps model_fall_ps fall_ps_error_pct schematic_match_pct}
    set name [expr {[dict get $options crossings] ? "crossings" : "corners"}]
    ::hullpath::report::write_csv [file join $out $name.csv] $columns $rows
    set shown [dict create cell cell condition condition delay_ps "delay (ps)" \
        model_delay_ps "model (ps)" delay_ps_error_pct "error (%)" rise_ps "rise (ps)" \
        model_rise_ps "model (ps)" rise_ps_error_pct "error (%)" \
        fall_delay_ps "fall delay (ps)" model_fall_delay_ps "model (ps)" \
        fall_ps "fall (ps)" model_fall_ps "model (ps)"]
    puts [::hullpath::report::markdown $shown $rows]
    if {[llength $parts]} {
        set columns {cell condition form delay_ps rise_ps fall_delay_ps fall_ps}
        ::hullpath::report::write_csv [file join $out parts.csv] $columns $part_rows
        set shown [dict create cell cell condition condition form form delay_ps "delay (ps)" \
            rise_ps "rise (ps)" fall_delay_ps "fall delay (ps)" fall_ps "fall (ps)"]
        puts ""
        puts [::hullpath::report::markdown $shown $part_rows]
    }
    foreach note $notes {
        puts $note
    }
}

# The tests source this file for its procedures, so it runs only when
# tclsh is given it.
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::predecoder_timing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
