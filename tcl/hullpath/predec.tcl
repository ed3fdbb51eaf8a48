# ============================================================================
# predec.tcl  predecoder step, extracted cell against the model
# ============================================================================

package require Tcl 8.6
package require hullpath::kit
package require hullpath::logic
package require hullpath::netlist
package require hullpath::stage

namespace eval ::hullpath::predec {
    # timing              value
    variable stop_ps      4000
    variable print_ps     2
    variable before_ps    10       ;# sense point ahead of the step

    # The maximum step is the coarsest that moved no figure by more than
    # 1% against one four times finer. The model's fall of n = 2 at ff,
    # near 20 ps, sets it, since 2.5 ps moved that fall by 1.2%.
    variable max_step_ps  2

    variable ports        {A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS}
    variable figures      {delay_ps rise_ps fall_delay_ps fall_ps
                           p0_start_share p7_start_share
                           p0_end_share p1_end_share p2_end_share p3_end_share
                           p4_end_share p5_end_share p6_end_share p7_end_share}
}

# ---------------------------------------------------------------- names

# Cell name of the predecoder with chain n, such as predec3to8_n1p5.
proc ::hullpath::predec::cell {n} {
    string cat predec3to8_n [string range [::hullpath::logic::chain_name $n] 1 end]
}

proc ::hullpath::predec::chain {cell} {
    if {![regexp {^predec3to8_n(.+)$} $cell -> name]
            || [catch {::hullpath::logic::chain_of_name k$name} value]} {
        error "hullpath: '$cell' is not a predecoder cell (predec3to8_n0, predec3to8_n1, predec3to8_n1p5, predec3to8_n2)"
    }
    return $value
}

# ---------------------------------------------------------------- decoder

# Row bits of the drawn array, whose row count must be a power of two.
proc ::hullpath::predec::row_bits {kit} {
    set rows [dict get $kit array_rows]
    if {[string is entier -strict $rows] && $rows > 0} {
        for {set bits 0} {(1 << $bits) < $rows} {incr bits} {}
        if {(1 << $bits) == $rows} {
            return $bits
        }
    }
    error "hullpath: array_rows is '$rows', not a power of two"
}

# The drawn array's decoder with chain n. Group 0 is the predecoder, and
# no gate of it depends on the k chain.
proc ::hullpath::predec::decoder {kit n} {
    ::hullpath::logic::decoder [row_bits $kit] $n 0
}

# Deck node of a decoder net: the predecoder's outputs are p0 to p7.
proc ::hullpath::predec::net {net} {
    if {[regexp {^g0\.p([0-7])$} $net -> line]} {
        return p$line
    }
    ::hullpath::netlist::spice_net $net
}

# Kit devices of the predecoder as the path netlist writes them, from
# the pins a0 to a2 to the outputs p0 to p7 on the supply vdd.
proc ::hullpath::predec::model {kit n} {
    set lines {}
    foreach gate [dict get [decoder $kit $n] gates] {
        if {![string match g0.* [dict get $gate name]]} {
            continue
        }
        lappend lines {*}[::hullpath::netlist::gate_devices $kit \
            [net [dict get $gate name]] [dict get $gate type] [dict get $gate size] \
            [lmap input [dict get $gate inputs] {net $input}] \
            [net [dict get $gate output]] vdd [dict get $gate drives] 1]
    }
    return $lines
}

# The 4x inverter on each address pin, fed by the ramp on addr_in.
proc ::hullpath::predec::drivers {kit} {
    set lines {}
    foreach pin {a0 a1 a2} {
        lappend lines {*}[::hullpath::netlist::gate_devices $kit drive_$pin inv \
            $::hullpath::netlist::driver_size addr_in $pin vdd other 1]
    }
    return $lines
}

# Readers of each output in the drawn decoder: the word-line NAND2s,
# each reading the line on input A.
proc ::hullpath::predec::readers {kit} {
    set fanout [::hullpath::logic::fanout [dict get [decoder $kit 0] gates]]
    set result {}
    for {set line 0} {$line < 8} {incr line} {
        set pins [lmap reader [dict get $fanout g0.p$line] {lindex $reader 1}]
        if {[lsort -unique $pins] ne "0"} {
            error "hullpath: output P$line is read on pins $pins, not on input A alone"
        }
        lappend result [llength $pins]
    }
    return $result
}

# Every output's predecode wire, a pi section over the drawn rows, and
# its word-line NAND2s with the other input at VDD. Half the readers sit
# at the near end and the rest at the far end, as in the path netlist.
proc ::hullpath::predec::load {kit condition} {
    set shape [dict create rows [dict get $kit array_rows] \
        cells_per_line [dict get $kit array_cells_per_line]]
    set wire [::hullpath::netlist::wire $kit predecode $shape]
    dict set wire r_ohm [expr {[dict get $wire r_ohm] * [dict get $condition resistance]}]
    dict set wire c_ff  [expr {[dict get $wire c_ff] * [dict get $condition capacitance]}]
    set lines {}
    set line  0
    foreach count [readers $kit] {
        set near [expr {$count / 2}]
        lappend lines {*}[::hullpath::netlist::pi_lines p$line p$line p${line}_far $wire]
        foreach end {near far} node [list p$line p${line}_far] \
                multiple [list $near [expr {$count - $near}]] {
            lappend lines {*}[::hullpath::netlist::gate_devices $kit load_p${line}_$end nand 1 \
                [list $node vdd] load_p${line}_${end}_y vdd "" $multiple]
        }
        incr line
    }
    return $lines
}

# ---------------------------------------------------------------- deck

# The address steps from all ones to all zeros through the pin drivers,
# so that P0 rises and P7 falls. The predecoder is the extracted
# subcircuit's text, whole or stripped, the schematic's path, or the
# model's devices.
proc ::hullpath::predec::deck {kit cell condition form {predecoder ""}} {
    variable ports
    set n     [chain $cell]
    set nodes [string tolower [join [lreplace $ports end end 0]]]
    set lines [list \
        [format "* %s step, %s, %s" $cell $form [::hullpath::stage::label $condition]] \
        ".lib [::hullpath::kit::model_path $kit] [::hullpath::kit::section $kit [dict get $condition process]]" \
        ".temp [dict get $condition temp]" \
        ".param supply = [dict get $condition vdd]" \
        "" \
        "VDD vdd 0 {supply}" \
        [format "VADDR addr_in 0 pwl(0 0 %dp 0 %dp {supply})" $::hullpath::netlist::step_ps \
            [expr {$::hullpath::netlist::step_ps + $::hullpath::netlist::ramp_ps}]] \
        "" \
        "* address drivers" {*}[drivers $kit] ""]
    switch -- $form {
        extracted - capacitance - devices - bare {
            lappend lines "* extracted predecoder" $predecoder "XDUT $nodes $cell"
        }
        schematic {
            ::hullpath::kit::deck_path $predecoder "the $cell deck includes schematic"
            lappend lines "* predecoder schematic" ".include $predecoder" "XDUT $nodes $cell"
        }
        model {
            lappend lines "* predecoder as the path netlist models it" {*}[model $kit $n]
        }
        default {
            error "hullpath: a predecoder deck is extracted, capacitance, devices, bare,\
                schematic or model, not '$form'"
        }
    }
    lappend lines "" "* predecode wires and word-line NAND2s" {*}[load $kit $condition] ""
    lappend lines {*}[measures [dict get $condition vdd]]
    join $lines \n
}

# The transient and its measures at the far ends of the wires: A0 to P0
# rising and to P7 falling, both edges, and the sense points.
proc ::hullpath::predec::measures {vdd} {
    variable stop_ps
    variable print_ps
    variable max_step_ps
    variable before_ps
    variable figures

    set half   [::hullpath::netlist::number [expr {$vdd / 2.0}]]
    set low    [::hullpath::netlist::number [expr {0.1 * $vdd}]]
    set high   [::hullpath::netlist::number [expr {0.9 * $vdd}]]
    set before [expr {$::hullpath::netlist::step_ps - $before_ps}]

    # KLU solves an extracted cell's RC network about six times faster
    # than the default Sparse 1.3 and gives the same figures.
    set lines [list \
        ".options reltol = $::hullpath::netlist::reltol" \
        ".options klu" \
        [format ".tran %gp %gp 0 %gp" $print_ps $stop_ps $max_step_ps] \
        "" ".control" "run" \
        "meas tran input_down when v(a0)=$half fall=1" \
        "meas tran line_up when v(p0_far)=$half rise=1" \
        "meas tran line_down when v(p7_far)=$half fall=1" \
        "meas tran rise_s trig v(p0_far) val=$low rise=1 targ v(p0_far) val=$high rise=1" \
        "meas tran fall_s trig v(p7_far) val=$high fall=1 targ v(p7_far) val=$low fall=1"]
    foreach line {0 7} {
        lappend lines [format "meas tran p%d_start_v find v(p%d_far) at=%dp" $line $line $before]
    }
    for {set line 0} {$line < 8} {incr line} {
        lappend lines [format "meas tran p%d_end_v find v(p%d_far) at=%dp" $line $line $stop_ps]
    }
    lappend lines \
        "let delay_ps = (line_up - input_down) * 1e12" \
        "let rise_ps = rise_s * 1e12" \
        "let fall_delay_ps = (line_down - input_down) * 1e12" \
        "let fall_ps = fall_s * 1e12"
    foreach line {0 7} {
        lappend lines "let p${line}_start_share = p${line}_start_v / $vdd"
    }
    for {set line 0} {$line < 8} {incr line} {
        lappend lines "let p${line}_end_share = p${line}_end_v / $vdd"
    }
    lappend lines "print [lrange $figures 0 3]" "print [lrange $figures 4 end]" ".endc" ".end"
}

# ---------------------------------------------------------------- checks

# P0 must be low before the step and high at the end, P7 the reverse,
# and the other six low at the end, or the edges measured are not the
# ones meant. The output farthest from its level is named.
proc ::hullpath::predec::check_sense {where figures} {
    set settled $::hullpath::stage::settled
    set wants {
        0 start low   7 start high
        0 end   high  7 end   low
        1 end   low   2 end   low   3 end low   4 end low   5 end low   6 end low
    }
    set worst ""
    foreach {line moment want} $wants {
        set name p${line}_${moment}_share
        if {![dict exists $figures $name] || ![::hullpath::kit::finite [dict get $figures $name]]} {
            error "hullpath: $where printed no $name"
        }
        set share [dict get $figures $name]
        if {$want eq "low"} {
            set wrong [expr {$share >= $settled}]
            set away  $share
        } else {
            set wrong [expr {$share <= 1 - $settled}]
            set away  [expr {1 - $share}]
        }
        if {$wrong && ($worst eq "" || $away > [lindex $worst 0])} {
            set worst [list $away $line $moment $want $share]
        }
    }
    if {$worst ne ""} {
        lassign $worst away line moment want share
        set when [dict get {start "before the step" end "at the end"} $moment]
        error "hullpath: $where has P$line at $share of VDD $when where it should be $want"
    }
}

package provide hullpath::predec 0.1
