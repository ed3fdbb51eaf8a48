# ============================================================================
# tiles.tcl  abutment tiles of the gates, well tap and bitcell
# ============================================================================

source [file join [file dirname [info script]] array.tcl]

namespace eval ::draw::tiles {
    # rule                value    label
    variable well_space   1.27   ;# nwell to nwell at another potential
    variable bar_gate     1.05   ;# word-line bar bottom inside the gate
    variable bar_top      1.35   ;# word-line bar top
}

# A port box moved to an instance at x, y, turned as Magic names it.
proc ::draw::tiles::moved {box x y turn height} {
    lassign $box x1 y1 x2 y2
    if {$turn eq "v"} {
        lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
    }
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# A port label on metal1 painted over the instance's own.
proc ::draw::tiles::label {name box index {use signal}} {
    ::draw::rect metal1 {*}$box
    ::draw::pin $name metal1 {*}$box $index $use
}

# ---------------------------------------------------------------- stack

# Three rows of one gate: the middle row is mirrored in y, so that it
# meets the lower row at the supply rail and the upper row at the ground
# rail. Each row's inputs and output are ports with the row's number. The
# outer rails are separate pieces that the level above joins.
proc ::draw::stack {cell gate inputs} {
    namespace upvar ::draw::array rail rail
    set names  [list {*}$inputs Y]
    set ports  [::draw::ports $gate $names]
    lassign [dict get $ports size] width height

    ::draw::begin $cell
    magic::addpath $::draw::output

    # rows
    set index 0
    foreach row {0 1 2} turn {"" v ""} {
        set y [expr {$row * $height}]
        ::draw::place $gate row$row 0 $y $turn
        foreach name $names {
            ::draw::tiles::label $name$row \
                [::draw::tiles::moved [dict get $ports $name] 0 $y $turn $height] [incr index]
        }
    }

    # rails, one port each over its pieces
    set supply [incr index]
    set ground [incr index]
    foreach level {0 1 2 3} {
        set y      [expr {$level * $height}]
        set bottom [expr {max(0, $y - $rail)}]
        set top    [expr {min(3 * $height, $y + $rail)}]
        if {$level % 2} {
            ::draw::tiles::label VDD [list 0 $bottom $width $top] $supply power
        } else {
            ::draw::tiles::label VSS [list 0 $bottom $width $top] $ground ground
        }
    }

    ::draw::finish $cell
}

# ---------------------------------------------------------------- split

# Two mirrored rows of a word-line gate driving a bitcell, with the well
# tap that leads the bitcell row. The rows share VSS. The gate's supply
# VDD and its nwell stop one nwell space before the tap, whose nwell and
# rail carry the array's own supply VDDA. The gate's output reaches the
# bitcell's word-line strap on a metal1 bar that leaves the output strap
# above the nmos drain strap, drops to the strap's height past the gate and
# runs over the bitcell's own strap, which stops short of the cell's edge.
proc ::draw::split {cell gate tap core} {
    namespace upvar ::draw::array rail rail
    namespace upvar ::draw::tiles well_space well_space bar_gate bar_gate bar_top bar_top
    set plan   [::draw::array::plan]
    set ports  [::draw::ports $gate {A Y}]
    lassign [dict get $ports size] gate_width height
    if {abs($height - [dict get $plan height]) > 1e-6} {
        error "draw: $gate is not one bitcell high"
    }
    set lead  [::draw::array::tap_width]
    set start [::draw::on_grid [expr {$gate_width + $well_space}]]
    set core_left [expr {$start + $lead}]
    set right [expr {$core_left + [dict get $plan width]}]

    ::draw::begin $cell
    magic::addpath $::draw::output

    # rows
    set index 0
    foreach row {0 1} turn {"" v} {
        set y [expr {$row * $height}]
        ::draw::place $gate driver$row 0 $y $turn
        ::draw::array::place $tap tap$row $start $y $turn $lead $height
        ::draw::array::place $core cell$row $core_left $y $turn [dict get $plan width] $height
        ::draw::tiles::label A$row \
            [::draw::tiles::moved [dict get $ports A] 0 $y $turn $height] [incr index]
    }

    # word-line bars, drawn in row 0 and mirrored for row 1
    lassign [dict get $ports Y] y_left
    set strap_low  [dict get $plan strap_low]
    set strap_high [dict get $plan strap_high]
    set bars [list [list $y_left $bar_gate $gate_width $bar_top] \
        [list $gate_width $strap_low $core_left $bar_top] \
        [list $core_left $strap_low $right $strap_high]]
    foreach row {0 1} turn {"" v} {
        set y [expr {$row * $height}]
        foreach bar $bars {
            ::draw::rect metal1 {*}[::draw::tiles::moved $bar 0 $y $turn $height]
        }
        set box [::draw::tiles::moved [list $gate_width $strap_low $start $bar_top] 0 $y $turn $height]
        ::draw::pin WL$row metal1 {*}$box [incr index]
    }

    # bit lines, labelled between the lower strap and the supply rail
    set low  [expr {([dict get $plan strap_high] + $height - $rail) / 2.0 - 0.2}]
    set high [expr {$low + 0.4}]
    set line_left  [dict get $plan line_left]
    set line_right [dict get $plan line_right]
    set width      [dict get $plan width]
    foreach port {BL BLB} x1 [list $line_left [expr {$width - $line_right}]] \
            x2 [list $line_right [expr {$width - $line_left}]] {
        set box [list [expr {$core_left + $x1}] $low [expr {$core_left + $x2}] $high]
        ::draw::rect metal2 {*}$box
        ::draw::pin $port metal2 {*}$box [incr index]
    }

    # supplies: VSS crosses the space, VDD and VDDA stop at its edges
    set middle_low  [expr {$height - $rail}]
    set middle_high [expr {$height + $rail}]
    ::draw::tiles::label VDD  [list 0 $middle_low $gate_width $middle_high] [incr index] power
    ::draw::tiles::label VDDA [list $start $middle_low $right $middle_high] [incr index] power
    set ground [incr index]
    ::draw::tiles::label VSS [list 0 0 $right $rail] $ground ground
    ::draw::tiles::label VSS [list 0 [expr {2 * $height - $rail}] $right [expr {2 * $height}]] \
        $ground ground

    ::draw::finish $cell
}

# ---------------------------------------------------------------- chain

# Gates abutted in x, each output wired to the next gate's input by a
# metal1 bar at bus level from the output strap to the input pad, as a
# driver joins its stages. Row 1 is the mirror of row 0 in y and shares
# its supply rail. The first gate's inputs and the last gate's output are
# ports with the row's number. Both ground rails are separate pieces that
# the level above joins.
proc ::draw::chain {cell gates inputs} {
    namespace upvar ::draw::array rail rail
    set first  [lindex $gates 0]
    set places {}
    set x      0.0
    set height ""
    foreach gate $gates {
        set names [expr {$gate eq $first ? [list {*}$inputs Y] : {A Y}}]
        set ports [::draw::ports $gate $names]
        lassign [dict get $ports size] width gate_height
        if {$height ne "" && abs($gate_height - $height) > 1e-6} {
            error "draw: $gate is not as high as $first"
        }
        set height $gate_height
        lappend places $gate $x $ports
        set x [expr {$x + $width}]
    }
    set right $x

    ::draw::begin $cell
    magic::addpath $::draw::output

    # rows
    set index 0
    foreach row {0 1} turn {"" v} {
        set y [expr {$row * $height}]
        set output ""
        foreach {gate x ports} $places {
            ::draw::place $gate ${gate}_$row $x $y $turn
            if {$output ne ""} {
                lassign $output x1 y1
                lassign [::draw::tiles::moved [dict get $ports A] $x $y $turn $height] - - x2 y2
                ::draw::rect metal1 $x1 $y1 $x2 $y2
            }
            set output [::draw::tiles::moved [dict get $ports Y] $x $y $turn $height]
        }
        set ports [lindex $places 2]
        foreach name $inputs {
            ::draw::tiles::label $name$row \
                [::draw::tiles::moved [dict get $ports $name] 0 $y $turn $height] [incr index]
        }
        ::draw::tiles::label Y$row $output [incr index]
    }

    # rails: VDD in the middle, VSS at both ends
    ::draw::tiles::label VDD [list 0 [expr {$height - $rail}] $right [expr {$height + $rail}]] \
        [incr index] power
    set ground [incr index]
    ::draw::tiles::label VSS [list 0 0 $right $rail] $ground ground
    ::draw::tiles::label VSS [list 0 [expr {2 * $height - $rail}] $right [expr {2 * $height}]] \
        $ground ground

    ::draw::finish $cell
}
