# ============================================================================
# rowdec6_logic.tcl  every address of a rowdec6 netlist, word lines loaded
# ============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require hullpath::kit
package require hullpath::limits
package require hullpath::netlist
package require hullpath::spice
package require hullpath::report
package require hullpath::truth

namespace eval ::rowdecoder {
    variable limits     [file join $root signoff rowdec6_sky130.limits.toml]
    variable out        build/sky130/bench/rowdec6_logic
    variable cell       rowdec6

    # checks            share of VDD
    variable high_least 0.9      ;# addressed word line, at or above
    variable low_most   0.1      ;# other word lines, at or below

    variable inputs     {a0 a1 a2 a3 a4 a5}
    variable outputs    {}
    for {set line 0} {$line < 64} {incr line} {
        lappend outputs wl$line
    }
    unset line
    variable ports      [concat $inputs $outputs VDD VSS]

    # result section
    variable begin      "rowdec6 results begin"
    variable end        "rowdec6 results end"
    variable per_print  8        ;# figures on one print line
    variable listed     8        ;# failures shown below the table
}

# ---------------------------------------------------------------- wires

# The netlist with each wire resistor of the cell shorted and its
# capacitors left out, written to OUT. At an operating point no wire
# carries more than leakage, so the levels are those of the extraction,
# while the extracted network's 13,488 resistors held one op of the
# extracted rowdec6 at 2 to 5 s and sent 28 of 64 into gmin stepping.
# A wire that joins two ports of the cell fails, since one node cannot
# stand for both. Other subcircuits and relative includes are kept.
proc ::rowdecoder::shorted {path cell ports out} {
    set channel [open $path r]
    set text    [read $channel]
    close $channel
    set parent  [file dirname [file normalize $path]]

    # lines, each marked when it lies inside the cell
    set marked {}
    set inside 0
    foreach line [::hullpath::truth::logical_lines $text] {
        lassign $line number words
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$first eq ".ends"} {
            set inside 0
        }
        lappend marked [list $number $words $inside [string index $first 0]]
    }

    # wire nets
    set parents [dict create]
    foreach line $marked {
        lassign $line number words inside kind
        if {!$inside || $kind ni {r c}} {
            continue
        }
        if {[llength $words] != 4} {
            error "hullpath: netlist $path line $number is not a two-node element: [join $words]"
        }
        if {$kind eq "r"} {
            lassign $words - one two
            set one [root $parents $one]
            set two [root $parents $two]
            if {$one ne $two} {
                if {$two in $ports} {
                    lassign [list $one $two] two one
                }
                dict set parents $two $one
            }
        }
    }

    # ports on one net
    set owner [dict create]
    foreach port $ports {
        set net [root $parents $port]
        if {[dict exists $owner $net]} {
            error "hullpath: netlist $path joins ports [dict get $owner $net] and $port through its wires"
        }
        dict set owner $net $port
    }

    # shorted lines
    set lines [list "* $cell of $path with its wire resistors shorted"]
    foreach line $marked {
        lassign $line number words inside kind
        if {[string tolower [lindex $words 0]] eq ".include"
                && [file pathtype [lindex $words 1]] eq "relative"} {
            set words [list .include [file join $parent [lindex $words 1]]]
        } elseif {$inside && $kind in {r c}} {
            continue
        } elseif {$inside && $kind eq "x"} {
            set last [expr {[llength $words] - 1}]
            while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
                incr last -1
            }
            for {set index 1} {$index < $last} {incr index} {
                lset words $index [root $parents [lindex $words $index]]
            }
        }
        lappend lines [join $words]
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    return $out
}

# The net that a node belongs to.
proc ::rowdecoder::root {parents node} {
    while {[dict exists $parents $node]} {
        set node [dict get $parents $node]
    }
    return $node
}

# ---------------------------------------------------------------- deck

proc ::rowdecoder::figures {} {
    variable outputs
    ::hullpath::truth::figures [llength $outputs] $outputs
}

# Every word line as the array loads it. The shape is the drawn array's,
# 32 bitcells on each line.
proc ::rowdecoder::loads {kit} {
    variable outputs
    set shape [dict create rows [dict get $kit array_rows] \
        cells_per_line [dict get $kit array_cells_per_line]]
    set lines {}
    foreach output $outputs {
        lappend lines {*}[::hullpath::netlist::wordline_load $kit $output $shape]
    }
    return $lines
}

# The deck of the netlist at one corner. The address pins sit on ideal
# DC sources, and each address is an operating point of its own, so the
# levels are checked and no edge or glitch is. The first op makes plot
# op1, so the levels of code i are in plot op(i+1) when they are printed
# after the last op.
proc ::rowdecoder::deck {kit path corner} {
    variable cell
    variable inputs
    variable outputs
    variable begin
    variable end
    variable per_print

    set path   [::hullpath::kit::deck_path [file normalize $path] "the $cell deck includes netlist"]
    set supply [dict get $corner vdd]
    set nodes  [concat $inputs $outputs vdd 0]
    set lines  [list \
        [format "* %s logic, %s, %s V, %s C" $cell [dict get $corner process] $supply \
            [dict get $corner temp]] \
        ".lib [::hullpath::kit::model_path $kit] [::hullpath::kit::section $kit [dict get $corner process]]" \
        ".temp [dict get $corner temp]" \
        ".param supply = $supply" \
        ".include $path" \
        "" \
        "VDD vdd 0 {supply}"]
    foreach input $inputs {
        lappend lines "V[string toupper $input] $input 0 dc 0"
    }
    lappend lines "XDUT $nodes $cell" "" "* word lines of the array" {*}[loads $kit] ""

    # operating points
    # Saving the word lines alone keeps each op plot small. With every
    # node saved, the 4,096 lets below took 88 s of a 124 s run.
    lappend lines ".control" "save [join [lmap output $outputs {string cat v( $output )}]]"
    set codes [llength $outputs]
    for {set code 0} {$code < $codes} {incr code} {
        set bit 0
        foreach input $inputs {
            set level [expr {($code >> $bit) & 1 ? $supply : 0}]
            lappend lines "alter v$input dc = $level"
            incr bit
        }
        lappend lines "op"
        foreach output $outputs {
            lappend lines "let [::hullpath::truth::figure $code $output] = v($output)"
        }
    }

    # result section
    lappend lines "echo $begin"
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines "setplot op[expr {$code + 1}]"
        set names [lmap output $outputs {::hullpath::truth::figure $code $output}]
        for {set first 0} {$first < [llength $names]} {incr first $per_print} {
            lappend lines "print [lrange $names $first [expr {$first + $per_print - 1}]]"
        }
    }
    lappend lines "echo $end" ".endc" ".end"
    join $lines \n
}

# ---------------------------------------------------------------- results

# The levels printed between the section's two marks. Every line there
# must be one word-line level of a known figure, printed once.
proc ::rowdecoder::results {text log} {
    variable begin
    variable end
    set lines  [split [string map {\r ""} $text] \n]
    set starts [lsearch -all -exact $lines $begin]
    set stops  [lsearch -all -exact $lines $end]
    if {[llength $starts] != 1 || [llength $stops] != 1 || [lindex $stops 0] < [lindex $starts 0]} {
        error "hullpath: $log has [llength $starts] lines '$begin' and [llength $stops] lines\
            '$end', not one of each in that order"
    }

    set known [dict create]
    foreach name [figures] {
        dict set known $name 1
    }
    set figures [dict create]
    for {set index [expr {[lindex $starts 0] + 1}]} {$index < [lindex $stops 0]} {incr index} {
        set line [string trim [lindex $lines $index]]
        set where "$log line [expr {$index + 1}]"
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name volts] || ![dict exists $known $name]} {
            error "hullpath: $where is no word-line level: $line"
        }
        if {[dict exists $figures $name]} {
            error "hullpath: $where prints $name a second time"
        }
        if {![::hullpath::kit::finite $volts]} {
            error "hullpath: $where prints $name as '$volts', not a finite number"
        }
        dict set figures $name $volts
    }
    return $figures
}

# ---------------------------------------------------------------- judge

proc ::rowdecoder::judge {vdd figures} {
    variable cell
    variable inputs
    variable outputs
    variable high_least
    variable low_most
    ::hullpath::truth::judge $cell $inputs $outputs $vdd $figures $high_least $low_most
}

# ---------------------------------------------------------------- arguments

proc ::rowdecoder::arguments {words} {
    variable out
    set options [dict create out $out netlist ""]
    set usage "usage: tclsh benches/sky130/rowdec6_logic.tcl \[--out FOLDER\] NETLIST"
    while {[llength $words]} {
        set words [lassign $words word]
        switch -glob -- $word {
            --out {
                if {![llength $words]} {
                    error "hullpath: option $word needs a value"
                }
                set words [lassign $words value]
                dict set options out $value
            }
            -* { error "hullpath: unknown option $word (--out)" }
            default {
                if {[dict get $options netlist] ne ""} {
                    error $usage
                }
                dict set options netlist $word
            }
        }
    }
    if {[dict get $options netlist] eq ""} {
        error $usage
    }
    return $options
}

# ---------------------------------------------------------------- table

# A row per address with the addressed line's level and the highest
# other line, and a last row of the worst of each.
proc ::rowdecoder::table {verdict} {
    variable inputs
    set shown [dict create code code address [join [lreverse $inputs]] output addressed \
        high "addressed (V)" low "highest other (V)" low_output "other line"]
    set rows [lmap row [dict get $verdict codes] {
        dict set row address [split [dict get $row address] ""]
    }]
    lappend rows [dict create code worst address "" output [dict get $verdict high_output] \
        high [dict get $verdict high] low [dict get $verdict low] \
        low_output [dict get $verdict low_output]]
    ::hullpath::report::markdown $shown $rows
}

# ---------------------------------------------------------------- main

proc ::rowdecoder::main {words} {
    variable limits
    variable cell
    variable ports
    variable outputs
    variable listed
    set options [arguments $words]
    set kit     [::hullpath::kit::load sky130]
    ::hullpath::kit::model_file $kit
    set corner  [::hullpath::truth::typical $kit [::hullpath::limits::read $limits]]
    set label   [format "%s, %s V, %s C" [dict get $corner process] [dict get $corner vdd] \
        [dict get $corner temp]]
    set path    [::hullpath::truth::read_netlist [dict get $options netlist] $cell $ports]
    set path    [shorted $path $cell $ports [file join [dict get $options out] shorted.spice]]

    # run
    # The levels are read from the result section of the log, so the job
    # itself requires no figure.
    set job [dict create \
        name     $cell \
        folder   [dict get $options out] \
        deck     [deck $kit $path $corner] \
        init     [list "set ngbehavior=[dict get $kit ngspice_behavior]" "set num_threads=1"] \
        required {}]
    set result [dict get [::hullpath::spice::run_jobs [list $job] -kit $kit -workers 1] $cell]
    if {[dict get $result status] ne "ok"} {
        error [dict get $result message]
    }
    set log [dict get $result log]
    if {[catch {open $log r} channel]} {
        error "hullpath: cannot read $log"
    }
    set text [read $channel]
    close $channel

    # verdict
    set verdict [judge [dict get $corner vdd] [results $text $log]]
    puts [table $verdict]
    set failures [dict get $verdict failures]
    if {[llength $failures]} {
        foreach failure [lrange $failures 0 [expr {$listed - 1}]] {
            puts $failure
        }
        if {[llength $failures] > $listed} {
            puts "and [expr {[llength $failures] - $listed}] more lines out of level"
        }
        set codes [dict get $verdict failed_codes]
        error "hullpath: $cell fails at [llength $codes] of [llength $outputs] addresses at $label"
    }
    puts "$cell passes at all [llength $outputs] addresses at $label"
}

# The tests source this file for its procedures, so it runs only when
# tclsh is given it. The table goes out before the error line.
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::rowdecoder::main $argv} message]} {
        flush stdout
        puts stderr $message
        exit 1
    }
}
