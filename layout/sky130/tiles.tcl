# ============================================================================
# tiles.tcl  abutment tiles of the gates, well tap and bitcell
# ============================================================================

source [file join [file dirname [info script]] array.tcl]

namespace eval ::draw::tiles {
    # rule                value    label
    variable well_space   1.27   ;# nwell to nwell at another potential
    variable bar_gate     1.05   ;# word-line bar bottom inside the gate
    variable bar_top      1.35   ;# word-line bar top
    variable stub_reach   0.50   ;# metal2 input stub past its via1
}

# A port box moved to an instance at x, y, turned as Magic names it.
proc ::draw::tiles::moved {box x y turn height} {
    lassign $box x1 y1 x2 y2
    if {$turn eq "v"} {
        lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
    }
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# A port label on metal painted over the instance's own.
proc ::draw::tiles::label {name box index {use signal} {layer metal1}} {
    ::draw::rect $layer {*}$box
    ::draw::pin $name $layer {*}$box $index $use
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

# ---------------------------------------------------------------- lines

# Gates abutted in x from x = 0: the gate, its x and its port boxes for
# each, then the line's width and height. The first gate's ports are its
# inputs and Y, every other gate's A and Y.
proc ::draw::tiles::line {gates inputs} {
    set places {}
    set x      0.0
    set height ""
    foreach gate $gates {
        set names [expr {[llength $places] ? {A Y} : [list {*}$inputs Y]}]
        set ports [::draw::ports $gate $names]
        lassign [dict get $ports size] width gate_height
        if {$height ne "" && abs($gate_height - $height) > 1e-6} {
            error "draw: $gate is not as high as [lindex $gates 0]"
        }
        set height $gate_height
        lappend places $gate $x $ports
        set x [expr {$x + $width}]
    }
    dict create places $places width $x height $height
}

# One line of gates placed at y, turned as Magic names it, under the
# given instance names, from x = left. Each output is wired to the next
# gate's input by a metal1 bar at bus level from the output strap to the
# input pad, as a driver joins its stages. Returns the last output's box.
proc ::draw::tiles::wire {line names y turn {left 0}} {
    set height [dict get $line height]
    set output ""
    foreach {gate x ports} [dict get $line places] name $names {
        set x [expr {$left + $x}]
        ::draw::place $gate $name $x $y $turn
        if {$output ne ""} {
            lassign $output x1 y1
            lassign [moved [dict get $ports A] $x $y $turn $height] - - x2 y2
            ::draw::rect metal1 $x1 $y1 $x2 $y2
        }
        set output [moved [dict get $ports Y] $x $y $turn $height]
    }
    return $output
}

# ---------------------------------------------------------------- chain

# A line of gates over its mirror in y, which shares its supply rail.
# The first gate's inputs and the last gate's output are ports with the
# row's number. Both ground rails are separate pieces that the level
# above joins.
proc ::draw::chain {cell gates inputs} {
    namespace upvar ::draw::array rail rail
    set line   [::draw::tiles::line $gates $inputs]
    set places [dict get $line places]
    set right  [dict get $line width]
    set height [dict get $line height]

    ::draw::begin $cell
    magic::addpath $::draw::output

    # rows
    set index 0
    foreach row {0 1} turn {"" v} {
        set y [expr {$row * $height}]
        set output [::draw::tiles::wire $line [lmap gate $gates {string cat $gate _ $row}] $y $turn]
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

# ---------------------------------------------------------------- driver

# A word-line driver: a line of gates from the NAND2 to the word-line
# stage, each given as its instance name and gate cell, then one nwell
# space that holds only the ground rail and the word line. The supply
# rail and the nwell end with the last gate, so that the driver shares
# VSS with the bitcell row that abuts it while the row's taps tie the
# array's well to VDDA. The word line leaves the last output strap above
# the nmos drain strap, as in the split tile, and drops to the bitcell
# strap at the end of the gate to meet the row's strap at the right edge.
# Each NAND2 input takes a via1 on its pad to a metal2 stub, which stops
# short of the top and bottom edges so that stacked rows stay apart.
proc ::draw::wldrv {cell stages} {
    namespace upvar ::draw::array rail rail via via via_end via_end
    namespace upvar ::draw::tiles well_space well_space bar_gate bar_gate \
        bar_top bar_top stub_reach stub_reach
    set plan       [::draw::array::plan]
    set names      [lmap stage $stages {lindex $stage 0}]
    set gates      [lmap stage $stages {lindex $stage 1}]
    set line       [::draw::tiles::line $gates {A B}]
    set gate_width [dict get $line width]
    set height     [dict get $line height]
    set right      [::draw::on_grid [expr {$gate_width + $well_space}]]
    if {abs($height - [dict get $plan height]) > 1e-6} {
        error "draw: the gates of $cell are not one bitcell high"
    }

    ::draw::begin $cell
    magic::addpath $::draw::output

    # gates
    set output [::draw::tiles::wire $line $names 0 ""]

    # inputs: the pad grows in y to hold the via1's metal1 overhang
    set index 0
    set ports [lindex [dict get $line places] 2]
    set half  [expr {$via / 2.0}]
    set pad   [expr {$half + $via_end}]
    foreach name {A B} {
        lassign [dict get $ports $name] x1 y1 x2 y2
        set x    [expr {($x1 + $x2) / 2.0}]
        set y    [expr {($y1 + $y2) / 2.0}]
        set stub [list [expr {$x - $half}] [expr {$y - $half - $stub_reach}] \
            [expr {$x + $half}] [expr {$y + $half + $stub_reach}]]
        ::draw::rect metal1 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
        ::draw::rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        ::draw::rect metal2 {*}$stub
        ::draw::pin $name metal2 {*}$stub [incr index]
    }

    # word line
    set strap_low  [dict get $plan strap_low]
    set strap_high [dict get $plan strap_high]
    lassign $output strap_left
    ::draw::rect metal1 $strap_left $bar_gate $gate_width $bar_top
    ::draw::rect metal1 $gate_width $strap_low $right $strap_high
    ::draw::pin WL metal1 $gate_width $strap_low $right $strap_high [incr index]

    # supplies: VDD over the gates, VSS to the right edge
    ::draw::tiles::label VDD [list 0 [expr {$height - $rail}] $gate_width $height] [incr index] power
    ::draw::tiles::label VSS [list 0 0 $right $rail] [incr index] ground

    ::draw::finish $cell
}

# ---------------------------------------------------------------- driver row

# Three rows of a word-line driver abutted to a bitcell row, the middle
# row mirrored in y, as the array stacks them. Each row's driver inputs
# and word line are ports with the row's number. The bit lines run
# through all three rows and are labelled once. The driver's VDD and the
# row's VDDA share the rail heights but stay one nwell space apart, and
# each is in two pieces that the level above joins. VSS is one net
# through the well taps' ground straps.
proc ::draw::driver_row {cell driver row} {
    namespace upvar ::draw::array rail rail
    set lines {}
    for {set column 0} {$column < [::draw::kit array_cells_per_line]} {incr column} {
        lappend lines BL$column BLB$column
    }
    set drivers [::draw::ports $driver {A B WL VDD}]
    set bits    [::draw::ports $row [list {*}$lines WL VDDA]]
    lassign [dict get $drivers size] left height
    lassign [dict get $bits size] width row_height
    if {abs($height - $row_height) > 1e-6} {
        error "draw: $driver and $row are not of one height"
    }
    set right [expr {$left + $width}]

    ::draw::begin $cell
    magic::addpath $::draw::output

    # rows
    set index 0
    foreach number {0 1 2} turn {"" v ""} {
        set y [expr {$number * $height}]
        ::draw::place $driver driver$number 0 $y $turn
        ::draw::array::place $row row$number $left $y $turn $width $height
        foreach name {A B} {
            ::draw::tiles::label $name$number \
                [::draw::tiles::moved [dict get $drivers $name] 0 $y $turn $height] \
                [incr index] signal metal2
        }
        ::draw::tiles::label WL$number \
            [::draw::tiles::moved [dict get $drivers WL] 0 $y $turn $height] [incr index]
    }

    # bit lines
    foreach name $lines {
        ::draw::tiles::label $name [::draw::tiles::moved [dict get $bits $name] $left 0 "" $height] \
            [incr index] signal metal2
    }

    # supplies: VDD and VDDA at the first and third rail, VSS between
    lassign [dict get $drivers VDD] - - supply_right
    set supply [incr index]
    set array  [incr index]
    foreach y [list $height [expr {3 * $height}]] {
        set low  [expr {$y - $rail}]
        set high [expr {min($y + $rail, 3 * $height)}]
        ::draw::tiles::label VDD  [list 0 $low $supply_right $high] $supply power
        ::draw::tiles::label VDDA [list $left $low $right $high] $array power
    }
    set ground [incr index]
    ::draw::tiles::label VSS [list 0 0 $right $rail] $ground ground
    ::draw::tiles::label VSS [list 0 [expr {2 * $height - $rail}] $right [expr {2 * $height + $rail}]] \
        $ground ground

    ::draw::finish $cell
}
