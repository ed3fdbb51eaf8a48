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
}

# ---------------------------------------------------------------- arguments

proc ::predecoder_timing::arguments {words} {
    variable out
    ::driver::arguments $words $out ::hullpath::predec::chain predec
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

# ---------------------------------------------------------------- main

proc ::predecoder_timing::main {words} {
    variable limits
    variable forms
    set options [arguments $words]
    set kit     [::hullpath::kit::load sky130]
    ::hullpath::kit::model_file $kit
    set corners [::hullpath::stage::corners [::hullpath::limits::read $limits]]
    set conditions [::driver::chosen [expr {[dict get $options crossings]
        ? [::driver::crossings $kit $corners] : $corners}] [dict get $options only]]
    set out     [dict get $options out]
    set cells   [dict get $options cells]
    set parts   [expr {[dict get $options parts] ? $::hullpath::stage::parts : {}}]
    set results [::hullpath::spice::run_jobs \
        [jobs $kit $cells $conditions $out $parts] -kit $kit]

    # figures
    lassign [::hullpath::stage::collect $results $cells $conditions [concat $forms $parts] \
        $parts ::hullpath::predec::check_sense] rows part_rows notes

    # tables
    ::hullpath::stage::tables $out [expr {[dict get $options crossings] ? "crossings" : "corners"}] \
        $rows $part_rows $notes
}

# The tests source this file for its procedures, so it runs only when
# tclsh is given it.
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::predecoder_timing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
