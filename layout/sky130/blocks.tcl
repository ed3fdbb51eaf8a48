# ============================================================================
# blocks.tcl  the decoder and its array tiled from the cells
# ============================================================================

source [file join [file dirname [info script]] decode.tcl]
lappend auto_path [file join $::draw::root tcl]
package require hullpath::design
package require hullpath::logic

# The decoder is a column of drivers, one per word line and mirrored on
# every odd row, with both predecoders stacked over its row-63 end, so
# that word line 0 hangs at the far end of every predecode wire as the
# sizing tool's path has it. Group 0 stands over the column and group 1
# over group 0, each placed so that its output tracks run straight down
# over the drivers' chains as the predecode wires.
#
# Over the column, left to right, lie the eight lines of group 0, a VSS
# shield, the eight lines of group 1 and a VDD track. On the step from
# all ones to all zeros line 7 of each group falls while line 0 rises,
# and the shield keeps the falling line 7 of group 0 from the rising line
# 0 of group 1. The shield and the VDD track take a via stack on every
# rail of their net, which joins the drivers' rail pieces, and the
# predecoders' rails reach them in metal1.
#
# A driver's input B takes a metal2 jog at its via height straight to its
# line. Input A, which lies left of B, rises over the end of B's stub
# and jogs right above it.

namespace eval ::draw::blocks {
    # rule                value    label
    variable m2_space     0.14   ;# metal2 spacing
    variable jog          0.28   ;# metal2 jog height
    variable pad_spare    0.10   ;# B stub to the first line's via, spare

    # The rail contacts of a predecoder do not line up with those of the
    # cells under it, so each predecoder stands clear of them.
    variable group_gap    0.50   ;# column to group 0 and group 0 to group 1
}

# ---------------------------------------------------------------- decode

# Each driver's two predecode nets, from the word-line NAND2s of the
# decode rule, as group and line number pairs.
proc ::draw::blocks::inputs {decoder} {
    set result {}
    set row    0
    foreach gate [dict get $decoder gates] {
        if {[dict get $gate name] ne "wl$row.nand"} {
            continue
        }
        set pair {}
        foreach net [dict get $gate inputs] {
            if {![regexp {^g([0-9]+)\.p([0-7])$} $net -> group line]} {
                error "draw: wl$row.nand takes $net, which is no predecode line"
            }
            lappend pair [list $group $line]
        }
        if {[llength $pair] != 2 || [lindex $pair 0 0] != 0 || [lindex $pair 1 0] != 1} {
            error "draw: wl$row.nand takes [join [dict get $gate inputs]], not group 0 on A and group 1 on B"
        }
        lappend result $pair
        incr row
    }
    if {$row != [llength [dict get $decoder wordlines]]} {
        error "draw: the decode rule gives $row drivers for [llength [dict get $decoder wordlines]] word lines"
    }
    return $result
}

# ---------------------------------------------------------------- wiring

# A via stack from a metal1 rail at x, y up to a metal3 track.
proc ::draw::blocks::stack {x y} {
    ::draw::decode::pad_via $x $y
    ::draw::decode::track_via $x $y
}

# The height of a stack on the rail at y, kept inside the block's bottom
# and top edges.
proc ::draw::blocks::rail_height {y top} {
    namespace upvar ::draw::array via via via_end via_end
    namespace upvar ::draw::decode via2 via2 via2_rim via2_rim
    set inset [expr {max($via / 2.0 + $via_end, $via2 / 2.0 + $via2_rim)}]
    expr {min(max($y, $inset), $top - $inset)}
}

# ---------------------------------------------------------------- rowdec6

proc ::draw::rowdec6 {cell predecoder driver decoder} {
    namespace upvar ::draw::blocks m2_space m2_space jog jog pad_spare pad_spare \
        group_gap group_gap
    namespace upvar ::draw::decode via2 via2 via2_end via2_end via2_rim via2_rim
    namespace upvar ::draw::array rail rail
    if {[dict get $decoder groups] ne {3 3}} {
        error "draw: the decoder has groups of [join [dict get $decoder groups] {, }] bits, not two of three"
    }
    set pairs    [::draw::blocks::inputs $decoder]
    set rows     [llength $pairs]
    set track    [::draw::kit predecode_width_um]
    set pitch    [expr {$track + [::draw::kit predecode_space_um]}]
    set lines    {P0 P1 P2 P3 P4 P5 P6 P7}
    set drivers  [::draw::ports $driver {A B WL}]
    set decoders [::draw::ports $predecoder [list A0 A1 A2 {*}$lines]]
    lassign [dict get $drivers size] - height
    lassign [dict get $decoders size] decoder_width decoder_height
    if {abs($decoder_height - 8 * $height) > 1e-6} {
        error "draw: $predecoder is not eight rows of $driver high"
    }

    # tracks over the column, in column x
    set a_box [dict get $drivers A]
    set b_box [dict get $drivers B]
    set pad   [expr {$via2 / 2.0 + $via2_end}]
    set first [::draw::on_grid [expr {[lindex $b_box 2] + $m2_space + $pad + $pad_spare}]]
    set order {}
    for {set line 0} {$line < 8} {incr line} {
        lappend order g0_p$line
    }
    lappend order shield
    for {set line 0} {$line < 8} {incr line} {
        lappend order g1_p$line
    }
    lappend order supply
    set index 0
    foreach name $order {
        dict set column $name [::draw::on_grid [expr {$first + $index * $pitch}]]
        incr index
    }

    # placement: group 0's left edge at x = 0
    set p0      [lindex [::draw::decode::centre [dict get $decoders P0]] 0]
    set left    [::draw::on_grid [expr {$p0 - $first}]]
    set base    [expr {$rows * $height + $group_gap}]
    set upper   [expr {$base + $decoder_height + $group_gap}]
    set top     [expr {$upper + $decoder_height}]
    set group_x [list 0.0 [::draw::on_grid [expr {$left + [dict get $column g1_p0] - $p0}]]]
    set group_y [list $base $upper]
    dict for {name x} $column {
        dict set column $name [expr {$left + $x}]
    }

    # jog heights in an unmirrored row
    set b_jog [expr {([lindex $b_box 1] + [lindex $b_box 3]) / 2.0}]
    set a_jog [::draw::on_grid [expr {[lindex $b_box 3] + $m2_space + $jog / 2.0}]]
    if {$a_jog + $jog / 2.0 + $m2_space / 2.0 > $height} {
        error "draw: the A jog of $driver leaves no room to the next row"
    }

    ::draw::begin $cell
    magic::addpath $::draw::output

    # drivers and predecoders
    for {set row 0} {$row < $rows} {incr row} {
        ::draw::place $driver driver$row $left [expr {$row * $height}] [expr {$row % 2 ? "v" : ""}]
    }
    foreach group {0 1} x $group_x y $group_y {
        ::draw::place $predecoder predecoder$group $x $y ""
    }

    # driver inputs to their lines
    set lowest [dict create]
    set row    0
    foreach pair $pairs {
        set y    [expr {$row * $height}]
        set turn [expr {$row % 2 ? "v" : ""}]
        lassign [lindex $pair 0] - a_line
        lassign [lindex $pair 1] - b_line
        set a_x  [dict get $column g0_p$a_line]
        set b_x  [dict get $column g1_p$b_line]
        lassign $a_box x1 - x2 y2
        set rise [::draw::tiles::moved [list $x1 $y2 $x2 [expr {$a_jog + $jog / 2.0}]] $left $y $turn $height]
        ::draw::rect metal2 {*}$rise
        set a_y  [::draw::decode::level $row $a_jog $height]
        set b_y  [::draw::decode::level $row $b_jog $height]
        ::draw::rect metal2 [expr {$left + $x1}] [expr {$a_y - $jog / 2.0}] $a_x [expr {$a_y + $jog / 2.0}]
        ::draw::decode::track_via $a_x $a_y
        lassign $b_box x1 - x2
        ::draw::rect metal2 [expr {$left + $x1}] [expr {$b_y - $jog / 2.0}] $b_x [expr {$b_y + $jog / 2.0}]
        ::draw::decode::track_via $b_x $b_y
        foreach name [list g0_p$a_line g1_p$b_line] low [list $a_y $b_y] {
            if {![dict exists $lowest $name] || $low < [dict get $lowest $name]} {
                dict set lowest $name $low
            }
        }
        incr row
    }

    # predecode lines, from the lowest via up to their predecoder
    set rim [expr {$via2 / 2.0 + $via2_rim}]
    foreach name [dict keys $lowest] {
        set x    [dict get $column $name]
        set stop [lindex $group_y [string index $name 1]]
        ::draw::rect metal3 [expr {$x - $track / 2.0}] [expr {[dict get $lowest $name] - $rim}] \
            [expr {$x + $track / 2.0}] $stop
    }

    # shield: every VSS rail of the column and of group 0, and the lowest
    # of group 1, which lies over it. Its port label paints the track.
    set x     [dict get $column shield]
    set reach [expr {$x + $via2 / 2.0 + $via2_end}]
    set edge  [expr {[lindex $group_x 0] + $decoder_width}]
    set shield [list [expr {$x - $track / 2.0}] 0 [expr {$x + $track / 2.0}] [expr {$upper + $rim}]]
    for {set level 0} {$level <= $rows} {incr level 2} {
        ::draw::blocks::stack $x [::draw::blocks::rail_height [expr {$level * $height}] $top]
    }
    foreach level {2 4 6} {
        set y [expr {$base + $level * $height}]
        ::draw::rect metal1 $edge [expr {$y - $rail}] $reach [expr {$y + $rail}]
        ::draw::blocks::stack $x $y
    }
    ::draw::blocks::stack $x $upper

    # Stacks on both sides of a gap would crowd each other, so the rails
    # at either side join across it in metal1.
    ::draw::rect metal1 $edge [expr {$rows * $height - $rail}] $reach [expr {$base + $rail}]
    ::draw::rect metal1 $edge [expr {$base + 8 * $height - $rail}] $reach [expr {$upper + $rail}]

    # supply track: every VDD rail of the column and of both groups. Its
    # port label paints the track.
    set x     [dict get $column supply]
    set reach [expr {$x + $via2 / 2.0 + $via2_end}]
    set high  [expr {$upper + 7 * $height}]
    set supply [list [expr {$x - $track / 2.0}] [expr {$height - $rim}] \
        [expr {$x + $track / 2.0}] [expr {$high + $rim}]]
    for {set level 1} {$level < $rows} {incr level 2} {
        ::draw::blocks::stack $x [expr {$level * $height}]
    }
    foreach group {0 1} group_left $group_x group_bottom $group_y {
        set edge [expr {$group_left + $decoder_width}]
        foreach level {1 3 5 7} {
            set y [expr {$group_bottom + $level * $height}]
            ::draw::rect metal1 $edge [expr {$y - $rail}] $reach [expr {$y + $rail}]
            ::draw::blocks::stack $x $y
        }
    }

    # ports
    set index 0
    foreach group {0 1} group_left $group_x group_bottom $group_y {
        foreach name {A0 A1 A2} bit {0 1 2} {
            set box [::draw::tiles::moved [dict get $decoders $name] $group_left $group_bottom "" $decoder_height]
            ::draw::tiles::label a[expr {3 * $group + $bit}] $box [incr index] signal metal3
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        set box [::draw::tiles::moved [dict get $drivers WL] $left [expr {$row * $height}] \
            [expr {$row % 2 ? "v" : ""}] $height]
        ::draw::tiles::label wl$row $box [incr index]
    }
    ::draw::tiles::label VDD $supply [incr index] power metal3
    ::draw::tiles::label VSS $shield [incr index] ground metal3

    ::draw::finish $cell
}

# ---------------------------------------------------------------- array

# The decoder beside one bitcell row per word line, each row mirrored as
# its driver is. The rows' VSS rails meet the drivers' at the column's
# edge. Their VDDA rails run on in metal1 past the last well tap to a
# metal2 strap that joins them, one nwell space clear of the rows, since
# no metal2 inside the rows is free of bit lines.
proc ::draw::rowdec6_array {cell decoder_cell row rows} {
    namespace upvar ::draw::array rail rail via via via_end via_end
    namespace upvar ::draw::tiles well_space well_space
    set wordlines {}
    for {set line 0} {$line < $rows} {incr line} {
        lappend wordlines wl$line
    }
    set lines {}
    for {set column 0} {$column < [::draw::kit array_cells_per_line]} {incr column} {
        lappend lines BL$column BLB$column
    }
    set decoders [::draw::ports $decoder_cell [list a0 a1 a2 a3 a4 a5 {*}$wordlines VDD VSS]]
    set bits     [::draw::ports $row [list {*}$lines WL VDDA]]
    lassign [dict get $bits size] width height
    lassign [dict get $decoders wl0] - - left
    set right [expr {$left + $width}]
    set strap [expr {$via + 2 * $via_end}]
    set strap_left [::draw::on_grid [expr {$right + $well_space}]]

    ::draw::begin $cell
    magic::addpath $::draw::output

    # decoder and rows
    ::draw::place $decoder_cell decoder 0 0 ""
    for {set number 0} {$number < $rows} {incr number} {
        set y    [expr {$number * $height}]
        set turn [expr {$number % 2 ? "v" : ""}]
        ::draw::array::place $row row$number $left $y $turn $width $height
        set box [::draw::tiles::moved [dict get $bits WL] $left $y $turn $height]
        if {abs([lindex $box 1] - [lindex [dict get $decoders wl$number] 1]) > 1e-6} {
            error "draw: word line $number of $decoder_cell misses its row"
        }
    }

    # array supply strap
    set x [expr {$strap_left + $strap / 2.0}]
    ::draw::rect metal2 $strap_left [expr {$height - $rail}] [expr {$strap_left + $strap}] \
        [expr {($rows - 1) * $height + $rail}]
    for {set level 1} {$level < $rows} {incr level 2} {
        set y [expr {$level * $height}]
        ::draw::rect metal1 $right [expr {$y - $rail}] [expr {$strap_left + $strap}] [expr {$y + $rail}]
        ::draw::decode::pad_via $x $y
    }

    # ports
    set index 0
    foreach name [list a0 a1 a2 a3 a4 a5 {*}$wordlines] {
        set layer [expr {[string index $name 0] eq "a" ? "metal3" : "metal1"}]
        ::draw::tiles::label $name [dict get $decoders $name] [incr index] signal $layer
    }
    foreach name $lines {
        ::draw::tiles::label $name [::draw::tiles::moved [dict get $bits $name] $left 0 "" $height] \
            [incr index] signal metal2
    }
    ::draw::tiles::label VDD [dict get $decoders VDD] [incr index] power metal3
    ::draw::tiles::label VDDA [list $strap_left [expr {$height - $rail}] [expr {$strap_left + $strap}] \
        [expr {($rows - 1) * $height + $rail}]] [incr index] power metal2
    ::draw::tiles::label VSS [dict get $decoders VSS] [incr index] ground metal3

    ::draw::finish $cell
}
