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

# The figure that holds one output's voltage at the end of one code.
proc ::predecoder::figure {code output} {
    string cat code $code _ [string tolower $output]
}

# The address of a code as A2 A1 A0, such as 011 for code 3.
proc ::predecoder::address {code} {
    string cat [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]
}

# ---------------------------------------------------------------- netlist

# The SPICE lines that are neither blank nor comments, continuations
# joined, each as its first line's number and its words.
proc ::predecoder::logical_lines {text} {
    set lines  {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {[string index $first 0] eq "+" && [llength $lines]} {
            set more [lrange $words 1 end]
            if {$first ne "+"} {
                set more [linsert $more 0 [string range $first 1 end]]
            }
            lset lines end 1 [concat [lindex $lines end 1] $more]
            continue
        }
        lappend lines [list $number $words]
    }
    return $lines
}

# The netlist of a cell, which must hold one subcircuit of the cell with
# the predecoder's ports and its .ends. Only comments, includes,
# subcircuits and the element lines that schematics and extraction write
# are read. The deck includes the file, so an element outside every
# subcircuit would join the testbench and is refused.
proc ::predecoder::read_netlist {path cell} {
    variable ports
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "hullpath: cannot read the netlist $path of $cell"
    }
    set text [read $channel]
    close $channel

    set headers {}
    set open    ""
    foreach line [logical_lines $text] {
        lassign $line number words
        set first [string tolower [lindex $words 0]]
        set where "netlist $path line $number"
        switch -glob -- $first {
            .subckt {
                if {$open ne ""} {
                    error "hullpath: $where opens a subcircuit inside $open"
                }
                set open [lindex $words 1]
                if {$open eq ""} {
                    error "hullpath: $where opens a subcircuit without a name"
                }
                if {$open eq $cell} {
                    lappend headers [list $number $words]
                }
            }
            .ends {
                if {$open eq ""} {
                    error "hullpath: $where ends no subcircuit"
                }
                if {[llength $words] > 1 && [lindex $words 1] ne $open} {
                    error "hullpath: $where ends [lindex $words 1] while $open is open"
                }
                set open ""
            }
            .include {
                if {[llength $words] != 2} {
                    error "hullpath: $where is not '.include PATH': [join $words]"
                }
            }
            x* - m* - r* - c* {
                if {$open eq ""} {
                    error "hullpath: $where lies outside every subcircuit: [join $words]"
                }
                if {[llength $words] < 4} {
                    error "hullpath: $where is too short for an element: [join $words]"
                }
            }
            default {
                error "hullpath: $where is not read by the logic check: [join $words]"
            }
        }
    }

    set wanted [join [list .subckt $cell {*}$ports]]
    if {![llength $headers]} {
        error "hullpath: netlist $path has no .subckt $cell line"
    }
    if {[llength $headers] > 1} {
        error "hullpath: netlist $path has [llength $headers] .subckt $cell lines,\
            at lines [join [lmap header $headers {lindex $header 0}] {, }]"
    }
    lassign [lindex $headers 0] number words
    if {[lrange $words 2 end] ne $ports} {
        error "hullpath: netlist $path line $number opens '[join $words]', not '$wanted'"
    }
    if {$open ne ""} {
        error "hullpath: netlist $path has no .ends for subcircuit $open"
    }
    return $path
}

# ---------------------------------------------------------------- deck

# The typical corner of the limits file, the one row whose process is
# the kit's typical process.
proc ::predecoder::typical {kit limits} {
    set process [dict get $kit corner_typical]
    set found   {}
    foreach corner [dict get $limits corners] {
        if {[dict get $corner process] eq $process} {
            lappend found $corner
        }
    }
    if {[llength $found] != 1} {
        error "hullpath: [dict get $limits path] has [llength $found] corners of process\
            $process, not one"
    }
    set corner [lindex $found 0]
    foreach key {vdd temp} {
        ::hullpath::kit::check_condition $kit $key [dict get $corner $key] \
            "corner [dict get $corner name]"
    }
    return $corner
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
    set names {}
    for {set code 0} {$code < 8} {incr code} {
        foreach output $outputs {
            lappend names [figure $code $output]
        }
    }
    return $names
}

# ---------------------------------------------------------------- judge

# The levels of one cell from its figures at supply vdd. For each code
# the asserted output must be at or above high_least of vdd and every
# other output at or below low_most of vdd. Returns a row per code, the
# worst high and the worst low with the code and output of each, and
# one line per output that fails.
proc ::predecoder::judge {cell vdd figures} {
    variable outputs
    variable high_least
    variable low_most

    # The limits are rounded to a microvolt. A share of the supply such as
    # 0.9 * 1.6 lands a hair above 1.44 in floating point, and a level
    # printed as 1.44 would fail.
    set floor   [expr {round(1e6 * $high_least * $vdd) / 1e6}]
    set ceiling [expr {round(1e6 * $low_most * $vdd) / 1e6}]
    set result  [dict create codes {} failures {} \
        high Inf  high_code "" high_output "" \
        low  -Inf low_code  "" low_output  ""]

    for {set code 0} {$code < 8} {incr code} {
        set asserted [lindex $outputs $code]
        set where    "$cell at code $code (A2 A1 A0 = [address $code])"
        set row      [dict create code $code address [address $code] output $asserted \
            high "" low -Inf low_output ""]
        foreach output $outputs {
            set name [figure $code $output]
            if {![dict exists $figures $name]} {
                error "hullpath: $cell printed no $name"
            }
            set volts [dict get $figures $name]
            if {![::hullpath::kit::finite $volts]} {
                error "hullpath: $cell printed $name as '$volts', not a finite number"
            }

            # asserted output
            if {$output eq $asserted} {
                dict set row high $volts
                if {$volts < [dict get $result high]} {
                    dict set result high        $volts
                    dict set result high_code   $code
                    dict set result high_output $output
                }
                if {$volts < $floor} {
                    dict lappend result failures [format "%s has %s at %.4g V, below %.4g V (%s VDD)" \
                        $where $output $volts $floor $high_least]
                }
                continue
            }

            # other outputs
            if {$volts > [dict get $row low]} {
                dict set row low        $volts
                dict set row low_output $output
            }
            if {$volts > [dict get $result low]} {
                dict set result low        $volts
                dict set result low_code   $code
                dict set result low_output $output
            }
            if {$volts > $ceiling} {
                dict lappend result failures [format "%s has %s at %.4g V, above %.4g V (%s VDD)" \
                    $where $output $volts $ceiling $low_most]
            }
        }
        dict lappend result codes $row
    }
    return $result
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
