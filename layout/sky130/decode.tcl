# ============================================================================
# decode.tcl  3-to-8 predecoder from the gates, tracks and outputs
# ============================================================================

source [file join [file dirname [info script]] gates.tcl]
source [file join [file dirname [info script]] tiles.tcl]
source [file join $::draw::root cells sky130 stages.tcl]

# The predecoder is eight rows of gates, one per output line, stacked as
# the drivers stack: every odd row is mirrored in y, so that rows 2u and
# 2u+1 share a VDD rail. Each row ends in the NAND2 of its line and the n
# chain. Row 2u leads with the upper AND u, whose output is wired into the
# line's NAND2 at bus level and taken up to row 2u+1 by a metal2 bar.
# Rows 1, 3 and 5 lead with the input inverters of bits 0, 1 and 2.
#
# Address and complement lines are vertical metal3 tracks in a channel on
# the left, beside the supply straps. A gate input reaches its track on a
# metal2 jog at one of three heights in the row: at bus level straight
# from its pad, or above or below it after a short metal2 drop. No two
# jogs of a row share a height, so a jog crosses the other tracks alone.
# The eight outputs leave at bus level to the right, each onto its own
# metal3 track, which runs the cell's full height at the predecode wire's
# width and pitch from the kit file, so that the tiling carries it on
# along the drivers. Every track has the wire's width and spacing, and
# widens only around its via2.

namespace eval ::draw::decode {
    # rule                value    label
    variable via2         0.28   ;# via2 as Magic draws it
    variable via2_end     0.045  ;# metal2 past via2, one direction
    variable via2_rim     0.025  ;# metal3 around via2
    variable strap        0.60   ;# supply strap in metal3
    variable edge         0.20   ;# channel edge to the first strap
    variable jog          0.28   ;# metal2 jog height
    variable low          0.60   ;# jog centre on the nmos side
    variable high         2.12   ;# jog centre on the pmos side
    variable lead_gap     0.30   ;# last track to the first gate
    variable out_gap      0.40   ;# row end to the first output track

    # channel order, left to right
    variable straps       {VSS VDD}
    variable tracks       {A0 A1 A2 NB0 NB1 NB2}
}

# ---------------------------------------------------------------- rows

# The gate cells of each row, left to right, from the predecoder's gates:
# the lead (upper AND or input inverter, possibly none) and the line.
proc ::draw::decode::rows {n} {
    set gates [::predec::gates $n]
    set lead  [dict create]
    set line  [dict create]
    foreach gate $gates {
        lassign $gate name cell inputs output
        if {[regexp {^UPPER_(NAND|INV)([0-3])$} $name -> - u]} {
            dict lappend lead [expr {2 * $u}] [list $name $cell $inputs $output]
        } elseif {[regexp {^INPUT([0-2])$} $name -> bit]} {
            dict lappend lead [expr {2 * $bit + 1}] [list $name $cell $inputs $output]
        } elseif {[regexp {^(OUT_NAND|LINE)([0-7])} $name -> - l]} {
            dict lappend line $l [list $name $cell $inputs $output]
        } else {
            error "draw: predecoder gate $name has no place"
        }
    }
    set result {}
    for {set row 0} {$row < 8} {incr row} {
        lappend result [expr {[dict exists $lead $row] ? [dict get $lead $row] : {}}] \
            [dict get $line $row]
    }
    return $result
}

# The tile line of a row's gates, with input B where the first gate is
# a NAND2.
proc ::draw::decode::line {gates} {
    set inputs [expr {[llength [lindex $gates 0 2]] == 2 ? {A B} : {A}}]
    ::draw::tiles::line [lmap gate $gates {lindex $gate 1}] $inputs
}

# ---------------------------------------------------------------- wiring

# A via1 on a gate's metal1 pad at x, y. The metal1 grows in y and the
# metal2 in x for the via's overhang.
proc ::draw::decode::pad_via {x y} {
    namespace upvar ::draw::array via via via_end via_end
    set half [expr {$via / 2.0}]
    set pad  [expr {$half + $via_end}]
    ::draw::rect metal1 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    ::draw::rect metal2 [expr {$x - $pad}] [expr {$y - $half}] [expr {$x + $pad}] [expr {$y + $half}]
    ::draw::rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via2 from a metal2 jog up to a metal3 track centred at x.
proc ::draw::decode::track_via {x y} {
    variable via2
    variable via2_end
    variable via2_rim
    set half [expr {$via2 / 2.0}]
    set rim  [expr {$half + $via2_rim}]
    ::draw::rect metal2 [expr {$x - $half - $via2_end}] [expr {$y - $half}] \
        [expr {$x + $half + $via2_end}] [expr {$y + $half}]
    ::draw::rect metal3 [expr {$x - $rim}] [expr {$y - $rim}] [expr {$x + $rim}] [expr {$y + $rim}]
    ::draw::rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A metal2 jog at height y from a pad at x to a track at track_x.
proc ::draw::decode::jog {x y track_x} {
    variable jog
    set half [expr {$jog / 2.0}]
    ::draw::rect metal2 [expr {min($x, $track_x) - $half}] [expr {$y - $half}] \
        [expr {max($x, $track_x) + $half}] [expr {$y + $half}]
    track_via $track_x $y
}

# A metal2 drop at x from the pad's height to a jog's.
proc ::draw::decode::drop {x from to} {
    variable jog
    set half [expr {$jog / 2.0}]
    ::draw::rect metal2 [expr {$x - $half}] [expr {min($from, $to) - $half}] \
        [expr {$x + $half}] [expr {max($from, $to) + $half}]
}

# The height of a level in row r, given in the frame of an unmirrored row.
proc ::draw::decode::level {row y height} {
    expr {$row * $height + ($row % 2 ? $height - $y : $y)}
}

# Centre of a port box.
proc ::draw::decode::centre {box} {
    lassign $box x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# ---------------------------------------------------------------- cell

proc ::draw::predec {cell n} {
    namespace upvar ::draw::decode strap strap edge edge low low high high \
        lead_gap lead_gap out_gap out_gap straps straps tracks tracks \
        via2 via2 via2_rim via2_rim
    namespace upvar ::draw::gate bus_bottom bus_bottom bus_top bus_top
    if {[::draw::kit predecode_layer] ne "metal3"} {
        error "draw: the predecoder's tracks take via2 to metal3, not [::draw::kit predecode_layer]"
    }
    set track    [::draw::kit predecode_width_um]
    set m3_space [::draw::kit predecode_space_um]
    set pitch    [expr {$track + $m3_space}]
    set bus      [expr {($bus_bottom + $bus_top) / 2.0}]

    # channel
    set x $edge
    foreach name $straps {
        dict set column $name [expr {$x + $strap / 2.0}]
        set x [expr {$x + $strap + $m3_space}]
    }
    foreach name $tracks {
        dict set column $name [expr {$x + $track / 2.0}]
        set x [expr {$x + $pitch}]
    }
    set start [::draw::on_grid [expr {$x - $m3_space + $lead_gap}]]

    # lines and leads, sized before the cell is begun
    set rows  [::draw::decode::rows $n]
    set lines {}
    set leads {}
    foreach {lead line} $rows {
        lappend lines [::draw::decode::line $line]
        lappend leads [expr {[llength $lead] ? [::draw::decode::line $lead] : {}}]
    }
    set upper  [lindex $leads 0]
    set height [dict get $upper height]
    set slot   [dict get $upper width]
    set middle [::draw::on_grid [expr {$start + $slot}]]
    set right  [::draw::on_grid [expr {$middle + [dict get [lindex $lines 0] width]}]]
    set first  [::draw::on_grid [expr {$right + $out_gap + $track / 2.0}]]
    for {set l 0} {$l < 8} {incr l} {
        dict set column P$l [expr {$first + $l * $pitch}]
    }
    set width [::draw::on_grid [expr {[dict get $column P7] + $track / 2.0 + $m3_space / 2.0}]]
    set top   [expr {8 * $height}]

    ::draw::begin $cell
    magic::addpath $::draw::output

    # gates
    set used [dict create]
    foreach {lead line} $rows lead_line $leads line_line $lines row {0 1 2 3 4 5 6 7} {
        set y    [expr {$row * $height}]
        set turn [expr {$row % 2 ? "v" : ""}]
        if {[llength $lead]} {
            set names [lmap gate $lead {string tolower [lindex $gate 0]}]
            set joined [::draw::tiles::wire $lead_line $names $y $turn $start]
            dict set used $row lead $lead
            dict set used $row lead_line $lead_line
            dict set used $row lead_output $joined
        }
        set names  [lmap gate $line {string tolower [lindex $gate 0]}]
        set output [::draw::tiles::wire $line_line $names $y $turn $middle]
        dict set used $row output $output

        # the upper AND's output meets the line's input A at bus level
        if {[llength $lead] == 2} {
            lassign [dict get $used $row lead_output] x1 y1
            set a [::draw::tiles::moved [dict get [lindex [dict get $line_line places] 2] A] \
                $middle $y $turn $height]
            lassign $a - - x2 y2
            ::draw::rect metal1 $x1 $y1 $x2 $y2
        }
    }

    # rails across the whole cell
    set half_rail $::draw::gate::rail_metal
    for {set level 0} {$level <= 8} {incr level} {
        set y [expr {$level * $height}]
        ::draw::rect metal1 0 [expr {max(0, $y - $half_rail)}] $width [expr {min($top, $y + $half_rail)}]
    }

    # inputs to their tracks
    foreach {lead line} $rows lead_line $leads line_line $lines row {0 1 2 3 4 5 6 7} {
        set y    [expr {$row * $height}]
        set turn [expr {$row % 2 ? "v" : ""}]
        set pad  [::draw::decode::level $row $bus $height]
        set under [::draw::decode::level $row $low $height]
        set over  [::draw::decode::level $row $high $height]

        if {[llength $lead] == 2} {
            # upper AND: A at bus level, B over its pad
            set ports [lindex [dict get $lead_line places] 2]
            lassign [lindex $lead 0 2] net_a net_b
            lassign [::draw::decode::centre [::draw::tiles::moved [dict get $ports A] $start $y $turn $height]] xa
            lassign [::draw::decode::centre [::draw::tiles::moved [dict get $ports B] $start $y $turn $height]] xb
            ::draw::decode::pad_via $xa $pad
            ::draw::decode::jog $xa $pad [dict get $column $net_a]
            ::draw::decode::pad_via $xb $pad
            ::draw::decode::drop $xb $pad $over
            ::draw::decode::jog $xb $over [dict get $column $net_b]
        } elseif {[llength $lead] == 1} {
            # input inverter: A at bus level, Y over its pad
            set ports [lindex [dict get $lead_line places] 2]
            lassign [lindex $lead 0] - - inputs output
            lassign [::draw::decode::centre [::draw::tiles::moved [dict get $ports A] $start $y $turn $height]] xa
            lassign [dict get $used $row lead_output] x1 - x2
            set xy [expr {($x1 + $x2) / 2.0}]
            ::draw::decode::pad_via $xa $pad
            ::draw::decode::jog $xa $pad [dict get $column [lindex $inputs 0]]
            ::draw::decode::pad_via $xy $pad
            ::draw::decode::drop $xy $pad $over
            ::draw::decode::jog $xy $over [dict get $column $output]
        }

        # line NAND2: B under its pad to bit 0
        set ports [lindex [dict get $line_line places] 2]
        lassign [lindex $line 0 2] net_a net_b
        lassign [::draw::decode::centre [::draw::tiles::moved [dict get $ports B] $middle $y $turn $height]] xb
        ::draw::decode::pad_via $xb $pad
        ::draw::decode::drop $xb $pad $under
        ::draw::decode::jog $xb $under [dict get $column $net_b]

        # line NAND2: A of an odd row from the row below
        lassign [::draw::decode::centre [::draw::tiles::moved [dict get $ports A] $middle $y $turn $height]] xa
        ::draw::decode::pad_via $xa $pad
        if {$row % 2} {
            ::draw::decode::drop $xa [::draw::decode::level [expr {$row - 1}] $bus $height] $pad
        }

        # output to its track
        lassign [dict get $used $row output] x1 - x2
        set xo [expr {($x1 + $x2) / 2.0}]
        ::draw::decode::pad_via $xo $pad
        ::draw::decode::jog $xo $pad [dict get $column P$row]
    }

    # tracks and straps
    foreach name [list {*}$tracks P0 P1 P2 P3 P4 P5 P6 P7] {
        set x [dict get $column $name]
        ::draw::rect metal3 [expr {$x - $track / 2.0}] 0 [expr {$x + $track / 2.0}] $top
    }
    foreach name $straps {
        set x [dict get $column $name]
        ::draw::rect metal3 [expr {$x - $strap / 2.0}] 0 [expr {$x + $strap / 2.0}] $top
    }

    # strap vias: one stack on every rail of the strap's net
    for {set level 0} {$level <= 8} {incr level} {
        set name [expr {$level % 2 ? "VDD" : "VSS"}]
        set x    [dict get $column $name]
        set y    [expr {$level * $height}]
        set rim  [expr {$via2 / 2.0 + $via2_rim}]
        set y    [expr {min(max($y, $rim), $top - $rim)}]
        ::draw::decode::pad_via $x $y
        ::draw::decode::track_via $x $y
    }

    # ports
    set index 0
    foreach name {A0 A1 A2} {
        set x [dict get $column $name]
        ::draw::pin $name metal3 [expr {$x - $track / 2.0}] 0 [expr {$x + $track / 2.0}] $top [incr index]
    }
    for {set l 0} {$l < 8} {incr l} {
        set x [dict get $column P$l]
        ::draw::pin P$l metal3 [expr {$x - $track / 2.0}] 0 [expr {$x + $track / 2.0}] $top [incr index]
    }
    foreach name {VDD VSS} use {power ground} {
        set x [dict get $column $name]
        ::draw::pin $name metal3 [expr {$x - $strap / 2.0}] 0 [expr {$x + $strap / 2.0}] $top \
            [incr index] $use
    }

    ::draw::finish $cell
}
