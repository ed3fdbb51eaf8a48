# ============================================================================
# truth.tcl  netlist reader and judge of the decoder logic checks
# ============================================================================

package require Tcl 8.6
package require hullpath::kit

namespace eval ::hullpath::truth {}

# ---------------------------------------------------------------- names

# The figure that holds one output's voltage at one address code.
proc ::hullpath::truth::figure {code output} {
    string cat code $code _ [string tolower $output]
}

# The figure names of every output at every code, codes in order.
proc ::hullpath::truth::figures {codes outputs} {
    set names {}
    for {set code 0} {$code < $codes} {incr code} {
        foreach output $outputs {
            lappend names [figure $code $output]
        }
    }
    return $names
}

# The address of a code over the given bits, most significant first,
# such as 011 for code 3 of three bits.
proc ::hullpath::truth::address {code bits} {
    set digits ""
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        append digits [expr {($code >> $bit) & 1}]
    }
    return $digits
}

# ---------------------------------------------------------------- netlist

# The SPICE lines that are neither blank nor comments, continuations
# joined, each as its first line's number and its words.
proc ::hullpath::truth::logical_lines {text} {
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
# the given ports and its .ends. Only comments, includes, subcircuits and
# the element lines that schematics and extraction write are read. The
# deck includes the file, so an element outside every subcircuit would
# join the testbench and is refused.
proc ::hullpath::truth::read_netlist {path cell ports} {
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

# ---------------------------------------------------------------- corner

# The typical corner of the limits file, the one row whose process is
# the kit's typical process.
proc ::hullpath::truth::typical {kit limits} {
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

# ---------------------------------------------------------------- judge

# The levels of a decoder from its figures at supply vdd. Code i asserts
# output i of outputs, and the inputs are the address bits, least
# significant first. For each code the asserted output must be at or
# above high_least of vdd and every other output at or below low_most of
# vdd. Returns a row per code with the asserted output's level and the
# highest other output, the worst high and the worst low with the code
# and output of each, one line per output that fails and the codes at
# which any output fails.
proc ::hullpath::truth::judge {cell inputs outputs vdd figures high_least low_most} {
    set codes [llength $outputs]
    set bits  [llength $inputs]
    set label [join [lreverse $inputs]]

    # codes printed
    set missing {}
    for {set code 0} {$code < $codes} {incr code} {
        set any 0
        foreach output $outputs {
            if {[dict exists $figures [figure $code $output]]} {
                set any 1
                break
            }
        }
        if {!$any} {
            lappend missing $code
        }
    }
    if {[llength $missing]} {
        error "hullpath: $cell printed [expr {$codes - [llength $missing]}] of $codes address\
            codes, none of code [join $missing {, }]"
    }

    # The limits are rounded to a microvolt. A share of the supply such as
    # 0.9 * 1.6 lands a hair above 1.44 in floating point, and a level
    # printed as 1.44 would fail.
    set floor   [expr {round(1e6 * $high_least * $vdd) / 1e6}]
    set ceiling [expr {round(1e6 * $low_most * $vdd) / 1e6}]
    set result  [dict create codes {} failures {} failed_codes {} \
        high Inf  high_code "" high_output "" \
        low  -Inf low_code  "" low_output  ""]

    for {set code 0} {$code < $codes} {incr code} {
        set asserted [lindex $outputs $code]
        set address  [address $code $bits]
        set where    "$cell at code $code ($label = $address)"
        set row      [dict create code $code address $address output $asserted \
            high "" low -Inf low_output ""]
        set failed   [llength [dict get $result failures]]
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
        if {[llength [dict get $result failures]] > $failed} {
            dict lappend result failed_codes $code
        }
    }
    return $result
}

package provide hullpath::truth 0.1
