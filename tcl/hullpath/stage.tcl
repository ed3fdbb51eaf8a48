# ============================================================================
# stage.tcl  word-line driver step, extracted cell against the model
# ============================================================================

package require Tcl 8.6
package require hullpath::kit
package require hullpath::logic
package require hullpath::netlist
package require hullpath::report

namespace eval ::hullpath::stage {
    # timing              value
    variable up_ps        200      ;# input A starts to rise
    variable down_ps      5200     ;# input A starts to fall
    variable ramp_ps      100      ;# input ramp, 0 to 100 percent
    variable stop_ps      10200
    variable print_ps     2
    variable max_step_ps  10
    variable reltol       1e-4

    # checks              value
    variable settled      0.1      ;# share of VDD that counts as low or high
    variable ratio_least  0.667    ;# extracted over model, least and
    variable ratio_most   1.5      ;# greatest, so that a factor of 2 fails
    variable match_pct    1.0      ;# schematic against model, either way

    variable ports        {A B WL VDD VSS}
    variable figures      {delay_ps rise_ps fall_delay_ps fall_ps
                           start_share high_share end_share}
    variable timings      {delay_ps rise_ps fall_delay_ps fall_ps}
    variable parts        {capacitance devices bare}
    variable part_forms   {model bare devices capacitance extracted}
}

# ---------------------------------------------------------------- names

# Cell name of the driver with chain k, such as wldrv_k1p5 for k = 1.5.
proc ::hullpath::stage::cell {k} {
    string cat wldrv_ [::hullpath::logic::chain_name $k]
}

proc ::hullpath::stage::chain {cell} {
    if {![string match wldrv_* $cell]} {
        error "hullpath: '$cell' is not a word-line driver cell (wldrv_k0, wldrv_k1, wldrv_k1p5, wldrv_k2)"
    }
    ::hullpath::logic::chain_of_name [string range $cell 6 end]
}

# ---------------------------------------------------------------- conditions

# One condition: process, supply, temperature and the factors on every
# wire resistance and capacitance.
proc ::hullpath::stage::condition {name process vdd temp {resistance 1} {capacitance 1}} {
    foreach {what value} [list supply $vdd temperature $temp \
            "resistance factor" $resistance "capacitance factor" $capacitance] {
        if {![::hullpath::kit::finite $value]} {
            error "hullpath: condition $name has $what '$value', not a finite number"
        }
    }
    foreach {what value} [list "resistance factor" $resistance "capacitance factor" $capacitance] {
        if {$value <= 0} {
            error "hullpath: condition $name has $what $value, not above zero"
        }
    }
    dict create name $name process $process vdd $vdd temp $temp \
        resistance $resistance capacitance $capacitance
}

# The corners of a limits file, each at its own supply and temperature.
proc ::hullpath::stage::corners {limits} {
    lmap corner [dict get $limits corners] {
        condition [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp]
    }
}

# ---------------------------------------------------------------- netlists

# The extracted cell's subcircuit with every resistance and capacitance
# scaled. Its port list must be the given one, the driver's by default.
proc ::hullpath::stage::scaled {text cell resistance capacitance {ports ""}} {
    if {![llength $ports]} {
        set ports $::hullpath::stage::ports
    }
    set lines  {}
    set header ""
    set ended  0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set header $words
        } elseif {$first eq ".ends"} {
            set ended 1
        } elseif {[string index $first 0] in {r c}} {
            if {[llength $words] != 4 || ![::hullpath::kit::finite [lindex $words 3]]} {
                error "hullpath: extracted $cell, line $number is not 'NAME NODE NODE VALUE': $line"
            }
            set factor [expr {[string index $first 0] eq "r" ? $resistance : $capacitance}]
            set line [format "%s %s %s %.6g" {*}[lrange $words 0 2] \
                [expr {[lindex $words 3] * $factor}]]
        }
        lappend lines $line
    }
    if {$header eq ""} {
        error "hullpath: extracted $cell has no .subckt line"
    }
    if {[lindex $header 1] ne $cell || [lrange $header 2 end] ne $ports} {
        error "hullpath: extracted $cell opens '[join $header]', not '.subckt $cell [join $ports]'"
    }
    if {!$ended} {
        error "hullpath: extracted $cell has no .ends line"
    }
    join $lines \n
}

# The extracted subcircuit with part of its parasitics taken away, to
# see what each part adds. capacitance keeps the capacitors and joins
# the nodes of every resistor, devices keeps the transistors alone, and
# bare also drops their junction areas and perimeters. The port list is
# the driver's by default.
proc ::hullpath::stage::stripped {text cell part {ports ""}} {
    variable parts
    if {$part ni $parts} {
        error "hullpath: a stripped netlist keeps capacitance, devices or bare, not '$part'"
    }
    set lines [split [scaled $text $cell 1 1 $ports] \n]

    # nodes joined by resistors, each led by a port where one is joined
    set header [regexp -all -inline {\S+} [lsearch -inline -regexp $lines {(?i)^\.subckt\s}]]
    set ports  [lrange $header 2 end]
    set lead   [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [string index [lindex $words 0] 0]] ne "r"} {
            continue
        }
        set one   [root $lead [lindex $words 1]]
        set other [root $lead [lindex $words 2]]
        if {$one eq $other} {
            continue
        }
        if {$one in $ports && $other in $ports} {
            error "hullpath: extracted $cell joins ports $one and $other through a resistor"
        }
        if {$other in $ports} {
            lassign [list $one $other] other one
        }
        dict set lead $other $one
    }

    # lines with the joined nodes renamed
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set kind  [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "r" || ($kind eq "c" && $part ne "capacitance")} {
            continue
        }
        if {$kind eq "c"} {
            set line [join [list [lindex $words 0] [root $lead [lindex $words 1]] \
                [root $lead [lindex $words 2]] [lindex $words 3]]]
        } elseif {$kind eq "x"} {
            set nodes [lmap node [lrange $words 1 4] {root $lead $node}]
            set rest  [lrange $words 5 end]
            if {$part eq "bare"} {
                set rest [lsearch -all -inline -not -regexp $rest {(?i)^(ad|as|pd|ps)=}]
            }
            set line [join [list [lindex $words 0] {*}$nodes {*}$rest]]
        }
        lappend result $line
    }
    join $result \n
}

proc ::hullpath::stage::root {lead node} {
    while {[dict exists $lead $node]} {
        set node [dict get $lead $node]
    }
    return $node
}

# Kit devices of the NAND2 and chain k as the path netlist models them,
# between nets a, b, wl and the supply vdd.
proc ::hullpath::stage::model {kit k} {
    set lines [::hullpath::netlist::gate_devices $kit nand nand 1 {a b} nand vdd "" 1]
    foreach gate [::hullpath::logic::with_chain wl wl. wl_ nand $k wl wordline] {
        lappend lines {*}[::hullpath::netlist::gate_devices $kit \
            [::hullpath::netlist::spice_net [dict get $gate name]] [dict get $gate type] \
            [dict get $gate size] \
            [lmap net [dict get $gate inputs] {::hullpath::netlist::spice_net $net}] \
            [::hullpath::netlist::spice_net [dict get $gate output]] vdd \
            [dict get $gate drives] 1]
    }
    return $lines
}

# The word line of the drawn array as the path netlist lumps it: a pi
# section of the strap with half the cells' access devices at each end.
proc ::hullpath::stage::load {kit condition} {
    set shape [dict create rows [dict get $kit array_rows] \
        cells_per_line [dict get $kit array_cells_per_line]]
    set wire [::hullpath::netlist::wire $kit wordline $shape]
    dict set wire r_ohm [expr {[dict get $wire r_ohm] * [dict get $condition resistance]}]
    dict set wire c_ff  [expr {[dict get $wire c_ff] * [dict get $condition capacitance]}]
    set lines [::hullpath::netlist::pi_lines wl wl wl_far $wire]
    foreach end {wl wl_far} {
        lappend lines [::hullpath::netlist::device $kit ${end}_access n 0 $end 0 0 \
            [dict get $kit access_width_um] [dict get $kit access_length_um] 1 \
            [dict get $shape cells_per_line]]
    }
    return $lines
}

# ---------------------------------------------------------------- deck

# A rising and a falling step on A with B held high, driving the word
# line. The driver is the extracted subcircuit's text, the schematic's
# path, or the model's devices.
proc ::hullpath::stage::deck {kit cell condition form {driver ""}} {
    set k     [chain $cell]
    set vdd   [dict get $condition vdd]
    set lines [list \
        [format "* %s step, %s, %s" $cell $form [label $condition]] \
        ".lib [::hullpath::kit::model_path $kit] [::hullpath::kit::section $kit [dict get $condition process]]" \
        ".temp [dict get $condition temp]" \
        ".param supply = $vdd" \
        "" \
        "VDD vdd 0 {supply}" \
        "VB b 0 {supply}" \
        [step] \
        ""]
    switch -- $form {
        extracted - capacitance - devices - bare {
            lappend lines "* extracted driver" $driver "XDUT a b wl vdd 0 $cell"
        }
        schematic {
            ::hullpath::kit::deck_path $driver "the $cell deck includes schematic"
            lappend lines "* driver schematic" ".include $driver" "XDUT a b wl vdd 0 $cell"
        }
        model {
            lappend lines "* driver as the path netlist models it" {*}[model $kit $k]
        }
        default {
            error "hullpath: a driver deck is extracted, capacitance, devices, bare,\
                schematic or model, not '$form'"
        }
    }
    lappend lines "" "* word-line load" {*}[load $kit $condition] ""
    lappend lines {*}[measures $vdd]
    join $lines \n
}

# The input A, up and down again.
proc ::hullpath::stage::step {} {
    variable up_ps
    variable down_ps
    variable ramp_ps
    format "VA a 0 pwl(0 0 %dp 0 %dp {supply} %dp {supply} %dp 0)" \
        $up_ps [expr {$up_ps + $ramp_ps}] $down_ps [expr {$down_ps + $ramp_ps}]
}

# The transient and its measures on the far end of the word line, for
# a step on A from 0 to vdd and back.
proc ::hullpath::stage::measures {vdd} {
    variable up_ps
    variable down_ps
    variable stop_ps
    variable print_ps
    variable max_step_ps
    variable reltol

    set half [::hullpath::netlist::number [expr {$vdd / 2.0}]]
    set low  [::hullpath::netlist::number [expr {0.1 * $vdd}]]
    set high [::hullpath::netlist::number [expr {0.9 * $vdd}]]
    list \
        ".options reltol = $reltol" \
        [format ".tran %dp %dp 0 %dp" $print_ps $stop_ps $max_step_ps] \
        "" ".control" "run" \
        "meas tran input_up when v(a)=$half rise=1" \
        "meas tran line_up when v(wl_far)=$half rise=1" \
        "meas tran input_down when v(a)=$half fall=1" \
        "meas tran line_down when v(wl_far)=$half fall=1" \
        "meas tran rise_s trig v(wl_far) val=$low rise=1 targ v(wl_far) val=$high rise=1" \
        "meas tran fall_s trig v(wl_far) val=$high fall=1 targ v(wl_far) val=$low fall=1" \
        [format "meas tran start_v find v(wl_far) at=%dp" [expr {$up_ps - 10}]] \
        [format "meas tran high_v find v(wl_far) at=%dp" [expr {$down_ps - 10}]] \
        [format "meas tran end_v find v(wl_far) at=%dp" $stop_ps] \
        "let delay_ps = (line_up - input_up) * 1e12" \
        "let rise_ps = rise_s * 1e12" \
        "let fall_delay_ps = (line_down - input_down) * 1e12" \
        "let fall_ps = fall_s * 1e12" \
        "let start_share = start_v / $vdd" \
        "let high_share = high_v / $vdd" \
        "let end_share = end_v / $vdd" \
        "print delay_ps rise_ps fall_delay_ps fall_ps start_share high_share end_share" \
        ".endc" ".end"
}

proc ::hullpath::stage::label {condition} {
    dict with condition {}
    set text [format "%s, %s V, %s C" $process $vdd $temp]
    if {$resistance != 1 || $capacitance != 1} {
        append text [format ", wire R x%s, C x%s" $resistance $capacitance]
    }
    return $text
}

# ---------------------------------------------------------------- checks

# The word line must start low, be high before A falls and end low, or
# the edges measured are not the ones meant.
proc ::hullpath::stage::check_sense {where figures} {
    variable settled
    foreach {name want} {start_share low high_share high end_share low} {
        if {![dict exists $figures $name] || ![::hullpath::kit::finite [dict get $figures $name]]} {
            error "hullpath: $where printed no $name"
        }
        set share [dict get $figures $name]
        if {($want eq "low" && $share >= $settled) || ($want eq "high" && $share <= 1 - $settled)} {
            error "hullpath: $where has the word line at $share of VDD where it should be $want"
        }
    }
}

# The extracted figure over the model's. Both must be positive numbers.
proc ::hullpath::stage::ratio {where name extracted model} {
    foreach value [list $extracted $model] {
        if {![::hullpath::kit::finite $value] || $value <= 0} {
            error "hullpath: $where has $name '$value', not a positive number"
        }
    }
    expr {double($extracted) / $model}
}

# Why the ratio lies outside its band, or nothing when it lies inside.
proc ::hullpath::stage::outside {where name extracted model} {
    variable ratio_least
    variable ratio_most
    set ratio [ratio $where $name $extracted $model]
    if {$ratio >= $ratio_least && $ratio <= $ratio_most} {
        return ""
    }
    format "%s has %s %.4g extracted against %.4g modelled, a ratio of %.3f outside %s to %s" \
        $where $name $extracted $model $ratio $ratio_least $ratio_most
}

# The ratio, which must lie within its band.
proc ::hullpath::stage::check_ratio {where name extracted model} {
    set why [outside $where $name $extracted $model]
    if {$why ne ""} {
        error "hullpath: $why"
    }
    ratio $where $name $extracted $model
}

# The schematic's figure must equal the model's within match_pct, since
# both hold the same devices and no wiring. Returns the deviation in
# percent.
proc ::hullpath::stage::check_match {where name schematic model} {
    variable match_pct
    foreach value [list $schematic $model] {
        if {![::hullpath::kit::finite $value] || $value <= 0} {
            error "hullpath: $where has $name '$value', not a positive number"
        }
    }
    set deviation [expr {100.0 * ($schematic - $model) / $model}]
    if {abs($deviation) > $match_pct} {
        error [format "hullpath: %s has %s %.4g in the schematic against %.4g modelled, %+.2f%%, more than %s%%" \
            $where $name $schematic $model $deviation $match_pct]
    }
    return $deviation
}

# ---------------------------------------------------------------- tables

# One table row of a cell at a condition from the timings of its
# extracted, schematic and model forms, and the notes of every ratio
# outside the band.
proc ::hullpath::stage::row {cell condition figures} {
    variable timings
    set where "$cell at [label $condition]"
    set row   [dict create cell $cell condition [dict get $condition name]]
    set notes {}
    set worst 0.0
    foreach name $timings {
        set value [dict get $figures extracted $name]
        set model [dict get $figures model $name]
        set match [check_match $where $name [dict get $figures schematic $name] $model]
        set worst [expr {max($worst, abs($match))}]
        set ratio [ratio $where $name $value $model]
        set why   [outside $where $name $value $model]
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

# Rows of the parts table of a cell at a condition, from the model to
# the whole extraction.
proc ::hullpath::stage::part_rows {cell condition figures} {
    variable timings
    variable part_forms
    set rows {}
    foreach form $part_forms {
        set part [dict create cell $cell condition [dict get $condition name] form $form]
        foreach name $timings {
            dict set part $name [format %.1f [dict get $figures $form $name]]
        }
        lappend rows $part
    }
    return $rows
}

# Rows, part rows and notes of every cell and condition from the runs
# of their forms, named CELL/CONDITION/FORM. A failed run stops the
# tables, and sense is the command that checks a run's levels.
proc ::hullpath::stage::collect {results cells conditions forms parts sense} {
    set rows      {}
    set part_rows {}
    set notes     {}
    foreach cell $cells {
        foreach condition $conditions {
            set where   "$cell at [label $condition]"
            set figures {}
            foreach form $forms {
                set result [dict get $results $cell/[dict get $condition name]/$form]
                if {[dict get $result status] ne "ok"} {
                    error [dict get $result message]
                }
                {*}$sense "$where, $form" [dict get $result figures]
                dict set figures $form [dict get $result figures]
            }
            lassign [row $cell $condition $figures] row found
            lappend rows $row
            lappend notes {*}$found
            if {[llength $parts]} {
                lappend part_rows {*}[part_rows $cell $condition $figures]
            }
        }
    }
    list $rows $part_rows $notes
}

# The corners or crossings table and, where parts ran, the parts table,
# each written as CSV under out and printed as markdown, then the notes.
proc ::hullpath::stage::tables {out name rows part_rows notes} {
    set columns {cell condition delay_ps model_delay_ps delay_ps_error_pct
        rise_ps model_rise_ps rise_ps_error_pct fall_delay_ps model_fall_delay_ps
        fall_delay_ps_error_pct fall_ps model_fall_ps fall_ps_error_pct schematic_match_pct}
    ::hullpath::report::write_csv [file join $out $name.csv] $columns $rows
    set shown [dict create cell cell condition condition delay_ps "delay (ps)" \
        model_delay_ps "model (ps)" delay_ps_error_pct "error (%)" rise_ps "rise (ps)" \
        model_rise_ps "model (ps)" rise_ps_error_pct "error (%)" \
        fall_delay_ps "fall delay (ps)" model_fall_delay_ps "model (ps)" \
        fall_ps "fall (ps)" model_fall_ps "model (ps)"]
    puts [::hullpath::report::markdown $shown $rows]
    if {[llength $part_rows]} {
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

package provide hullpath::stage 0.1
